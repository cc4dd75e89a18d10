import re
from pathlib import Path

import numpy as np

MOS_THERMAL = ("id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
BAND_LOW = 1e3
BAND_HIGH = 500e3


class NoiseError(ValueError):
    pass


def read_raw(path):
    """Vectors of an ASCII raw file that ngspice wrote with write, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def contributions(vectors):
    """Frequency, squared gain and the thermal and flicker output PSD of each subcircuit instance.

    ngspice names a MOSFET's parts onoise.m.PATH.MODEL.PART and a resistor's onoise_r.PATH.NAME_PART.
    An element's total is used only where it has no parts, so that nothing counts twice. Elements
    are gathered under the path of x instances that holds them, or their own name at the top."""
    needed = ("frequency", "onoise_spectrum", "inoise_spectrum")
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise NoiseError(f"the noise plot has no {', '.join(missing)}")
    frequency = vectors["frequency"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the noise frequencies are not a rising sweep")
    if np.any(vectors["inoise_spectrum"] <= 0):
        raise NoiseError("the input-referred spectrum is not positive")
    pieces, totals = [], {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or name.startswith("onoise_total"):
            continue
        rest = name[len("onoise"):].lstrip("._")
        if re.search(r"[._]1overf$", rest):
            pieces.append((rest[:-len("1overf") - 1], "flicker", values))
        elif rest.endswith("_thermal"):
            pieces.append((rest[:-len("_thermal")], "thermal", values))
        elif rest.rsplit(".", 1)[-1] in MOS_THERMAL:
            pieces.append((rest.rsplit(".", 1)[0], "thermal", values))
        else:
            totals[rest] = values
    # an element that ngspice does not split into parts, a switch for one, has its total alone
    split = {base for base, _, _ in pieces}
    pieces += [(base, "thermal", values) for base, values in totals.items() if base not in split]
    parts = {}
    for base, kind, values in pieces:
        tokens = base.split(".")[1:]
        instance = ".".join(token for token in tokens if token.startswith("x")) or base
        entry = parts.setdefault(instance, {"thermal": np.zeros_like(frequency), "flicker": np.zeros_like(frequency)})
        entry[kind] = entry[kind] + values
    if not parts:
        raise NoiseError("the noise plot gives no device contributions (pts_per_summary missing)")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    return frequency, gain, parts


def group(parts, names, kind):
    """Sum of one kind of PSD over the instances whose path starts with one of names."""
    chosen = [instance for instance in parts if any(instance == name or instance.startswith(name + ".") for name in names)]
    if not chosen:
        raise NoiseError(f"no noise contributions from {', '.join(names)}")
    return sum(parts[instance][kind] for instance in chosen)


def sampled_gain(time, response, start, stop, points=4000):
    """Gain response resampled from start to stop on a uniform grid, with time counted from start."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.size < 10 or time.size != response.size or not np.all(np.isfinite(response)):
        raise NoiseError("the transient response is missing or garbled")
    if np.any(np.diff(time) < 0):
        raise NoiseError("the transient time does not rise")
    if not (time[0] <= start < stop <= time[-1]):
        raise NoiseError(f"the window {start:g} to {stop:g} s lies outside the transient")
    grid = np.linspace(start, stop, points)
    return grid - start, np.interp(grid, time, response)


def window_transform(time, gain, frequency):
    """|G(f)|^2 of the impulse response dg/dt taken from the release to the strobe."""
    impulse = np.gradient(gain, time)
    weight = np.full(time.size, time[1] - time[0])
    weight[[0, -1]] /= 2
    phase = np.exp(-2j * np.pi * np.outer(frequency, time))
    return np.abs(phase @ (impulse * weight)) ** 2


def fine_grid(frequency, psd, per_decade=100):
    """The PSD on a denser logarithmic grid, interpolated against log frequency."""
    decades = np.log10(frequency[-1] / frequency[0])
    grid = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), int(decades * per_decade) + 1)
    return grid, np.interp(np.log(grid), np.log(frequency), psd)


