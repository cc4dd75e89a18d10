import re

import numpy as np
import pytest

from analysis import dumps

VDD = 1.2
PERIOD = 10.0


def pulses(times, starts, width, level=VDD):
    volts = np.zeros_like(times)
    for start in starts:
        volts[(times >= start) & (times < start + width)] = level
    return volts


def record(sides, bits):
    """One window a period at 5 to 7, the chosen dump gate with it, and bit held from 4 to the next period's 4."""
    cycles = len(sides)
    times = np.linspace(0, PERIOD * cycles, int(20 * PERIOD * cycles) + 1)
    window = pulses(times, [cycle * PERIOD + 5 for cycle in range(cycles)], 2)
    dump_p = np.zeros_like(times)
    dump_n = np.zeros_like(times)
    bit = np.zeros_like(times)
    for cycle, (side, reported) in enumerate(zip(sides, bits)):
        start = cycle * PERIOD + 5
        if side in ("p", "both"):
            dump_p += pulses(times, [start], 2)
        if side in ("n", "both"):
            dump_n += pulses(times, [start], 2)
        if side == "half":
            dump_p += pulses(times, [start], 2, VDD / 2)
        if side in ("late", "slow"):
            delay = 1.0 if side == "late" else 0.1
            dump_p += pulses(times, [start + delay], 2)
        bit += pulses(times, [cycle * PERIOD + 4], PERIOD, reported)
    samples = (np.arange(cycles) + 1) * PERIOD - 0.5
    return times, window, dump_p, dump_n, bit, samples


def test_window_edges():
    times, window, *_ = record(["p", "n"], [VDD, 0])
    found = dumps.windows(times, window, VDD)
    assert [start for start, _ in found] == pytest.approx([5, 15], abs=0.06)
    assert [end for _, end in found] == pytest.approx([7, 17], abs=0.06)


def test_right_dumps_pass():
    times, window, dump_p, dump_n, bit, samples = record(["p", "n", "p"], [VDD, 0, VDD])
    assert dumps.cycle_faults(times, window, dump_p, dump_n, bit, samples, VDD) == ["", "", ""]


def test_each_wrong_window_is_named():
    sides = ["none", "both", "n", "half", "p"]
    bits = [VDD, 0, VDD, VDD, VDD / 2]
    verdicts = dumps.cycle_faults(*record(sides, bits), VDD)
    assert all(verdicts)
    assert "dumped side 0 but bit 1" in verdicts[2]
    assert "0.600 V" in verdicts[3]
    assert "bit is 0.600 V" in verdicts[4]


def test_late_gate_is_a_partial_packet():
    verdicts = dumps.cycle_faults(*record(["late", "slow"], [VDD, VDD]), VDD)
    held, width = map(float, re.findall(r"([0-9.]+) ns", verdicts[0]))
    assert held / width == pytest.approx(0.5, abs=0.03)
    assert verdicts[1] == ""


def test_swapped_gates_turn_every_verdict():
    times, window, dump_p, dump_n, bit, samples = record(["p", "n"], [VDD, 0])
    verdicts = dumps.cycle_faults(times, window, dump_n, dump_p, bit, samples, VDD)
    assert verdicts == ["dumped side 0 but bit 1", "dumped side 1 but bit 0"]


def test_inverted_window_is_refused():
    times, window, dump_p, dump_n, bit, samples = record(["p", "n"], [VDD, 0])
    with pytest.raises(ValueError):
        dumps.cycle_faults(times, VDD - window, dump_p, dump_n, bit, samples, VDD)


def test_missing_or_garbled_input_fails():
    times, window, dump_p, dump_n, bit, samples = record(["p", "n"], [VDD, 0])
    with pytest.raises(ValueError):
        dumps.cycle_faults(times, window, dump_p, dump_n, bit, samples[:1], VDD)
    with pytest.raises(ValueError):
        dumps.cycle_faults(times, window, dump_p, dump_n, bit, samples + PERIOD, VDD)
    with pytest.raises(ValueError):
        dumps.cycle_faults(times, window, dump_p, dump_n, bit, samples - 4, VDD)
    with pytest.raises(ValueError):
        dumps.windows(times[:-1], window, VDD)
    with pytest.raises(ValueError):
        dumps.windows(times[::-1], window, VDD)
