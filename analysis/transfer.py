import numpy as np


def normalised_output(bits):
    """Bitstream mean mapped to -1..+1 of full scale."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    return 2.0 * bits.mean() - 1.0


def offset_pct(bits_at_zero):
    return 100.0 * normalised_output(bits_at_zero)


def gain(points, full_scale):
    """Slope of the normalised output against input over full scale, from the lowest to the highest input."""
    if len(points) < 2:
        raise ValueError("a gain needs two input levels")
    ordered = sorted(points, key=lambda point: point[0])
    (low, bits_low), (high, bits_high) = ordered[0], ordered[-1]
    if high == low:
        raise ValueError("the two input levels are equal")
    return (normalised_output(bits_high) - normalised_output(bits_low)) / ((high - low) / full_scale)


def settle_shift_pct(first, later):
    """How far a later count window moves the normalised output, in % of full scale."""
    return 100.0 * (normalised_output(later) - normalised_output(first))


def largest(figures):
    """The figure of largest magnitude, with its sign."""
    if len(figures) == 0:
        raise ValueError("no figure was measured")
    return max(figures, key=abs)
