import numpy as np
import pytest

from analysis import bitstream


def square(period=10.0, cycles=4, vdd=1.2):
    times = np.linspace(0, period * cycles, 4001)
    volts = np.where((times % period) < period / 2, vdd, 0.0)
    return times, volts


def test_sampling_reads_levels():
    times, volts = square()
    bits = bitstream.sample_bits(times, volts, [2.5, 7.5, 12.5], 1.2)
    assert list(bits) == [1, 0, 1]


def test_mid_level_is_refused():
    times = np.array([0.0, 1.0, 2.0])
    volts = np.array([0.0, 0.6, 1.2])
    with pytest.raises(ValueError):
        bitstream.sample_bits(times, volts, [1.0], 1.2)


def test_instant_outside_run_fails():
    times, volts = square()
    with pytest.raises(ValueError):
        bitstream.sample_bits(times, volts, [50.0], 1.2)


def test_first_crossings_measure_rising_edges():
    times = np.linspace(0, 20, 2001)
    volts = np.clip((times % 10) - 3.0, 0, 1.2)
    delays = bitstream.first_crossings(times, volts, [0.0, 10.0], 0.6, 8.0)
    assert delays == pytest.approx([3.6, 3.6], abs=0.02)


def test_falling_edge_is_not_a_crossing():
    times = np.linspace(0, 10, 1001)
    volts = np.clip(1.2 - times, 0, 1.2)
    delays = bitstream.first_crossings(times, volts, [0.5], 0.6, 5.0)
    assert np.isnan(delays[0])


def test_read_columns_checks_shape(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 1 1 3\n")
    times, (first, second) = bitstream.read_columns(good, 2)
    assert list(second) == [2.0, 3.0]
    with pytest.raises(ValueError):
        bitstream.read_columns(good, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(ValueError):
        bitstream.read_columns(garbled, 1)
    with pytest.raises(ValueError):
        bitstream.read_columns(tmp_path / "absent.txt", 1)
