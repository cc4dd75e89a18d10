"""The trip sweep on the behavioural quantizer of the calibration bench's tests, with a known trip point."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import trip_sweep  # noqa: E402
from analysis import ngspice, trip  # noqa: E402
from test_calibration_bench import VDD, stand_in_environment, stand_ins  # noqa: E402


def sweep(folder, cells):
    text = ngspice.run(trip_sweep.deck(stand_in_environment(folder, cells)), folder, "sweep")
    levels = ngspice.values(text, "decision")
    return ngspice.measured(text, "trip_found"), [1 if level > VDD / 2 else 0 for level in levels]


def test_known_trip_point_and_monotonic_sweep(tmp_path):
    # the stand-in trips at offset - (code - 63.5) * step, so at code 63 a 1 mV offset and 0.2 mV step give 1.1 mV
    found, decisions = sweep(tmp_path, stand_ins(1e-3, 0.2e-3))
    assert found == pytest.approx(1.1e-3, abs=1e-5)
    assert len(decisions) == trip_sweep.POINTS
    assert trip.reversals(decisions) == 0
    assert decisions[0] == 0 and decisions[-1] == 1


def test_negative_offset(tmp_path):
    found, _ = sweep(tmp_path, stand_ins(-2e-3, 0.2e-3))
    assert found == pytest.approx(-1.9e-3, abs=1e-5)


def test_missing_block_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        sweep(tmp_path, stand_ins(1e-3, 0.2e-3).replace(".subckt latch", ".subckt other"))
