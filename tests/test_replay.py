import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from analysis import replay  # noqa: E402

NOMINAL = ROOT / "model" / "nominal.parameters"
PERIOD = 15.625e-9
SAMPLE_HZ = 1 / PERIOD
BAND_HZ = 500e3
VDD = 1.35


def nominal(**changes):
    parameters = model.read_parameters(NOMINAL)
    parameters.update(changes)
    return parameters


# in-band rms

def test_inband_rms_of_an_inband_tone_is_its_rms():
    samples = 3e-5 * np.sin(2 * np.pi * 5 * np.arange(2048) / 2048 + 0.3)
    assert replay.inband_rms(samples, SAMPLE_HZ, BAND_HZ) == pytest.approx(3e-5 / math.sqrt(2), rel=0.01)


def test_inband_rms_leaves_out_a_large_tone_far_out_of_band():
    # a record that does not wrap, as a replay gives, with 10 mV near 8 MHz
    samples = 1e-2 * np.sin(2 * np.pi * 0.1234 * np.arange(2000))
    assert replay.inband_rms(samples, SAMPLE_HZ, BAND_HZ) < 1e-8


def test_inband_rms_of_white_noise_follows_the_band():
    samples = np.random.default_rng(3).normal(0.0, 1e-4, 65536)
    expected = 1e-4 * math.sqrt(2 * BAND_HZ / SAMPLE_HZ)
    assert replay.inband_rms(samples, SAMPLE_HZ, BAND_HZ) == pytest.approx(expected, rel=0.05)


def test_inband_rms_counts_a_constant_difference():
    assert replay.inband_rms(np.full(2048, 2e-5), SAMPLE_HZ, BAND_HZ) == pytest.approx(2e-5, rel=0.01)


def test_inband_rms_refuses_a_short_or_broken_record():
    with pytest.raises(replay.RecordError):
        replay.inband_rms(np.zeros(8), SAMPLE_HZ, BAND_HZ)
    with pytest.raises(replay.RecordError):
        replay.inband_rms(np.array([0.0] * 100 + [np.nan]), SAMPLE_HZ, BAND_HZ)
    # 64 samples hold no bin inside 500 kHz
    with pytest.raises(replay.RecordError):
        replay.inband_rms(np.zeros(64), SAMPLE_HZ, BAND_HZ)


# transistor record

def waves(cycles=6, first=2):
    """Strobes 1.6 ns into each cycle, nodes that ramp so each strobe has its own value, bit 1 in odd cycles."""
    times = np.arange(0.0, (first + cycles + 1) * PERIOD, 0.05e-9)
    phase = np.mod(times, PERIOD)
    strobe = np.clip((phase - 1.55e-9) / 0.1e-9, 0.0, 1.0) * VDD * (phase < 7e-9)
    nodes = {"ap": 0.25 + 1e3 * times, "an": 0.25 - 1e3 * times, "bp": 0.247 + 2e3 * times, "bn": 0.247 - 2e3 * times}
    cycle = np.floor((times - 0.05e-9 - PERIOD / 2) / PERIOD)
    bit = np.where(np.mod(cycle, 2) == 1, VDD, 0.0)
    return times, strobe, nodes, bit


def test_strobe_record_reads_each_node_at_the_rising_strobe():
    times, strobe, nodes, bit = waves()
    states, bits = replay.strobe_record(times, strobe, nodes, bit, 2, 6, PERIOD, VDD)
    instants = (2 + np.arange(6)) * PERIOD + 1.6e-9
    assert states[:, 0] == pytest.approx(0.25 + 1e3 * instants, abs=1e-9)
    assert states[:, 3] == pytest.approx(0.247 - 2e3 * instants, abs=1e-9)
    assert list(bits) == [0, 1, 0, 1, 0, 1]
    # the differential B follows the p side less the n side
    assert replay.differential_b(states) == pytest.approx(4e3 * instants, abs=1e-9)


def test_strobe_record_refuses_a_cycle_without_a_strobe():
    times, strobe, nodes, bit = waves()
    strobe[(times > 4 * PERIOD) & (times < 5 * PERIOD)] = 0.0
    with pytest.raises(replay.RecordError, match="cycle 4"):
        replay.strobe_record(times, strobe, nodes, bit, 2, 6, PERIOD, VDD)
    with pytest.raises(replay.RecordError):
        replay.strobe_record(times, strobe, {"ap": nodes["ap"]}, bit, 2, 6, PERIOD, VDD)


