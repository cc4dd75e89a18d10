import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from analysis import spectrum  # noqa: E402
import modulator  # noqa: E402
import tone_post  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
FIGURE_SIZE = (8, 4.5)
DPI = 100
TRIM_CODES = 128
STEP_LIMITS_MV = (0.1, 0.3)
CAL_LIMIT_MV = 2.5
# the coarse sweep of the trim_dac deck spans ±25 mV, so a trip point outside it is the deck's flag for a missing null
TRIP_SPAN_V = 0.02525

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
TRANSISTOR_LINE = re.compile(rf"^\* ({NUMBER}) V, first edge at ({NUMBER}) ns: output ({NUMBER})(?:, later window {NUMBER})?$")
MODEL_LINE = re.compile(rf"^\* model ({NUMBER}) V: output ({NUMBER})$")
RAW_OFFSET_LINE = re.compile(rf"^raw_offset_mv = ({NUMBER})$")
SAMPLE_FOLDER = re.compile(r"^([a-z]+)_sample_(\d+)$")
SAMPLE_WHERE = re.compile(r"^([a-z]+) sample (\d+)$")


class PlotError(Exception):
    pass


def need_file(path):
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    return path


def need_folder(path):
    if not path.is_dir():
        raise PlotError(f"missing folder {path}")
    return path


# records

def read_bits(path):
    words = need_file(path).read_text().split()
    for word in words:
        if word not in ("0", "1"):
            raise PlotError(f"{path} holds {word!r}, not a bit")
    if len(words) != tone_post.RECORD:
        raise PlotError(f"{path} holds {len(words)} bits, not {tone_post.RECORD}")
    return np.array([int(word) for word in words])


def tone_sndr_db(bits):
    band_bins = int(tone_post.BAND_HZ * tone_post.RECORD * tone_post.PERIOD)
    return spectrum.sndr_db(spectrum.bitstream_levels(bits), tone_post.TONE_CYCLES, band_bins)


def read_transfer(path):
    """Transistor and model points of a dc_transfer log, each a dict of input volts to normalised output.

    The transistor points are those of the first clock edge at 0 ns; a level's later starts are left out."""
    transistor, model = {}, {}
    for number, line in enumerate(need_file(path).read_text().splitlines(), 1):
        if not line.startswith("*"):
            continue
        found = MODEL_LINE.match(line)
        points = model
        if found:
            level, output = float(found.group(1)), float(found.group(2))
        else:
            found = TRANSISTOR_LINE.match(line)
            points = transistor
            if not found:
                raise PlotError(f"{path}:{number}: unreadable transfer line {line!r}")
            level, output = float(found.group(1)), float(found.group(3))
            if float(found.group(2)) != 0.0:
                continue
        if level in points:
            raise PlotError(f"{path}:{number}: input {level:+.3f} V appears twice")
        points[level] = output
    return transistor, model


def read_trip_points(path):
    lines = need_file(path).read_text().splitlines()
    if not lines or lines[0].split() != ["code", "trip_v"]:
        raise PlotError(f"{path} does not start with the line 'code trip_v'")
    trips = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            code, trip = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise PlotError(f"{path}:{number}: unreadable trip line {line!r}") from None
        if len(fields) != 2 or code != len(trips) or not math.isfinite(trip):
            raise PlotError(f"{path}:{number}: unreadable trip line {line!r}")
        if trip == 0 or abs(trip) > TRIP_SPAN_V:
            raise PlotError(f"{path}:{number}: code {code} has no trip point ({trip} V)")
        trips.append(trip)
    if len(trips) != TRIM_CODES:
        raise PlotError(f"{path} holds {len(trips)} codes, not {TRIM_CODES}")
    return np.array(trips)


def trim_steps_mv(trips):
    return 1e3 * (trips[:-1] - trips[1:])


def parse_sample_folder(name):
    found = SAMPLE_FOLDER.match(name)
    if not found:
        raise PlotError(f"{name!r} is not a sample folder name (CORNER_sample_N)")
    return found.group(1), int(found.group(2))


def parse_sample_where(where):
    found = SAMPLE_WHERE.match(where)
    if not found:
        raise PlotError(f"{where!r} is not a sample place (CORNER sample N)")
    return found.group(1), int(found.group(2))


