"""The calibration bench's trip-point search, run on behavioural stand-ins with a known offset and trim step."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402
from analysis import ngspice, trip  # noqa: E402

VDD = 1.35
SPANS = {code: calibration.NEAR_SPAN if code in calibration.NEAR_CODES else calibration.SPAN for code in calibration.CODES}


def stand_ins(offset, step, sign=1):
    """A quantizer whose trip point is offset - (code - 63.5) * step."""
    return f"""
.subckt clock_gen clk p1 p1d p2 lrst window strobe prst vdd vss
rstrobe clk strobe 1k
rtie p1 vss 1k
rtie2 p1d vss 1k
rtie3 p2 vss 1k
rtie4 lrst vss 1k
rtie5 window vss 1k
rtie6 prst vss 1k
.ends clock_gen
.subckt bias vref pbias vdd vss
rbias vref pbias 1k
rload pbias vss 1k
.ends bias
.subckt preamp inp inn s1p s1n outp outn prst pbias vdd vss
rs1p s1p vss 1k
rs1n s1n vss 1k
bout outp vss v = {sign} * 100 * (v(inp) - v(inn) - {offset} + (v(s1p) - v(s1n)) * {step} / 2e-4)
routn outn vss 1k
.ends preamp
.subckt trim_dac s1p s1n trim6 trim5 trim4 trim3 trim2 trim1 trim0 pbias vdd vss
bcode s1p s1n i = -0.5e-7 * (2 * (64 * u(v(trim6) - 0.6) + 32 * u(v(trim5) - 0.6) + 16 * u(v(trim4) - 0.6) + 8 * u(v(trim3) - 0.6) + 4 * u(v(trim2) - 0.6) + 2 * u(v(trim1) - 0.6) + u(v(trim0) - 0.6)) - 127)
.ends trim_dac
.subckt latch inp inn strobe clk window bit dump_p dump_n vdd vss
bbit bit vss v = {VDD} * u(v(inp) - v(inn))
rdp dump_p vss 1k
rdn dump_n vss 1k
.ends latch
"""


def stand_in_environment(folder, cells):
    """The files and corner that signoff would hand a command bench, with the stand-in cells."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(".param vdd=1.35\n")
    netlist.write_text(cells)
    return {"vdd": VDD, "vref": 1.0, "header": header, "netlist": netlist}


def trips(folder, cells):
    text = ngspice.run(calibration.deck(stand_in_environment(folder, cells)), folder, "trip")
    return {code: ngspice.measured(text, f"trip_code{code}") for code in calibration.CODES}


def test_known_offset_and_step(tmp_path):
    found = trip.calibration_figures(trips(tmp_path, stand_ins(1.5e-3, 0.2e-3)), SPANS)
    assert found["raw_offset_mv"] == pytest.approx(1.5e-3, abs=2e-5)
    assert found["carry_step_mv"] == pytest.approx(0.2e-3, abs=2e-5)
    assert found["trim_margin_mv"] == pytest.approx(63.5 * 0.2e-3 - 1.5e-3, abs=2e-5)


def test_negative_offset(tmp_path):
    found = trip.calibration_figures(trips(tmp_path, stand_ins(-4e-3, 0.3e-3)), SPANS)
    assert found["raw_offset_mv"] == pytest.approx(-4e-3, abs=2e-5)
    assert found["trim_margin_mv"] == pytest.approx(63.5 * 0.3e-3 - 4e-3, abs=2e-5)


def test_known_step_and_sense(tmp_path):
    assert trip.calibration_figures(trips(tmp_path, stand_ins(1e-3, 0.25e-3)), SPANS)["trim_step_mv"] == pytest.approx(0.25e-3, abs=2e-6)


def test_reversed_trim_reads_a_negative_step(tmp_path):
    found = trip.calibration_figures(trips(tmp_path, stand_ins(1e-3, -0.2e-3)), SPANS)
    assert found["trim_step_mv"] == pytest.approx(-0.2e-3, abs=2e-6)
    assert found["trim_margin_mv"] < 0


def test_inverted_quantizer_is_refused(tmp_path):
    with pytest.raises(ValueError):
        trip.calibration_figures(trips(tmp_path, stand_ins(1e-3, 0.2e-3, sign=-1)), SPANS)


def test_missing_block_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        trips(tmp_path, stand_ins(1e-3, 0.2e-3).replace(".subckt latch", ".subckt other"))
