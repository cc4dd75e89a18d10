import numpy as np

# a dump gate above this share of the supply delivers the packet, one below the other share delivers none
DRIVEN = 0.9
IDLE = 0.1
# a dump settles to 0.1% in about 7 time constants of 0.15 ns, about 80% of the 1.27 ns window at ss,
# so a gate high for less than that leaves part of the packet behind
FULL = 0.8
POINTS = 4001


def windows(times, window, vdd):
    """Open and close times of every whole dump window, from its crossings of half the supply."""
    times = np.asarray(times, dtype=float)
    window = np.asarray(window, dtype=float)
    if times.size < 2 or times.shape != window.shape or not np.all(np.diff(times) >= 0):
        raise ValueError("the window needs matching, ordered time and voltage columns")
    above = window > vdd / 2
    edges = np.flatnonzero(np.diff(above.astype(int)))
    opens = [times[index + 1] for index in edges if not above[index]]
    closes = [times[index + 1] for index in edges if above[index]]
    whole = []
    for start in opens:
        after = [end for end in closes if end > start]
        if after:
            whole.append((start, after[0]))
    return whole


def high_time(times, volts, start, end, level):
    """Time that a waveform spends above level between start and end."""
    grid = np.linspace(start, end, POINTS)
    return np.count_nonzero(np.interp(grid, times, volts) > level) * (end - start) / (POINTS - 1)


def cycle_faults(times, window, dump_p, dump_n, bit, sample_times, vdd, settle=0.5e-9):
    """Judge each dump window: exactly one side driven through the window and the other idle, and the driven
    side the one that bit reports.

    bit is read at each sample time, the instant at which the retiming flip-flop takes it after that window.
    Returns one string for each window, empty where the window is right."""
    shut = windows(times, window, vdd)
    if len(shut) != len(sample_times):
        raise ValueError(f"{len(shut)} whole dump windows for {len(sample_times)} bit samples")
    times = np.asarray(times, dtype=float)
    if min(sample_times) < times[0] or max(sample_times) > times[-1]:
        raise ValueError("a bit sample lies outside the simulated time")
    dump_p = np.asarray(dump_p, dtype=float)
    dump_n = np.asarray(dump_n, dtype=float)
    levels = np.interp(sample_times, times, np.asarray(bit, dtype=float))
    verdicts = []
    for (start, end), sample, level in zip(shut, sample_times, levels):
        if not end < sample:
            raise ValueError(f"bit is sampled at {sample * 1e9:.3f} ns, before the window closes at {end * 1e9:.3f} ns")
        if IDLE * vdd <= level <= DRIVEN * vdd:
            verdicts.append(f"bit is {level:.3f} V when it is sampled")
            continue
        reported = int(level > vdd / 2)
        inside = (times >= start) & (times <= end + settle)
        high_p, high_n = dump_p[inside].max(), dump_n[inside].max()
        driven = (high_p > DRIVEN * vdd, high_n > DRIVEN * vdd)
        idle = (high_p < IDLE * vdd, high_n < IDLE * vdd)
        if driven[0] and idle[1]:
            side, gate = 1, dump_p
        elif driven[1] and idle[0]:
            side, gate = 0, dump_n
        else:
            verdicts.append(f"dump_p reached {high_p:.3f} V and dump_n {high_n:.3f} V")
            continue
        held = high_time(times, gate, start, end + settle, vdd / 2)
        if held < FULL * (end - start):
            verdicts.append(f"dump_{'pn'[1 - side]} was high for {held * 1e9:.3f} ns of a {(end - start) * 1e9:.3f} ns window")
            continue
        verdicts.append("" if side == reported else f"dumped side {side} but bit {reported}")
    return verdicts
