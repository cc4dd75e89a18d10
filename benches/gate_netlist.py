import re
from collections import Counter
from dataclasses import dataclass, field

POWER_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
BUFFERS = ("buf", "clkbuf", "dlygate", "dlymetal", "clkdlybuf")

# storage nodes as (node equal to the stored bit, its complement), read from each cell's transistors
# the flip-flops hold in the slave while clk is low, and the clock gate's latch holds the enable
# other drive strengths name their nodes differently and must be read before they are added
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfrtp_2": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfrtp_4": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfstp_1": ("a_1032_413#", "a_1182_261#"),
    "sky130_fd_sc_hd__dlclkp_1": ("a_642_307#", "a_476_413#"),
}

TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|([()\[\]:;,.])|(\S)")


class GateNetlistError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    instances: list = field(default_factory=list)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    for line, content in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(content):
            escaped, word, number, mark, other = match.groups()
            if other:
                raise GateNetlistError(f"line {line}: unexpected character {other!r}")
            yield line, escaped or word or number or mark, escaped is not None


def statements(text):
    current = []
    for line, token, escaped in tokens(text):
        if token == "endmodule" and not escaped:
            if current:
                raise GateNetlistError(f"line {current[0][0]}: statement not closed before endmodule")
            yield [(line, token, escaped)]
        elif token == ";" and not escaped:
            yield current
            current = []
        else:
            current.append((line, token, escaped))
    if current:
        raise GateNetlistError(f"line {current[0][0]}: statement not closed at the end of the file")


def bus_range(words, line):
    """The bit indices of an optional [msb:lsb] prefix, and the words after it."""
    if not words or words[0] != "[":
        return [None], words
    if len(words) < 5 or words[2] != ":" or words[4] != "]" or not (words[1].isdigit() and words[3].isdigit()):
        raise GateNetlistError(f"line {line}: unparsed range {' '.join(words[:5])}")
    msb, lsb = int(words[1]), int(words[3])
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step)), words[5:]


def names_list(words, line):
    names = words[0::2]
    if any(separator != "," for separator in words[1::2]) or not names:
        raise GateNetlistError(f"line {line}: unparsed name list")
    return names


def bit_name(name, index):
    return name if index is None else f"{name}[{index}]"


def parse_connection(words, line):
    """One net from the words between the parentheses of a pin: a name, a bit of a bus, or nothing."""
    if not words:
        return None
    if len(words) == 1:
        return words[0]
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{words[0]}[{words[2]}]"
    raise GateNetlistError(f"line {line}: unparsed connection {' '.join(words)}")


def parse_instance(cell, words, line):
    if len(words) < 3 or words[1] != "(" or words[-1] != ")":
        raise GateNetlistError(f"line {line}: unparsed statement {cell} {' '.join(words)}")
    name, body = words[0], words[2:-1]
    pins = {}
    position = 0
    while position < len(body):
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
            raise GateNetlistError(f"line {line}: unparsed pin list of {name}")
        pin = body[position + 1]
        close = body.index(")", position + 3) if ")" in body[position + 3:] else -1
        if close < 0:
            raise GateNetlistError(f"line {line}: pin {pin} of {name} not closed")
        if pin in pins:
            raise GateNetlistError(f"line {line}: pin {pin} of {name} given twice")
        pins[pin] = parse_connection(body[position + 3:close], line)
        position = close + 1
        if position < len(body):
            if body[position] != ",":
                raise GateNetlistError(f"line {line}: unparsed pin list of {name}")
            position += 1
    return Instance(cell, name, pins, line)


