import numpy as np

# Hann window leaks a tone into one bin each side
TONE_HALF_WIDTH = 1
DC_BINS = 2


def coherent_frequency(target_hz, sample_hz, length):
    """Nearest frequency with an odd number of cycles in the record."""
    cycles = max(1, int(round(target_hz * length / sample_hz)))
    if cycles % 2 == 0:
        cycles += 1
    return cycles * sample_hz / length, cycles


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise ValueError("a spectrum needs a one-dimensional record of 64 samples or more")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not a number")
    window = np.hanning(len(samples))
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    return spectrum / np.sum(window ** 2)


def sndr_db(samples, tone_bin, band_bins):
    """SNDR of a coherent tone in bin tone_bin against every other bin up to band_bins."""
    spectrum = power_spectrum(samples)
    if not DC_BINS + TONE_HALF_WIDTH < tone_bin <= band_bins - TONE_HALF_WIDTH:
        raise ValueError(f"tone bin {tone_bin} does not lie inside the band of {band_bins} bins")
    if band_bins >= len(spectrum):
        raise ValueError("the band reaches past the Nyquist frequency")
    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal = spectrum[tone].sum()
    noise = spectrum[DC_BINS + 1:band_bins + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("the record has no tone or no noise in the band")
    return 10 * np.log10(signal / noise)


def bitstream_levels(bits):
    """Map a 0/1 bitstream to -1/+1."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    return 2.0 * bits - 1.0