def test_record_round_trip_and_refusals(tmp_path):
    states = np.array([[0.25, 0.251, 0.247, 0.2465], [0.2501, 0.2509, 0.2471, 0.2464]])
    path = replay.write_record(tmp_path / "r.record", states, [1, 0])
    found, bits = replay.read_record(path, 2)
    assert np.array_equal(found, states) and list(bits) == [1, 0]
    with pytest.raises(replay.RecordError, match="not 3"):
        replay.read_record(path, 3)
    with pytest.raises(replay.RecordError, match="no record"):
        replay.read_record(tmp_path / "absent.record")
    for garbled in ("0.25 0.25 0.247 0.247 2\n" * 3, "0.25 0.25 0.247 1\n" * 3, "0.25 x 0.247 0.247 1\n" * 3,
                    "0.25 nan 0.247 0.247 1\n" * 3, "0.25 0.25 0.247 0.247 1\n"):
        path.write_text(garbled)
        with pytest.raises(replay.RecordError):
            replay.read_record(path)


def test_replay_difference_refuses_records_of_different_length():
    with pytest.raises(replay.RecordError):
        replay.replay_difference(np.zeros((100, 4)), np.zeros((99, 4)), SAMPLE_HZ, BAND_HZ)


# model replay

CYCLES = 2048
FIRST = 128


def tone(start=0.0):
    return (0.25, 5 / (CYCLES * PERIOD), start)


@pytest.fixture(scope="module")
def own_record(tmp_path_factory):
    """A record made by the model itself, closed loop, from the strobe of cycle FIRST."""
    folder = tmp_path_factory.mktemp("trace")
    states, bits = model.trace(nominal(), folder, tone=tone(), cycles=FIRST + CYCLES)
    return states[FIRST:], bits[FIRST:]


def replayed(tmp_path, record, parameters=None, bits=None):
    states, recorded_bits = record
    return model.replay(parameters or nominal(), tmp_path, states, recorded_bits if bits is None else bits,
                        tone=tone(-FIRST * PERIOD))


def test_replay_of_the_models_own_record_gives_no_difference(tmp_path, own_record):
    modelled = replayed(tmp_path, own_record)
    assert np.max(np.abs(modelled - own_record[0])) < 1e-9
    assert replay.replay_difference(own_record[0], modelled, SAMPLE_HZ, BAND_HZ) < 1e-9


def test_replay_with_a_gain_error_gives_a_large_difference(tmp_path, own_record):
    parameters = nominal()
    parameters["dac1_cd"] *= 1.02
    modelled = replayed(tmp_path, own_record, parameters)
    assert replay.replay_difference(own_record[0], modelled, SAMPLE_HZ, BAND_HZ) > 100e-6


def test_replay_with_the_bits_inverted_gives_a_large_difference(tmp_path, own_record):
    modelled = replayed(tmp_path, own_record, bits=1 - own_record[1])
    assert replay.replay_difference(own_record[0], modelled, SAMPLE_HZ, BAND_HZ) > 1e-3


def test_replay_with_the_sides_swapped_gives_a_large_difference(tmp_path, own_record):
    modelled = replayed(tmp_path, own_record)
    swapped = own_record[0][:, [1, 0, 3, 2]]
    # ten times the row, which a model with both signs right stays well inside
    assert replay.replay_difference(swapped, modelled, SAMPLE_HZ, BAND_HZ) > 100e-6


def test_replay_refuses_a_garbled_or_short_record(tmp_path, own_record):
    states, bits = own_record
    with pytest.raises(model.ModelError):
        model.replay(nominal(), tmp_path, states[:, :3], bits)
    with pytest.raises(model.ModelError):
        model.replay(nominal(), tmp_path, states[:1], bits[:1])
    # the model itself stops on a decision that is neither 0 nor 1, and on a record that runs out
    image = model.compile_top(tmp_path, model.MODEL_TOP, [model.MODEL], "model_top")
    path = model.write_parameters(nominal(), tmp_path / "p.parameters")
    state = ["+state_ap=0.25", "+state_an=0.25", "+state_bp=0.247", "+state_bn=0.247"]
    (tmp_path / "bad.bits").write_text("0\n1\n2\n")
    with pytest.raises(model.ModelError, match="(?i)fatal"):
        model.simulate(image, [f"+parameters={path}", "+cycles=3", "+settle=0", "+replay=bad.bits", *state],
                       tmp_path, "bad")
    (tmp_path / "short.bits").write_text("0\n1\n")
    with pytest.raises(model.ModelError, match="(?i)fatal"):
        model.simulate(image, [f"+parameters={path}", "+cycles=3", "+settle=0", "+replay=short.bits", *state],
                       tmp_path, "short")
    with pytest.raises(model.ModelError, match="(?i)fatal"):
        model.simulate(image, [f"+parameters={path}", "+cycles=3", "+settle=0", "+replay=short.bits"],
                       tmp_path, "stateless")
