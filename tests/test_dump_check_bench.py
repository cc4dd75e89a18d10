import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dump_check  # noqa: E402


def test_each_small_decision_follows_a_slow_one_of_the_other_sign():
    trip = -0.26e-3
    about = np.array(dump_check.sequence(trip)) - trip
    assert about[:2] == pytest.approx([dump_check.LEAD, -dump_check.LEAD])
    blocks = about[2:].reshape(-1, 4)
    assert len(blocks) == len(dump_check.SMALL)
    assert blocks[:, 0] == pytest.approx(-dump_check.SLOW)
    assert blocks[:, 2] == pytest.approx(dump_check.SLOW)
    assert blocks[:, 1] == pytest.approx(dump_check.SMALL)
    assert blocks[:, 3] == pytest.approx(-dump_check.SMALL)


def test_the_input_source_changes_after_each_deadline():
    line = dump_check.input_source("bp", 1, [0.0, 2e-3, -2e-3])
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, volts = values[0::2], values[1::2]
    assert times[1:3] == pytest.approx([dump_check.CHANGE_AT, dump_check.CHANGE_AT + 0.1e-9])
    assert volts[2] - volts[1] == pytest.approx(1e-3)
    negative = dump_check.input_source("bn", -1, [0.0, 2e-3, -2e-3])
    assert float(negative.split()[-1].rstrip(")")) == pytest.approx(dump_check.COMMON_MODE_B + 1e-3)