def read_row_samples(values_csv, row):
    """Every value of a sampled row, as a dict of (corner, sample) to a list of values."""
    samples = {}
    with need_file(values_csv).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{values_csv} has no row, where and value columns")
        for number, record in enumerate(reader, 2):
            if record["row"] != row:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{values_csv}:{number}: row {row} has the value {record['value']!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{values_csv}:{number}: row {row} has the value {record['value']!r}")
            samples.setdefault(parse_sample_where(record["where"]), []).append(value)
    if not samples:
        raise PlotError(f"{values_csv} has no row {row}")
    return samples


def read_raw_offset(path):
    found = [RAW_OFFSET_LINE.match(line) for line in need_file(path).read_text().splitlines()
             if line.startswith("raw_offset_mv")]
    if len(found) != 1 or found[0] is None:
        raise PlotError(f"{path} needs exactly one line 'raw_offset_mv = NUMBER', found {len(found)}")
    return float(found[0].group(1))


def read_raw_offsets(folder):
    """Before-trim offset of every sample folder under the calibration bench, by (corner, sample)."""
    offsets = {}
    for sample_folder in sorted(need_folder(folder).iterdir()):
        if sample_folder.is_dir():
            offsets[parse_sample_folder(sample_folder.name)] = read_raw_offset(sample_folder / "command.log")
    if not offsets:
        raise PlotError(f"{folder} holds no sample folders")
    return offsets


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_spectrum(run, out, corners, with_model):
    folder = need_folder(run / "spec" / "tone" / "tt")
    records = [("transistors", read_bits(folder / "bits.txt"))]
    if with_model:
        records.append(("model", read_bits(folder / "model_bits.txt")))

    length = tone_post.RECORD
    frequency = np.arange(length // 2 + 1) / (length * tone_post.PERIOD)
    full_scale = spectrum.power_spectrum(np.sin(2 * np.pi * tone_post.TONE_CYCLES * np.arange(length) / length)).max()

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for (label, bits), width in zip(records, (0.9, 0.7)):
        power = spectrum.power_spectrum(spectrum.bitstream_levels(bits))
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-20), linewidth=width,
                      label=f"{label}, SNDR {tone_sndr_db(bits):.2f} dB")
    axes.axvspan(frequency[1], tone_post.BAND_HZ, color="grey", alpha=0.12, label="500 kHz band")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    title = "-6 dBFS tone at tt, 2048 samples, Hann window"
    axes.set_title(title if with_model else title + ", transistors only")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    return save(figure, out / "spectrum_tt.png")


