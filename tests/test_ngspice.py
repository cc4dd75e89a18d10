import pytest

from analysis import ngspice

LOG = """
decision = 0
trip_found = -1.25e-04
decision = 1.26
Decision = 1.3
decisions = 7
"""


def test_values_in_order():
    assert ngspice.values(LOG, "decision") == [0.0, 1.26, 1.3]
    assert ngspice.measured(LOG, "trip_found") == pytest.approx(-1.25e-4)


def test_missing_value_fails():
    assert ngspice.values(LOG, "other") == []
    with pytest.raises(ngspice.SimulationError):
        ngspice.measured(LOG, "other")