def parse_verilog(text):
    """The single module of a structural gate netlist; any other construct raises."""
    module = None
    ended = False
    for statement in statements(text):
        line = statement[0][0] if statement else 0
        words = [token for _, token, _ in statement]
        if not words:
            raise GateNetlistError(f"line {line}: empty statement")
        keyword = words[0] if not statement[0][2] else None
        if ended:
            raise GateNetlistError(f"line {line}: text after endmodule")
        if keyword == "module":
            if module is not None:
                raise GateNetlistError(f"line {line}: a second module")
            if len(words) < 2:
                raise GateNetlistError(f"line {line}: module without a name")
            module = Module(words[1])
            rest = words[2:]
            if rest:
                if rest[0] != "(" or rest[-1] != ")":
                    raise GateNetlistError(f"line {line}: unparsed module header")
                module.ports = names_list(rest[1:-1], line) if len(rest) > 2 else []
            continue
        if module is None:
            raise GateNetlistError(f"line {line}: statement outside a module")
        if keyword == "endmodule":
            ended = True
        elif keyword in ("input", "output", "inout", "wire"):
            indices, rest = bus_range(words[1:], line)
            for name in names_list(rest, line):
                if keyword != "wire":
                    if name not in module.ports:
                        raise GateNetlistError(f"line {line}: {name} is declared {keyword} but is not a port")
                    module.directions[name] = (keyword, indices)
                module.nets.update(bit_name(name, index) for index in indices)
        elif keyword in (None, "assign", "reg", "always", "initial", "parameter", "localparam", "supply0", "supply1",
                         "tri", "wand", "wor", "generate", "function", "task"):
            raise GateNetlistError(f"line {line}: unsupported statement {' '.join(words[:6])}")
        else:
            module.instances.append(parse_instance(words[0], words[1:], line))
    if module is None or not ended:
        raise GateNetlistError("no complete module in the netlist")
    missing = [port for port in module.ports if port not in module.directions]
    if missing:
        raise GateNetlistError(f"ports without a direction: {', '.join(missing)}")
    for instance in module.instances:
        for pin, net in instance.pins.items():
            if net is not None and net not in module.nets:
                raise GateNetlistError(f"line {instance.line}: net {net} of {instance.name}.{pin} is not declared")
    return module


def port_bits(module):
    """The module's ports as single bits, in header order and from the MSB of each bus."""
    return [bit_name(port, index) for port in module.ports for index in module.directions[port][1]]


