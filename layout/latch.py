import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Channel, Drawing, Row, Strip, check_stubs, riser, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "latch.gds"

# pmos row, left to right
# the core, from one sr latch half to the other, is mirrored about the middle of the cross-coupled pair, and each
# matched island ends in dummies whose gate, source and drain sit on the island's end net
# the sr half that outp drives sits on the left and the one that outn drives on the right, which keeps the two
# outputs short and of one length
P_STRIPS = [
    Strip("pfet_01v8", 2, 0.15, ["strobe"], ["strobe_b", "vdd"]),
    Strip("pfet_01v8", 4, 0.15, ["outp", "q"], ["vdd", "srp3", "qb"], bare={"srp3"}),
    Strip("pfet_01v8", 2, 0.15, ["strobe_b", "strobe_b"], ["vdd", "tail", "vdd"]),
    Strip("pfet_01v8", 2, 0.15, ["mid_p", "inn", "inn", "mid_p"], ["mid_p", "mid_p", "outp", "mid_p", "mid_p"]),
    Strip("pfet_01v8_lvt", 2, 0.35, ["tail", "outn", "outn", "outp", "outp", "tail"],
          ["tail", "tail", "mid_p", "tail", "mid_n", "tail", "tail"]),
    Strip("pfet_01v8", 2, 0.15, ["mid_n", "inp", "inp", "mid_n"], ["mid_n", "mid_n", "outn", "mid_n", "mid_n"]),
    Strip("pfet_01v8", 2, 0.15, ["strobe_b", "strobe_b"], ["vdd", "tail", "vdd"]),
    Strip("pfet_01v8", 4, 0.15, ["qb", "outn"], ["q", "srp1", "vdd"], bare={"srp1"}),
]
CORE = 4

# nmos row, each strip centred under a pmos strip or no further left than one
# q and qb cross the core in the pmos channel alone; a name after a dot marks a piece of a net that rises
# to that channel on its own
N_STRIPS = [
    ("left", 0, Strip("nfet_01v8", 1, 0.15, ["strobe"], ["strobe_b", "vss"])),
    ("center", 1, Strip("nfet_01v8", 0.84, 0.15, ["q.left", "outp"], ["vss", "qb", "vss"])),
    ("center", 3, Strip("nfet_01v8", 0.5, 0.15, ["strobe_b"], ["outp", "vss"])),
    ("center", 4, Strip("nfet_01v8_lvt", 1.5, 0.15, ["vss", "outn", "outn", "outp", "outp", "vss"],
                        ["vss", "vss", "outp", "vss", "outn", "vss", "vss"])),
    ("center", 5, Strip("nfet_01v8", 0.5, 0.15, ["strobe_b"], ["vss", "outn"])),
    ("center", 7, Strip("nfet_01v8", 0.84, 0.15, ["outn", "qb.right"], ["vss", "q", "vss"])),
]

