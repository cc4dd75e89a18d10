import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import bitstream, ngspice, replay, spectrum  # noqa: E402
import model  # noqa: E402
import model_parameters  # noqa: E402

PERIOD = 15.625e-9
SETTLE = 128
RECORD = 2048
TONE_CYCLES = 5
BAND_HZ = 500e3
DEADLINE = PERIOD / 2
AMPLITUDE = 0.25
CODE = 64
SAMPLE_HZ = 1 / PERIOD
# the replay starts at the strobe whose decision is the first counted bit
REPLAY_FIRST = SETTLE


def deck_header(env):
    """The header of the deck as run, where signoff names a header file for a deck's post but writes none.

    signoff puts the corner's models and options at the top of run.sp, ahead of its include of the cells."""
    header = Path(env["header"])
    if header.is_file():
        return env
    lines = (Path(env["dir"]) / "run.sp").read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".include", "cells.spice"]]
    if not ends or not any(line.lower().startswith(".include") for line in lines[:ends[0]]):
        raise ngspice.SimulationError(f"{header} is missing and run.sp has no header ahead of its cells")
    header.write_text("\n".join(lines[:ends[0]]) + "\n")
    return env


def model_parameters_here(env):
    """Noiseless model parameters measured at the deck's corner."""
    path, _, _, _ = model_parameters.write(env, parts=("loop", "dac", "quantizer"), fixed={"comparator_noise": 0.0})
    return path


def model_record(path, env):
    """The model, noiseless and closed loop, on the deck's stimulus and record."""
    tone = (AMPLITUDE, TONE_CYCLES / (RECORD * PERIOD), SETTLE * PERIOD)
    return model.run(path, env["dir"] / "model", trim=CODE, tone=tone, cycles=RECORD, settle=SETTLE + 1, name="tone")


def transistor_record(folder, vdd, cycles, first=REPLAY_FIRST):
    """A, B and the bit at each strobe of the transistor run, from the deck's states.txt."""
    times, (strobe, ap, an, bp, bn, bit) = bitstream.read_columns(Path(folder) / "states.txt", 6)
    return replay.strobe_record(times, strobe, {"ap": ap, "an": an, "bp": bp, "bn": bn}, bit, first, cycles, PERIOD, vdd)


def replay_uv(path, env, states, bits, first=REPLAY_FIRST, settle=SETTLE):
    """In-band rms of the model's differential B less the transistors' over the replayed cycles, in uV.

    The tone starts at the deck's settle cycle, and the model's time starts at the first replayed cycle."""
    tone = (AMPLITUDE, TONE_CYCLES / (RECORD * PERIOD), (settle - first) * PERIOD)
    modelled = model.replay(path, env["dir"] / "replay", states, bits, tone=tone)
    replay.write_record(Path(env["dir"]) / "model_replay.record", modelled, bits)
    return replay.replay_difference(states, modelled, SAMPLE_HZ, BAND_HZ) * 1e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, (dout,) = bitstream.read_columns(folder / "dout.txt", 1)
    instants = (SETTLE + 1 + np.arange(RECORD)) * PERIOD + PERIOD / 2
    bits = bitstream.sample_bits(times, dout, instants, vdd)
    band_bins = int(BAND_HZ * RECORD * PERIOD)
    sndr = spectrum.sndr_db(spectrum.bitstream_levels(bits), TONE_CYCLES, band_bins)
    print(f"sndr_db = {sndr:.3f}")

    times, (strobe, split) = bitstream.read_columns(folder / "decision.txt", 2)
    rises = bitstream.first_crossings(times, strobe, (SETTLE + np.arange(RECORD)) * PERIOD, vdd / 2, PERIOD / 2)
    starts = (SETTLE + np.arange(RECORD)) * PERIOD + rises
    delays = bitstream.first_crossings(times, split, starts[np.isfinite(starts)], vdd / 2, PERIOD / 2)
    late = int(np.sum(~np.isfinite(delays) | (delays + rises[np.isfinite(rises)] > DEADLINE)))
    print(f"latest_decision_ns = {np.nanmax(delays) * 1e9:.4f}")
    print(f"late_decisions = {late}")
    np.savetxt(folder / "bits.txt", bits, fmt="%d")

    env = deck_header(ngspice.signoff_environment())
    path = model_parameters_here(env)
    states, dumped = transistor_record(folder, vdd, RECORD)
    # dout retimes the bit that each cycle dumps on the next rising edge
    if not np.array_equal(dumped, bits):
        raise ngspice.SimulationError("the bits read at the strobes do not match dout one cycle later")
    replay.write_record(folder / "transistor.record", states, dumped)
    print(f"model_replay_uv = {replay_uv(path, env, states, dumped):.3f}")

    # both noiseless figures for the record, which no row holds
    modelled = model_record(path, env)
    np.savetxt(folder / "model_bits.txt", modelled, fmt="%d")
    model_sndr = spectrum.sndr_db(spectrum.bitstream_levels(modelled), TONE_CYCLES, band_bins)
    print(f"model_sndr_db = {model_sndr:.3f}")


if __name__ == "__main__":
    main()
