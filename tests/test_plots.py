"""The datasheet's plot script, on small runs whose figures are known."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from stand_in import run_bench
from test_trim_bench import BENCH, NOMINAL, stand_ins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


def modulated_bits(amplitude, length=2048, cycles=5):
    """Second-order 1-bit modulation of a coherent tone."""
    tone = amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)
    first = second = 0.0
    bits = []
    for sample in tone:
        level = 1.0 if second >= 0 else -1.0
        first += sample - level
        second += first - level
        bits.append(int(level > 0))
    return bits


def write_bits(path, bits):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{bit}\n" for bit in bits))


def write_trip_points(path, trips):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("code trip_v\n" + "".join(f"{code} {trip:g}\n" for code, trip in enumerate(trips)))


def ideal_trips(carry_mv=0.2):
    trips = -(np.arange(128) - 63.5) * 0.2e-3
    trips[64:] -= (carry_mv - 0.2) * 1e-3
    return trips


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "plots_run", folder)
    write_bits(folder / "spec/tone/tt/bits.txt", modulated_bits(0.5))
    write_bits(folder / "spec/tone/tt/model_bits.txt", modulated_bits(0.49))
    for corner in plots.CORNERS:
        write_trip_points(folder / f"spec/trim_dac/{corner}/trip_points.txt", ideal_trips())
    return folder


def test_every_plot_is_made_and_small(run, tmp_path):
    out = tmp_path / "out"
    assert plots.main([str(run), str(out)]) == 0
    for name in plots.PLOTS:
        size = (out / f"{name}.png").stat().st_size
        assert 5e3 < size < 100e3


def test_transfer_lines_are_read_by_kind_and_level():
    transistor, model = plots.read_transfer(CASES / "plots_run/spec/dc_transfer/tt/command.log")
    assert transistor == {-0.25: -0.4922, 0.0: 0.0, 0.25: 0.5}
    assert model == {-0.25: -0.4961, 0.0: 0.0039, 0.25: 0.4883}


def test_garbled_transfer_line_fails(run, tmp_path):
    shutil.copy(CASES / "plots_garbled_transfer.log", run / "spec/dc_transfer/ss/command.log")
    with pytest.raises(plots.PlotError, match="unreadable transfer line"):
        plots.read_transfer(run / "spec/dc_transfer/ss/command.log")
    assert plots.main([str(run), str(tmp_path / "out"), "--only", "dc_transfer"]) == 1
    assert not (tmp_path / "out/dc_transfer.png").exists()


def test_transfer_without_model_lines_fails_unless_asked(run, tmp_path):
    log = run / "spec/dc_transfer/ff/command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "model" not in line))
    assert plots.main([str(run), str(tmp_path / "out"), "--only", "dc_transfer"]) == 1
    assert plots.main([str(run), str(tmp_path / "out"), "--only", "dc_transfer", "--no-model"]) == 0


def test_missing_corner_fails(run, tmp_path):
    shutil.rmtree(run / "spec/dc_transfer/ff")
    assert plots.main([str(run), str(tmp_path / "out"), "--only", "dc_transfer"]) == 1


def test_missing_model_record_fails(run, tmp_path):
    (run / "spec/tone/tt/model_bits.txt").unlink()
    assert plots.main([str(run), str(tmp_path / "out"), "--only", "spectrum_tt"]) == 1
    assert not (tmp_path / "out/spectrum_tt.png").exists()
    assert plots.main([str(run), str(tmp_path / "out"), "--only", "spectrum_tt", "--no-model"]) == 0


def test_short_or_garbled_record_fails(run):
    path = run / "spec/tone/tt/model_bits.txt"
    write_bits(path, modulated_bits(0.5)[:-1])
    with pytest.raises(plots.PlotError, match="2047 bits"):
        plots.read_bits(path)
    write_bits(path, modulated_bits(0.5)[:-1] + [2])
    with pytest.raises(plots.PlotError, match="not a bit"):
        plots.read_bits(path)


def test_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "nothing"), str(tmp_path / "out")]) == 1


def test_sample_names_give_corner_and_sample():
    assert plots.parse_sample_folder("ff_sample_12") == ("ff", 12)
    assert plots.parse_sample_folder("tt_sample_3") == ("tt", 3)
    assert plots.parse_sample_where("ss sample 21") == ("ss", 21)
    for name in ("ff_sample_", "sample_12", "ff_sample_x"):
        with pytest.raises(plots.PlotError):
            plots.parse_sample_folder(name)
    with pytest.raises(plots.PlotError):
        plots.parse_sample_where("ss")


def test_before_trim_offsets_keep_corner_and_sample():
    offsets = plots.read_raw_offsets(CASES / "plots_run/spec/calibration")
    assert offsets == {("tt", 1): 1.46484, ("tt", 2): -2.03125, ("ss", 1): 0.01172,
                       ("ss", 2): 3.30078, ("ff", 1): -0.87891, ("ff", 2): 1.07812}


def test_garbled_before_trim_offset_fails():
    with pytest.raises(plots.PlotError, match="raw_offset_mv"):
        plots.read_raw_offset(CASES / "plots_garbled_calibration.log")


def test_calibrated_offsets_keep_every_input_case():
    found = plots.read_row_samples(CASES / "plots_run/spec/values.csv", "cal_offset")
    assert found[("tt", 1)] == [0.12, -0.31]
    assert found[("ff", 2)] == [1.95, -2.2]
    assert len(found) == 6


def test_missing_row_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no row sndr"):
        plots.read_row_samples(CASES / "plots_run/spec/values.csv", "sndr")


def test_sample_without_its_row_fails(run, tmp_path):
    values = run / "spec/values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if "ss sample 2" not in line))
    assert plots.main([str(run), str(tmp_path / "out"), "--only", "calibrated_offset"]) == 1


def test_row_without_its_sample_folder_fails(run, tmp_path):
    shutil.rmtree(run / "spec/calibration/ff_sample_1")
    assert plots.main([str(run), str(tmp_path / "out"), "--only", "calibrated_offset"]) == 1


def test_trim_steps_follow_the_code_order():
    trips = ideal_trips(carry_mv=0.3)
    steps = plots.trim_steps_mv(trips)
    assert len(steps) == 127
    assert steps[63] == pytest.approx(0.3)
    assert np.delete(steps, 63) == pytest.approx(0.2)


def test_deck_writes_every_trip_point(tmp_path):
    found, failed = run_bench(tmp_path, BENCH, ("bias", "preamp", "trim_dac"), stand_ins(NOMINAL[:6] + [64.5]))
    assert not failed
    steps = plots.trim_steps_mv(plots.read_trip_points(tmp_path / "trip_points.txt"))
    assert steps.min() == pytest.approx(found["step_min_mv"], abs=1e-4)
    assert steps.max() == pytest.approx(found["step_max_mv"], abs=1e-4)
    assert int(np.argmax(steps)) == 63
    assert steps[63] == pytest.approx(0.3, abs=2e-3)


def test_trip_point_missing_from_the_deck_fails(tmp_path):
    run_bench(tmp_path, BENCH, ("bias", "preamp", "trim_dac"), stand_ins(NOMINAL, flat=True))
    with pytest.raises(plots.PlotError, match="no trip point"):
        plots.read_trip_points(tmp_path / "trip_points.txt")


def test_short_trip_file_fails(tmp_path):
    write_trip_points(tmp_path / "trip_points.txt", ideal_trips()[:127])
    with pytest.raises(plots.PlotError, match="127 codes"):
        plots.read_trip_points(tmp_path / "trip_points.txt")
