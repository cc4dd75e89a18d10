import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import decimation, ngspice  # noqa: E402
import model  # noqa: E402
import model_parameters  # noqa: E402

SAMPLE_HZ = 64e6
RECORD = 65536
SETTLE = 1024
TARGET_HZ = 150e3
AMPLITUDE = 0.25
BAND_HZ = 500e3
CODE = 64
SIGNAL_RMS = AMPLITUDE / math.sqrt(2)


def seed():
    text = os.environ.get("SIGNOFF_SEED", "") or "1"
    if not text.isdigit():
        raise model.ModelError(f"SIGNOFF_SEED is {text!r}, not a whole number")
    return int(text)


def noise_uv(sndr):
    """Input-referred noise in uV rms that gives sndr against the tone."""
    return SIGNAL_RMS / 10 ** (sndr / 20) * 1e6


def spectra(parameters, folder, run_seed):
    """SNDR with no noise, with every part, and with each part alone, in dB."""
    cycles = decimation.prime_cycles(TARGET_HZ, SAMPLE_HZ, RECORD)
    tone = (AMPLITUDE, cycles * SAMPLE_HZ / RECORD, 0.0)
    cases = {"quiet": (), "all": tuple(model.NOISE_PARTS)}
    cases.update({part: (part,) for part in model.NOISE_PARTS})
    found = {}
    for name, parts in cases.items():
        bits = model.run(parameters, folder, trim=CODE, tone=tone, cycles=RECORD, settle=SETTLE,
                         noise=bool(parts), seed=run_seed, noise_parts=parts or tuple(model.NOISE_PARTS),
                         name=f"sndr_{name}")
        found[name] = decimation.sndr_db(bits, cycles, SAMPLE_HZ, BAND_HZ)
    return found, tone[1]


def main():
    env = ngspice.signoff_environment()
    start = time.perf_counter()
    path, parameters, checks, seconds = model_parameters.write(env)
    measured = time.perf_counter()
    found, frequency = spectra(path, env["dir"] / "model", seed())
    finished = time.perf_counter()

    quantization = noise_uv(found["quiet"])
    print(f"* tone {frequency:.1f} Hz, {AMPLITUDE} V differential peak, {RECORD} samples after {SETTLE}")
    print(f"sndr_db = {found['all']:.3f}")
    print(f"sqnr_db = {found['quiet']:.3f}")
    print(f"total_noise_uv = {noise_uv(found['all']):.2f}")
    print(f"quantization_uv = {quantization:.2f}")
    for part in model.NOISE_PARTS:
        alone = noise_uv(found[part])
        share = math.sqrt(max(alone ** 2 - quantization ** 2, 0.0))
        print(f"{part}_uv = {share:.2f}")
        print(f"{part}_cost_db = {found['quiet'] - found[part]:.3f}")
    print(f"comparator_noise_uv = {checks['comparator_noise_uv']:.2f}")
    print(f"loop_noise_uv = {checks['loop_noise_uv']:.2f}")
    for part, value in seconds.items():
        print(f"{part}_seconds = {value:.1f}")
    print(f"parameter_seconds = {measured - start:.1f}")
    print(f"model_seconds = {finished - measured:.1f}")


if __name__ == "__main__":
    main()
