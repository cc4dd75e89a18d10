import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import spectrum  # noqa: E402

PERIOD = 15.625e-9


def main(run_folder, picture):
    found = sorted(Path(run_folder).rglob("bits.txt"))
    if len(found) != 1:
        raise SystemExit(f"expected one bits.txt under {run_folder}, found {len(found)}")
    bits = np.loadtxt(found[0], dtype=int)
    levels = spectrum.bitstream_levels(bits)
    power = spectrum.power_spectrum(levels)
    frequency = np.arange(len(power)) / (len(levels) * PERIOD)
    full_scale = spectrum.power_spectrum(np.sin(2 * np.pi * 5 * np.arange(len(levels)) / len(levels))).max()
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-20), linewidth=0.8)
    axes.axvline(500e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"-6 dBFS tone, extracted quantizer, {found[0].parent.name}, {len(levels)} samples, Hann")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
