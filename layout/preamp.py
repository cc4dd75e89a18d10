import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import (RES_HEAD, Channel, Drawing, Row, Strip, cap_mim_m3_1, check_stubs,  # noqa: E402
                     res_high_po, snap, tap, via_stack)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "preamp.gds"

# device sizes as in the schematic: kind, total width, length, fingers
TAIL_1 = ("pfet_01v8_lvt", 240, 1, 60)
PAIR_1 = ("pfet_01v8_lvt", 640, 0.7, 32)
TAIL_2 = ("pfet_01v8_lvt", 80, 1, 20)
PAIR_2 = ("pfet_01v8_lvt", 400, 0.5, 40)
RESET_1 = ("nfet_01v8_lvt", 80, 0.15, 16)
RESET_2 = ("nfet_01v8_lvt", 6, 0.15, 2)
# res_high_po width and body length
LOAD_1 = (1.41, 9.5)
LOAD_2 = (1.41, 21)
# capm side of each half of the time constant capacitor
CAP_SIDE = 23

GAP = 0.3
CLEARANCE = 0.9
# where Row.finish puts the tap beyond the diffusion
TAP_NEAR = 0.75
TAP_FAR = 1.2
STRAP = 0.8
# an n-tap strip runs between the half channels of a stage whose far rail is out of latch-up reach
LATCHUP_REACH = 15
TAP_SPLIT = 0.94
WELL_CLEARANCE = 2.5
LOAD_CLEARANCE = 1.5
RES_SPACE = 1.0
# half the gap between the bottom plates, which keeps the columns of s1n and s1p inside them
CAP_GAP = 0.6
# the via3 landings of the crossed top plates, above the capacitors; Magic wants 1.34 um from capm to
# any metal3 that is not the plate itself
CROSSINGS = {"s1n": 1.8, "s1p": 3.1}
CROSSING_ROOM = 4.2

# tracks of each half channel, nearest its row first; the upper half mirrors the lower with the sides swapped
STAGE_1 = {"lower": ["tail1", "s1n", "s1p", "inp", "inn", "pbias"],
           "upper": ["tail1", "s1p", "s1n", "inn", "inp", "pbias"]}
STAGE_2 = {"lower": ["tail2", "outn", "outp", "s1p", "s1n", "pbias"],
           "upper": ["tail2", "outp", "outn", "s1n", "s1p", "pbias"]}
# prst nearest the switches, so that no output track runs under a prst stub, and empty tracks keep it and
# outn from running beside only one of s1n and s1p
SWITCH_TRACKS = [["prst"], [], ["s1n"], ["s1p"], [], ["outn"], ["outp"]]

# met3 columns, the n side left of the middle and the p side right of it, each over its own load
COLUMNS = {"s1n": -1.205, "s1p": 1.205, "outn": -3.615, "outp": 3.615}
JOINS_1 = {"tail1": 0.0, "inp": -2.4, "inn": 2.4}
JOINS_2 = {"tail2": 0.0}
PBIAS_INSET = 2.0
SWAP = {"s1p": "s1n", "s1n": "s1p", "outp": "outn", "outn": "outp"}


def fingers(size, parts):
    """Kind, finger width, length and fingers of each of parts equal strips."""
    kind, width, length, count = size
    if count % parts:
        raise ValueError(f"{count} fingers do not split into {parts} equal parts")
    return kind, snap(width / count), length, count // parts


def alternate(first, second, gates):
    return [first if k % 2 == 0 else second for k in range(gates + 1)]


def mirrored(nets):
    return [SWAP.get(net, net) for net in reversed(nets)]


def quad_strip(size, source, halves):
    """A dummy, one half of each side, a dummy; halves lists (gate, drain) from the left.

    Each half starts and ends on the source, so the halves share it and the dummies sit on it.
    """
    kind, w, l, count = fingers(size, 2)
    if count % 2:
        raise ValueError("a half needs an even number of fingers to end on the source")
    gates, nets = [source], [source, source]
    for gate, drain in halves:
        gates += [gate] * count
        nets += alternate(drain, source, count)[:-1]
    return Strip(kind, w, l, gates + [source], nets + [source])


