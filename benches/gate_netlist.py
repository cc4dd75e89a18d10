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
    instances: list = field(default_factory=list)


def cards(text):
    """Each card of a SPICE or CDL file as (first line number, words), continuations joined, comments dropped."""
    card, start = None, 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if card is None:
                raise GateNetlistError(f"line {number}: continuation with no card before it")
            card.extend(stripped[1:].split())
            continue
        if card is not None:
            yield start, card
        card, start = stripped.split(), number
    if card is not None:
        yield start, card


def unescaped(name):
    return name.replace("\\", "")


def read_masters(text):
    """The pin order of every subcircuit in the kit's CDL."""
    masters = {}
    for _, words in cards(text):
        if words[0].lower() == ".subckt":
            masters[words[1]] = [word for word in words[2:] if "=" not in word]
    return masters


def read_cdl(text, masters):
    """The single top subcircuit of a routed CDL netlist, with each instance's nets named by pin."""
    module = None
    ended = False
    for line, words in cards(text):
        keyword = words[0].lower()
        if ended:
            if keyword == ".end" and len(words) == 1:
                continue
            raise GateNetlistError(f"line {line}: text after .ENDS")
        if keyword == ".subckt":
            if module is not None:
                raise GateNetlistError(f"line {line}: a second subcircuit in the routed netlist")
            if len(words) < 2:
                raise GateNetlistError(f"line {line}: subcircuit without a name")
            module = Module(words[1], [unescaped(word) for word in words[2:]])
        elif module is None:
            raise GateNetlistError(f"line {line}: card outside the subcircuit")
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x") and len(words) >= 3:
            cell, nets = words[-1], [unescaped(word) for word in words[1:-1]]
            if cell not in masters:
                raise GateNetlistError(f"line {line}: cell {cell} is not in the kit's CDL")
            pins = masters[cell]
            if len(nets) != len(pins):
                raise GateNetlistError(f"line {line}: {len(nets)} nets for the {len(pins)} pins of {cell}")
            module.instances.append(Instance(cell, unescaped(words[0][1:]), dict(zip(pins, nets)), line))
        else:
            raise GateNetlistError(f"line {line}: unparsed card {' '.join(words[:4])}")
    if module is None or not ended:
        raise GateNetlistError("no complete subcircuit in the routed netlist")
    return module


def read_subcircuits(text):
    """Every subcircuit of a SPICE library, by name, with its pins and the text of its definition."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".subckt":
            start = index
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                index += 1
            body = lines[start:index + 1]
            (_, header), *devices = cards("\n".join(body[:-1]))
            pins = [word for word in header[2:] if "=" not in word]
            found[header[1]] = {"pins": pins, "text": "\n".join(body), "devices": len(devices)}
        index += 1
    return found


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
    return any(pin.startswith(("CLK", "GATE")) for pin in pins)


def family(cell):
    match = re.fullmatch(r"sky130_fd_sc_hd__([a-z0-9]+?)(_\d+)?", cell)
    return match.group(1) if match else cell


def supply_nets(module):
    """The top's nets on the cells' power and ground pins, as vpwr and vgnd."""
    found = {}
    for instance in module.instances:
        for pin, node in POWER_PINS.items():
            if pin in instance.pins:
                found.setdefault(instance.pins[pin], set()).add(node)
    mixed = [net for net, nodes in found.items() if len(nodes) > 1]
    if mixed:
        raise GateNetlistError(f"net {mixed[0]} reaches both power and ground pins")
    supplies = {net: nodes.pop() for net, nodes in found.items()}
    for node in ("vpwr", "vgnd"):
        nets = sorted(net for net, kind in supplies.items() if kind == node)
        if len(nets) > 1:
            raise GateNetlistError(f"nets {' and '.join(nets)} both reach the {node} pins")
    return supplies


@dataclass
class Conversion:
    name: str
    ports: list
    lines: list
    cells: set
    left_out: Counter
    added: Counter
    storage: list


def convert(module, library, physical=None):
    """The module as a SPICE subcircuit of the kit's cells, its signal ports first and then vpwr and vgnd.

    Connections follow each cell's pin order in the kit's SPICE, which need not be the CDL's.
    physical holds the placed cell counts of the routed layout. Cells placed but absent from the
    netlist (fill, tap, decap) are added on the supply if they hold devices, and left out if not."""
    supplies = supply_nets(module)
    nodes = {}

    def node(net):
        if net in supplies:
            return supplies[net]
        spice = spice_node(net)
        if spice.lower() in ("vpwr", "vgnd", "0"):
            raise GateNetlistError(f"net {net} clashes with a supply node")
        previous = nodes.setdefault(spice.lower(), net)
        if previous != net:
            raise GateNetlistError(f"nets {previous} and {net} both become node {spice}")
        return spice

    missing = sorted(set(supplies.values()) - {supplies[port] for port in module.ports if port in supplies})
    if missing:
        raise GateNetlistError(f"the subcircuit has no port for its {' and '.join(missing)} net")
    ports = [node(port) for port in module.ports if port not in supplies] + ["vpwr", "vgnd"]
    lines = [f".subckt {module.name} {' '.join(ports)}"]
    instance_names = {}
    used = set()
    left_out = Counter()
    storage = []

    for instance in module.instances:
        if instance.cell not in library:
            raise GateNetlistError(f"line {instance.line}: cell {instance.cell} is not in the kit's SPICE")
        pins = library[instance.cell]["pins"]
        if sorted(pins) != sorted(instance.pins):
            raise GateNetlistError(f"line {instance.line}: {instance.cell} has other pins in the kit's SPICE than in its CDL")
        name = "x" + spice_node(instance.name)
        previous = instance_names.setdefault(name.lower(), instance.name)
        if previous != instance.name:
            raise GateNetlistError(f"instances {previous} and {instance.name} both become {name}")
        if library[instance.cell]["devices"] == 0:
            left_out[instance.cell] += 1
            continue

        for pin in pins:
            if pin in POWER_PINS and node(instance.pins[pin]) != POWER_PINS[pin]:
                raise GateNetlistError(f"line {instance.line}: pin {pin} of {instance.name} is on {instance.pins[pin]}")
        lines.append(f"{name} {' '.join(node(instance.pins[pin]) for pin in pins)} {instance.cell}")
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


def definitions(library, cells):
    """The kit's text of the cells used."""
    return [library[cell]["text"] for cell in sorted(cells)]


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
