import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import ngspice, transfer  # noqa: E402
import model  # noqa: E402
import model_parameters  # noqa: E402
import modulator  # noqa: E402

LEVELS = (-0.25, 0.0, 0.25)
# the .ic start leaves only the last few millivolts of common mode to settle
SETTLE = 128
COUNT = 256
# one level runs a second window, which shows that a longer settle does not move the count
CHECKED_LEVEL = 0.25
# zero input also runs from a later first clock edge, since the idle pattern that the loop falls into depends on its start
STARTS = {0.0: (0.0, 1e-9)}


def run_level(env, index, vdiff, start=0.0):
    folder = env["dir"] / f"level{index}"
    folder.mkdir(exist_ok=True)
    windows = 2 if vdiff == CHECKED_LEVEL else 1
    text = modulator.deck(f"dc transfer at {vdiff:+.3f} V", env["header"], env["netlist"], env["vdd"],
                          float(env["vref"]), float(env["vicm"]), vdiff, SETTLE + windows * COUNT,
                          save_from=SETTLE - 1, start=start)
    ngspice.run(text, folder, "dc")
    bits = modulator.dout_bits(folder / "dout.txt", SETTLE, windows * COUNT, env["vdd"], start)
    return bits[:COUNT], bits[COUNT:]


def main():
    env = ngspice.signoff_environment()
    # one run after another, because signoff gives each bench one core
    points = [(level, start) for level in LEVELS for start in STARTS.get(level, (0.0,))]
    runs = [run_level(env, index, level, start) for index, (level, start) in enumerate(points)]
    for (level, start), (first, later) in zip(points, runs):
        check = f", later window {transfer.normalised_output(later):+.4f}" if len(later) else ""
        print(f"* {level:+.3f} V, first edge at {start * 1e9:g} ns: output {transfer.normalised_output(first):+.4f}{check}")
    offsets = [transfer.offset_pct(first) for (level, _), (first, _) in zip(points, runs) if level == 0.0]
    shifts = [transfer.settle_shift_pct(first, later) for first, later in runs if len(later)]
    counted = {level: first for (level, start), (first, _) in zip(points, runs) if start == 0.0}
    print(f"offset_pct = {transfer.largest(offsets):.4f}")
    print(f"gain = {transfer.gain([(level, bits) for level, bits in counted.items() if level], modulator.FULL_SCALE):.4f}")
    print(f"settle_shift_pct = {transfer.largest(shifts):.4f}")

    # model at the same levels, noiseless, from the same start
    path, _, _, _ = model_parameters.write(env, parts=("loop", "dac", "quantizer"), fixed={"comparator_noise": 0.0})
    modelled = {}
    for index, level in enumerate(LEVELS):
        bits = model.run(path, env["dir"] / "model", vdc=level, cycles=COUNT, settle=SETTLE, name=f"level{index}")
        modelled[level] = transfer.normalised_output(bits)
        print(f"* model {level:+.3f} V: output {modelled[level]:+.4f}")
    # every start of the transistors against the model's one
    errors = []
    for (level, start), (first, _) in zip(points, runs):
        transistor = {other: transfer.normalised_output(bits) for other, bits in counted.items()}
        transistor[level] = transfer.normalised_output(first)
        errors.append(model.error_pct(modelled, transistor))
    print(f"model_error_pct = {max(errors):.4f}")


if __name__ == "__main__":
    main()
