import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import ngspice  # noqa: E402
import gate_netlist  # noqa: E402
import modulator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "calibration" / "base"
VDIFF = 0.1
STEP = 0.5e-9
STOP = 3e-6
AVERAGE_FROM = 1e-6
LOGIC_STEP = 50e-12
LOGIC_PERIODS = 4
SEARCH_PERIODS = 10
LOGIC = "xlogic"
MARGIN = 0.1
RUNNING = "running"
TIMER_BITS = 13
TIMER_SEED = 1
SEARCH_CLOCKS = 1000
SEARCH_COUNT = 500

# registers after the last step, with the search's data-dependent ones at their reset values
AFTER_CALIBRATION = {
    "reset_sync": 0b11,
    "dout_sample": 0,
    "timer": 1,
    "counting": 0,
    "post": 0,
    "ones": 0,
    "zeros": 0,
    "ones_carry": 0,
    "zeros_carry": 0,
    "above": 0,
    "distance": 0,
    "nibble_less": 0,
    "nibble_equal": 0,
    "closer": 0,
    "bit_mask": 0b0000001,
    "best_code": 64,
    "best_distance": 0xFFF,
    "trim": 64,
    "cal_short": 0,
    "done": 1,
    "clock_gate": 0,
    "decision_gate": 0,
}


def timer_at(clocks, seed=TIMER_SEED):
    """The search timer after a number of clocks, stepped as the logic's LFSR (x^13 + x^4 + x^3 + x + 1)."""
    state = seed
    for _ in range(clocks):
        feedback = (state >> 12 ^ state >> 3 ^ state >> 2 ^ state) & 1
        state = (state << 1 | feedback) & ((1 << TIMER_BITS) - 1)
    return state


# registers while the first step of the search counts
SEARCH_COUNTING = {
    **AFTER_CALIBRATION,
    "timer": timer_at(SEARCH_CLOCKS),
    "counting": 1,
    "ones": SEARCH_COUNT,
    "zeros": SEARCH_COUNT,
    "bit_mask": 0b1000000,
    "cal_short": 1,
    "done": 0,
    "clock_gate": 1,
}

# expected level of each watched node, 1 for high
WATCHED = {
    "done": 1,
    "cal_short": 0,
    **{f"trim{bit}": (64 >> bit) & 1 for bit in range(modulator.TRIM_BITS)},
    "gated_clk": 0,
}

SEARCH_WATCHED = {
    "done": 0,
    "cal_short": 1,
    **{f"trim{bit}": (64 >> bit) & 1 for bit in range(modulator.TRIM_BITS)},
    "gated_clk": RUNNING,
}


class SupplyError(RuntimeError):
    pass


def register_state(bits, registers=AFTER_CALIBRATION):
    """0 or 1 for every register bit that the netlist holds, and for every clock gate's latched enable."""
    state = {}
    for bit in bits:
        match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", bit)
        if not match or match.group(1) not in registers:
            raise SupplyError(f"no state is given for register {bit}")
        index = int(match.group(2) or 0)
        state[bit] = (registers[match.group(1)] >> index) & 1
    return state


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SupplyError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    library = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    files = (library / "spice" / "sky130_fd_sc_hd.spice", library / "cdl" / "sky130_fd_sc_hd.cdl")
    for path in files:
        if not path.is_file():
            raise SupplyError(f"the kit file {path} is missing")
    return files


def logic_netlist(results=FLOW_RESULTS):
    """The routed calibration logic as kit cell instances, the kit's text of its cells and its module."""
    routed, layout = results / "6_final.cdl", results / "6_final.def"
    for path in (routed, layout):
        if not path.is_file():
            raise SupplyError(f"{path} is missing; the logic flow (flow/run_flow.sh) makes it")
    spice, masters = kit_files()
    library = gate_netlist.read_subcircuits(spice.read_text())
    module = gate_netlist.read_cdl(routed.read_text(), gate_netlist.read_masters(masters.read_text()))
    conversion = gate_netlist.convert(module, library, gate_netlist.physical_cells(layout.read_text()))
    return conversion, gate_netlist.definitions(library, conversion.cells), module


def logic_instance(conversion):
    connections = {"clk": "clk", "dout": "dout", "cal_short": "cal_short", "done": "done", "rst_n": "vdd_logic",
                   "vpwr": "vdd_logic", "vgnd": "0",
                   **{f"trim_{bit}": f"trim{bit}" for bit in range(modulator.TRIM_BITS)}}
    missing = [port for port in conversion.ports if port not in connections]
    if missing:
        raise SupplyError(f"the logic has ports that the bench does not wire: {', '.join(missing)}")
    return f"{LOGIC} {' '.join(connections[port] for port in conversion.ports)} {conversion.name}"


def watched_node(name):
    return f"{LOGIC}.{name}" if name == "gated_clk" else name


def ic_lines(values, per_line=4):
    items = [f"v({node})={volts:g}" for node, volts in values.items()]
    return [".ic " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]


