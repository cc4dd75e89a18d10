import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import replay as replay_record  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "mauve_delta_model.sv"
MODEL_TOP = ROOT / "model" / "model_top.sv"
CALIBRATION_TOP = ROOT / "model" / "calibration_top.sv"
CALIBRATION_RTL = ROOT / "rtl" / "calibration.sv"
FULL_SCALE = 0.5
# 16384 cycles resolve 0.06 mV of offset, far below the 2.5 mV row
OFFSET_CYCLES = 16384
OFFSET_SETTLE = 256
NOISE_PARTS = {"comparator": 1, "resistor": 2, "ktc": 4}
# each side's value over the mean of the two, p less n, for the loop filter and the two packets
MISMATCH = (
    "rin_first_mismatch", "rin_second_mismatch", "c1_mismatch", "r2_mismatch", "c2_mismatch",
    "dac1_mismatch", "dac2_mismatch",
)
NAMES = (
    "source_resistance", "rin", "r2", "c1", "c2",
    "dac1_cd", "dac1_vl", "dac1_cp", "dac1_sign",
    "dac2_cd", "dac2_vl", "dac2_cp", "dac2_sign",
    "vicm", "strobe_time", "deadline_time",
    "latch_tau", "latch_reference_input", "latch_reference_time",
    "trip_code0", "trip_code63", "trip_code64", "trip_code127",
    "cal_residual", "comparator_noise", "temperature",
    *MISMATCH,
)
FAILURE = re.compile(r"(?im)^.*\b(fatal|error)\b.*$")


class ModelError(RuntimeError):
    pass


def read_parameters(path):
    """The parameter file as a dict, refusing a garbled line, a repeated name or a missing one."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number} is not one name and one value: {line!r}")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number} gives {name} the value {text!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number} gives {name} a value that is not finite")
        if name in found:
            raise ModelError(f"{path}:{number} gives {name} twice")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ModelError(f"{path} gives no {', '.join(missing)}")
    return found


def write_parameters(parameters, path):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"the parameters lack {', '.join(missing)}")
    bad = [name for name, value in parameters.items() if not math.isfinite(float(value))]
    if bad:
        raise ModelError(f"the parameters {', '.join(bad)} are not finite")
    Path(path).write_text("".join(f"{name} {float(parameters[name])!r}\n" for name in NAMES))
    return Path(path)


def parameter_file(parameters, folder):
    """A path to the parameters, written into folder when they come as a dict."""
    if isinstance(parameters, dict):
        return write_parameters(parameters, Path(folder) / "model.parameters").resolve()
    read_parameters(parameters)
    return Path(parameters).resolve()


def kit_cells():
    """The kit's standard-cell Verilog, for the clock gate that the calibration logic instantiates."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise ModelError(f"missing kit cell models: {', '.join(missing)}")
    return cells


def checked(command, folder, what):
    done = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / f"{what}.log").write_text(text)
    bad = FAILURE.search(text)
    if done.returncode != 0 or bad:
        raise ModelError(f"{what} failed in {folder}: {bad.group(0) if bad else f'exit {done.returncode}'}")
    return text


def compile_top(folder, top, sources, name):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    checked(["iverilog", "-g2012", "-o", image, *sources, top], folder, f"{name}_compile")
    return image


def simulate(image, arguments, folder, name):
    return checked(["vvp", "-n", image, *arguments], folder, name)


def read_bits(path, cycles):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no record {path}")
    lines = path.read_text().split()
    if len(lines) != cycles:
        raise ModelError(f"{path} holds {len(lines)} bits, not {cycles}")
    if any(line not in ("0", "1") for line in lines):
        raise ModelError(f"{path} holds a line that is neither 0 nor 1")
    return np.array([int(line) for line in lines])


