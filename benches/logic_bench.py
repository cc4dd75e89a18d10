import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "mauve_delta_model.sv"
PARAMETERS = ROOT / "model" / "nominal.parameters"
SOURCES = [ROOT / "tb" / "calibration_tb.sv", MODEL, ROOT / "rtl" / "calibration.sv"]
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
TRIP_NAMES = ("trip_code0", "trip_code63", "trip_code64", "trip_code127")
HALF_COUNT = 2048
STEPS = 7
LIMIT_CLOCKS = 30000
# one count of 4096 is worth about one trim step at the nominal full scale, so the nearest count can
# sit a step away from the balanced code
OFFSET_STEPS = 1.5

# name, shift of every trip point in volts, noise seed (0 for none), reset test
CASES = (
    ("centre", 0.0, 0, False),
    ("small_positive", 0.7e-3, 0, False),
    ("small_negative", -1.9e-3, 0, True),
    ("noisy", 2.3e-3, 11, False),
    ("high_end", 12.1e-3, 0, False),
    ("low_end", -12.3e-3, 0, False),
    ("beyond_range", 13.5e-3, 0, False),
)

SEARCH_CHECKS = ("power_up_outputs", "search_cal_short_search", "search_done_in_time",
                 "search_cal_short_after_done", "search_outputs_hold", "search_clock_stopped")
RESET_CHECKS = ("search_reset_outputs", "done_reset_outputs", "done_reset_clock_runs", "done_reset_restart")

LINE = re.compile(r"^tb: (.*)$", re.MULTILINE)
STEP = re.compile(r"^step code=(\d+) count=(\d+)$")
DONE = re.compile(r"^done clocks=(\d+) code=(\d+)$")
CHECK = re.compile(r"^check (\w+) (pass|fail)\b.*$")
UNKNOWN = re.compile(r"^unknown_outputs (\d+)$")


class BenchError(RuntimeError):
    pass