def modulator_deck(env):
    lines = [
        "* supply current of the modulator while converting",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        *modulator.testbench(env["vdd"], float(env["vref"]), float(env["vicm"]), VDIFF),
        ".control",
        "save vsupply#branch vreference#branch",
        f"tran {STEP} {STOP}",
        f"meas tran supply_avg avg i(vsupply) from={AVERAGE_FROM} to={STOP}",
        f"meas tran reference_avg avg i(vreference) from={AVERAGE_FROM} to={STOP}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def logic_deck(env, conversion, cells, logic_ic, title="after calibration", periods=LOGIC_PERIODS,
               watched=WATCHED, average="logic_avg"):
    """The routed logic alone from a register state, clocked, with dout toggling every period as at mid-scale."""
    vdd = env["vdd"]
    period = modulator.PERIOD
    stop = periods * period
    probes = " ".join(f"v({watched_node(name)})" for name in watched)
    lines = [
        f"* supply current of the calibration logic {title}",
        f'.include "{env["header"]}"',
        *cells,
        *conversion.lines,
        f"vlogic vdd_logic 0 {vdd}",
        *modulator.clock_source(vdd),
        f"vdout dout_source 0 pulse(0 {vdd} 0.5n 100p 100p {period - 100e-12} {2 * period})",
        "rdout dout_source dout 50",
        "cdone done 0 5f",
        "ccal cal_short 0 5f",
        *[f"ctrim{bit} trim{bit} 0 5f" for bit in range(modulator.TRIM_BITS)],
        logic_instance(conversion),
        *ic_lines(logic_ic),
        ".control",
        f"save vlogic#branch {probes}",
        f"tran {LOGIC_STEP} {stop}",
        f"meas tran {average} avg i(vlogic) from={period} to={stop}",
        *[f"meas tran {name}_min min v({watched_node(name)}) from=0 to={stop}" for name in watched],
        *[f"meas tran {name}_max max v({watched_node(name)}) from=0 to={stop}" for name in watched],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def levels(text, names=WATCHED):
    """Lowest and highest voltage of every watched node over the whole transient."""
    return {name: (ngspice.measured(text, f"{name}_min"), ngspice.measured(text, f"{name}_max")) for name in names}


def state_failures(found, vdd, expected=WATCHED, margin=MARGIN):
    """Every watched node that left its expected level at any time of the run, or a running one that stopped."""
    failures = []
    for name, high in expected.items():
        if name not in found:
            failures.append(f"{name} was not measured")
            continue
        low_volts, high_volts = found[name]
        if high == RUNNING:
            if low_volts > margin * vdd or high_volts < (1 - margin) * vdd:
                failures.append(f"{name} ran only from {low_volts:.3f} to {high_volts:.3f} V")
            continue
        if high and low_volts < (1 - margin) * vdd:
            failures.append(f"{name} fell to {low_volts:.3f} V")
        if not high and high_volts > margin * vdd:
            failures.append(f"{name} rose to {high_volts:.3f} V")
    return failures


def currents(modulator_text, logic_text, search_text):
    """Supply figures in uA, each drawn from its source, and the sums that the supply rows judge."""
    figures = {
        "modulator_ua": -ngspice.measured(modulator_text, "supply_avg") * 1e6,
        "logic_ua": -ngspice.measured(logic_text, "logic_avg") * 1e6,
        "logic_search_ua": -ngspice.measured(search_text, "search_avg") * 1e6,
        "iref_ua": -ngspice.measured(modulator_text, "reference_avg") * 1e6,
    }
    for name, value in figures.items():
        if not value > 0:
            raise SupplyError(f"{name} is {value:.4g}, but every source must deliver current")
    figures["idd_ua"] = figures["modulator_ua"] + figures["logic_ua"]
    figures["idd_search_ua"] = figures["modulator_ua"] + figures["logic_search_ua"]
    return figures


def held_state(text, vdd, expected, state):
    found = levels(text, expected)
    for name, (low_volts, high_volts) in found.items():
        print(f"* {state}, {name}: {low_volts:.4f} to {high_volts:.4f} V")
    failures = state_failures(found, vdd, expected)
    if failures:
        raise SupplyError(f"the state {state} did not hold: " + "; ".join(failures))


def main():
    env = ngspice.signoff_environment()
    conversion, cells, module = logic_netlist()
    bits = [gate_netlist.state_key(instance) for instance, _ in conversion.storage]
    for cell, count in sorted(conversion.left_out.items()):
        print(f"* left out, no devices: {cell} x{count}")
    for cell, count in sorted(conversion.added.items()):
        print(f"* placed on the logic supply only: {cell} x{count}")

    # calibrated and gated
    logic_ic = gate_netlist.initial_conditions(module, conversion, register_state(bits), LOGIC, env["vdd"])
    logic_text = ngspice.run(logic_deck(env, conversion, cells, logic_ic), env["dir"], "logic")
    held_state(logic_text, env["vdd"], WATCHED, "after calibration")

    # first search step counting
    search_ic = gate_netlist.initial_conditions(module, conversion, register_state(bits, SEARCH_COUNTING), LOGIC,
                                                env["vdd"])
    search_deck = logic_deck(env, conversion, cells, search_ic, "while the search counts", SEARCH_PERIODS,
                             SEARCH_WATCHED, "search_avg")
    search_text = ngspice.run(search_deck, env["dir"], "logic_search")
    held_state(search_text, env["vdd"], SEARCH_WATCHED, "while the search counts")

    modulator_text = ngspice.run(modulator_deck(env), env["dir"], "modulator")
    figures = currents(modulator_text, logic_text, search_text)
    print(f"modulator_ua = {figures['modulator_ua']:.2f}")
    print(f"logic_ua = {figures['logic_ua']:.3f}")
    print(f"logic_search_ua = {figures['logic_search_ua']:.2f}")
    print(f"idd_ua = {figures['idd_ua']:.2f}")
    print(f"idd_search_ua = {figures['idd_search_ua']:.2f}")
    print(f"iref_ua = {figures['iref_ua']:.2f}")


if __name__ == "__main__":
    main()
