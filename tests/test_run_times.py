import os

import pytest

from analysis import run_times


def make_run(root, name, start, end, log="run.log"):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (end, end))


def test_last_ending_run_is_the_critical_path(tmp_path):
    make_run(tmp_path, "tone/tt", 1000, 3000)
    make_run(tmp_path, "dc_transfer/ss", 1010, 2500)
    assert run_times.critical_path(run_times.spans(tmp_path)) == ("tone/tt", 0, 2000)


def test_either_order(tmp_path):
    make_run(tmp_path, "tone/tt", 1000, 2500)
    make_run(tmp_path, "dc_transfer/ss", 1200, 3000, log="command.log")
    assert run_times.critical_path(run_times.spans(tmp_path)) == ("dc_transfer/ss", 200, 1800)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        run_times.spans(tmp_path)
    (tmp_path / "tone" / "tt").mkdir(parents=True)
    (tmp_path / "tone" / "tt" / "run.log").write_text("no command file\n")
    with pytest.raises(ValueError):
        run_times.spans(tmp_path)
