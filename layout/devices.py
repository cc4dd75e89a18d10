import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# threshold marker of each device
MOS = {"nfet_01v8": None, "nfet_01v8_lvt": "lvtn", "pfet_01v8": None, "pfet_01v8_lvt": "lvtn"}

# cut size, then enclosure (all sides, one direction) by the layer below and above
CUTS = {
    "licon": (0.17, None, (0.0, 0.08)),
    "mcon": (0.17, (0.0, 0.0), (0.03, 0.06)),
    "via1": (0.15, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.2, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.2, (0.06, 0.09), (0.065, 0.065)),
}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
METAL_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

# mos strip geometry
PITCH = 0.85
SD_END = 0.15
PAD_NEAR = 0.3
PAD_FAR = 0.47
CONTACT = 0.17
STUB = 0.26
ENDCAP = 0.13
IMPLANT = 0.125
VT_MARGIN = 0.18
WELL_MARGIN = 0.18


def nm(value):
    units = round(value * 1000)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name):
        if name not in self.index:
            number, datatype = LAYERS[name]
            self.index[name] = self.layout.layer(number, datatype)
        return self.index[name]

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        if left == right or bottom == top:
            raise ValueError(f"empty {layer} box at {x0}, {y0}")
        self.cell.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))

    def label(self, metal, text, x, y):
        number, datatype = LABELS[metal]
        index = self.layout.layer(number, datatype)
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(nm(snap(x)), nm(snap(y))))))

    def bounds(self):
        box = self.cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def write(self, path):
        self.layout.write(str(path))

    def save(self, path):
        """Write the GDS, making its folder, and report the block's size."""
        path.parent.mkdir(parents=True, exist_ok=True)
        self.write(path)
        x0, y0, x1, y1 = self.bounds()
        print(f"{self.cell.name} {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {path}")


def cut_array(drawing, cut, x0, y0, x1, y1, spacing):
    """Cuts of one size, centred in a box, as many as fit in each direction."""
    size = CUTS[cut][0]
    pitch = size + spacing
    columns = max(1, int((x1 - x0 + spacing) / pitch + 1e-9))
    rows = max(1, int((y1 - y0 + spacing) / pitch + 1e-9))
    first_x = snap((x0 + x1) / 2 - (columns * pitch - spacing) / 2)
    first_y = snap((y0 + y1) / 2 - (rows * pitch - spacing) / 2)
    for column in range(columns):
        for row in range(rows):
            x = first_x + column * pitch
            y = first_y + row * pitch
            drawing.box(cut, x, y, x + size, y + size)
    return columns * rows


def pad_size(metal, below, above):
    """Landing pad of a metal between two point cuts, wide in x."""
    half_x = half_y = METAL_WIDTH[metal] / 2
    needs = []
    if below:
        needs.append((CUTS[below][0], CUTS[below][2]))
    if above:
        needs.append((CUTS[above][0], CUTS[above][1]))
    for size, (around, one_way) in needs:
        half_x = max(half_x, size / 2 + one_way)
        half_y = max(half_y, size / 2 + around)
    while 4 * half_x * half_y < MIN_AREA[metal] - 1e-9:
        half_y += 0.005
    return snap(half_x), snap(half_y)


def via_stack(drawing, x, y, bottom, top):
    """Point cuts and pads from one metal (li to met4) to a higher one, centred at x, y."""
    start, end = STACK.index(bottom), STACK.index(top)
    for position in range(start, end + 1, 2):
        metal = STACK[position]
        below = STACK[position - 1] if position > start else None
        above = STACK[position + 1] if position < end else None
        half_x, half_y = pad_size(metal, below, above)
        drawing.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)
        if above:
            half = CUTS[above][0] / 2
            drawing.box(above, x - half, y - half, x + half, y + half)


