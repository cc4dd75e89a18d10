import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_parameters as mp  # noqa: E402
from analysis import ngspice  # noqa: E402

VDD = 1.35
T = mp.PERIOD
CD = {1: 200e-15, 2: 10e-15}
VL = {1: 0.5, 2: 0.14}
CP = {1: 1e-15, 2: 4e-15}
HELD = {1: mp.VA, 2: mp.VB}


def clock(time):
    phase = np.mod(time - mp.CLOCK_START, T)
    return np.where((time >= mp.CLOCK_START) & (phase < T / 2), VDD, 0.0)


def deadline(cycle):
    return mp.CLOCK_START + (cycle + 0.5) * T


def dac_waves(swapped_dac2=False, p_scale=1.0):
    """Held-node charges and plate voltages for bits 1, 1, 0, 0 with known packets, the p side's scaled by p_scale."""
    time = np.arange(0.0, mp.DAC_STOP, 5e-12)
    bits = {0: 1, 1: 1, 2: 0, 3: 0}
    wave = {"clk": clock(time), "window": np.zeros_like(time), "bit": np.zeros_like(time)}
    for node in ("ap", "an", "bp", "bn"):
        wave["q" + node] = np.zeros_like(time)
    for dac in (1, 2):
        for side in "pn":
            wave[f"left{dac}_{side}"] = np.full_like(time, VL[dac] + HELD[dac])
            wave[f"right{dac}_{side}"] = np.full_like(time, HELD[dac])
    for cycle, bit in bits.items():
        start, stop = deadline(cycle) + 0.3e-9, deadline(cycle) + 1.3e-9
        wave["window"][(time >= start) & (time < stop)] = VDD
        wave["bit"][(time >= deadline(cycle)) & (time < deadline(cycle) + T)] = VDD * bit
        ramp = np.clip((time - start) / (stop - start), 0.0, 1.0)
        join = time >= mp.CLOCK_START + (cycle + 1) * T + 0.4e-9
        reset = time >= mp.CLOCK_START + (cycle + 1) * T
        for dac, (node_p, node_n) in ((1, ("ap", "an")), (2, ("bp", "bn"))):
            p_dumped = bool(bit) != (swapped_dac2 and dac == 2)
            side = "p" if p_dumped else "n"
            dumped = node_p if p_dumped else node_n
            scale = p_scale if dumped.endswith("p") else 1.0
            wave["q" + dumped] += scale * CD[dac] * (VL[dac] + HELD[dac]) * ramp * 1e12
            for node in (node_p, node_n):
                wave["q" + node] += CP[dac] * HELD[dac] * join * 1e12
            inside = (time >= start) & ~reset
            wave[f"left{dac}_{side}"][inside] = (VL[dac] + HELD[dac]) * (1 - ramp[inside])
    return time, wave


def test_dac_fit_recovers_the_packets():
    found, checks = mp.dac_fit(*dac_waves(), VDD)
    for dac in (1, 2):
        assert found[f"dac{dac}_cd"] == pytest.approx(CD[dac], rel=1e-3)
        assert found[f"dac{dac}_cp"] == pytest.approx(CP[dac], rel=1e-3)
        assert found[f"dac{dac}_vl"] == pytest.approx(VL[dac], abs=1e-3)
        assert found[f"dac{dac}_sign"] == 1.0
    assert checks["packet1_fc"] == pytest.approx(1e15 * (CD[1] * (VL[1] + mp.VA) + CP[1] * mp.VA), rel=1e-3)


def test_dac_fit_gives_each_sides_packet_mismatch_in_both_orders():
    found, _ = mp.dac_fit(*dac_waves(), VDD)
    assert found["dac1_mismatch"] == pytest.approx(0.0, abs=1e-6)
    found, _ = mp.dac_fit(*dac_waves(p_scale=1.01), VDD)
    assert found["dac1_mismatch"] == pytest.approx(0.01 / 1.005, rel=1e-3)
    assert found["dac2_mismatch"] == pytest.approx(0.01 / 1.005, rel=1e-3)
    found, _ = mp.dac_fit(*dac_waves(p_scale=0.99), VDD)
    assert found["dac1_mismatch"] == pytest.approx(-0.01 / 0.995, rel=1e-3)


