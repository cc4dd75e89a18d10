import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import ngspice, trip  # noqa: E402
import quantizer_bench  # noqa: E402

CODE = 63
SEARCH_STEPS = 12
SWEEP = 0.5e-3
POINTS = 21


def deck(env):
    vdd = env["vdd"]
    lines = quantizer_bench.quantizer_lines(env, f"quantizer decisions across its trip point at code {CODE}")
    lines += quantizer_bench.code_lines(CODE, vdd)
    lines += quantizer_bench.search_lines(vdd, quantizer_bench.NEAR_SPAN, SEARCH_STEPS)
    lines += [
        "let centre = ($low + $high) / 2",
        "set centre = $&centre",
        "echo trip_found = $centre",
        "set point = 0",
        f"repeat {POINTS}",
        f"  let volts = $centre - {SWEEP / 2} + $point * {SWEEP / (POINTS - 1)}",
        "  set volts = $&volts",
        *["  " + line for line in quantizer_bench.input_lines("$volts") + quantizer_bench.decision_lines()],
        "  echo decision = $&decided",
        "  let next = $point + 1",
        "  set point = $&next",
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = ngspice.signoff_environment()
    text = ngspice.run(deck(env), env["dir"], "sweep")
    levels = [float(value) for value in ngspice.values(text, "decision")]
    if len(levels) != POINTS:
        raise ngspice.SimulationError(f"the sweep gave {len(levels)} decisions of {POINTS}")
    decisions = [1 if level > env["vdd"] / 2 else 0 for level in levels]
    print("* decisions " + "".join(map(str, decisions)))
    print(f"trip_found_mv = {ngspice.measured(text, 'trip_found') * 1e3:.5f}")
    print(f"trip_reversals = {trip.reversals(decisions)}")


if __name__ == "__main__":
    main()