def tail_strips(size, drain):
    kind, w, l, count = fingers(size, 4)
    left = alternate("vdd", drain, count)
    return Strip(kind, w, l, ["pbias"] * count, left), Strip(kind, w, l, ["pbias"] * count, left[::-1])


def place_row(drawing, row, pair, tails):
    """The pair centred on x = 0 with a tail strip at each end; returns the row's ends."""
    left = snap(-pair.width / 2)
    row.place(drawing, pair, left)
    start = snap(left - GAP - tails[0].width)
    row.place(drawing, tails[0], start)
    end = row.place(drawing, tails[1], snap(-left + GAP))
    return start, end


def quad(drawing, y, pair_size, tail_size, source, sides, tracks):
    """A cross-quad stage: lower row at y facing up, its half channel, the upper half channel, upper row.

    sides holds (gate, drain) of each side; the lower row has the first side on the left, the upper row on the right.
    """
    w = max(fingers(pair_size, 2)[1], fingers(tail_size, 4)[1])
    split = TAP_SPLIT if w + TAP_NEAR > LATCHUP_REACH else 0
    lower = Row("p", y, 1, "vdd")
    lower_channel = Channel(y + CLEARANCE, 1, [[net] for net in tracks["lower"]])
    top = snap(y + 2 * CLEARANCE + (len(tracks["lower"]) + len(tracks["upper"]) - 1) * Channel.PITCH + split)
    upper = Row("p", top, -1, "vdd")
    upper_channel = Channel(top - CLEARANCE, -1, [[net] for net in tracks["upper"]])

    ends = []
    for row, order in ((lower, sides), (upper, sides[::-1])):
        ends.append(place_row(drawing, row, quad_strip(pair_size, source, order), tail_strips(tail_size, source)))
    for row, channel in ((lower, lower_channel), (upper, upper_channel)):
        if clash := check_stubs([t for t in row.terminals if t.side == "channel"]):
            raise SystemExit(f"stubs touch: {clash}")
        channel.connect(drawing, row.terminals)

    middle = snap((lower_channel.y[tracks["lower"][-1]][0] + upper_channel.y[tracks["upper"][-1]][0]) / 2)
    return {"rows": (lower, upper), "channels": (lower_channel, upper_channel), "w": w, "top": top,
            "tap": middle if split else None, "left": min(e[0] for e in ends), "right": max(e[1] for e in ends)}


def switch_strips():
    """Each reset switch as two islands mirrored about x = 0, stage 1 inside, so both outputs see one layout."""
    kind, w, l, count = fingers(RESET_1, 2)
    inner = alternate("s1n", "s1p", count)
    kind_2, w_2, l_2, count_2 = fingers(RESET_2, 2)
    outer = alternate("outn", "outp", count_2)
    return [Strip(kind_2, w_2, l_2, ["prst"] * count_2, outer), Strip(kind, w, l, ["prst"] * count, inner),
            Strip(kind, w, l, ["prst"] * count, mirrored(inner)),
            Strip(kind_2, w_2, l_2, ["prst"] * count_2, mirrored(outer))]


def place_switches(drawing, row, strips):
    total = sum(strip.width for strip in strips) + GAP * (len(strips) - 1)
    x = snap(-total / 2)
    for strip in strips:
        x = row.place(drawing, strip, x) + GAP
    return snap(-total / 2), snap(x - GAP)


def column(drawing, x, heights, span=()):
    """A met3 column at x with a via2 at each track height, drawn out over span as well."""
    for y in heights:
        drawing.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    low, high = min(*heights, *span), max(*heights, *span)
    drawing.box("met3", x - 0.185, low - 0.185, x + 0.185, high + 0.185)


def track_heights(channels, net, x):
    heights = []
    for channel in channels:
        if net in channel.y:
            channel.reach(net, x)
            heights += channel.y[net]
    return heights


