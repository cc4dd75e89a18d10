import numpy as np
import pytest

from analysis import spectrum

LENGTH = 65536
BAND = 512


def tone_with_noise(amplitude, noise_rms, cycles=7, seed=3):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * cycles * np.arange(LENGTH) / LENGTH
    return amplitude * np.sin(phase + 0.3) + noise_rms * rng.standard_normal(LENGTH)


def expected_db(amplitude, noise_rms):
    # white noise spread evenly over LENGTH/2 bins, BAND of them counted
    in_band = noise_rms ** 2 * (BAND - spectrum.DC_BINS - 2 * spectrum.TONE_HALF_WIDTH - 1) / (LENGTH / 2)
    return 10 * np.log10(amplitude ** 2 / 2 / in_band)


def test_known_tone_and_noise():
    found = spectrum.sndr_db(tone_with_noise(0.5, 0.01), 7, BAND)
    assert found == pytest.approx(expected_db(0.5, 0.01), abs=0.5)


def test_half_amplitude_loses_six_db():
    full = spectrum.sndr_db(tone_with_noise(0.5, 0.01), 7, BAND)
    half = spectrum.sndr_db(tone_with_noise(0.25, 0.01), 7, BAND)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_harmonic_in_band_counts_as_distortion():
    clean = tone_with_noise(0.5, 1e-4)
    distorted = clean + 0.005 * np.sin(2 * np.pi * 21 * np.arange(LENGTH) / LENGTH)
    assert spectrum.sndr_db(distorted, 7, BAND) == pytest.approx(40.0, abs=0.5)


def test_harmonic_out_of_band_is_ignored():
    clean = tone_with_noise(0.5, 1e-4)
    distorted = clean + 0.005 * np.sin(2 * np.pi * 1001 * np.arange(LENGTH) / LENGTH)
    assert spectrum.sndr_db(distorted, 7, BAND) > 60


def test_missing_and_garbled_records_fail():
    with pytest.raises(ValueError):
        spectrum.sndr_db([], 7, BAND)
    garbled = tone_with_noise(0.5, 0.01)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(garbled, 7, BAND)
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone_with_noise(0.5, 0.01), BAND + 5, BAND)


def test_bitstream_levels():
    assert list(spectrum.bitstream_levels([0, 1, 1])) == [-1.0, 1.0, 1.0]
    with pytest.raises(ValueError):
        spectrum.bitstream_levels([0, 2])


def test_coherent_frequency_is_odd():
    frequency, cycles = spectrum.coherent_frequency(100e3, 64e6, 2048)
    assert cycles % 2 == 1
    assert frequency == pytest.approx(cycles * 64e6 / 2048)
