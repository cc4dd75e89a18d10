import math
from pathlib import Path

import numpy as np
from scipy.signal import windows

from analysis import bitstream

COLUMNS = ("ap", "an", "bp", "bn")
# the bit is read a quarter period after the deadline, inside the period for which it is held
BIT_AFTER_EDGE = 0.75


class RecordError(ValueError):
    pass


def strobe_record(times, strobe, nodes, bit, first_cycle, cycles, period, vdd, edge=0.05e-9):
    """A and B of both sides at each cycle's strobe, and the bit that the cycle dumps.

    nodes maps ap, an, bp and bn to waveforms on times. The strobe instant is the first rise of strobe
    through vdd/2 after the cycle's start, and the bit is read after the cycle's deadline."""
    times = np.asarray(times, dtype=float)
    if set(nodes) != set(COLUMNS):
        raise RecordError(f"the record needs {', '.join(COLUMNS)}, not {', '.join(sorted(nodes))}")
    if cycles < 2:
        raise RecordError("a record needs two cycles or more")
    starts = (first_cycle + np.arange(cycles)) * period
    rises = bitstream.first_crossings(times, strobe, starts, vdd / 2, period / 2)
    if not np.all(np.isfinite(rises)):
        raise RecordError(f"no strobe in cycle {first_cycle + int(np.argmax(~np.isfinite(rises)))}")
    instants = starts + rises
    states = np.column_stack([np.interp(instants, times, np.asarray(nodes[name], dtype=float)) for name in COLUMNS])
    bits = bitstream.sample_bits(times, bit, starts + edge + BIT_AFTER_EDGE * period, vdd)
    return states, bits


def write_record(path, states, bits):
    states = np.asarray(states, dtype=float)
    bits = np.asarray(bits, dtype=int)
    lines = [" ".join(f"{value:.17e}" for value in row) + f" {bit}" for row, bit in zip(states, bits)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_record(path, cycles=None):
    """States at the strobe and bits, one cycle a line, refusing a short, garbled or unfinished record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    states, bits = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(COLUMNS) + 1 or words[-1] not in ("0", "1"):
            raise RecordError(f"{path}:{number} is not four voltages and a bit: {line!r}")
        try:
            row = [float(word) for word in words[:-1]]
        except ValueError:
            raise RecordError(f"{path}:{number} holds a value that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number} holds a value that is not finite")
        states.append(row)
        bits.append(int(words[-1]))
    if len(states) < 2:
        raise RecordError(f"{path} holds {len(states)} cycles, too few to compare")
    if cycles is not None and len(states) != cycles:
        raise RecordError(f"{path} holds {len(states)} cycles, not {cycles}")
    return np.array(states), np.array(bits)


def differential_b(states):
    states = np.asarray(states, dtype=float)
    return states[:, COLUMNS.index("bp")] - states[:, COLUMNS.index("bn")]


def inband_rms(samples, sample_hz, band_hz):
    """Rms of samples between DC and band_hz, from a Blackman-Harris periodogram.

    The window keeps the large out-of-band part of a record that does not wrap from leaking into the band."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise RecordError("an in-band rms needs a one-dimensional record of 16 samples or more")
    if not np.all(np.isfinite(samples)):
        raise RecordError("the record holds a value that is not a number")
    bins = int(math.floor(band_hz * samples.size / sample_hz))
    if bins < 1 or bins >= samples.size // 2:
        raise RecordError(f"a band of {band_hz:g} Hz holds {bins} bins of a {samples.size}-sample record")
    window = windows.blackmanharris(samples.size, sym=False)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    inband = power[0] + 2.0 * power[1:bins + 1].sum()
    return math.sqrt(inband / (samples.size * np.sum(window ** 2)))


def replay_difference(transistor_states, model_states, sample_hz, band_hz):
    """In-band rms of the model's differential B less the transistors', cycle by cycle, in volts."""
    transistor = differential_b(transistor_states)
    modelled = differential_b(model_states)
    if transistor.shape != modelled.shape:
        raise RecordError(f"the model replayed {modelled.size} cycles of a {transistor.size}-cycle record")
    return inband_rms(modelled - transistor, sample_hz, band_hz)
