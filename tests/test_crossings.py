"""The crossings configuration and figure table, on small hand-made configurations and run logs."""

import csv
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

LIMITS = """
kind = "models"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.35
temp = 27
params = {vref = 1.0, vicm = 0.5}
"""


def main_configuration(folder, benches=tuple(crossings.REQUIRED)):
    (folder / "limits.toml").write_text(LIMITS)
    lines = [
        f'include = "{folder / "limits.toml"}"',
        "[library]",
        'cells = ["loop_filter", "cap_dac"]',
        'schematic = "ip/{cell}.spice"',
        "[spice]",
        'options = "reltol=1e-4"',
    ]
    for name in benches:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "benches/{name}.sp"']
    lines += ["[[bench]]", 'name = "tone"', 'deck = "benches/tone.sp"', "minutes = 90"]
    path = folder / "main.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_logs(folder, values):
    """One run log for every bench and crossing, each required figure printed as values gives it."""
    for bench, required in crossings.REQUIRED.items():
        for crossing in crossings.CROSSINGS:
            log = folder / "spec" / bench / crossing["name"] / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            lines = ["Doing analysis at TEMP = 0.000000 and TNOM = 27.000000", "loop_late           =  9.8e-06"]
            lines += [f"{name} = {values(bench, crossing['name'], name)}" for name in required]
            log.write_text("\n".join(lines) + "\n")


def test_configuration_has_the_crossings_and_the_benches(tmp_path):
    text = crossings.configuration(main_configuration(tmp_path))
    config = tomllib.loads(text)
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ss_1v44_0c_rc_high"] == {
        "name": "ss_1v44_0c_rc_high", "process": "ss", "vdd": 1.44, "temp": 0, "res": "high", "cap": "high",
        "params": {"vref": 1.0, "vicm": 0.5}}
    assert corners["ff_1v26_70c_rc_low"]["vdd"] == 1.26
    assert corners["ss_1v26_70c_rc_low"]["res"] == "low"
    assert corners["ff_1v44_0c_rc_high"]["cap"] == "high"
    assert len(corners) == 6
    assert [bench["name"] for bench in config["bench"]] == list(crossings.REQUIRED)
    assert config["spice"]["options"] == "reltol=1e-4"
    assert "include" not in config


def test_configuration_without_a_bench_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="cal_short"):
        crossings.configuration(main_configuration(tmp_path, benches=("cap_dac", "quantizer_recovery", "trim_dac")))


def test_table_keeps_each_figure_at_its_crossing(tmp_path):
    def values(bench, crossing, name):
        return 0.25 if crossing == "ff_1v26_70c_rc_low" and name == "residual_mv" else 1.5

    write_logs(tmp_path, values)
    rows, problems = crossings.collect(tmp_path)
    assert problems == []
    found = {(crossing, bench, name): value for crossing, bench, name, value in rows}
    assert found[("ff_1v26_70c_rc_low", "cal_short", "residual_mv")] == 0.25
    assert found[("ss_1v44_0c_rc_high", "cal_short", "residual_mv")] == 1.5
    assert ("ss_1v44_0c_rc_high", "cal_short", "loop_late") not in found

    crossings.write_table(rows, tmp_path)
    with open(tmp_path / "figures.csv") as handle:
        written = list(csv.DictReader(handle))
    assert len(written) == len(rows)
    table = (tmp_path / "figures.md").read_text().splitlines()
    residual = next(line for line in table if "| residual_mv |" in line)
    assert residual.split("|")[3:5] == [" 1.5 ", " 0.25 "]


def test_missing_run_fails(tmp_path):
    write_logs(tmp_path, lambda bench, crossing, name: 1.0)
    (tmp_path / "spec" / "trim_dac" / "ss_1v26_0c_rc_low" / "run.log").unlink()
    assert crossings.main(["table", str(tmp_path), str(tmp_path)]) == 1


def test_missing_figure_fails(tmp_path):
    write_logs(tmp_path, lambda bench, crossing, name: 1.0)
    log = tmp_path / "spec" / "quantizer_recovery" / "ff_1v44_70c_rc_high" / "run.log"
    log.write_text(log.read_text().replace("resolve_ns = 1.0\n", ""))
    _, problems = crossings.collect(tmp_path)
    assert problems == ["quantizer_recovery at ff_1v44_70c_rc_high: no resolve_ns"]
    assert crossings.main(["table", str(tmp_path), str(tmp_path)]) == 1


@pytest.mark.parametrize("garbled", ["nan", "1.2.3"])
def test_garbled_figure_fails(tmp_path, garbled):
    write_logs(tmp_path, lambda bench, crossing, name: garbled if name == "step_max_mv" else 1.0)
    rows, problems = crossings.collect(tmp_path)
    assert len(problems) == len(crossings.CROSSINGS)
    assert all("step_max_mv" in problem for problem in problems)
    assert ("ss_1v44_0c_rc_high", "cal_short", "residual_mv", 1.0) in rows
    assert crossings.main(["table", str(tmp_path), str(tmp_path)]) == 1


def test_whole_modulator_read_from_its_own_runs_at_two_crossings(tmp_path):
    write_logs(tmp_path, lambda bench, crossing, name: 1.0)
    for crossing in crossings.CROSSINGS:
        (tmp_path / "spec" / "dc_transfer" / crossing["name"] / "run.log").unlink()
    for crossing, gain in (("ss_1v26_0c_rc_low", 1.26), ("ff_1v44_70c_rc_high", 0.82)):
        log = tmp_path / "whole" / "spec" / "dc_transfer" / crossing / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"offset_pct = 0.0000\ngain = {gain}\n")
    rows, problems = crossings.collect(tmp_path)
    assert problems == []
    gains = {crossing: value for crossing, bench, name, value in rows if name == "gain"}
    assert gains == {"ss_1v26_0c_rc_low": 1.26, "ff_1v44_70c_rc_high": 0.82}
    (tmp_path / "whole" / "spec" / "dc_transfer" / "ff_1v44_70c_rc_high" / "command.log").unlink()
    assert crossings.collect(tmp_path)[1] == ["dc_transfer at ff_1v44_70c_rc_high: no run log"]
