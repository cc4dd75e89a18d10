import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import bitstream, spectrum  # noqa: E402

PERIOD = 15.625e-9
SETTLE = 128
RECORD = 2048
TONE_CYCLES = 5
BAND_HZ = 500e3
DEADLINE = PERIOD / 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, (dout,) = bitstream.read_columns(folder / "dout.txt", 1)
    instants = (SETTLE + 1 + np.arange(RECORD)) * PERIOD + PERIOD / 2
    bits = bitstream.sample_bits(times, dout, instants, vdd)
    band_bins = int(BAND_HZ * RECORD * PERIOD)
    print(f"sndr_db = {spectrum.sndr_db(spectrum.bitstream_levels(bits), TONE_CYCLES, band_bins):.3f}")

    times, (strobe, split) = bitstream.read_columns(folder / "decision.txt", 2)
    rises = bitstream.first_crossings(times, strobe, (SETTLE + np.arange(RECORD)) * PERIOD, vdd / 2, PERIOD / 2)
    starts = (SETTLE + np.arange(RECORD)) * PERIOD + rises
    delays = bitstream.first_crossings(times, split, starts[np.isfinite(starts)], vdd / 2, PERIOD / 2)
    late = int(np.sum(~np.isfinite(delays) | (delays + rises[np.isfinite(rises)] > DEADLINE)))
    print(f"latest_decision_ns = {np.nanmax(delays) * 1e9:.4f}")
    print(f"late_decisions = {late}")
    np.savetxt(folder / "bits.txt", bits, fmt="%d")


if __name__ == "__main__":
    main()
