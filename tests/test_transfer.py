import numpy as np
import pytest

from analysis import transfer


def bits_with_mean(ones, length=256):
    bits = np.zeros(length, int)
    bits[:ones] = 1
    return bits


def test_offset_of_known_mean():
    assert transfer.offset_pct(bits_with_mean(136)) == pytest.approx(100 * (2 * 136 / 256 - 1))
    assert transfer.offset_pct(bits_with_mean(120)) < 0


def test_gain_known_answer_either_order():
    low, high = (-0.25, bits_with_mean(64)), (0.25, bits_with_mean(192))
    assert transfer.gain([low, high], 0.5) == pytest.approx(1.0)
    assert transfer.gain([high, low], 0.5) == pytest.approx(1.0)


def test_gain_sign_follows_slope():
    low, high = (-0.25, bits_with_mean(192)), (0.25, bits_with_mean(64))
    assert transfer.gain([low, high], 0.5) == pytest.approx(-1.0)


def test_half_gain():
    low, high = (-0.25, bits_with_mean(96)), (0.25, bits_with_mean(160))
    assert transfer.gain([low, high], 0.5) == pytest.approx(0.5)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        transfer.offset_pct([])
    with pytest.raises(ValueError):
        transfer.offset_pct([0, 1, 3])
    with pytest.raises(ValueError):
        transfer.gain([(0.1, bits_with_mean(10))], 0.5)
    with pytest.raises(ValueError):
        transfer.gain([(0.1, bits_with_mean(10)), (0.1, bits_with_mean(20))], 0.5)


def test_settle_shift_sign():
    assert transfer.settle_shift_pct(bits_with_mean(128), bits_with_mean(132)) == pytest.approx(100 * 8 / 256)


def test_largest_either_order():
    assert transfer.largest([0.5, -2.0, 1.0]) == -2.0
    assert transfer.largest([-2.0, 0.5, 3.0]) == 3.0
    assert transfer.largest([3.0, -2.0]) == 3.0
    with pytest.raises(ValueError):
        transfer.largest([])