def test_dac_fit_sees_swapped_dac2_enables():
    found, _ = mp.dac_fit(*dac_waves(swapped_dac2=True), VDD)
    assert found["dac1_sign"] == 1.0
    assert found["dac2_sign"] == -1.0
    assert found["dac2_cd"] == pytest.approx(CD[2], rel=1e-3)


def test_dac_fit_refuses_a_latch_that_did_not_decide():
    time, wave = dac_waves()
    wave["bit"][:] = 0.0
    with pytest.raises(mp.ParameterError, match="bit 1"):
        mp.dac_fit(time, wave, VDD)


def test_dac_fit_refuses_a_dac_that_dumps_one_side_always():
    time, wave = dac_waves()
    wave["qbn"] = wave["qbp"] * 0.2
    with pytest.raises(mp.ParameterError, match="DAC2"):
        mp.dac_fit(time, wave, VDD)


def write_timing(path, strobe, decision):
    time = np.arange(0.0, 1.45 * T, 2e-12)
    ramp = lambda at: np.clip((time - at) / 100e-12 + 0.5, 0, 1) * VDD  # noqa: E731
    clk = ramp(0.05e-9) - ramp(T / 2 + 0.05e-9) + ramp(T + 0.05e-9)
    strobe_wave = ramp(T + 0.05e-9 + strobe) - ramp(T + 0.05e-9 + strobe + 6e-9)
    split = ramp(T + 0.05e-9 + strobe + decision)
    np.savetxt(path, np.column_stack([time, clk, time, strobe_wave, time, split]))


def test_decision_timing_known_answer(tmp_path):
    path = tmp_path / "timing.txt"
    write_timing(path, 1.6e-9, 1.1e-9)
    strobe, deadline_time, decision = mp.decision_timing(path, VDD)
    assert strobe == pytest.approx(1.6e-9, abs=5e-12)
    assert deadline_time == pytest.approx(T / 2, abs=5e-12)
    assert decision == pytest.approx(1.1e-9, abs=5e-12)


def test_decision_timing_refuses_a_record_without_a_decision(tmp_path):
    path = tmp_path / "timing.txt"
    write_timing(path, 1.6e-9, 20e-9)
    with pytest.raises(mp.ParameterError):
        mp.decision_timing(path, VDD)


def fake_run(text):
    def run(deck, folder, name):
        return text
    return run


def environment(tmp_path):
    return {"dir": tmp_path, "vdd": VDD, "vref": "1.0", "vicm": "0.5", "header": "h", "netlist": "n"}


LOOP_LOG = """r_total = 5.1e4
r_source = 1.0e3
r2_inverse = 4.0e-5
c_a = 4.0e-11
c_b = 2.1e-11
loop_plus_0 = 9.8e-6
loop_minus_0 = -9.8e-6
loop_plus_1 = {plus}
loop_minus_1 = {minus}
loop_noise_uv = 77.3
rin_first_p = 2.51e4
rin_second_p = 2.49e4
c1_p = 4.02e-11
r2_n = 2.5e4
c2_n = 2.11e-11
rin_first_n = 2.49e4
rin_second_n = 2.51e4
c1_n = 3.98e-11
r2_p = 2.5e4
c2_p = 2.09e-11
"""