def sampled_variance(frequency, psd, time, gain):
    """Input-referred variance of a stage released from zero at time[0] and sampled at time[-1].

    psd is the input-referred one-sided PSD in V^2/Hz, gain the response to a held unit input from
    the release. The variance is the integral of psd·|G(f)|^2 over frequency, divided by the gain
    reached at the sample, so neither a single pole nor a white spectrum is assumed."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size != psd.size or frequency.size < 10 or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("the noise spectrum is missing or garbled")
    reached = gain[-1]
    if not np.isfinite(reached) or reached <= 0:
        raise NoiseError("the stage reached no positive gain at the sample")
    grid, dense = fine_grid(frequency, psd)
    return np.trapezoid(dense * window_transform(time, gain, grid), grid) / reached ** 2


def band_variance(frequency, psd, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a PSD from low to high, interpolated in log-log where it is positive."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size != psd.size or frequency[0] > low or frequency[-1] < high or np.any(psd < 0):
        raise NoiseError(f"the noise spectrum does not cover {low:g} to {high:g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 1001)
    if np.all(psd > 0):
        dense = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    else:
        dense = np.interp(np.log(grid), np.log(frequency), psd)
    return np.trapezoid(dense, grid)


def total_variance(frequency, psd):
    """Integral of a PSD over the whole sweep."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size != psd.size or frequency.size < 10 or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("the noise spectrum is missing or garbled")
    return np.trapezoid(psd, frequency)


def crossings(time, values, level, rising):
    """Every time at which values cross level in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise NoiseError("the transient waveform is missing or garbled")
    before, after = values[:-1], values[1:]
    found = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    return time[found] + (time[found + 1] - time[found]) * before[found] / (before[found] - after[found])


def crossing(time, values, level, after, rising):
    """First crossing of level in the given direction after the given time."""
    found = [moment for moment in crossings(time, values, level, rising) if moment > after]
    if not found:
        raise NoiseError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return found[0]


def comparator_noise(window, stage1, stage2, reset, latch, flicker):
    """Comparator noise at B as sampled at the strobe, and its parts, all in V rms.

    window: time from the release, and the stage-1 and stage-2 gains from B to a held input.
    stage1: frequency, stage-1 thermal PSD referred to B, and the settled stage-1 gain.
    stage2: frequency and stage-2 thermal PSD at the preamplifier output.
    reset: differential stage-1 output variance when the reset switch opens.
    latch: frequency, latch thermal PSD referred to its input, and its integration time.
    flicker: 1/f variances in the band, stage 1 at B, stage 2 at the output, latch at its input.

    The latch integrates its input from the strobe until its cross-coupled pair turns on, so its
    own noise and the stage-2 noise are weighted by that rectangular window."""
    time, gain1, gain2 = window
    at_strobe1, at_strobe2 = gain1[-1], gain2[-1]
    if not (at_strobe1 > 0 and at_strobe2 > 0):
        raise NoiseError("the preamplifier reached no positive gain at the strobe")
    frequency, psd1, settled = stage1
    if not at_strobe1 < settled:
        raise NoiseError(f"the stage-1 gain at the strobe, {at_strobe1:.3g}, is not below its settled gain {settled:.3g}")
    # a first-order stage forgets its state at release as 1 - g(t)/A0
    decay = 1 - at_strobe1 / settled
    latch_frequency, latch_psd, integration = latch
    if not integration > 0:
        raise NoiseError("the latch integration time is not positive")
    ramp = np.linspace(0, integration, 400)
    output_frequency, output_psd = stage2
    parts = {
        "stage1": sampled_variance(frequency, psd1, time, gain1),
        "stage2": sampled_variance(output_frequency, output_psd, ramp, ramp) / at_strobe2 ** 2,
        "reset": reset * decay ** 2 / at_strobe1 ** 2,
        "latch": sampled_variance(latch_frequency, latch_psd, ramp, ramp) / at_strobe2 ** 2,
    }
    flicker1, flicker2, flicker_latch = flicker
    flicker_total = flicker1 + (flicker2 + flicker_latch) / at_strobe2 ** 2
    return {
        "noise": np.sqrt(sum(parts.values())),
        "flicker": np.sqrt(flicker_total),
        "parts": {name: np.sqrt(value) for name, value in parts.items()},
        "tau1": -time[-1] / np.log(decay),
        "gain1": at_strobe1,
        "gain2": at_strobe2,
    }