def read_subcircuits(text):
    """Every subcircuit of a SPICE library, by name, with its pins and the text of its definition."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            start = index
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                index += 1
            body = lines[start:index + 1]
            pins = [word for word in words[2:] if "=" not in word]
            devices = [row for row in body[1:-1] if row.strip() and not row.lstrip().startswith(("*", "+"))]
            found[words[1]] = {"pins": pins, "text": "\n".join(body), "devices": len(devices)}
        index += 1
    return found


def subcircuit_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.split()[:1] and line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def read_directions(text):
    """Pin directions of every cell in the kit's Verilog black boxes."""
    directions = {}
    for match in re.finditer(r"(?s)\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text):
        pins = {}
        for kind, names in re.findall(r"(?m)^\s*(input|output|inout)\s+([^;]+);", match.group(3)):
            for name in names.split(","):
                pins[name.strip()] = kind
        directions[match.group(1)] = pins
    return directions


def physical_cells(def_text):
    """Cell counts of the COMPONENTS section of a DEF."""
    section = re.search(r"(?ms)^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", def_text)
    if not section:
        raise GateNetlistError("the DEF has no COMPONENTS section")
    cells = Counter(re.findall(r"(?m)^\s*-\s+\S+\s+(\S+)", section.group(2)))
    if sum(cells.values()) != int(section.group(1)):
        raise GateNetlistError(f"the DEF lists {sum(cells.values())} components against {section.group(1)} declared")
    return cells


def spice_node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def sequential(pins):
    return "CLK" in pins or "GATE" in pins


def family(cell):
    match = re.fullmatch(r"sky130_fd_sc_hd__([a-z0-9]+?)(_\d+)?", cell)
    return match.group(1) if match else cell


@dataclass
class Conversion:
    name: str
    ports: list
    lines: list
    cells: set
    left_out: Counter
    added: Counter
    storage: list


def convert(module, library, directions, physical=None):
    """The module as a SPICE subcircuit of kit cells, with vpwr and vgnd appended to its ports.

    physical holds the placed cell counts of the routed layout. Cells placed but absent from the
    netlist (fill, tap, decap) are added on the supply if they hold devices, and left out if not."""
    nodes = {}

    def node(net):
        spice = spice_node(net)
        if spice.lower() in ("vpwr", "vgnd", "0"):
            raise GateNetlistError(f"net {net} clashes with a supply node")
        previous = nodes.setdefault(spice.lower(), net)
        if previous != net:
            raise GateNetlistError(f"nets {previous} and {net} both become node {spice}")
        return spice

    ports = [node(bit) for bit in port_bits(module)] + ["vpwr", "vgnd"]
    lines = [f".subckt {module.name} {' '.join(ports)}"]
    instance_names = {}
    used = set()
    left_out = Counter()
    storage = []

    for instance in module.instances:
        if instance.cell not in library:
            raise GateNetlistError(f"line {instance.line}: cell {instance.cell} is not in the kit's SPICE")
        pins = library[instance.cell]["pins"]
        unknown = [pin for pin in instance.pins if pin not in pins or pin in POWER_PINS]
        if unknown:
            raise GateNetlistError(f"line {instance.line}: {instance.cell} has no signal pin {', '.join(unknown)}")
        name = "x" + spice_node(instance.name)
        previous = instance_names.setdefault(name.lower(), instance.name)
        if previous != instance.name:
            raise GateNetlistError(f"instances {previous} and {instance.name} both become {name}")
        if library[instance.cell]["devices"] == 0:
            left_out[instance.cell] += 1
            continue

        connections = []
        for pin in pins:
            if pin in POWER_PINS:
                connections.append(POWER_PINS[pin])
            elif instance.pins.get(pin) is not None:
                connections.append(node(instance.pins[pin]))
            elif directions.get(instance.cell, {}).get(pin) == "output":
                connections.append(node(f"{instance.name}.{pin}.open"))
            else:
                raise GateNetlistError(f"line {instance.line}: input {pin} of {instance.name} is not connected")
        lines.append(f"{name} {' '.join(connections)} {instance.cell}")
        used.add(instance.cell)
        if sequential(pins):
            if instance.cell not in STORAGE:
                raise GateNetlistError(f"no storage nodes known for {instance.cell}")
            storage.append((instance, name))

    added = Counter()
    if physical is not None:
        placed = Counter(instance.cell for instance in module.instances)
        for cell, count in sorted(physical.items()):
            extra = count - placed[cell]
            if extra <= 0:
                continue
            if cell not in library:
                raise GateNetlistError(f"placed cell {cell} is not in the kit's SPICE")
            signal = [pin for pin in library[cell]["pins"] if pin not in POWER_PINS]
            if signal:
                raise GateNetlistError(f"{extra} placed {cell} with signal pins {', '.join(signal)} are not in the netlist")
            if library[cell]["devices"] == 0:
                left_out[cell] += extra
                continue
            for index in range(extra):
                connections = " ".join(POWER_PINS[pin] for pin in library[cell]["pins"])
                lines.append(f"xphysical_{family(cell)}_{index} {connections} {cell}")
            added[cell] += extra
            used.add(cell)

    lines.append(f".ends {module.name}")
    return Conversion(module.name, ports, lines, used, left_out, added, storage)


def definitions(library, cells, defined):
    """The kit's text of the cells used, except those that the sign-off netlist already holds."""
    return [library[cell]["text"] for cell in sorted(cells) if cell.lower() not in defined]


def register_bit(instance):
    """The register bit that a flip-flop holds, from the name that synthesis gave it."""
    return instance.name.split("$", 1)[0].strip()


def state_key(instance):
    """The register bit of a flip-flop, or the instance name of a clock gate."""
    return instance.name if family(instance.cell) == "dlclkp" else register_bit(instance)


def buffered(module, start, depth=8):
    """Every net that start reaches through non-inverting buffers."""
    reached = {start}
    for _ in range(depth):
        grown = {instance.pins.get("X") for instance in module.instances
                 if family(instance.cell).startswith(BUFFERS) and instance.pins.get("A") in reached}
        grown.discard(None)
        if grown <= reached:
            break
        reached |= grown
    return reached


def initial_conditions(module, conversion, state, path, vdd):
    """.ic values on the storage nodes of every sequential cell, from a register state.

    state maps a register bit to 0 or 1, and a clock gate's instance name to its latched enable.
    A flip-flop must reach its own register net through buffers alone, so that no inversion
    sits between the stored bit and the net that the state names."""
    values = {}
    for instance, name in conversion.storage:
        key = state_key(instance)
        if family(instance.cell) != "dlclkp":
            if key not in buffered(module, instance.pins.get("Q")):
                raise GateNetlistError(f"flip-flop {instance.name} drives {instance.pins.get('Q')}, which does not buffer {key}")
        if key not in state:
            raise GateNetlistError(f"no state given for {key}")
        level = vdd if state[key] else 0.0
        stored, complement = STORAGE[instance.cell]
        values[f"{path}.{name}.{stored}"] = level
        values[f"{path}.{name}.{complement}"] = vdd - level
    return values
