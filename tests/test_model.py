import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from analysis import decimation  # noqa: E402

NOMINAL = ROOT / "model" / "nominal.parameters"
LADDER_TOP = ROOT / "tests" / "cases" / "model_ladder_top.sv"


def nominal(**changes):
    parameters = model.read_parameters(NOMINAL)
    parameters.update(changes)
    return parameters


def ladder(tmp_path, parameters, arguments, steps=8, interval_ns=250.0):
    """Node voltages that the model's own ladder step gives with no clock, at each interval."""
    path = model.write_parameters(parameters, tmp_path / "ladder.parameters")
    image = model.compile_top(tmp_path, LADDER_TOP, [model.MODEL], "ladder")
    text = model.simulate(image, [f"+parameters={path}", f"+steps={steps}", f"+interval={interval_ns}", *arguments],
                          tmp_path, "ladder")
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("node ")]
    assert len(rows) == steps
    return np.array(rows, dtype=float)


def node_matrix(parameters):
    g1 = 1.0 / (parameters["source_resistance"] + parameters["rin"])
    g2 = 1.0 / parameters["r2"]
    c1, c2 = parameters["c1"], parameters["c2"]
    return np.array([[-(g1 + g2) / c1, g2 / c1], [g2 / c2, -g2 / c2]]), np.array([g1 / c1, 0.0])


def euler(parameters, source, start, stop, step=5e-12):
    matrix, drive = node_matrix(parameters)
    state = np.array(start, dtype=float)
    times = np.arange(0.0, stop, step)
    for moment in times:
        state = state + step * (matrix @ state + drive * source(moment + step / 2))
    return state


# ladder step

def test_single_rc_follows_the_closed_form(tmp_path):
    parameters = nominal(r2=1e15)
    rows = ladder(tmp_path, parameters, ["+vdc=0.2"])
    tau = (parameters["source_resistance"] + parameters["rin"]) * parameters["c1"]
    for row in rows:
        time = row[0]
        expected_p = 0.6 + (0.25 - 0.6) * np.exp(-time / tau)
        expected_n = 0.4 + (0.25 - 0.4) * np.exp(-time / tau)
        assert row[1] == pytest.approx(expected_p, abs=1e-9)
        assert row[3] == pytest.approx(expected_n, abs=1e-9)
        assert row[2] == pytest.approx(0.247, abs=1e-8)


def test_two_node_ladder_matches_the_matrix_exponential(tmp_path):
    parameters = nominal()
    rows = ladder(tmp_path, parameters, ["+vdc=0.2"])
    matrix, _ = node_matrix(parameters)
    for row in rows:
        settled = np.array([0.6, 0.6])
        expected = settled + linalg.expm(matrix * row[0]) @ (np.array([0.25, 0.247]) - settled)
        assert row[1:3] == pytest.approx(expected, abs=1e-9)


def test_ladder_with_a_sine_matches_a_fine_euler_reference(tmp_path):
    parameters = nominal()
    amplitude, frequency = 0.5, 1e6
    rows = ladder(tmp_path, parameters, [f"+amplitude={amplitude}", f"+frequency={frequency}", "+start=0"],
                  steps=4, interval_ns=500.0)
    source = lambda t: 0.5 + amplitude / 2 * np.sin(2 * np.pi * frequency * t)  # noqa: E731
    expected = euler(parameters, source, [0.25, 0.247], rows[-1][0])
    assert rows[-1][1:3] == pytest.approx(expected, abs=20e-6)
    # the reference itself moves by far more than the tolerance over the run
    assert abs(expected[0] - 0.25) > 0.02


# dc transfer and packet sign

def test_dc_transfer_at_an_ideal_quantizer(tmp_path):
    outputs = {}
    for level in (-0.25, 0.1, 0.25):
        bits = model.run(nominal(), tmp_path, vdc=level, cycles=4096, settle=256)
        outputs[level] = 2 * bits.mean() - 1
    for level, output in outputs.items():
        assert output == pytest.approx(level / model.FULL_SCALE, rel=0.05)
    assert outputs[0.25] > outputs[0.1] > 0 > outputs[-0.25]


