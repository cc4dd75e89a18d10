import numpy as np
from scipy import signal

from analysis import spectrum

FACTOR = 32
TAPS = 1025
# kaiser beta for about 100 dB of stop band; the transition, about 0.8 to 1.2 MHz at 64 MHz,
# ends before 1.5 MHz, the first band that folds onto 0 to 500 kHz at 2 MHz
BETA = 10.0


def lowpass(sample_hz, factor=FACTOR, taps=TAPS):
    """Linear-phase FIR with its cut at the decimated Nyquist frequency."""
    return signal.firwin(taps, sample_hz / (2.0 * factor), window=("kaiser", BETA), fs=sample_hz)


def decimate(samples, sample_hz, factor=FACTOR):
    """Low-pass filter a coherent record circularly and keep every factor-th sample.

    The record is treated as one period of a periodic signal, so no filter start-up is lost and a
    tone coherent in the input stays coherent in the output."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64 * factor:
        raise ValueError(f"decimation by {factor} needs a one-dimensional record of {64 * factor} samples or more")
    if samples.size % factor:
        raise ValueError(f"a record of {samples.size} samples does not divide by {factor}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not a number")
    taps = lowpass(sample_hz, factor)
    if taps.size >= samples.size:
        raise ValueError("the record is shorter than the decimation filter")
    padded = np.zeros(samples.size)
    padded[:taps.size] = taps
    # centre the filter's delay so the output lines up with the input
    padded = np.roll(padded, -(taps.size // 2))
    filtered = np.real(np.fft.ifft(np.fft.fft(samples) * np.fft.fft(padded)))
    return filtered[::factor]


def sndr_db(bits, tone_cycles, sample_hz, band_hz, factor=FACTOR):
    """SNDR of a 0/1 bitstream holding tone_cycles of a coherent tone, in band_hz, after decimation."""
    levels = spectrum.bitstream_levels(bits)
    decimated = decimate(levels, sample_hz, factor)
    band_bins = int(round(band_hz * decimated.size * factor / sample_hz))
    return spectrum.sndr_db(decimated, tone_cycles, band_bins)


def prime_cycles(target_hz, sample_hz, length):
    """The odd prime number of cycles in the record whose frequency lies nearest target_hz."""
    wanted = target_hz * length / sample_hz
    if wanted < 3:
        raise ValueError("the record is too short for the target frequency")
    best = None
    for cycles in range(3, int(2 * wanted) + 3, 2):
        if all(cycles % k for k in range(2, int(cycles ** 0.5) + 1)):
            if best is None or abs(cycles - wanted) < abs(best - wanted):
                best = cycles
    return best