def loads(drawing, bottom):
    """Dummy, r2n, r1n, r1p, r2p, dummy from the left, bottoms aligned; returns (net, x, w, bottom pad, top pad)."""
    order = [("dummy", LOAD_2), ("outn", LOAD_2), ("s1n", LOAD_1), ("s1p", LOAD_1), ("outp", LOAD_2),
             ("dummy", LOAD_2)]
    widths = {w for _, (w, _) in order}
    if len(widths) != 1:
        raise ValueError("interdigitated loads need one width")
    pitch = snap(widths.pop() + RES_SPACE)
    pads = []
    for k, (net, (w, l)) in enumerate(order):
        x = snap((k - (len(order) - 1) / 2) * pitch)
        low, high = res_high_po(drawing, x, snap(bottom + RES_HEAD), w, l)
        pads.append((net, x, w, low, high))

    # one implant over the array, since the gaps between the resistors are narrower than the rpm spacing
    reach = snap(pads[-1][1] + pads[-1][2] / 2 + 0.2)
    longest = max(l for _, (_, l) in order)
    drawing.box("rpm", -reach, bottom - 0.2, reach, bottom + 2 * RES_HEAD + longest + 0.2)
    return pads


def capacitors(drawing, top):
    """The two halves hang below top, mirrored about x = 0; returns the left and right (top plate, bottom plate)."""
    y = snap(top - 0.14 - CAP_SIDE)
    left = cap_mim_m3_1(drawing, snap(-CAP_GAP - 0.14 - CAP_SIDE), y, CAP_SIDE, CAP_SIDE)
    right = cap_mim_m3_1(drawing, snap(CAP_GAP + 0.14), y, CAP_SIDE, CAP_SIDE)
    return left, right