def longest_run(bits):
    edges = np.flatnonzero(np.diff(bits))
    return int(np.max(np.diff(np.concatenate(([-1], edges, [len(bits) - 1])))))


def test_swapped_dac2_packet_makes_the_loop_misbehave(tmp_path):
    cycles = decimation.prime_cycles(150e3, 64e6, 8192)
    tone = (0.25, cycles * 64e6 / 8192, 0.0)
    good = model.run(nominal(), tmp_path / "good", tone=tone, cycles=8192, settle=256)
    swapped = model.run(nominal(dac2_sign=-1.0), tmp_path / "swapped", tone=tone, cycles=8192, settle=256)
    assert longest_run(good) <= 8
    assert longest_run(swapped) > 16
    assert decimation.sndr_db(good, cycles, 64e6, 500e3) > decimation.sndr_db(swapped, cycles, 64e6, 500e3) + 10


def test_late_decisions_keep_the_previous_bit(tmp_path):
    # every decision ends after the deadline, so the bit never leaves its reset value
    slow = nominal(latch_reference_time=7.5e-9, latch_reference_input=1.0, latch_tau=1e-9)
    bits = model.run(slow, tmp_path, vdc=0.25, cycles=512, settle=16)
    assert not bits.any()
    quick = model.run(nominal(), tmp_path, vdc=0.25, cycles=512, settle=16)
    assert quick.mean() > 0.6


def test_higher_trim_code_gives_more_ones(tmp_path):
    low = model.run(nominal(), tmp_path, trim=40, cycles=4096, settle=256)
    high = model.run(nominal(), tmp_path, trim=90, cycles=4096, settle=256)
    assert high.mean() > 0.5 > low.mean()


def test_noise_is_seeded(tmp_path):
    first = model.run(nominal(), tmp_path, cycles=2048, noise=True, seed=3, name="first")
    again = model.run(nominal(), tmp_path, cycles=2048, noise=True, seed=3, name="again")
    other = model.run(nominal(), tmp_path, cycles=2048, noise=True, seed=4, name="other")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = model.write_parameters(nominal(), tmp_path / "p.parameters")
    assert model.read_parameters(path) == nominal()


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"(?m)^c2 .*\n", "", text),
    lambda text: re.sub(r"(?m)^c2 .*$", "c2 twenty", text),
    lambda text: re.sub(r"(?m)^c2 .*$", "c2", text),
    lambda text: re.sub(r"(?m)^c2 (.*)$", r"c2 \1 pF", text),
    lambda text: text + "c2 1e-12\n",
])
def test_parser_and_model_refuse_a_missing_or_garbled_value(tmp_path, change):
    path = tmp_path / "bad.parameters"
    path.write_text(change(NOMINAL.read_text()))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
    # the model itself stops with $fatal, which the driver turns into an error
    image = model.compile_top(tmp_path, model.MODEL_TOP, [model.MODEL], "model_top")
    with pytest.raises(model.ModelError, match="(?i)fatal"):
        model.simulate(image, [f"+parameters={path}", "+cycles=16", "+settle=0"], tmp_path, "bad")


# driver

def test_driver_fails_on_a_missing_record(tmp_path):
    with pytest.raises(model.ModelError, match="no record"):
        model.read_bits(tmp_path / "absent.txt", 16)


