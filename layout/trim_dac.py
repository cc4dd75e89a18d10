import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Channel, Drawing, Row, Strip, check_stubs, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "trim_dac.gds"

# unit current source, one size for every bit
UNIT = "pfet_01v8_lvt"
UNIT_W = 3
UNIT_L = 12

BITS = 7
COLUMNS = 8
ROWS = 16
DUMMY_TIE = "vdd"

# steering switches (width, fingers) and inverters, as in the schematic
SWITCH = "pfet_01v8_lvt"
SWITCH_L = 1
SWITCH_SIZES = {6: (4, 2), 5: (4, 1), 4: (2, 1), 3: (1, 1), 2: (1, 1), 1: (1, 1), 0: (1, 1)}
INVERTER_P = ("pfet_01v8", 0.84, 0.15)
INVERTER_N = ("nfet_01v8", 0.42, 0.15)

GAP = 0.3
CLEARANCE = 0.9
# where Row.finish puts the tap beyond the diffusion
TAP_NEAR = 0.75
TAP_FAR = 1.2
STRAP = 0.8
STRAP_SPACE = 0.8
RISER_PITCH = 0.8


def dither(size):
    """Ordered-dither ranks of a size x size square, size a power of two."""
    ranks = [[0]]
    while len(ranks) < size:
        n = len(ranks)
        corner = ((0, 2), (3, 1))
        ranks = [[4 * ranks[y % n][x % n] + corner[y // n][x // n] for x in range(2 * n)] for y in range(2 * n)]
    return ranks


def unit_map():
    """Bit of each unit by row and column, None for the spare; every bit but 0 is point-symmetric about the centre.

    The upper half is ranked by ordered dither with rank 0 next to the centre, and a cell of rank j and its
    mirror both take bit j.bit_length(), so bit 6 is a checkerboard and each lower bit a sparser lattice.
    Rank 0 holds bit 0, and its mirror is the spare.
    """
    half = ROWS // 2
    if COLUMNS != half:
        raise ValueError("the dither square needs as many columns as half the rows")
    ranks = dither(COLUMNS)
    grid = [[None] * COLUMNS for _ in range(ROWS)]
    for row in range(half, ROWS):
        for column in range(COLUMNS):
            rank = ranks[(row - half) % half][(column - COLUMNS // 2) % COLUMNS]
            grid[row][column] = rank.bit_length()
            grid[ROWS - 1 - row][COLUMNS - 1 - column] = rank.bit_length() if rank else None

    # weights and centroids
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    for bit in range(BITS):
        cells = [(c, r) for r in range(ROWS) for c in range(COLUMNS) if grid[r][c] == bit]
        if len(cells) != 2 ** bit:
            raise ValueError(f"bit {bit} has {len(cells)} units")
        middle = (sum(c for c, _ in cells) / len(cells), sum(r for _, r in cells) / len(cells))
        if bit and middle != centre:
            raise ValueError(f"bit {bit} has its centroid at {middle}")
    return grid


def island(pair):
    """Two units sharing a source; the first unit's drain is on the left."""
    gates = ["pbias" if bit is not None else DUMMY_TIE for bit in pair]
    drains = [f"d{bit}" if bit is not None else DUMMY_TIE for bit in pair]
    return Strip(UNIT, UNIT_W, UNIT_L, gates, [drains[0], "vdd", drains[1]])


def array_rows(grid):
    """Units of each drawn row, bottom to top, with a dummy row below and above and a dummy at each end."""
    rows = [[None] * (COLUMNS + 2)]
    rows += [[None] + list(grid[r]) + [None] for r in range(ROWS)]
    rows.append([None] * (COLUMNS + 2))
    return rows


def tracks(bits, slots):
    """Drain tracks nearest the row, most units first, then pbias in the middle of the channel."""
    ordered = sorted(bits, reverse=True)
    return [[f"d{bit}"] for bit in ordered] + [[] for _ in range(slots - len(ordered))] + [["pbias"]]


def place_array(drawing, grid, base):
    """Unit rows from base up; returns the rows, each active row with its channel, and the array width."""
    units = array_rows(grid)
    slots = max(len({bit for bit in row if bit is not None}) for row in units)
    rail_pitch = snap(2 * UNIT_W + TAP_NEAR + TAP_FAR)
    channel_pitch = snap(2 * CLEARANCE + 2 * slots * Channel.PITCH)

    # rows alternate between facing a shared rail and facing a shared channel, so the bottom dummy
    # row shares its rail with the first active row and the top one with the last
    rows, channels = [], []
    y = base
    for index, row_units in enumerate(units):
        facing = -1 if index % 2 == 0 else 1
        row = Row("p", y, facing, "vdd")
        x = 0.0
        for k in range(0, len(row_units), 2):
            x = row.place(drawing, island(row_units[k:k + 2]), x) + GAP
        bits = {bit for bit in row_units if bit is not None}
        if bits:
            channels.append((row, Channel(y + facing * CLEARANCE, facing, tracks(bits, slots))))
        rows.append(row)
        y = snap(y + (rail_pitch if facing == -1 else channel_pitch))
    return rows, channels, x - GAP


def switch_strips():
    """Per bit, MSB first: the switch island, and the inverter's pmos and nmos."""
    groups = []
    for bit in range(BITS - 1, -1, -1):
        w, fingers = SWITCH_SIZES[bit]
        on, off, drain = f"trim{bit}", f"trimb{bit}", f"d{bit}"
        if fingers == 2:
            switch = Strip(SWITCH, w, SWITCH_L, [off, on, on, off], ["s1p", drain, "s1n", drain, "s1p"])
        else:
            switch = Strip(SWITCH, w, SWITCH_L, [off, on], ["s1p", drain, "s1n"])
        kind, w, l = INVERTER_P
        pmos = Strip(kind, w, l, [on], [off, "vdd"])
        kind, w, l = INVERTER_N
        nmos = Strip(kind, w, l, [on], [off, "vss"])
        groups.append((drain, switch, pmos, nmos))
    return groups


def switch_rows():
    """The inverter nmos row at the bottom, the channel, and the switch and inverter pmos row above it."""
    channel = Channel(CLEARANCE, 1, [[f"trim{bit}" for bit in range(BITS)], [f"trimb{bit}" for bit in range(BITS)],
                                     ["s1n"], ["s1p"], [f"d{bit}" for bit in range(BITS)]])
    n_row = Row("n", 0.0, 1, "vss")
    p_row = Row("p", snap(2 * CLEARANCE + (len(channel.tracks) - 1) * Channel.PITCH), -1, "vdd")
    return p_row, n_row, channel


def place_switches(drawing, groups, p_row, n_row, start):
    """Each bit's switch island, then its inverter with the nmos under the pmos; returns the risers and right end."""
    risers = {}
    x = start
    for drain, switch, pmos, nmos in groups:
        x = p_row.place(drawing, switch, x) + GAP
        risers[drain] = snap(switch.x0 + 1.5 * switch.pitch)
        p_row.place(drawing, pmos, x)
        x = n_row.place(drawing, nmos, x) + GAP
    return risers, x - GAP


def riser(drawing, net, x, channels):
    """A met3 line at x over every track of net, with a via2 on each."""
    heights = []
    for channel in channels:
        if net in channel.y:
            channel.reach(net, x)
            heights += channel.y[net]
    for y in heights:
        drawing.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box("met3", x - 0.185, min(heights) - 0.185, x + 0.185, max(heights) + 0.185)


def main():
    grid = unit_map()
    drawing = Drawing("trim_dac")

    # array above the switch block's rail, the block under the middle of the array
    groups = switch_strips()
    p_row, n_row, switch_channel = switch_rows()
    widest = max(strip.w for group in groups for strip in group[1:3])
    rows, channels, width = place_array(drawing, grid, snap(p_row.y + widest + TAP_FAR + CLEARANCE))
    block = sum(switch.width + pmos.width + 2 * GAP for _, switch, pmos, _ in groups) - GAP
    start = snap(width / 2 - block / 2)
    risers, block_right = place_switches(drawing, groups, p_row, n_row, start)

    # stubs to the tracks
    for row, channel in channels:
        if clash := check_stubs([t for t in row.terminals if t.side == "channel"]):
            raise SystemExit(f"stubs touch: {clash}")
        channel.connect(drawing, row.terminals)
    switch_terminals = [t for row in (p_row, n_row) for t in row.terminals if t.side == "channel"]
    if clash := check_stubs(switch_terminals):
        raise SystemExit(f"stubs touch: {clash}")
    switch_channel.connect(drawing, switch_terminals)

    # drain and bias risers
    every = [channel for _, channel in channels] + [switch_channel]
    for net, x in risers.items():
        riser(drawing, net, x, every)
    riser(drawing, "pbias", snap(start - 2 * RISER_PITCH), every)
    for channel in every:
        channel.draw(drawing)

    # rails, straps and one well
    left, right = -STRAP_SPACE - STRAP, snap(width + STRAP_SPACE + STRAP)
    for row in rows + [p_row]:
        row.finish(drawing, left, right)
    n_row.finish(drawing, start - 0.3, block_right + 0.3)
    low = p_row.rail_y - 0.3
    high = max(row.rail_y for row in rows) + 0.3
    drawing.box("met1", left, low, left + STRAP, high)
    drawing.box("met1", right - STRAP, low, right, high)
    top = rows[-1].y + 0.4
    drawing.box("nwell", left - 0.4, p_row.y - 0.4, right + 0.4, top)

    # ports
    drawing.label("met1", "vdd", left + 0.4, high - 0.3)
    drawing.label("met1", "vss", start, n_row.rail_y)
    for net in ["s1p", "s1n"] + [f"trim{bit}" for bit in range(BITS)]:
        low_x, high_x = switch_channel.spans[net]
        drawing.label("met2", net, (low_x + high_x) / 2, switch_channel.y[net][0])
    pbias_channel = channels[0][1]
    drawing.label("met2", "pbias", snap(start - 2 * RISER_PITCH), pbias_channel.y["pbias"][0])

    drawing.save(OUTPUT)


if __name__ == "__main__":
    main()