# deadline latch, right of the core, in columns of a pmos strip over an nmos strip, each centred in its column
# the master is mirrored about the middle of its low-threshold pair, with mp, drv_n and the qb write on the left
# drv_n and drv_p leave the master 4.6 um apart, and the slave switches and nand gates that they drive sit 4.6 um
# apart as well, so the two are of one length
COLUMNS = [
    (None, Strip("nfet_01v8_lvt", 3, 0.15, ["clk", "qb.right"], ["vss", "mw_p", "mp"], bare={"mw_p"})),
    (Strip("pfet_01v8", 2, 0.15, ["mp"], ["drv_n", "vdd"]),
     Strip("nfet_01v8", 1, 0.15, ["mp"], ["drv_n.buffer", "vss"])),
    (Strip("pfet_01v8_lvt", 3, 0.35, ["mn", "mp"], ["mp", "vdd", "mn"]),
     Strip("nfet_01v8_lvt", 2, 0.15, ["mn", "mp"], ["mp", "vss", "mn"])),
    (Strip("pfet_01v8", 2, 0.15, ["mn"], ["vdd", "drv_p"]),
     Strip("nfet_01v8", 1, 0.15, ["mn"], ["vss", "drv_p.buffer"])),
    (None, Strip("nfet_01v8_lvt", 3, 0.15, ["q", "clk"], ["mn", "mw_n", "vss"], bare={"mw_n"})),
    (Strip("pfet_01v8", 2, 0.15, ["s_in"], ["bit", "vdd"]), Strip("nfet_01v8", 1, 0.15, ["s_in"], ["bit", "vss"])),
    (Strip("pfet_01v8", 1.5, 0.15, ["clk", "clk"], ["s_in", "drv_n", "s_in"]),
     Strip("nfet_01v8", 1.5, 0.15, ["ck_b", "ck_b"], ["s_in", "drv_n", "s_in"])),
    (Strip("pfet_01v8", 0.42, 0.15, ["s_out", "s_in"], ["s_in", "vdd", "s_out"]),
     Strip("nfet_01v8", 0.42, 0.15, ["s_out", "s_in"], ["s_in", "vss", "s_out"])),
    (Strip("pfet_01v8", 1.5, 0.15, ["clk", "clk"], ["s_out", "drv_p", "s_out"]),
     Strip("nfet_01v8", 1.5, 0.15, ["ck_b", "ck_b"], ["s_out", "drv_p", "s_out"])),
    (Strip("pfet_01v8", 1, 0.15, ["drv_n", "window"], ["vdd", "dn_b", "vdd"]),
     Strip("nfet_01v8", 1.5, 0.15, ["drv_n", "window"], ["dn_b", "dn_s", "vss"], bare={"dn_s"})),
    (Strip("pfet_01v8", 3, 0.15, ["dn_b", "dn_b"], ["dump_n", "vdd", "dump_n"]),
     Strip("nfet_01v8", 2, 0.15, ["dn_b"], ["dump_n", "vss"])),
    (Strip("pfet_01v8", 1, 0.15, ["drv_p", "window"], ["vdd", "dp_b", "vdd"]),
     Strip("nfet_01v8", 1.5, 0.15, ["drv_p", "window"], ["dp_b", "dp_s", "vss"], bare={"dp_s"})),
    (Strip("pfet_01v8", 3, 0.15, ["dp_b", "dp_b"], ["dump_p", "vdd", "dump_p"]),
     Strip("nfet_01v8", 2, 0.15, ["dp_b"], ["dump_p", "vss"])),
    (Strip("pfet_01v8", 2, 0.15, ["clk", "clk"], ["ck_b", "vdd", "ck_b"]),
     Strip("nfet_01v8", 1, 0.15, ["clk", "clk"], ["ck_b", "vss", "ck_b"])),
]

# tracks, nearest the row first; nets in one list share a track
# outp and outn run on mirrored spans with an empty track on each side, and no stub of theirs crosses strobe_b,
# whose falling edge would otherwise kick one output more than the other at the start of a decision
# each pair of the deadline latch takes a near and a far track in the one channel and the reverse in the other,
# which gives its two nets stubs and risers of one length
P_TRACKS = [
    ["strobe", "tail", "mp", "s_out", "dn_b", "dp_b", "ck_b"],
    ["mid_p", "mid_n", "mn", "s_in", "window"],
    ["inn", "inp", "clk"],
    [],
    ["outn", "drv_p"],
    ["bit"],
    ["outp", "drv_n"],
    ["dump_n", "dump_p"],
    ["q"],
    ["qb"],
    ["strobe_b"],
]
N_TRACKS = [
    ["strobe", "mn", "s_in", "dn_b", "dp_b"],
    ["outp", "mp", "s_out", "window"],
    ["bit", "ck_b"],
    ["outn", "drv_n.buffer", "drv_n", "dump_n", "dump_p"],
    ["clk"],
    ["qb", "qb.right", "drv_p.buffer", "drv_p"],
    ["q.left", "q"],
    ["strobe_b"],
]
PAIR = ("outp", "outn")

# met3 risers between the two channels, those of q and qb mirrored about the middle of the core
# drv_n and drv_p rise beside their buffers and again at the slave, so that each crosses the master only once, in
# the pmos channel, far from the tracks of mp and mn
RISERS = {
    "strobe": 0.57, "qb": 1.3, "q.left": 2.0, "qb.right": 23.5, "q": 24.2, "strobe_b": 25.0,
    "drv_n.buffer": 26.2, "mp": 28.1, "mn": 30.1, "drv_p.buffer": 32.0, "bit": 34.3, "drv_n": 36.6, "s_in": 37.45,
    "s_out": 40.35, "drv_p": 41.2, "dn_b": 43.5, "dump_n": 45.375, "window": 46.65, "dp_b": 48.1,
    "dump_p": 49.975, "ck_b": 51.85, "clk": 52.7,
}
PAIR_RISER = 0.85

