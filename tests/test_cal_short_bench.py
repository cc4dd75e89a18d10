"""The cal_short bench's own measurement, run on a resistor stand-in whose residual is solved here."""

from pathlib import Path

import numpy as np
import pytest

from stand_in import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches/cal_short.sp").read_text()
HALF = 25e3
SOURCE = 1e3
VICM = 0.5
VDIFF = 0.5
VA = 0.25


def stand_in(positive_ohm=10.0, negative_ohm=10.0, gate="step", midpoint="midp"):
    """Resistor halves and a switch whose resistance may differ with the sign across it."""
    gates = {
        "step": "0.5 * (1 + tanh(20 * (v(cal_short) - 0.675)))",
        "always": "1",
        "slow": "v(slow_gate) / 1.35",
    }
    across = f"v({midpoint}, midn)"
    conductance = (f"(0.5 * (1 + tanh(1e5 * {across})) / {positive_ohm}"
                   f" + 0.5 * (1 - tanh(1e5 * {across})) / {negative_ohm})")
    return "\n".join([
        ".subckt loop_filter inp inn ap an bp bn cal_short vdd vss",
        f"rinap inp {midpoint} {HALF}",
        f"rinbp {midpoint} ap {HALF}",
        f"rinan inn midn {HALF}",
        f"rinbn midn an {HALF}",
        "r2p ap bp 25k",
        "r2n an bn 25k",
        f"cmidp {midpoint} vss 1p",
        "cmidn midn vss 1p",
        # a gate that settles over 50 ns leaves the closed segments moving at their ends
        "rslow cal_short slow_gate 1meg",
        "cslow slow_gate vss 50f",
        f"bswitch {midpoint} midn i = {across} * ({gates[gate]} * {conductance} + 1e-12)",
        ".ends loop_filter",
    ]) + "\n"


def solved(switch_ohm, vdiff):
    """Input-referred residual and midpoint difference, in mV, of the stand-in with the short closed."""
    conductance = np.array([
        [1 / SOURCE + 1 / HALF, -1 / HALF, 0, 0],
        [-1 / HALF, 2 / HALF + 1 / switch_ohm, 0, -1 / switch_ohm],
        [0, 0, 1 / SOURCE + 1 / HALF, -1 / HALF],
        [0, -1 / switch_ohm, -1 / HALF, 2 / HALF + 1 / switch_ohm],
    ])
    drive = np.array([(VICM + vdiff / 2) / SOURCE, VA / HALF, (VICM - vdiff / 2) / SOURCE, VA / HALF])
    _, middle_p, _, middle_n = np.linalg.solve(conductance, drive)
    loop = (middle_p - middle_n) / HALF
    loop_open = VDIFF / (SOURCE + 2 * HALF)
    return 1e3 * abs(VDIFF * loop / loop_open), 1e3 * abs(middle_p - middle_n)


def run(folder, cells):
    return run_bench(folder, BENCH, ("loop_filter",), cells)


def test_known_residual(tmp_path):
    found, failed = run(tmp_path, stand_in())
    residual, middle = solved(10.0, VDIFF)
    assert not failed
    assert found["residual_mv"] == pytest.approx(residual, rel=0.01)
    assert found["midpoint_mv"] == pytest.approx(middle, rel=0.01)
    assert found["residual_mv"] == pytest.approx(0.196, abs=0.002)


def test_double_resistance_doubles_the_residual(tmp_path):
    found, _ = run(tmp_path, stand_in(20.0, 20.0))
    assert found["residual_mv"] == pytest.approx(solved(20.0, VDIFF)[0], rel=0.01)


@pytest.mark.parametrize("positive_ohm, negative_ohm", [(10.0, 20.0), (20.0, 10.0)])
def test_worst_sign_wins_either_order(tmp_path, positive_ohm, negative_ohm):
    found, _ = run(tmp_path, stand_in(positive_ohm, negative_ohm))
    residual, middle = solved(20.0, VDIFF)
    assert found["residual_mv"] == pytest.approx(residual, rel=0.01)
    assert found["midpoint_mv"] == pytest.approx(middle, rel=0.01)


def test_short_that_never_opens_reads_the_whole_input(tmp_path):
    found, _ = run(tmp_path, stand_in(gate="always"))
    assert found["residual_mv"] == pytest.approx(1e3 * VDIFF, rel=0.01)


def test_unsettled_midpoint_fails(tmp_path):
    found, failed = run(tmp_path, stand_in(gate="slow"))
    assert failed
    assert "residual_mv" not in found


def test_missing_midpoint_fails(tmp_path):
    found, failed = run(tmp_path, stand_in(midpoint="middle_p"))
    assert failed
    assert "residual_mv" not in found
