"""The trim_dac bench's own measurement, run on behavioural stand-ins whose trip points are known."""

from pathlib import Path

import pytest

from stand_in import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches/trim_dac.sp").read_text()
NOMINAL = [1, 2, 4, 8, 16, 32, 64]


def stand_ins(weights, reversed_bits=(), flat=False):
    lines = [".subckt bias vref pbias vdd vss", "rb pbias vss 1meg", ".ends bias",
             ".subckt preamp inp inn s1p s1n outp outn prst pbias vdd vss",
             "bp vss s1p i = 0.5m*(v(inp)-v(inn))", "bn vss s1n i = -0.5m*(v(inp)-v(inn))",
             "r1p s1p vss 1k", "r1n s1n vss 1k"]
    if flat:
        lines += ["bo1 outp vss v = 0.3", "bo2 outn vss v = 0.31"]
    else:
        lines += ["bo1 outp vss v = 0.3 + 0.2*tanh(20*(v(s1p)-v(s1n)))",
                  "bo2 outn vss v = 0.3 - 0.2*tanh(20*(v(s1p)-v(s1n)))"]
    lines += [".ends preamp", ".subckt trim_dac s1p s1n trim6 trim5 trim4 trim3 trim2 trim1 trim0 pbias vdd vss"]
    for bit, weight in enumerate(weights):
        high, low = ("s1n", "s1p") if bit in reversed_bits else ("s1p", "s1n")
        lines.append(f"bh{bit} vss {high} i = {weight}*100n*u(v(trim{bit})-v(vdd)/2)")
        lines.append(f"bl{bit} vss {low} i = {weight}*100n*u(v(vdd)/2-v(trim{bit}))")
    lines.append(".ends trim_dac")
    return "\n".join(lines) + "\n"


def run(folder, cells, bench=BENCH):
    return run_bench(folder, bench, ("bias", "preamp", "trim_dac"), cells)


def test_heavy_msb_gives_the_large_step_at_the_carry(tmp_path):
    found, failed = run(tmp_path, stand_ins(NOMINAL[:6] + [64.5]))
    assert not failed
    assert found["step_min_mv"] == pytest.approx(0.2, abs=2e-3)
    assert found["step_max_mv"] == pytest.approx(0.3, abs=2e-3)
    assert found["trip_lo_mv"] == pytest.approx(12.75, abs=5e-3)
    assert found["trip_hi_mv"] == pytest.approx(-12.75, abs=5e-3)


def test_heavy_lsb_puts_the_worst_step_first(tmp_path):
    found, failed = run(tmp_path, stand_ins([1.5] + NOMINAL[1:]))
    assert not failed
    assert found["step_min_mv"] == pytest.approx(0.1, abs=2e-3)
    assert found["step_max_mv"] == pytest.approx(0.3, abs=2e-3)


def test_every_bit_reversed_gives_negative_steps(tmp_path):
    found, _ = run(tmp_path, stand_ins(NOMINAL, reversed_bits=range(7)))
    assert found["step_min_mv"] == pytest.approx(-0.2, abs=2e-3)
    assert found["step_max_mv"] == pytest.approx(-0.2, abs=2e-3)


def test_reversed_msb_is_a_large_negative_step(tmp_path):
    found, _ = run(tmp_path, stand_ins(NOMINAL, reversed_bits=(6,)))
    assert found["step_min_mv"] < -20


def test_no_crossing_fails_both_rows(tmp_path):
    found, failed = run(tmp_path, stand_ins(NOMINAL, flat=True))
    assert failed
    assert found.get("step_min_mv", -1) < 0.1
    assert found.get("step_max_mv", 1) > 0.3


def test_missing_trim_source_is_an_error(tmp_path):
    _, failed = run(tmp_path, stand_ins(NOMINAL), BENCH.replace("vtrim3 trim3 0 0\n", ""))
    assert failed