def test_driver_fails_on_a_record_of_the_wrong_length(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0\n1\n" * 7)
    with pytest.raises(model.ModelError, match="14 bits"):
        model.read_bits(path, 16)
    path.write_text("0\n1\nx\n")
    with pytest.raises(model.ModelError):
        model.read_bits(path, 3)


def test_driver_fails_on_fatal(tmp_path):
    with pytest.raises(model.ModelError, match="(?i)fatal"):
        model.run(nominal(), tmp_path, trim=64, vdc=0.0, tone=(0.25, 0.0, 0.0), cycles=16)


def test_driver_fails_on_a_compile_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(model.ModelError):
        model.compile_top(tmp_path, broken, [], "broken")


def test_calibration_result_parser(tmp_path):
    path = tmp_path / "calibration.txt"
    path.write_text("code 63\nclocks 29130\ndone 1\n")
    assert model.read_calibration(path) == {"code": 63, "clocks": 29130, "done": 1}
    path.write_text("code 63\nclocks x\ndone 1\n")
    with pytest.raises(model.ModelError):
        model.read_calibration(path)
    path.write_text("code 63\ndone 1\n")
    with pytest.raises(model.ModelError):
        model.read_calibration(path)


# agreement figures

def test_model_error_picks_the_worst_level_in_both_orders():
    transistor = {-0.25: -0.50, 0.0: 0.0, 0.25: 0.50}
    assert model.error_pct({-0.25: -0.47, 0.0: 0.01, 0.25: 0.49}, transistor) == pytest.approx(3.0)
    assert model.error_pct({-0.25: -0.49, 0.0: 0.01, 0.25: 0.53}, transistor) == pytest.approx(3.0)
    assert model.error_pct(transistor, {-0.25: -0.47, 0.0: 0.01, 0.25: 0.49}) == pytest.approx(3.0)
    with pytest.raises(model.ModelError):
        model.error_pct({0.0: 0.0}, transistor)


# calibration with the logic

def test_calibration_trims_out_a_quantizer_offset(tmp_path):
    shift = 3e-3
    shifted = nominal(**{name: value + shift for name, value in nominal().items() if name.startswith("trip_code")})
    found = model.calibrate(shifted, tmp_path, vdc=0.0, seed=1)
    assert found["done"]
    assert found["clocks"] <= 30000
    assert found["code"] in (78, 79)
    assert abs(found["offset_mv"]) < 0.5


# loop filter mismatch

def test_matched_sides_give_the_model_of_one_side(tmp_path):
    cycles = decimation.prime_cycles(150e3, 64e6, 8192)
    tone = (0.25, cycles * 64e6 / 8192, 0.0)
    matched = model.run(nominal(), tmp_path, tone=tone, cycles=8192, settle=256, name="matched")
    drawn = model.run(nominal(c1_mismatch=0.01, c2_mismatch=-0.01, r2_mismatch=0.01), tmp_path, tone=tone,
                      cycles=8192, settle=256, name="drawn")
    assert not np.array_equal(matched, drawn)
    assert abs(matched.mean() - drawn.mean()) < 0.002


@pytest.mark.parametrize("mismatch, expected_mv", [(0.02, -2.45), (-0.02, 2.45)])
def test_calibration_leaves_the_first_halves_mismatch_in(tmp_path, mismatch, expected_mv):
    # with the short closed the midpoints are tied, so only the second halves reach the search, and they
    # carry (vicm - V_A) * Rin/2 / (source + Rin) of the common mode, the same as in operation
    found = model.calibrate(nominal(rin_first_mismatch=mismatch), tmp_path, vdc=0.0, seed=1)
    assert found["done"]
    assert found["offset_mv"] == pytest.approx(expected_mv, abs=0.4)


def test_calibration_trims_out_the_second_halves_mismatch(tmp_path):
    found = model.calibrate(nominal(rin_second_mismatch=0.02), tmp_path, vdc=0.0, seed=1)
    assert found["done"]
    assert abs(found["offset_mv"]) < 0.4


def test_open_loop_filter_mismatch_moves_the_offset(tmp_path):
    # Rin of the p side 2% above the n side's takes 0.25 V * 2% * Rin / (source + Rin) off the p side's current
    matched = model.run(nominal(), tmp_path, cycles=16384, settle=256, name="matched")
    drawn = model.run(nominal(rin_first_mismatch=0.02, rin_second_mismatch=0.02), tmp_path, cycles=16384,
                      settle=256, name="drawn")
    shift_mv = (2 * drawn.mean() - 1 - (2 * matched.mean() - 1)) * model.FULL_SCALE * 1e3
    assert shift_mv == pytest.approx(-0.25 * 0.02 * 50 / 51 * 1e3, abs=0.4)


def test_parser_refuses_a_mismatch_beyond_one(tmp_path):
    path = model.write_parameters(nominal(dac1_mismatch=1.5), tmp_path / "p.parameters")
    image = model.compile_top(tmp_path, model.MODEL_TOP, [model.MODEL], "model_top")
    with pytest.raises(model.ModelError, match="(?i)fatal"):
        model.simulate(image, [f"+parameters={path}", "+cycles=16", "+settle=0"], tmp_path, "bad")