def run(parameters, folder, trim=64, vdc=0.0, tone=None, cycles=256, settle=128, noise=False, seed=1,
        noise_parts=tuple(NOISE_PARTS), name="record", image=None):
    """The model alone: bits read mid-period for cycles after settle cycles from the settled common mode.

    tone is (amplitude, frequency, start) in volts, hertz and seconds, or None for a DC input. image is
    a compiled model_top to reuse, else the model is compiled in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = parameter_file(parameters, folder)
    if image is None:
        image = compile_top(folder, MODEL_TOP, [MODEL], "model_top")
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    mask = sum(NOISE_PARTS[part] for part in noise_parts)
    arguments = [f"+parameters={path}", f"+trim={int(trim)}", f"+vdc={float(vdc)!r}", f"+cycles={int(cycles)}",
                 f"+settle={int(settle)}", f"+noise={1 if noise else 0}", f"+noise_mask={mask}",
                 f"+seed={int(seed)}", f"+out={record.name}"]
    if tone is not None:
        amplitude, frequency, start = tone
        arguments += [f"+amplitude={float(amplitude)!r}", f"+frequency={float(frequency)!r}", f"+start={float(start)!r}"]
    simulate(image, arguments, folder, name)
    return read_bits(record, cycles)


def tone_arguments(tone):
    if tone is None:
        return []
    amplitude, frequency, start = tone
    return [f"+amplitude={float(amplitude)!r}", f"+frequency={float(frequency)!r}", f"+start={float(start)!r}"]


def trace(parameters, folder, trim=64, tone=None, cycles=256, name="trace"):
    """The model closed loop and noiseless from t = 0, with its state at each strobe and each cycle's bit."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = parameter_file(parameters, folder)
    image = compile_top(folder, MODEL_TOP, [MODEL], "model_top")
    record = folder / f"{name}.record"
    record.unlink(missing_ok=True)
    simulate(image, [f"+parameters={path}", f"+trim={int(trim)}", f"+cycles={int(cycles)}", "+settle=0",
                     f"+trace={record.name}", f"+out={name}.txt", *tone_arguments(tone)], folder, name)
    return replay_record.read_record(record, cycles)


def replay(parameters, folder, states, bits, tone=None, name="replay"):
    """The model's loop filter and DAC, open loop and noiseless, driven by bits from states at the first strobe.

    The model's own states at each strobe come back for the same cycles. tone is timed from the first
    replayed cycle's start."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = parameter_file(parameters, folder)
    states = np.asarray(states, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if states.ndim != 2 or states.shape[1] != 4 or states.shape[0] != bits.size or bits.size < 2:
        raise ModelError("a replay needs four node voltages and a bit for each of two cycles or more")
    decisions = folder / f"{name}.bits"
    decisions.write_text("".join(f"{bit}\n" for bit in bits))
    image = compile_top(folder, MODEL_TOP, [MODEL], "model_top")
    record = folder / f"{name}.record"
    record.unlink(missing_ok=True)
    first = dict(zip(("ap", "an", "bp", "bn"), states[0]))
    simulate(image, [f"+parameters={path}", f"+cycles={bits.size}", "+settle=0", f"+replay={decisions.name}",
                     *[f"+state_{node}={float(value)!r}" for node, value in first.items()],
                     f"+trace={record.name}", f"+out={name}.txt", *tone_arguments(tone)], folder, name)
    replayed, replayed_bits = replay_record.read_record(record, bits.size)
    if not np.array_equal(replayed_bits, bits):
        raise ModelError("the model did not dump the replayed bits")
    return replayed


def read_calibration(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the calibration run wrote no result {path}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"\d+", words[1]):
            raise ModelError(f"{path} holds an unparsed line {line!r}")
        found[words[0]] = int(words[1])
    if set(found) != {"code", "clocks", "done"}:
        raise ModelError(f"{path} does not give exactly code, clocks and done")
    return found


def calibrate(parameters, folder, vdc=0.0, seed=1):
    """The model with the calibration logic from reset, with noise, then the offset left at the final code.

    The offset is the bitstream mean of the model alone at that code, zero input and no noise, times
    half the differential full scale, in mV."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = parameter_file(parameters, folder)
    if not CALIBRATION_RTL.is_file():
        raise ModelError(f"no calibration logic {CALIBRATION_RTL}")
    image = compile_top(folder, CALIBRATION_TOP, [*kit_cells(), CALIBRATION_RTL, MODEL], "calibration_top")
    result = folder / "calibration.txt"
    result.unlink(missing_ok=True)
    simulate(image, [f"+parameters={path}", f"+vdc={float(vdc)!r}", "+noise=1", f"+seed={int(seed)}",
                     f"+out={result.name}"], folder, "calibration")
    found = read_calibration(result)
    bits = run(path, folder, trim=found["code"], cycles=OFFSET_CYCLES, settle=OFFSET_SETTLE, name="offset")
    offset_mv = (2.0 * bits.mean() - 1.0) * FULL_SCALE * 1e3
    return {"code": found["code"], "clocks": found["clocks"], "done": bool(found["done"]), "offset_mv": offset_mv}


def error_pct(model_outputs, transistor_outputs):
    """Largest |model - transistor| of the normalised output over the levels, in % of full scale."""
    if not model_outputs or set(model_outputs) != set(transistor_outputs):
        raise ModelError("the model and the transistors were not run at the same levels")
    values = [abs(model_outputs[level] - transistor_outputs[level]) for level in model_outputs]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a normalised output is not a number")
    return 100.0 * max(values)