def poly_contact(drawing, x, y):
    """Licon on a poly pad, with li, mcon and a met1 pad, centred at x, y."""
    half = CONTACT / 2
    drawing.box("poly", x - half - 0.05, y - half - 0.08, x + half + 0.05, y + half + 0.08)
    drawing.box("licon", x - half, y - half, x + half, y + half)
    drawing.box("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    drawing.box("li", x - half, y - half - 0.09, x + half, y + half + 0.09)
    via_stack(drawing, x, y, "li", "met1")


class Terminal:
    def __init__(self, net, x, y, side):
        self.net = net
        self.x = x
        self.y = y
        self.side = side

    def __repr__(self):
        return f"Terminal({self.net}, {self.x:.3f}, {self.y:.3f}, {self.side})"


class Strip:
    """One diffusion island: gates[i] lies between nets[i] and nets[i + 1].

    The island's channel-side edge is at y, the diffusion grows away from the channel, and facing is
    -1 when the channel lies below. Nets in rail name the supply of the row; their contacts and gates
    face the rail, every other terminal faces the channel. Nets in bare get no contact, and the supply
    regions whose indices are in shield also reach the channel, to tie shield tracks.
    """

    def __init__(self, kind, w, l, gates, nets, bare=(), shield=()):
        if len(nets) != len(gates) + 1:
            raise ValueError("a strip needs one more net than gates")
        if kind not in MOS:
            raise ValueError(f"unknown device {kind}")
        if kind.startswith("nfet_01v8_lvt") and w < 0.42:
            raise ValueError("nfet_01v8_lvt has no model under 0.42 um")
        self.kind, self.w, self.l = kind, w, l
        self.gates, self.nets, self.bare, self.shield = list(gates), list(nets), set(bare), set(shield)
        self.pitch = max(PITCH, snap(l + 0.5))

    @property
    def width(self):
        return len(self.gates) * self.pitch + 2 * SD_END

    def draw(self, drawing, x, y, facing, rail):
        self.x0 = x + SD_END
        terminals = []

        def to_y(u):
            return y - facing * u

        def box(layer, x0, u0, x1, u1):
            drawing.box(layer, x0, to_y(u0), x1, to_y(u1))

        w, l = self.w, self.l
        left, right = x, x + self.width
        box("diff", left, 0, right, w)

        # source and drain contacts
        half = CONTACT / 2
        for k, net in enumerate(self.nets):
            if net in self.bare:
                continue
            center = self.x0 + k * self.pitch
            rows = max(1, int((w - 0.08 + 0.17) / 0.34 + 1e-9))
            first = snap(w / 2 - (rows * 0.34 - 0.17) / 2)
            for row in range(rows):
                u = first + row * 0.34
                box("licon", center - half, u, center + half, u + CONTACT)
            low, high = first - 0.08, first + rows * 0.34 - 0.17 + 0.08
            if high - low < 0.35:
                grow = snap((0.35 - (high - low)) / 2 + 0.0025)
                low, high = low - grow, high + grow
            box("li", center - half, low, center + half, high)
            count = max(1, int((high - low + 0.19) / 0.36 + 1e-9))
            start = snap((low + high) / 2 - (count * 0.36 - 0.19) / 2)
            for row in range(count):
                u = start + row * 0.36
                box("mcon", center - half, u, center + half, u + CONTACT)
            metal_low, metal_high = start - 0.06, start + count * 0.36 - 0.19 + 0.06
            box("met1", center - STUB / 2, metal_low, center + STUB / 2, metal_high)
            side = "rail" if net == rail else "channel"
            edge = metal_high if side == "rail" else metal_low
            terminals.append(Terminal(net, center, to_y(edge), side))
            if side == "rail" and k in self.shield:
                terminals.append(Terminal(net, center, to_y(metal_low), "channel"))

        # gates with their contacts
        for k, net in enumerate(self.gates):
            center = self.x0 + (k + 0.5) * self.pitch
            if net == rail:
                u_pad = w + PAD_NEAR + half
                box("poly", center - l / 2, -ENDCAP, center + l / 2, u_pad)
                side = "rail"
                edge = u_pad + 0.175 - 0.0
            else:
                u_pad = -(PAD_NEAR + half)
                box("poly", center - l / 2, u_pad, center + l / 2, w + ENDCAP)
                side = "channel"
                edge = u_pad - 0.175
            pad_half = max(l / 2, half + 0.05)
            box("poly", center - pad_half, u_pad - half - 0.08, center + pad_half, u_pad + half + 0.08)
            box("licon", center - half, u_pad - half, center + half, u_pad + half)
            box("npc", center - half - 0.1, u_pad - half - 0.1, center + half + 0.1, u_pad + half + 0.1)
            box("li", center - half, u_pad - half - 0.09, center + half, u_pad + half + 0.09)
            box("mcon", center - half, u_pad - half, center + half, u_pad + half)
            box("met1", center - STUB / 2, u_pad - 0.175, center + STUB / 2, u_pad + 0.175)
            terminals.append(Terminal(net, center, to_y(edge), side))

        self.terminals = terminals
        return terminals


class Row:
    """Strips of one device type in a line, sharing implant, threshold marker, well and a tap rail.

    y is the channel-side edge of the diffusion; facing is -1 when the channel lies below.
    """

    def __init__(self, polarity, y, facing, rail):
        self.polarity = polarity
        self.y, self.facing, self.rail = y, facing, rail
        self.strips = []
        self.terminals = []

    def place(self, drawing, strip, x):
        if (strip.kind[0] == "p") != (self.polarity == "p"):
            raise ValueError(f"{strip.kind} in a {self.polarity} row")
        self.terminals += strip.draw(drawing, x, self.y, self.facing, self.rail)
        self.strips.append((x, strip))
        return x + strip.width

    def to_y(self, u):
        return self.y - self.facing * u

    def finish(self, drawing, left, right, gap=0.75, tap=0.45, rail=0.6):
        """Implant, threshold markers, well and the tap rail; returns the rail's far edge."""
        widest = max(strip.w for _, strip in self.strips)
        implant, tap_implant = ("psdm", "nsdm") if self.polarity == "p" else ("nsdm", "psdm")
        drawing.box(implant, left - IMPLANT, self.to_y(-IMPLANT), right + IMPLANT, self.to_y(widest + IMPLANT))
        for x, strip in self.strips:
            vt = MOS[strip.kind]
            if vt:
                drawing.box(vt, x - VT_MARGIN, self.to_y(-VT_MARGIN), x + strip.width + VT_MARGIN,
                            self.to_y(strip.w + VT_MARGIN))

        # tap rail
        near = widest + gap
        far = near + tap
        drawing.box("tap", left, self.to_y(near), right, self.to_y(far))
        drawing.box(tap_implant, left - IMPLANT, self.to_y(near - IMPLANT), right + IMPLANT, self.to_y(far + IMPLANT))
        middle = (near + far) / 2
        cut_array(drawing, "licon", left + 0.12, min(self.to_y(middle - 0.085), self.to_y(middle + 0.085)),
                  right - 0.12, max(self.to_y(middle - 0.085), self.to_y(middle + 0.085)), 0.17)
        drawing.box("li", left, self.to_y(middle - 0.085), right, self.to_y(middle + 0.085))
        cut_array(drawing, "mcon", left + 0.06, min(self.to_y(middle - 0.085), self.to_y(middle + 0.085)),
                  right - 0.06, max(self.to_y(middle - 0.085), self.to_y(middle + 0.085)), 0.19)
        rail_near, rail_far = middle - rail / 2, middle + rail / 2
        drawing.box("met1", left, self.to_y(rail_near), right, self.to_y(rail_far))
        for terminal in self.terminals:
            if terminal.side == "rail":
                drawing.box("met1", terminal.x - STUB / 2, terminal.y, terminal.x + STUB / 2,
                            self.to_y(rail_near + 0.01))
        self.rail_y = self.to_y(middle)
        if self.polarity == "p":
            drawing.box("nwell", left - 0.4, self.to_y(-0.4), right + 0.4, self.to_y(far + WELL_MARGIN + 0.12))
        return self.to_y(rail_far)


class Channel:
    """Horizontal met2 tracks between a row and the next; tracks[i] lists the nets that share track i.

    A net may hold several tracks, as a supply does for shields on both sides of a pair.
    """

    PITCH = 0.46
    WIDTH = 0.3
    END = 0.2

    def __init__(self, first_y, direction, tracks):
        self.tracks = tracks
        self.y = {}
        for index, nets in enumerate(tracks):
            for net in nets:
                self.y.setdefault(net, []).append(snap(first_y + direction * index * self.PITCH))
        self.spans = {}

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def connect(self, drawing, terminals, together=()):
        """A met1 stub from each channel-side terminal to its net's farthest track, with a via on each.

        The stubs of the nets in together all end at the farthest of their tracks, so that a pair's
        stubs have one length whichever of its tracks lies nearer the row.
        """
        for terminal in terminals:
            if terminal.side != "channel":
                continue
            if terminal.net not in self.y:
                raise ValueError(f"{terminal.net} has no track")
            tracks = self.y[terminal.net]
            ends = [y for net in together for y in self.y[net]] if terminal.net in together else tracks
            farthest = max(ends, key=lambda y: abs(y - terminal.y))
            toward = 1 if farthest > terminal.y else -1
            drawing.box("met1", terminal.x - STUB / 2, terminal.y, terminal.x + STUB / 2, farthest + toward * 0.16)
            for y in tracks:
                drawing.box("via1", terminal.x - 0.075, y - 0.075, terminal.x + 0.075, y + 0.075)
            self.reach(terminal.net, terminal.x)

    def draw(self, drawing):
        for index, nets in enumerate(self.tracks):
            spans = sorted((self.spans[net], net) for net in nets if net in self.spans)
            for (a, first), (b, second) in zip(spans, spans[1:]):
                if b[0] - a[1] < 2 * self.END + 0.14:
                    raise ValueError(f"{first} and {second} overlap on track {index}")
            y = None
            for (low, high), net in spans:
                y = self.y[net][[n for n, names in enumerate(self.tracks) if net in names].index(index)]
                drawing.box("met2", low - self.END, y - self.WIDTH / 2, high + self.END, y + self.WIDTH / 2)


def riser(drawing, x, y0, y1, span=()):
    """A met3 line joining two met2 tracks at x, drawn out to any heights in span as well."""
    for y in (y0, y1):
        drawing.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    low, high = min(y0, y1, *span), max(y0, y1, *span)
    drawing.box("met3", x - 0.185, low - 0.185, x + 0.185, high + 0.185)


def check_stubs(terminals, spacing=0.14):
    """Met1 stubs of different nets that would touch; an empty list when the channel is clean."""
    found = []
    ordered = sorted(terminals, key=lambda t: t.x)
    for i, a in enumerate(ordered):
        for b in ordered[i + 1:]:
            if b.x - a.x >= STUB + spacing - 1e-9:
                break
            if a.net != b.net:
                found.append((a, b))
    return found


def tap(drawing, kind, x0, y0, x1, y1):
    """A substrate (ptap) or well (ntap) contact strip with li and a met1 strap; kind is "p" or "n"."""
    implant = "psdm" if kind == "p" else "nsdm"
    drawing.box("tap", x0, y0, x1, y1)
    drawing.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    middle = (y0 + y1) / 2
    cut_array(drawing, "licon", x0 + 0.12, middle - 0.085, x1 - 0.12, middle + 0.085, 0.17)
    drawing.box("li", x0, middle - 0.085, x1, middle + 0.085)
    cut_array(drawing, "mcon", x0 + 0.06, middle - 0.085, x1 - 0.06, middle + 0.085, 0.19)
    drawing.box("met1", x0, middle - 0.145, x1, middle + 0.145)


def well(drawing, x0, y0, x1, y1):
    drawing.box("nwell", x0, y0, x1, y1)


RES_HEAD = 2.16
RES_SLOT = (0.19, 2.0)
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def res_high_po(drawing, x, y, w, l):
    """A straight res_high_po segment along y from y, its body l long; returns the met1 pad centres of both ends.

    Each head holds licon slots 0.19 by 2.0 um, as the kit's cells do, under li and a met1 strap.
    """
    if w not in RES_WIDTHS:
        raise ValueError(f"res_high_po comes in widths {RES_WIDTHS}, not {w}")
    left, right = x - w / 2, x + w / 2
    bottom, top = y - RES_HEAD, y + l + RES_HEAD
    drawing.box("poly", left, bottom, right, top)
    drawing.box("poly_res", left, y, right, y + l)
    margin = max(0.2, snap((1.27 - w) / 2 + 0.0025))
    drawing.box("rpm", left - margin, bottom - 0.2, right + margin, top + 0.2)
    drawing.box("psdm", left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    drawing.box("npc", left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
    slots = max(1, int((w - 0.16 + 0.35) / (RES_SLOT[0] + 0.35) + 1e-9))
    first = snap(x - (slots * (RES_SLOT[0] + 0.35) - 0.35) / 2)
    ends = []
    for start in (bottom + 0.08, top - 0.08 - RES_SLOT[1]):
        for k in range(slots):
            left_slot = first + k * (RES_SLOT[0] + 0.35)
            drawing.box("licon", left_slot, start, left_slot + RES_SLOT[0], start + RES_SLOT[1])
        drawing.box("li", left, start - 0.08, right, start + RES_SLOT[1] + 0.08)
        cut_array(drawing, "mcon", left, start, right, start + RES_SLOT[1], 0.19)
        drawing.box("met1", left, start - 0.05, right, start + RES_SLOT[1] + 0.05)
        ends.append((x, start + RES_SLOT[1] / 2))
    return ends


def cap_mim_m3_1(drawing, x, y, w, l):
    """A cap_mim_m3_1 of w by l um of capm with its lower left corner at x, y.

    The met3 bottom plate surrounds the capm by 0.14 um and the met4 top plate reaches it through via3 cuts;
    returns the top plate's and the bottom plate's met4 and met3 boxes.
    """
    if min(w, l) < 1.0:
        raise ValueError("cap_mim_m3_1 needs at least 1 um a side")
    drawing.box("capm", x, y, x + w, y + l)
    bottom = (x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    drawing.box("met3", *bottom)
    cut_array(drawing, "via3", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14, 0.2)
    top = (x + 0.05, y + 0.05, x + w - 0.05, y + l - 0.05)
    drawing.box("met4", *top)
    return top, bottom
