import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import sndr  # noqa: E402


def test_noise_uv_known_answer():
    assert sndr.noise_uv(60.0) == pytest.approx(176.78, abs=0.01)
    assert sndr.noise_uv(66.0) == pytest.approx(88.60, abs=0.01)


def test_seed_refuses_a_garbled_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert sndr.seed() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(model.ModelError):
        sndr.seed()


def test_spectra_runs_each_noise_case(monkeypatch, tmp_path):
    calls = []
    rng = np.random.default_rng(1)

    def fake_run(parameters, folder, **options):
        calls.append(options)
        cycles = options["cycles"]
        amplitude, frequency, _ = options["tone"]
        spread = 0.02 * len(options["noise_parts"]) * options["noise"]
        levels = 2 * amplitude * np.sin(2 * np.pi * frequency / sndr.SAMPLE_HZ * np.arange(cycles))
        levels = levels + rng.normal(0, spread, cycles) if spread else levels
        # first-order modulator, enough to give each case its own in-band noise
        bits, total, last = np.zeros(cycles, dtype=int), 0.0, -1.0
        for index, level in enumerate(levels):
            total += level - last
            last = 1.0 if total > 0 else -1.0
            bits[index] = last > 0
        return bits

    monkeypatch.setattr(sndr.model, "run", fake_run)
    found, frequency = sndr.spectra("p", tmp_path, 5)
    assert frequency == pytest.approx(151 * 64e6 / 65536)
    assert set(found) == {"quiet", "all", "comparator", "resistor", "ktc"}
    quiet = next(call for call in calls if not call["noise"])
    assert quiet["trim"] == 64 and quiet["seed"] == 5 and quiet["tone"][0] == 0.25
    assert found["quiet"] > found["comparator"] > found["all"]
