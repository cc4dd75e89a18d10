import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tone_post  # noqa: E402
from analysis import ngspice  # noqa: E402

RUN = """* run at tt, 1.35 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 reltol=1e-4
.temp 27
.include cells.spice
.subckt mauve_delta vdd vss
.ends mauve_delta
"""


def environment(folder):
    return {"dir": folder, "header": str(folder / "header.spice")}


def test_header_is_taken_from_the_deck_ahead_of_its_cells(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    tone_post.deck_header(environment(tmp_path))
    header = (tmp_path / "header.spice").read_text().splitlines()
    assert header[-1] == ".temp 27"
    assert ".include /kit/models_fet.spice" in header
    assert not any("cells.spice" in line or "subckt" in line for line in header)


def test_an_existing_header_is_left_alone(tmp_path):
    (tmp_path / "header.spice").write_text("* own\n")
    tone_post.deck_header(environment(tmp_path))
    assert (tmp_path / "header.spice").read_text() == "* own\n"


def test_a_deck_without_its_cells_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN.replace(".include cells.spice\n", ""))
    with pytest.raises(ngspice.SimulationError):
        tone_post.deck_header(environment(tmp_path))
    with pytest.raises(OSError):
        tone_post.deck_header(environment(tmp_path / "missing"))


def test_transistor_record_reads_the_deck_states(tmp_path):
    period, vdd = tone_post.PERIOD, 1.35
    times = np.arange(0.0, 8 * period, 0.05e-9)
    phase = np.mod(times, period)
    strobe = np.clip((phase - 1.55e-9) / 0.1e-9, 0.0, 1.0) * vdd * (phase < 7e-9)
    cycle = np.floor((times - 0.05e-9 - period / 2) / period)
    bit = np.where(np.mod(cycle, 3) == 0, vdd, 0.0)
    nodes = [0.25 + 0 * times, 0.26 + 0 * times, 0.247 + 1e3 * times, 0.246 - 1e3 * times]
    columns = [strobe, *nodes, bit]
    np.savetxt(tmp_path / "states.txt", np.column_stack([value for column in columns for value in (times, column)]))
    states, bits = tone_post.transistor_record(tmp_path, vdd, 5, first=2)
    instants = (2 + np.arange(5)) * period + 1.6e-9
    assert states[:, 1] == pytest.approx(0.26)
    assert states[:, 2] - states[:, 3] == pytest.approx(0.001 + 2e3 * instants, abs=1e-9)
    assert list(bits) == [0, 1, 0, 0, 1]
    (tmp_path / "states.txt").write_text("0 1 2\n")
    with pytest.raises(ValueError):
        tone_post.transistor_record(tmp_path, vdd, 5, first=2)
