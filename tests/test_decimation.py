import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import decimation, spectrum  # noqa: E402

SAMPLE_HZ = 64e6
LENGTH = 65536
CYCLES = 151


def sine(amplitude, cycles=CYCLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(LENGTH) / LENGTH + phase)


def band_sndr(samples):
    return spectrum.sndr_db(decimation.decimate(samples, SAMPLE_HZ), CYCLES, 512)


def test_prime_cycles_near_150_khz():
    assert decimation.prime_cycles(150e3, SAMPLE_HZ, LENGTH) == 151
    assert decimation.prime_cycles(100e3, SAMPLE_HZ, LENGTH) == 103


def test_decimation_keeps_the_tone_amplitude_and_length():
    out = decimation.decimate(sine(0.5), SAMPLE_HZ)
    assert out.size == LENGTH // decimation.FACTOR
    assert np.max(np.abs(out)) == pytest.approx(0.5, rel=1e-3)


def test_sine_in_white_noise_gives_the_known_sndr():
    # white noise of sigma 0.1 over 32 MHz leaves 1/64 of its power in 500 kHz
    expected = 10 * np.log10((0.5 ** 2 / 2) / (0.1 ** 2 / 64))
    found = [band_sndr(sine(0.5) + np.random.default_rng(seed).normal(0, 0.1, LENGTH)) for seed in range(8)]
    assert np.mean(found) == pytest.approx(expected, abs=0.2)
    # a factor of 2 in amplitude moves it by 6 dB
    halved = [band_sndr(sine(0.25) + np.random.default_rng(seed).normal(0, 0.1, LENGTH)) for seed in range(8)]
    assert np.mean(found) - np.mean(halved) == pytest.approx(6.02, abs=0.3)


def test_noise_outside_the_band_is_left_out():
    # a tone at 700 kHz lies outside 500 kHz but inside twice that band
    clean = band_sndr(sine(0.5) + 1e-3 * np.random.default_rng(1).normal(0, 1, LENGTH))
    spur = band_sndr(sine(0.5) + sine(0.05, cycles=717) + 1e-3 * np.random.default_rng(1).normal(0, 1, LENGTH))
    assert spur == pytest.approx(clean, abs=1.0)
    inside = band_sndr(sine(0.5) + sine(0.05, cycles=307))
    assert inside == pytest.approx(20.0, abs=0.2)


def test_bitstream_sndr_uses_the_band():
    rng = np.random.default_rng(2)
    levels = sine(0.5) + rng.normal(0, 0.1, LENGTH)
    bits = (levels + rng.uniform(-1, 1, LENGTH) > 0).astype(int)
    wide = decimation.sndr_db(bits, CYCLES, SAMPLE_HZ, 500e3)
    narrow = decimation.sndr_db(bits, CYCLES, SAMPLE_HZ, 250e3)
    assert narrow == pytest.approx(wide + 3.0, abs=0.6)


@pytest.mark.parametrize("record", [np.zeros(1000), np.zeros(LENGTH + 3), np.full(LENGTH, np.nan), np.zeros((2, LENGTH))])
def test_decimation_refuses_a_bad_record(record):
    with pytest.raises(ValueError):
        decimation.decimate(record, SAMPLE_HZ)


def test_bitstream_sndr_refuses_a_non_binary_record():
    with pytest.raises(ValueError):
        decimation.sndr_db(np.full(LENGTH, 2), CYCLES, SAMPLE_HZ, 500e3)
