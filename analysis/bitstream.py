import numpy as np


def sample_bits(times, volts, instants, vdd, margin=0.2):
    """Read a logic waveform at the given instants, refusing any level near mid-supply."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if times.size < 2 or times.shape != volts.shape or not np.all(np.diff(times) >= 0):
        raise ValueError("the waveform needs matching, ordered time and voltage columns")
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise ValueError("a sampling instant lies outside the simulated time")
    levels = np.interp(instants, times, volts)
    undecided = np.abs(levels - vdd / 2) < (0.5 - margin) * vdd
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise ValueError(f"the level at {instants[first] * 1e9:.3f} ns is {levels[first]:.3f} V, neither 0 nor 1")
    return (levels > vdd / 2).astype(int)


def first_crossings(times, volts, starts, level, stop_after):
    """Time from each start to the first upward crossing of level within stop_after; nan where none."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    delays = []
    for start in starts:
        inside = (times >= start) & (times <= start + stop_after)
        index = np.flatnonzero(inside)
        if index.size < 2:
            raise ValueError(f"no samples after the start at {start * 1e9:.3f} ns")
        above = volts[index] >= level
        if not above.any() or above[0]:
            delays.append(np.nan)
            continue
        hit = index[int(np.argmax(above))]
        fraction = (level - volts[hit - 1]) / (volts[hit] - volts[hit - 1])
        delays.append(times[hit - 1] + fraction * (times[hit] - times[hit - 1]) - start)
    return np.array(delays)


def read_columns(path, count):
    """Columns of an ngspice wrdata file: time and value pairs, one pair for each vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * count} columns and some rows, found shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not a number")
    return table[:, 0], [table[:, 2 * column + 1] for column in range(count)]