def read_parameters(text):
    """Name and value pairs of a model parameter file."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchError(f"parameter line {number} is not a name and a value: {line!r}")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"parameter line {number} has no number: {line!r}") from None
    missing = [name for name in TRIP_NAMES if name not in found]
    if missing:
        raise BenchError("the parameter file gives no " + ", ".join(missing))
    return found


def shifted(parameters, shift):
    """The parameters with every trip point moved by shift volts."""
    moved = dict(parameters)
    for name in TRIP_NAMES:
        moved[name] = parameters[name] + shift
    return moved


def trip_point(parameters, code):
    """The trip point at a code, interpolated as the model does between codes 0 and 63 and 64 and 127."""
    if not 0 <= code <= 127:
        raise BenchError(f"code {code} is outside 0 to 127")
    if code <= 63:
        low, high, fraction = parameters["trip_code0"], parameters["trip_code63"], code / 63
    else:
        low, high, fraction = parameters["trip_code64"], parameters["trip_code127"], (code - 64) / 63
    return low + (high - low) * fraction


def parse_log(text):
    """Steps, result, checks and unknown-output count of the last search in a testbench log."""
    lines = LINE.findall(text)
    if "end" not in lines:
        raise BenchError("the testbench log has no end line")
    done_at = [index for index, line in enumerate(lines) if DONE.match(line)]
    starts = [index for index, line in enumerate(lines)
              if line == "search start" and (not done_at or index < done_at[-1])]
    if not starts:
        raise BenchError("the testbench log has no search start")
    result = {"steps": [], "done": None, "checks": {}, "unknown_outputs": None}
    for index, line in enumerate(lines):
        if line in ("search start", "end") or line.startswith("unknown at "):
            continue
        if match := STEP.match(line):
            if starts[-1] < index < (done_at[-1] if done_at else len(lines)):
                result["steps"].append((int(match[1]), int(match[2])))
        elif match := DONE.match(line):
            result["done"] = (int(match[1]), int(match[2]))
        elif match := CHECK.match(line):
            if match[1] in result["checks"]:
                raise BenchError(f"check {match[1]} is reported twice")
            result["checks"][match[1]] = match[2] == "pass"
        elif match := UNKNOWN.match(line):
            result["unknown_outputs"] = int(match[1])
        else:
            raise BenchError(f"unparsed testbench line: {line!r}")
    if result["unknown_outputs"] is None:
        raise BenchError("the testbench log has no unknown_outputs line")
    return result


def next_code(code, bit, count):
    """The next trial of the search after counting code with bit under test."""
    kept = code & ~bit if count > HALF_COUNT else code
    return kept | (bit >> 1)


def judge(result, parameters, expected_checks, in_range):
    """Names of the failed checks of one case."""
    missing = [name for name in expected_checks if name not in result["checks"]]
    if missing:
        raise BenchError("the testbench reported no " + ", ".join(missing))
    failed = [name for name in expected_checks if not result["checks"][name]]

    steps = result["steps"]
    if result["done"] is None or len(steps) != STEPS:
        return failed + ["search_incomplete"]
    clocks, final = result["done"]
    if clocks > LIMIT_CLOCKS:
        failed.append("done_clocks")

    # search order
    bit = 64
    code = 64
    for index, (counted, count) in enumerate(steps):
        if counted != code:
            failed.append(f"search_step{index + 1}")
            break
        code = next_code(code, bit, count)
        bit >>= 1

    # best code and offset
    counts = dict(steps)
    nearest = min(abs(count - HALF_COUNT) for count in counts.values())
    if final not in counts or abs(counts[final] - HALF_COUNT) != nearest:
        failed.append("best_code")
    step = (parameters["trip_code0"] - parameters["trip_code127"]) / 127
    offset = trip_point(parameters, final)
    if in_range:
        if abs(offset) > OFFSET_STEPS * abs(step):
            failed.append("offset")
    elif steps[-1][0] not in (1, 127):
        failed.append("end_code")
    return failed


def check_sources():
    missing = [str(path) for path in (*SOURCES, PARAMETERS) if not path.is_file()]
    if missing:
        raise BenchError("missing " + ", ".join(missing))


def compile_bench(folder):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(folder / "calibration_tb.vvp"),
               *map(str, SOURCES), *(str(library / name) for name in CELL_MODELS)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed, see {folder / 'compile.log'}")


def run_case(folder, name, parameters, seed, reset_test):
    path = folder / f"{name}.parameters"
    path.write_text("".join(f"{key} {value!r}\n" for key, value in parameters.items()))
    command = ["vvp", "-n", str(folder / "calibration_tb.vvp"), f"+parameters={path}",
               f"+noise={1 if seed else 0}", f"+seed={seed}", f"+reset_test={int(reset_test)}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", text):
        raise BenchError(f"vvp failed on case {name}, see {folder / (name + '.log')}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    check_sources()
    nominal = read_parameters(PARAMETERS.read_text())
    compile_bench(folder)

    failures = 0
    unknown = 0
    for name, shift, seed, reset_test in CASES:
        parameters = shifted(nominal, shift)
        result = parse_log(run_case(folder, name, parameters, seed, reset_test))
        in_range = abs(shift) < abs(nominal["trip_code0"] - nominal["trip_code127"]) / 2
        checks = SEARCH_CHECKS + (RESET_CHECKS if reset_test else ())
        failed = judge(result, parameters, checks, in_range)
        failures += len(failed)
        unknown += result["unknown_outputs"]
        clocks, final = result["done"] or (-1, -1)
        offset = trip_point(parameters, final) * 1e3 if final >= 0 else float("nan")
        counts = " ".join(f"{code}:{count}" for code, count in result["steps"])
        print(f"case {name}: shift {shift * 1e3:+.2f} mV, code {final}, clocks {clocks}, "
              f"offset {offset:+.3f} mV, counts {counts}, failed {' '.join(failed) or 'none'}")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
