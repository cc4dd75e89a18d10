def calibration_figures(trips, spans):
    """Quantizer figures from its trip points (V) at trim codes 0, 63, 64 and 127, each searched over spans[code].

    Raising the code should move the trip point down and so raise the ones density. The signed
    step is positive in that sense, and a trim of the other sense leaves a negative margin."""
    needed = (0, 63, 64, 127)
    if any(code not in trips for code in needed):
        raise ValueError(f"trip points are needed at codes {needed}")
    pinned = [code for code in needed if abs(trips[code]) >= spans[code] / 2 * (1 - 1e-3)]
    if pinned:
        raise ValueError(f"the trip point at code {pinned[0]} reached the end of the {spans[pinned[0]] * 1e3:g} mV search")
    return {
        "raw_offset_mv": (trips[63] + trips[64]) / 2,
        "trim_margin_mv": min(trips[0], -trips[127]),
        "carry_step_mv": trips[63] - trips[64],
        "trim_low_mv": trips[0],
        "trim_high_mv": trips[127],
        "trim_step_mv": (trips[0] - trips[127]) / 127,
    }


def reversals(decisions):
    """Decision changes beyond the first along a rising input sweep; zero for a monotonic quantizer."""
    decisions = list(decisions)
    if not decisions or any(decision not in (0, 1) for decision in decisions):
        raise ValueError("decisions are 0 or 1")
    changes = sum(1 for before, after in zip(decisions, decisions[1:]) if before != after)
    if changes == 0:
        raise ValueError("the sweep does not cross the trip point")
    if decisions[0] == 1:
        raise ValueError("the sweep starts above the trip point")
    return changes - 1
