"""The latch_decision bench's own measurement, run on a stand-in latch whose outputs are known waveforms."""

from pathlib import Path

import pytest

from stand_in import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches/latch_decision.sp").read_text()
PERIOD = 15.625
STROBE = 2.63
WINDOW = (8.625, 9.885)
EDGE = 0.05
VDD = 1.35


def steps(start, changes):
    """PWL text for a vdd-level signal: its level at 0, then a 50 ps edge centred on each time in changes."""
    level = VDD if start else 0.0
    points = [(0.0, level)]
    for time in sorted(changes):
        points.append((time - EDGE / 2, level))
        level = VDD - level
        points.append((time + EDGE / 2, level))
    return "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


def pulses(cycles):
    """Dump pulses over the window of each listed cycle."""
    changes = []
    for cycle in cycles:
        changes += [cycle * PERIOD + WINDOW[0] + 0.05, cycle * PERIOD + WINDOW[1] - 0.05]
    return steps(False, changes)


def stand_in(q_times=(2.0, 1.5), qb_times=None, bit_after=0.35, q_moves=(True, True), dump_p=(0, 3), dump_n=(1, 2),
             glitch=None, has_q=True):
    """q falls in cycle 1 and rises in cycle 3, each a given time after the strobe; qb mirrors it.

    bit follows q a fixed time after the falling clock edge at 7.86 ns.
    """
    qb_times = qb_times or q_times
    q_changes, qb_changes, bit_changes = [], [], []
    for index, cycle in enumerate((1, 3)):
        strobe = cycle * PERIOD + STROBE
        if q_moves[index]:
            q_changes.append(strobe + q_times[index])
            qb_changes.append(strobe + qb_times[index])
            bit_changes.append(cycle * PERIOD + 7.86 + bit_after)
    if glitch:
        q_changes += [PERIOD + STROBE + glitch[0], PERIOD + STROBE + glitch[1]]
    lines = [
        ".subckt latch inp inn strobe clk window bit dump_p dump_n vdd vss",
        f"vqb qb vss {steps(False, qb_changes)}",
        f"vbit bit vss {steps(True, bit_changes)}",
        f"vdump_p dump_p vss {pulses(dump_p)}",
        f"vdump_n dump_n vss {pulses(dump_n)}",
    ]
    if has_q:
        lines.append(f"vq q vss {steps(True, q_changes)}")
    return "\n".join(lines + [".ends latch"]) + "\n"


# the bench's loads, as gate capacitors
LOADS = "".join(
    f".subckt sky130_fd_pr__{kind}_01v8 d g s b w=1 l=0.15 as=0 ad=0 ps=0 pd=0\nc g s 2f\n.ends\n"
    for kind in ("nfet", "pfet"))


def run(folder, cells):
    return run_bench(folder, BENCH, ("latch",), cells + LOADS)


def test_known_times(tmp_path):
    found, failed = run(tmp_path, stand_in())
    assert not failed
    assert found["decide_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["bit_lead_ns"] == pytest.approx(WINDOW[0] - 7.86 - 0.35, abs=0.02)


def test_slower_decision_wins_either_order(tmp_path):
    first = run(tmp_path, stand_in(q_times=(1.2, 3.1)))[0]["decide_ns"]
    second = run(tmp_path, stand_in(q_times=(3.1, 1.2)))[0]["decide_ns"]
    assert first == pytest.approx(3.1, abs=0.02)
    assert second == pytest.approx(3.1, abs=0.02)


def test_later_of_q_and_qb(tmp_path):
    found, _ = run(tmp_path, stand_in(q_times=(1.0, 1.0), qb_times=(1.8, 1.4)))
    assert found["decide_ns"] == pytest.approx(1.8, abs=0.02)


def test_glitch_is_timed_at_the_last_crossing(tmp_path):
    found, _ = run(tmp_path, stand_in(q_times=(2.4, 1.5), glitch=(0.6, 0.9)))
    assert found["decide_ns"] == pytest.approx(2.4, abs=0.02)


def test_wrong_decision_fails(tmp_path):
    found, _ = run(tmp_path, stand_in(q_moves=(True, False)))
    assert found["decide_ns"] == pytest.approx(1000)


def test_bit_after_the_window_opens_fails(tmp_path):
    found, _ = run(tmp_path, stand_in(bit_after=1.0))
    assert found["decide_ns"] == pytest.approx(1000)
    assert found["bit_lead_ns"] < 0


def test_dump_on_the_wrong_side_fails(tmp_path):
    found, _ = run(tmp_path, stand_in(dump_p=(0, 1, 3)))
    assert found["decide_ns"] == pytest.approx(1000)


def test_missing_output_fails(tmp_path):
    found, failed = run(tmp_path, stand_in(has_q=False))
    assert failed or "decide_ns" not in found
