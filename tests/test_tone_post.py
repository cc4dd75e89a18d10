import sys
from pathlib import Path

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
