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


def run_level(env, index, vdiff):
    folder = env["dir"] / f"level{index}"
    folder.mkdir(exist_ok=True)
    windows = 2 if vdiff == CHECKED_LEVEL else 1
    text = modulator.deck(f"dc transfer at {vdiff:+.3f} V", env["header"], env["netlist"], env["vdd"],
                          float(env["vref"]), float(env["vicm"]), vdiff, SETTLE + windows * COUNT, save_from=SETTLE - 1)
    ngspice.run(text, folder, "dc")
    bits = modulator.dout_bits(folder / "dout.txt", SETTLE, windows * COUNT, env["vdd"])
    return bits[:COUNT], bits[COUNT:]


def main():
    env = ngspice.signoff_environment()
    # one level after another, because signoff gives each bench one core
    runs = [run_level(env, index, level) for index, level in enumerate(LEVELS)]
    counted = {level: first for level, (first, _) in zip(LEVELS, runs)}
    shifts = [transfer.settle_shift_pct(first, later) for first, later in runs if len(later)]
    for level, (first, later) in zip(LEVELS, runs):
        check = f", later window {transfer.normalised_output(later):+.4f}" if len(later) else ""
        print(f"* {level:+.3f} V: output {transfer.normalised_output(first):+.4f}{check}")
    print(f"offset_pct = {transfer.offset_pct(counted[0.0]):.4f}")
    print(f"gain = {transfer.gain([(level, bits) for level, bits in counted.items() if level], modulator.FULL_SCALE):.4f}")
    print(f"settle_shift_pct = {transfer.worst_shift(shifts):.4f}")

    # model at the same levels, noiseless, from the same start
    path, _, _, _ = model_parameters.write(env, parts=("loop", "dac", "quantizer"), fixed={"comparator_noise": 0.0})
    transistor = {level: transfer.normalised_output(bits) for level, bits in counted.items()}
    modelled = {}
    for index, level in enumerate(LEVELS):
        bits = model.run(path, env["dir"] / "model", vdc=level, cycles=COUNT, settle=SETTLE, name=f"level{index}")
        modelled[level] = transfer.normalised_output(bits)
        print(f"* model {level:+.3f} V: output {modelled[level]:+.4f}")
    print(f"model_error_pct = {model.error_pct(modelled, transistor):.4f}")


if __name__ == "__main__":
    main()