def test_loop_parameters_known_answer_and_residual_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setattr(mp.ngspice, "run", fake_run(LOOP_LOG.format(plus=3.0e-9, minus=-4.9e-9)))
    found, checks = mp.loop_parameters(environment(tmp_path))
    assert found["rin"] == pytest.approx(5.0e4)
    assert found["source_resistance"] == pytest.approx(1e3)
    assert found["r2"] == pytest.approx(2.5e4)
    assert found["c1"] == pytest.approx(4.0e-11)
    assert found["cal_residual"] == pytest.approx(7.9e-9 / 19.6e-6)
    assert checks["cal_residual_mv"] == pytest.approx(0.5e3 * 7.9e-9 / 19.6e-6)
    assert checks["short_offset_mv"] == pytest.approx(-0.95e-9 / 19.6e-6 * 1e3)
    assert found["rin_first_mismatch"] == pytest.approx(0.008)
    assert found["rin_second_mismatch"] == pytest.approx(-0.008)
    assert found["c1_mismatch"] == pytest.approx(0.01)
    assert found["r2_mismatch"] == pytest.approx(0.0)
    assert found["c2_mismatch"] == pytest.approx(-0.02 / 2.10)
    monkeypatch.setattr(mp.ngspice, "run", fake_run(LOOP_LOG.format(plus=4.9e-9, minus=-3.0e-9)))
    found, checks = mp.loop_parameters(environment(tmp_path))
    assert found["cal_residual"] == pytest.approx(7.9e-9 / 19.6e-6)
    assert checks["short_offset_mv"] == pytest.approx(0.95e-9 / 19.6e-6 * 1e3)


def test_short_offset_is_kept_out_of_the_residual():
    # the same current at both signs is an offset of the closed short, not a residual of the input
    residual, offset = mp.short_residual(9.8e-6, -9.8e-6, 35e-9, 35e-9)
    assert residual == pytest.approx(0.0, abs=1e-12)
    assert offset == pytest.approx(35e-9 / 19.6e-6)
    residual, offset = mp.short_residual(9.8e-6, -9.8e-6, -35e-9, -35e-9)
    assert offset == pytest.approx(-35e-9 / 19.6e-6)
    with pytest.raises(mp.ParameterError):
        mp.short_residual(-9.8e-6, 9.8e-6, 3e-9, -3e-9)


@pytest.mark.parametrize("old, new, error", [
    ("c_b = 2.1e-11\n", "", ngspice.SimulationError),
    ("c_a = 4.0e-11", "c_a = -4.0e-11", mp.ParameterError),
    ("c2_n = 2.11e-11\n", "", ngspice.SimulationError),
    ("r2_p = 2.5e4", "r2_p = -2.5e4", mp.ParameterError),
])
def test_loop_parameters_refuse_a_missing_or_impossible_value(tmp_path, monkeypatch, old, new, error):
    log = LOOP_LOG.format(plus=3e-9, minus=-3e-9)
    assert old in log
    monkeypatch.setattr(mp.ngspice, "run", fake_run(log.replace(old, new)))
    with pytest.raises(error):
        mp.loop_parameters(environment(tmp_path))


def test_quantizer_parameters_latch_time_constant(tmp_path, monkeypatch):
    monkeypatch.setattr(mp.ngspice, "run", fake_run("trip_code64 = -3.0e-4\n"))
    times = {"timing_large.txt": (1.6e-9, T / 2, 1.1e-9), "timing_small.txt": (1.6e-9, T / 2, 1.1e-9 + 0.25e-9)}
    monkeypatch.setattr(mp, "decision_timing", lambda path, vdd: times[Path(path).name])
    found, _ = mp.quantizer_parameters(environment(tmp_path))
    assert found["latch_tau"] == pytest.approx(0.25e-9 / math.log(10))
    assert found["trip_code64"] == pytest.approx(-3.0e-4)
    assert found["trip_code63"] == pytest.approx(-1.0e-4)
    assert found["trip_code127"] < found["trip_code64"] < found["trip_code63"] < found["trip_code0"]
    times["timing_small.txt"] = (1.6e-9, T / 2, 1.0e-9)
    with pytest.raises(mp.ParameterError):
        mp.quantizer_parameters(environment(tmp_path))


def test_measure_refuses_a_subset_that_leaves_a_name_unset(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setitem(mp.PARTS, "loop", lambda env: ({"rin": 5e4}, {}))
    with pytest.raises(mp.ParameterError, match="no part gives"):
        mp.measure(environment(tmp_path), parts=("loop",))


def test_corner_temperature_refuses_a_missing_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert mp.corner_temperature() == pytest.approx(343.15)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(mp.ParameterError):
        mp.corner_temperature()
