"""Whole-modulator transient decks for the command benches."""

from pathlib import Path

import numpy as np

from analysis.bitstream import read_columns, sample_bits

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 15.625e-9
FULL_SCALE = 0.5
SAMPLE_STEPS = 16
TRIM_BITS = 7


def trim_sources(code, vdd):
    lines = []
    for bit in range(TRIM_BITS):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    return lines


def deck(title, header, netlist, vdd, vref, vicm, vdiff, cycles, code=64, cal_short=0, save_from=0, start=0.0):
    """A batch deck that runs the modulator at a DC input and writes dout on a grid of PERIOD/SAMPLE_STEPS.

    start delays the first rising clock edge, and the run with it."""
    step = PERIOD / SAMPLE_STEPS
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *testbench(vdd, vref, vicm, vdiff, code, cal_short, start),
        ".control",
        "save v(dout)",
        f"tran {step} {cycles * PERIOD + start} {save_from * PERIOD + start}",
        "linearize v(dout)",
        "wrdata dout.txt v(dout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_source(vdd, start=0.0):
    return [f"vclock clk_source 0 pulse(0 {vdd} {start:g} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
            "rclock clk_source clk 50"]


def testbench(vdd, vref, vicm, vdiff, code=64, cal_short=0, start=0.0):
    """The modulator with its sources, through the 1 kOhm input resistors and the 50 Ohm clock driver."""
    return [
        *top_level(),
        f"vsupply vdd 0 {vdd}",
        f"vreference vref_source 0 {vref}",
        "rreference vref_source vref 10",
        f"vinp inp_source 0 {vicm + vdiff / 2}",
        f"vinn inn_source 0 {vicm - vdiff / 2}",
        "rsourcep inp_source inp 1k",
        "rsourcen inn_source inn 1k",
        *clock_source(vdd, start),
        f"vcal cal_short 0 {vdd if cal_short else 0}",
        *trim_sources(code, vdd),
        "xdut vdd 0 vref inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_short bit dout mauve_delta",
        "cdout dout 0 5f",
        *initial_lines(),
    ]


def top_level():
    """The top subcircuit alone, so that the leaf cells come from the sign-off netlist, drawn or not."""
    text = (ROOT / "ip" / "mauve_delta.spice").read_text()
    return [line for line in text.splitlines() if not line.lower().startswith(".include")]


def initial_lines():
    """Start the integrators at the settled common mode, about 100 clocks away otherwise.

    A nodeset does not hold here: no DC current reaches the integrator capacitors, so the
    operating point puts A and B at the input common mode whatever the hint."""
    nodes = {"xdut.ap": 0.25, "xdut.an": 0.25, "xdut.bp": 0.247, "xdut.bn": 0.247}
    return [".ic " + " ".join(f"v({node})={volts}" for node, volts in nodes.items())]


def dout_bits(path, first_cycle, cycles, vdd, start=0.0):
    """dout sampled mid-period, so cycle k reads the bit retimed at its rising edge."""
    times, (volts,) = read_columns(path, 1)
    instants = (first_cycle + np.arange(cycles)) * PERIOD + PERIOD / 2 + start
    return sample_bits(times, volts, instants, vdd)