PORTS = ["inp", "inn", "strobe", "clk", "window", "bit", "dump_p", "dump_n"]
PROBES = ["q", "qb", "outp", "outn", "mp", "mn", "drv_p", "drv_n"]
GAP = 0.3
TRACK_CLEARANCE = 0.9


def place_rows(drawing, p_row, n_row):
    """Both rows from the left; returns the right end and the middle of the core."""
    x, p_left = 0.0, []
    for strip in P_STRIPS:
        p_left.append(x)
        x = p_row.place(drawing, strip, x) + GAP
    p_end = x
    x = 0.0
    for anchor, index, strip in N_STRIPS:
        if anchor == "center":
            middle = p_left[index] + P_STRIPS[index].width / 2
            start = middle - strip.width / 2
            if start < x - 1e-9:
                raise ValueError(f"nmos strip under pmos strip {index} overlaps its neighbour")
        else:
            start = max(x, p_left[index])
        x = n_row.place(drawing, strip, start) + GAP
    x = max(x, p_end)
    for column in COLUMNS:
        width = max(strip.width for strip in column if strip)
        for row, strip in zip((p_row, n_row), column):
            if strip:
                row.place(drawing, strip, snap(x + (width - strip.width) / 2))
        x += width + GAP
    return x - GAP, p_left[CORE] + P_STRIPS[CORE].width / 2


def mirror(channel, middle):
    """outp and outn spans made mirror images of each other about the middle of the core."""
    first, second = PAIR
    for net, other in ((first, second), (second, first)):
        low, high = channel.spans[other]
        channel.reach(net, 2 * middle - high)
        channel.reach(net, 2 * middle - low)


def main():
    # rows and channels, bottom to top: vss rail, nmos row, its channel, the pmos channel, pmos row, vdd rail
    n_row = Row("n", 0, 1, "vss")
    n_channel = Channel(TRACK_CLEARANCE, 1, N_TRACKS)
    p_first = TRACK_CLEARANCE + (len(N_TRACKS) + len(P_TRACKS) - 1) * Channel.PITCH
    p_channel = Channel(p_first, -1, P_TRACKS)
    p_row = Row("p", p_first + TRACK_CLEARANCE, -1, "vdd")
    drawing = Drawing("latch")
    right, middle = place_rows(drawing, p_row, n_row)

    for row, channel in ((p_row, p_channel), (n_row, n_channel)):
        if clash := check_stubs([t for t in row.terminals if t.side == "channel"]):
            raise SystemExit(f"stubs touch: {clash}")
        channel.connect(drawing, row.terminals, together=PAIR)
    # outp and outn rise mirrored about the middle of the core, over one length
    pair_span = [channel.y[net][0] for channel in (n_channel, p_channel) for net in PAIR]
    for net, x in list(RISERS.items()) + [("outp", middle - PAIR_RISER), ("outn", middle + PAIR_RISER)]:
        whole = net.split(".")[0]
        n_channel.reach(net, x)
        p_channel.reach(whole, x)
        riser(drawing, x, n_channel.y[net][0], p_channel.y[whole][0], pair_span if net in PAIR else ())
    for channel in (n_channel, p_channel):
        mirror(channel, middle)
        channel.draw(drawing)

    left = -0.3
    n_row.finish(drawing, left, right + 0.3)
    p_row.finish(drawing, left, right + 0.3)
    drawing.label("met1", "vss", left + 0.5, n_row.rail_y)
    drawing.label("met1", "vdd", left + 0.5, p_row.rail_y)
    # inner nets that benches probe are labelled too, so that every extraction keeps their names
    for net in PORTS + PROBES:
        channel = p_channel if net in p_channel.spans else n_channel
        low, high = channel.spans[net]
        drawing.label("met2", net, (low + high) / 2, channel.y[net][0])

    drawing.save(OUTPUT)


if __name__ == "__main__":
    main()