def cross(drawing, plate, side, net, y):
    """A met4 leg up from the inner part of a top plate, then across to net's column at height y."""
    x = COLUMNS[net]
    edge = plate[2] if side < 0 else plate[0]
    leg = sorted((edge + side * 1.5, edge + side * 2.5))
    drawing.box("met4", leg[0], plate[3] - 1.0, leg[1], y + 0.3)
    drawing.box("met4", min(leg[0], x - 0.3), y - 0.3, max(leg[1], x + 0.3), y + 0.3)
    drawing.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    drawing.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def main():
    drawing = Drawing("preamp")

    # reset switches, with their channel above
    switch_row = Row("n", 0.0, 1, "vss")
    strips = switch_strips()
    switch_left, switch_right = place_switches(drawing, switch_row, strips)
    switch_channel = Channel(CLEARANCE, 1, SWITCH_TRACKS)
    terminals = [t for t in switch_row.terminals if t.side == "channel"]
    if clash := check_stubs(terminals):
        raise SystemExit(f"stubs touch: {clash}")
    for group in (("s1p", "s1n"), ("outp", "outn"), ("prst",)):
        switch_channel.connect(drawing, [t for t in terminals if t.net in group], together=group)
    switch_w = max(strip.w for strip in strips)

    # stage 2 above the switch channel, stage 1 above stage 2 on a shared vdd rail
    top_track = max(y for heights in switch_channel.y.values() for y in heights)
    stage_2_w = max(fingers(PAIR_2, 2)[1], fingers(TAIL_2, 4)[1])
    stage_2_y = snap(top_track + Channel.WIDTH / 2 + WELL_CLEARANCE + TAP_FAR + stage_2_w)
    stage_2 = quad(drawing, stage_2_y, PAIR_2, TAIL_2, "tail2", (("s1p", "outn"), ("s1n", "outp")), STAGE_2)
    stage_1_w = max(fingers(PAIR_1, 2)[1], fingers(TAIL_1, 4)[1])
    stage_1_y = snap(stage_2["top"] + stage_2_w + TAP_NEAR + TAP_FAR + stage_1_w)
    stage_1 = quad(drawing, stage_1_y, PAIR_1, TAIL_1, "tail1", (("inp", "s1n"), ("inn", "s1p")), STAGE_1)
    stage_channels = list(stage_1["channels"]) + list(stage_2["channels"])
    channels = stage_channels + [switch_channel]

    # loads below the switch rail, capacitors below the loads
    load_top = snap(-(switch_w + TAP_FAR) - LOAD_CLEARANCE)
    load_bottom = snap(load_top - 2 * RES_HEAD - max(LOAD_1[1], LOAD_2[1]))
    pads = loads(drawing, load_bottom)
    cap_top = snap(load_bottom - CROSSING_ROOM)
    (left_top, left_bottom), (right_top, right_bottom) = capacitors(drawing, cap_top)

    # stage outputs: each column crosses every track of the channels that it lands in, the same for both sides,
    # and s1n and s1p run on into the bottom plates of the left and right capacitor
    plates = {"s1n": left_bottom, "s1p": right_bottom}
    for net, x in COLUMNS.items():
        heights = track_heights(channels, net, x)
        span = [y for channel in channels if net in channel.y for other in channel.y.values() for y in other]
        pad = next(p for p in pads if p[0] == net)[4]
        via_stack(drawing, x, pad[1], "met1", "met3")
        span.append(plates[net][3] - 0.5 if net in plates else pad[1])
        column(drawing, x, heights, span)

    # crossed top plates
    cross(drawing, left_top, -1, "s1p", cap_top + CROSSINGS["s1p"])
    cross(drawing, right_top, 1, "s1n", cap_top + CROSSINGS["s1n"])

    # joins between half channels
    for stage, joins in ((stage_1, JOINS_1), (stage_2, JOINS_2)):
        for net, x in joins.items():
            column(drawing, x, track_heights(stage["channels"], net, x))
    pbias_x = snap(stage_2["right"] - PBIAS_INSET)
    for x in (-pbias_x, pbias_x):
        column(drawing, x, track_heights(stage_channels, "pbias", x))
    for channel in channels:
        channel.draw(drawing)

    # vdd rails, taps, straps and one well over both stages
    left = snap(min(stage_1["left"], stage_2["left"]) - 2 * GAP - STRAP)
    right = -left
    for stage in (stage_2, stage_1):
        for row in stage["rows"]:
            row.finish(drawing, left, right)
        if stage["tap"] is not None:
            tap(drawing, "n", left, stage["tap"] - 0.225, right, stage["tap"] + 0.225)
    lower_rail = stage_2["rows"][0].rail_y
    upper_rail = stage_1["rows"][1].rail_y
    for x in (left, right - STRAP):
        drawing.box("met1", x, lower_rail - 0.3, x + STRAP, upper_rail + 0.3)
    drawing.box("nwell", left - 0.4, lower_rail - 0.9, right + 0.4, upper_rail + 0.9)

    # vss rail, load straps and dummy loads
    strap = snap(max(abs(p[1]) + p[2] / 2 for p in pads) + 1.0)
    switch_row.finish(drawing, min(switch_left, -strap - STRAP) - GAP, max(switch_right, strap + STRAP) + GAP)
    vss_rail = switch_row.rail_y
    feet = pads[0][3][1]
    drawing.box("met1", -strap - STRAP, feet - 1.05, strap + STRAP, feet + 1.05)
    for x in (-strap - STRAP, strap):
        drawing.box("met1", x, feet - 1.05, x + STRAP, vss_rail)
    for net, x, w, low, high in pads:
        if net == "dummy":
            end = strap + STRAP / 2 if x > 0 else -strap - STRAP / 2
            drawing.box("met1", x, high[1] - 1.05, end, high[1] + 1.05)

    # ports, and the tails, which replica devices in benches follow
    drawing.label("met1", "vdd", left + STRAP / 2, upper_rail)
    drawing.label("met1", "vss", switch_left, vss_rail)
    for net in ("s1p", "s1n", "outp", "outn"):
        drawing.label("met2", net, COLUMNS[net], switch_channel.y[net][0])
    low_x, high_x = switch_channel.spans["prst"]
    drawing.label("met2", "prst", (low_x + high_x) / 2, switch_channel.y["prst"][0])
    for net in ("inp", "inn"):
        drawing.label("met2", net, JOINS_1[net], stage_1["channels"][0].y[net][0])
    drawing.label("met2", "pbias", pbias_x, stage_2["channels"][0].y["pbias"][0])
    for stage, net in ((stage_1, "tail1"), (stage_2, "tail2")):
        drawing.label("met2", net, 0.0, stage["channels"][0].y[net][0])

    drawing.save(OUTPUT)


if __name__ == "__main__":
    main()
