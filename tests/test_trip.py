import pytest

from analysis import trip

SPANS = {0: 0.08, 63: 0.024, 64: 0.024, 127: 0.08}


def trips(offset, step=2e-4):
    return {code: offset - (code - 63.5) * step for code in (0, 63, 64, 127)}


def test_known_offset_and_margin():
    found = trip.calibration_figures(trips(1e-3), SPANS)
    assert found["raw_offset_mv"] == pytest.approx(1e-3)
    assert found["carry_step_mv"] == pytest.approx(2e-4)
    assert found["trim_margin_mv"] == pytest.approx(63.5 * 2e-4 - 1e-3)


def test_margin_takes_the_nearer_end_either_side():
    positive = trip.calibration_figures(trips(3e-3), SPANS)["trim_margin_mv"]
    negative = trip.calibration_figures(trips(-3e-3), SPANS)["trim_margin_mv"]
    assert positive == pytest.approx(negative)
    assert positive == pytest.approx(63.5 * 2e-4 - 3e-3)


def test_offset_beyond_range_gives_negative_margin():
    assert trip.calibration_figures(trips(11e-3, step=1.5e-4), SPANS)["trim_margin_mv"] == pytest.approx(63.5 * 1.5e-4 - 11e-3)


def test_offset_past_the_fine_search_fails():
    with pytest.raises(ValueError):
        trip.calibration_figures(trips(15e-3), SPANS)


def test_signed_step():
    assert trip.calibration_figures(trips(1e-3), SPANS)["trim_step_mv"] == pytest.approx(2e-4)
    assert trip.calibration_figures(trips(1e-3, step=1e-4), SPANS)["trim_step_mv"] == pytest.approx(1e-4)


def test_wrong_trim_sense_gives_negative_step_and_margin():
    found = trip.calibration_figures(trips(1e-3, step=-2e-4), SPANS)
    assert found["trim_step_mv"] == pytest.approx(-2e-4)
    assert found["trim_margin_mv"] < -10e-3


def test_search_end_and_missing_codes_fail():
    with pytest.raises(ValueError):
        trip.calibration_figures(trips(0.0199), SPANS)
    partial = trips(0)
    del partial[63]
    with pytest.raises(ValueError):
        trip.calibration_figures(partial, SPANS)


def test_reversals_counted():
    assert trip.reversals([0, 0, 0, 1, 1, 1]) == 0
    assert trip.reversals([0, 1, 0, 1, 1]) == 2
    assert trip.reversals([0, 0, 1, 0, 1, 0, 1]) == 4


def test_reversals_need_a_crossing_in_the_rising_sense():
    with pytest.raises(ValueError):
        trip.reversals([0, 0, 0])
    with pytest.raises(ValueError):
        trip.reversals([1, 1, 0, 0])
    with pytest.raises(ValueError):
        trip.reversals([0, 2, 1])
    with pytest.raises(ValueError):
        trip.reversals([])
