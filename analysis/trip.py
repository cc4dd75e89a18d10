def calibration_figures(trips, spans):
    """Quantizer figures from its trip points (V) at trim codes 0, 63, 64 and 127, each searched over spans[code].

    Raising the code moves the trip point down, so the trim can null the offset while the
    trip point at code 0 lies above zero and the one at code 127 below it."""
    needed = (0, 63, 64, 127)
    if any(code not in trips for code in needed):
        raise ValueError(f"trip points are needed at codes {needed}")
    pinned = [code for code in needed if abs(trips[code]) >= spans[code] / 2 * (1 - 1e-3)]
    if pinned:
        raise ValueError(f"the trip point at code {pinned[0]} reached the end of the {spans[pinned[0]] * 1e3:g} mV search")
    if not trips[0] > trips[127]:
        raise ValueError("the trip point does not fall from code 0 to code 127: the trim acts with the wrong sign")
    return {
        "raw_offset_mv": (trips[63] + trips[64]) / 2,
        "trim_margin_mv": min(trips[0], -trips[127]),
        "carry_step_mv": trips[63] - trips[64],
        "trim_low_mv": trips[0],
        "trim_high_mv": trips[127],
    }
