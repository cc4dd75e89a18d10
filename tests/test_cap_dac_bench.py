"""The cap_dac bench's own measurement, run on behavioural stand-ins whose packets and phases are known."""

from pathlib import Path

import pytest

from stand_in import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches/cap_dac.sp").read_text()
PERIOD = 15.625
START = 1.05
EDGE = 0.05


def pulse(name, node, rise, fall):
    """A periodic vdd-level pulse crossing half supply at rise and fall, in ns after each rising clock edge."""
    delay = START + rise - EDGE / 2
    width = fall - rise - EDGE
    return f"v{name} {node} vss pulse(0 1.35 {delay}n {EDGE}n {EDGE}n {width}n {PERIOD}n)"


def stand_ins(packet_fc=150.0, dac2_fc=4.0, gap_after_p2=0.6, gap_before_p2=0.4, side="ap"):
    other = "an" if side == "ap" else "ap"
    return "\n".join([
        ".subckt clock_gen clk p1 p1d p2 lrst window strobe prst vdd vss",
        pulse("p2", "p2", 0.4, 9.4),
        pulse("p1", "p1", 9.4 + gap_after_p2, PERIOD + 0.4 - gap_before_p2),
        pulse("window", "window", 8.2, 9.2),
        "vlrst lrst vss 0", "vp1d p1d vss 0", "vstrobe strobe vss 0", "vprst prst vss 0",
        ".ends clock_gen",
        ".subckt latch inp inn strobe clk window bit dump_p dump_n vdd vss",
        # smooth steps, because a hard one stops the solver where the input pattern crosses
        "bdp dump_p vss v = v(window) * 0.5 * (1 + tanh(2000 * (v(inp) - v(inn))))",
        "bdn dump_n vss v = v(window) * 0.5 * (1 - tanh(2000 * (v(inp) - v(inn))))",
        "bbit bit vss v = v(vdd) * 0.5 * (1 + tanh(2000 * (v(inp) - v(inn))))",
        ".ends latch",
        ".subckt cap_dac ap an bp bn vref p1 p1d p2 lrst dump_p dump_n vdd vss",
        "vleft left1_p vss 0.75",
        "vright right1_p vss 0.25",
        # a 1 ns window at 1.35 V, so the current times 1 ns is the packet
        f"b1p {side} vss i = {packet_fc}e-15 / 1e-9 * v(dump_p) / 1.35",
        f"b1n {other} vss i = {packet_fc}e-15 / 1e-9 * v(dump_n) / 1.35",
        f"b2p bp vss i = {dac2_fc}e-15 / 1e-9 * v(dump_p) / 1.35",
        f"b2n bn vss i = {dac2_fc}e-15 / 1e-9 * v(dump_n) / 1.35",
        ".ends cap_dac",
        ".subckt replica_mim c0 c1",
        "c c0 c1 200f",
        ".ends replica_mim",
    ]) + "\n"


def run(folder, cells, bench=BENCH):
    replica = (r"(?m)^(xcd cd 0) sky130_fd_pr__cap_mim_m3_1 .*$", r"\1 replica_mim")
    return run_bench(folder, bench, ("cap_dac", "clock_gen", "latch"), cells, [replica])


def test_known_packets_and_gap(tmp_path):
    found, failed = run(tmp_path, stand_ins())
    assert not failed
    assert found["packet1_fc"] == pytest.approx(150.0, abs=1.0)
    assert found["packet1_idle_fc"] == pytest.approx(0.0, abs=0.5)
    assert found["packet2_fc"] == pytest.approx(4.0, abs=0.1)
    assert found["packet1_ratio"] == pytest.approx(1.0, abs=0.01)
    assert found["nonoverlap_ns"] == pytest.approx(0.4, abs=0.02)
    assert found["dump_settle_ns"] == pytest.approx(0.3875 + 0.999, abs=0.05)


def test_half_packet_halves_the_ratio(tmp_path):
    found, _ = run(tmp_path, stand_ins(packet_fc=75.0))
    assert found["packet1_ratio"] == pytest.approx(0.5, abs=0.01)


def test_smaller_gap_wins_either_order(tmp_path):
    found, _ = run(tmp_path, stand_ins(gap_after_p2=0.3, gap_before_p2=0.5))
    assert found["nonoverlap_ns"] == pytest.approx(0.3, abs=0.02)


def test_packet_on_the_wrong_side_is_negative(tmp_path):
    found, _ = run(tmp_path, stand_ins(side="an"))
    assert found["packet1_fc"] == pytest.approx(-150.0, abs=1.0)


def test_missing_plate_node_fails(tmp_path):
    _, failed = run(tmp_path, stand_ins().replace("vleft left1_p vss 0.75\n", ""))
    assert failed
