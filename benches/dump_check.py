import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import dumps, ngspice  # noqa: E402
from analysis.bitstream import read_columns  # noqa: E402
import modulator  # noqa: E402
import quantizer_bench  # noqa: E402

CODE = 64
SEARCH_STEPS = 14
HOLD_A = 0.25
COMMON_MODE_B = 0.247
# B moves after the deadline and before the preamplifier is released
CHANGE_AT = 8.3e-9
LEAD = 50e-3
# each small decision of either sign follows a slow one near the trip point
SLOW = 0.01e-3
SMALL = np.geomspace(1e-3, 5e-6, 24)
SAMPLE_LEAD = 50e-12


def sequence(trip):
    """Inputs about the trip point, cycle by cycle: a lead-in, then for each small overdrive x the
    decisions -SLOW, +x, +SLOW, -x."""
    inputs = [trip + LEAD, trip - LEAD]
    for overdrive in SMALL:
        inputs += [trip - SLOW, trip + overdrive, trip + SLOW, trip - overdrive]
    return inputs


def trip_deck(env):
    vdd = env["vdd"]
    lines = quantizer_bench.quantizer_lines(env, f"quantizer trip point at code {CODE}")
    lines += ["set num_threads=1", *quantizer_bench.code_lines(CODE, vdd)]
    lines += quantizer_bench.search_lines(vdd, quantizer_bench.NEAR_SPAN, SEARCH_STEPS)
    lines += ["let centre = ($low + $high) / 2", "echo trip_found = $&centre", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_source(name, sign, inputs):
    """B on one side: each cycle's differential input, applied CHANGE_AT into the cycle before its strobe."""
    period = modulator.PERIOD
    points = [(0.0, inputs[0])]
    for cycle in range(1, len(inputs)):
        change = (cycle - 1) * period + CHANGE_AT
        points += [(change, inputs[cycle - 1]), (change + 0.1e-9, inputs[cycle])]
    text = " ".join(f"{time:.6g} {COMMON_MODE_B + sign * volts / 2:.9f}" for time, volts in points)
    return f"v{name} {name}_source 0 pwl({text})"


def probe_deck(env, inputs):
    """The quantizer with its capacitor DAC and retiming flip-flop, A held and B driven stiffly, as in the top level."""
    vdd = env["vdd"]
    stop = len(inputs) * modulator.PERIOD
    lines = [
        "* dump sides against bit after late decisions",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f"vsupply vdd 0 {vdd}",
        f"vreference vref_source 0 {env['vref']}",
        "rreference vref_source vref 10",
        # the high time is 0.5 ps short of half the period, as in the recovery deck, because ngspice can stop on a
        # time step at a falling edge that lands exactly on half a period
        f"vclock clk_source 0 pulse(0 {vdd} 0 100p 100p {modulator.PERIOD / 2 - 100.5e-12} {modulator.PERIOD})",
        "rclock clk_source clk 50",
        *modulator.trim_sources(CODE, vdd),
        f"vhold hold 0 {HOLD_A}",
        "rap hold ap 10",
        "ran hold an 10",
        input_source("bp", 1, inputs),
        input_source("bn", -1, inputs),
        "rbp bp_source bp 10",
        "rbn bn_source bn 10",
        "cbp bp 0 20p",
        "cbn bn 0 20p",
        "xdac ap an bp bn vref p1 p1d p2 lrst dump_p dump_n vdd 0 cap_dac",
        "xclock clk p1 p1d p2 lrst window strobe prst vdd 0 clock_gen",
        "xbias vref pbias vdd 0 bias",
        "xpreamp bp bn s1p s1n qp qn prst pbias vdd 0 preamp",
        "xtrim s1p s1n trim6 trim5 trim4 trim3 trim2 trim1 trim0 pbias vdd 0 trim_dac",
        "xlatch qp qn strobe clk window bit dump_p dump_n vdd 0 latch",
        "xretime clk bit 0 0 vdd vdd dout sky130_fd_sc_hd__dfxtp_1",
        "cdout dout 0 5f",
        *[" ".join(line.split()[:2] + ["0"] + line.split()[3:]) for line in modulator.top_level() if line.startswith("cw")],
        ".control",
        "set num_threads=1",
        "save v(window) v(dump_p) v(dump_n) v(bit)",
        f"tran 5p {stop}",
        "wrdata waves.txt v(window) v(dump_p) v(dump_n) v(bit)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = ngspice.signoff_environment()
    trip = ngspice.measured(ngspice.run(trip_deck(env), env["dir"], "trip"), "trip_found")
    print(f"* trip point at code {CODE}: {trip * 1e3:+.4f} mV")

    inputs = sequence(trip)
    ngspice.run(probe_deck(env, inputs), env["dir"], "sequence")
    times, (window, dump_p, dump_n, bit) = read_columns(env["dir"] / "waves.txt", 4)
    samples = (np.arange(len(inputs)) + 1) * modulator.PERIOD - SAMPLE_LEAD
    # the first window follows the operating point, not a decision of the sequence
    verdicts = dumps.cycle_faults(times, window, dump_p, dump_n, bit, samples, env["vdd"])[1:]
    bits = (np.interp(samples, times, bit) > env["vdd"] / 2).astype(int)
    faults = 0
    for cycle, verdict in enumerate(verdicts, start=1):
        if verdict:
            faults += 1
            print(f"* fault in cycle {cycle}, {(inputs[cycle] - trip) * 1e3:+.5f} mV: {verdict}")
    late = sum(1 for cycle in range(3, len(inputs), 2) if bits[cycle] != (inputs[cycle] > trip))
    print(f"* {len(verdicts)} windows judged, {late} small decisions kept the previous bit")
    print(f"dump_faults = {faults}")


if __name__ == "__main__":
    main()