def plot_dc_transfer(run, out, corners, with_model):
    points = {}
    for corner in corners:
        path = run / "spec" / "dc_transfer" / corner / "command.log"
        transistor, model = read_transfer(path)
        if len(transistor) < 2:
            raise PlotError(f"{path} holds {len(transistor)} transistor points, at least 2 are needed")
        if with_model and len(model) < 2:
            raise PlotError(f"{path} holds {len(model)} model points, at least 2 are needed")
        points[corner] = (transistor, model if with_model else {})

    levels = [level for transistor, model in points.values() for level in (*transistor, *model)]
    span = np.linspace(min(levels), max(levels), 2)
    figure, (transfer_axes, error_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    transfer_axes.plot(span, span / modulator.FULL_SCALE, color="black", linewidth=0.8, label="ideal")
    error_axes.axhline(0, color="black", linewidth=0.8)
    for corner, (transistor, model) in points.items():
        for kind, found, marker in (("transistors", transistor, "o"), ("model", model, "x")):
            if not found:
                continue
            level = np.array(sorted(found))
            output = np.array([found[value] for value in level])
            style = dict(color=COLOURS.get(corner), marker=marker, linestyle="-" if kind == "model" else "none")
            transfer_axes.plot(level, output, label=f"{corner} {kind}", **style)
            error_axes.plot(level, 100 * (output - level / modulator.FULL_SCALE), **style)
    transfer_axes.set_xlabel("differential input (V)")
    transfer_axes.set_ylabel("output (of full scale)")
    error_axes.set_xlabel("differential input (V)")
    error_axes.set_ylabel("departure from ideal (% FS)")
    for axes in (transfer_axes, error_axes):
        axes.grid(True, linewidth=0.3)
    transfer_axes.legend(fontsize=7)
    figure.suptitle("DC transfer, 256 cycles a point" + ("" if with_model else ", transistors only"), fontsize=10)
    return save(figure, out / "dc_transfer.png")


def plot_trim_steps(run, out, corners, with_model):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    lowest, highest = STEP_LIMITS_MV
    for corner in corners:
        steps = trim_steps_mv(read_trip_points(run / "spec" / "trim_dac" / corner / "trip_points.txt"))
        axes.plot(np.arange(1, TRIM_CODES), steps, marker=".", markersize=3, linewidth=0.6,
                  color=COLOURS.get(corner), label=corner)
        lowest, highest = min(lowest, steps.min()), max(highest, steps.max())
    for limit in STEP_LIMITS_MV:
        axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    axes.set_ylim(min(0, lowest - 0.02), highest + 0.05)
    axes.set_xlim(0, TRIM_CODES)
    axes.set_xlabel("trim code (step from the code below)")
    axes.set_ylabel("trip point step at the quantizer input (mV)")
    axes.set_title("Trim steps, preamplifier and trim DAC extracted, limits 0.1 and 0.3 mV")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    return save(figure, out / "trim_steps.png")


def plot_calibrated_offset(run, out, corners, with_model):
    spec = need_folder(run / "spec")
    calibrated = read_row_samples(spec / "values.csv", "cal_offset")
    raw = read_raw_offsets(spec / "calibration")
    for corner in corners:
        if not any(key[0] == corner for key in calibrated):
            raise PlotError(f"{spec / 'values.csv'} has no row cal_offset at {corner}")
    for key in sorted(set(raw) - set(calibrated)):
        if key[0] in corners:
            raise PlotError(f"{spec / 'values.csv'} has no row cal_offset for {key[0]} sample {key[1]}")
    for key in sorted(set(calibrated) - set(raw)):
        if key[0] in corners:
            raise PlotError(f"missing folder {spec / 'calibration' / f'{key[0]}_sample_{key[1]}'}")

    figure, (raw_axes, cal_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharex=True)
    for index, corner in enumerate(corners):
        shift = 0.2 * (index - (len(corners) - 1) / 2)
        keys = sorted(key for key in raw if key[0] == corner)
        raw_axes.plot([sample + shift for _, sample in keys], [raw[key] for key in keys], "o", markersize=3,
                      color=COLOURS.get(corner), label=corner)
        keys = sorted(key for key in calibrated if key[0] == corner)
        cal_axes.plot([key[1] + shift for key in keys for _ in calibrated[key]],
                      [value for key in keys for value in calibrated[key]], "o", markersize=3,
                      color=COLOURS.get(corner), label=corner)
    for limit in (-CAL_LIMIT_MV, CAL_LIMIT_MV):
        cal_axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    raw_axes.set_title("before trim, at the quantizer input", fontsize=9)
    cal_axes.set_title("after calibration, at the modulator input", fontsize=9)
    for axes in (raw_axes, cal_axes):
        axes.set_xlabel("mismatch sample")
        axes.xaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_ylabel("offset (mV)")
        axes.grid(True, linewidth=0.3)
    cal_axes.set_ylim(min(-3.5, cal_axes.get_ylim()[0]), max(3.5, cal_axes.get_ylim()[1]))
    raw_axes.legend(fontsize=8)
    figure.suptitle("Quantizer offset of every mismatch sample", fontsize=10)
    return save(figure, out / "calibrated_offset.png")


PLOTS = {
    "spectrum_tt": plot_spectrum,
    "dc_transfer": plot_dc_transfer,
    "trim_steps": plot_trim_steps,
    "calibrated_offset": plot_calibrated_offset,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from a sign-off run.")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build/signoff/mauve_delta")
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=list(PLOTS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--no-model", action="store_true",
                        help="draw the transistor curves alone, for a run that has no model record")
    arguments = parser.parse_args(argv)

    failures = 0
    for name in arguments.only:
        try:
            need_folder(arguments.run)
            arguments.out.mkdir(parents=True, exist_ok=True)
            path = PLOTS[name](arguments.run, arguments.out, arguments.corners, not arguments.no_model)
        except (PlotError, ValueError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failures += 1
            continue
        print(f"wrote {path} ({path.stat().st_size / 1e3:.0f} kB)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
