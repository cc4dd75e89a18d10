"""Comparator noise sampled at the strobe, checked on stages whose sampled noise is known in closed form."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import comparator_noise  # noqa: E402
from analysis import noise  # noqa: E402

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
GAMMA = 0.8
GM = 2e-3
SETTLED = 5.0


def sampled(tau, window):
    """2kT·gamma·coth(t_w/2tau)/(gm·tau), the input-referred variance of a released pair."""
    return 2 * BOLTZMANN * TEMPERATURE * GAMMA / (GM * tau) / np.tanh(window / (2 * tau))


def single_pole(tau, window, points=4000):
    time = np.linspace(0, window, points)
    return time, SETTLED * (1 - np.exp(-time / tau))


def white(level):
    frequency = np.logspace(3, 11, 161)
    return frequency, np.full(frequency.size, level)


PAIR = 8 * BOLTZMANN * TEMPERATURE * GAMMA / GM


@pytest.mark.parametrize("tau, window", [(10e-9, 7.5e-9), (5e-9, 8e-9), (20e-9, 6e-9)])
def test_single_pole_stage_gives_the_released_pair_formula(tau, window):
    frequency, psd = white(PAIR)
    found = noise.sampled_variance(frequency, psd, *single_pole(tau, window))
    assert found == pytest.approx(sampled(tau, window), rel=0.01)
    assert found != pytest.approx(sampled(window, tau), rel=0.05)


def test_long_time_constant_approaches_the_floor():
    frequency, psd = white(PAIR)
    found = noise.sampled_variance(frequency, psd, *single_pole(1e-6, 8e-9))
    assert found == pytest.approx(4 * BOLTZMANN * TEMPERATURE * GAMMA / (GM * 8e-9), rel=0.01)


def test_flicker_band_integral():
    frequency = np.logspace(2, 10, 161)
    assert noise.band_variance(frequency, 1e-9 / frequency) == pytest.approx(1e-9 * np.log(500), rel=1e-3)


def parts(stage1, stage2, latch):
    """Unequal parts for comparator_noise: white stage-1, stage-2 output and latch spectra."""
    tau, window = 10e-9, 7.5e-9
    time, gain1 = single_pole(tau, window)
    gain2 = 4 * gain1
    frequency = np.logspace(3, 11, 161)
    integration = 300e-12
    return dict(
        window=(time, gain1, gain2),
        stage1=(frequency, np.full(frequency.size, stage1), SETTLED),
        stage2=(frequency, np.full(frequency.size, stage2)),
        reset=1e-9,
        latch=(frequency, np.full(frequency.size, latch), integration),
        flicker=(1e-12, 2e-12, 3e-12),
    ), (tau, window, gain1[-1], gain2[-1], integration)


@pytest.mark.parametrize("stage1, latch", [(2e-17, 3e-16), (3e-16, 2e-17)])
def test_parts_add_in_power_in_either_order(stage1, latch):
    stage2 = 5e-17
    arguments, (tau, window, gain1, gain2, integration) = parts(stage1, stage2, latch)
    found = noise.comparator_noise(**arguments)
    expected = {
        "stage1": stage1 / (4 * tau) / np.tanh(window / (2 * tau)),
        "stage2": stage2 / (2 * integration) / gain2 ** 2,
        "reset": 1e-9 * (1 - gain1 / SETTLED) ** 2 / gain1 ** 2,
        "latch": latch / (2 * integration) / gain2 ** 2,
    }
    for name, value in expected.items():
        assert found["parts"][name] ** 2 == pytest.approx(value, rel=0.01)
    assert found["noise"] ** 2 == pytest.approx(sum(expected.values()), rel=0.01)
    assert found["flicker"] ** 2 == pytest.approx(1e-12 + 5e-12 / gain2 ** 2, rel=1e-6)
    assert found["tau1"] == pytest.approx(tau, rel=1e-3)


def test_gain_above_the_settled_gain_is_refused():
    arguments, _ = parts(2e-17, 5e-17, 3e-16)
    frequency, psd, _ = arguments["stage1"]
    arguments["stage1"] = (frequency, psd, 1.0)
    with pytest.raises(noise.NoiseError):
        noise.comparator_noise(**arguments)


def test_latch_integration_ends_at_the_earlier_of_threshold_and_peak():
    time = np.linspace(0, 3e-9, 3001)
    ramp = np.clip(time - 1e-9, 0, None) * 0.5e9
    threshold = np.full(time.size, 0.5)
    reaches = {"time": time, "latch_level": ramp, "cross_vth": threshold}
    assert comparator_noise.latch_integration(reaches, 1e-9, 1.35) == pytest.approx(1e-9, rel=1e-3)
    peaked = np.where(time < 1.8e-9, ramp, 0.4 - (time - 1.8e-9) * 0.1e9)
    levels_off = {"time": time, "latch_level": peaked, "cross_vth": threshold}
    assert comparator_noise.latch_integration(levels_off, 1e-9, 1.35) == pytest.approx(0.8e-9, rel=1e-2)
    with pytest.raises(noise.NoiseError):
        comparator_noise.latch_integration({"time": time, "latch_level": 0 * time, "cross_vth": threshold}, 1e-9, 1.35)


RC_STAGE = """rc stage released from reset
.param gm={gm} gamma={gamma} rload=3k cload=3p
.subckt stage in out ctrl
* the input resistor alone makes noise, 8kT·gamma/gm at the input
rn in gate {{2*gamma/gm}}
gpair 0 out gate 0 {{gm}}
gload out 0 out 0 {{1/rload}}
cout out 0 {{cload}}
sreset out 0 ctrl 0 reset
.model reset sw vt=0.5 vh=0 ron=1 roff=1e12
.ends stage
vin in 0 dc 1m ac 1
vctrl ctrl 0 pulse(1 0 2n 10p 10p 100n 200n)
xstage in out ctrl stage
.options temp={celsius} tnom={celsius}
.control
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
tran 5p 12n
wrdata release.txt v(ctrl) v(out)
alter vctrl dc=0
noise v(out) vin dec 20 1k 100g 1
setplot noise1
write stage.raw
.endc
.end
"""


def simulate_rc(folder):
    deck = RC_STAGE.format(gm=GM, gamma=GAMMA, celsius=TEMPERATURE - 273.15)
    (folder / "rc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return np.loadtxt(folder / "release.txt", skiprows=1)


def test_simulated_rc_stage_gives_the_formula(tmp_path):
    data = simulate_rc(tmp_path)
    frequency, gain, found = noise.contributions(noise.read_raw(tmp_path / "stage.raw"))
    psd = noise.group(found, ("xstage",), "thermal") / gain
    release = noise.crossing(data[:, 0], data[:, 1], 0.5, 0.0, rising=False)
    window = 7e-9
    time, response = noise.sampled_gain(data[:, 0], data[:, 2] / 1e-3, release, release + window)
    tau = 3e3 * 3e-12
    assert np.sqrt(gain[0]) == pytest.approx(GM * 3e3, rel=1e-3)
    assert response[-1] == pytest.approx(GM * 3e3 * (1 - np.exp(-window / tau)), rel=0.01)
    assert noise.sampled_variance(frequency, psd, time, response) == pytest.approx(sampled(tau, window), rel=0.02)


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")


def test_garbled_raw_file_raises(tmp_path):
    simulate_rc(tmp_path)
    text = (tmp_path / "stage.raw").read_text()
    (tmp_path / "short.raw").write_text(text[: len(text) // 2])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "short.raw")
    lines = text.splitlines()
    values = lines.index("Values:")
    lines[values + 3] = "\tnan"
    (tmp_path / "nan.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "nan.raw")


def test_spectrum_without_device_parts_raises(tmp_path):
    simulate_rc(tmp_path)
    vectors = noise.read_raw(tmp_path / "stage.raw")
    bare = {name: vectors[name] for name in ("frequency", "onoise_spectrum", "inoise_spectrum")}
    with pytest.raises(noise.NoiseError):
        noise.contributions(bare)
    with pytest.raises(noise.NoiseError):
        noise.contributions({name: value for name, value in vectors.items() if name != "inoise_spectrum"})


def test_missing_group_raises(tmp_path):
    simulate_rc(tmp_path)
    _, _, found = noise.contributions(noise.read_raw(tmp_path / "stage.raw"))
    with pytest.raises(noise.NoiseError):
        noise.group(found, ("xpreamp",), "thermal")


def test_garbled_transient_raises(tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    response = 1 - np.exp(-time / 5e-9)
    with pytest.raises(noise.NoiseError):
        noise.sampled_gain(time, response, 2e-9, 12e-9)
    broken = response.copy()
    broken[500] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.sampled_gain(time, broken, 1e-9, 9e-9)
    with pytest.raises(noise.NoiseError):
        noise.sampled_gain(time[:5], response[:5], 0, 1e-9)
    frequency, psd = white(PAIR)
    with pytest.raises(noise.NoiseError):
        noise.sampled_variance(frequency, -psd, *single_pole(10e-9, 7.5e-9))
    with pytest.raises(noise.NoiseError):
        noise.sampled_variance(frequency[:5], psd[:5], *single_pole(10e-9, 7.5e-9))


def test_transient_file_with_wrong_columns_raises(tmp_path):
    path = tmp_path / "held_plus.txt"
    path.write_text("time v(prst)\n" + "\n".join(f"{k * 1e-12} 0" for k in range(200)) + "\n")
    with pytest.raises(noise.NoiseError):
        comparator_noise.load_release(path)
    with pytest.raises(noise.NoiseError):
        comparator_noise.load_release(tmp_path / "absent.txt")


def test_release_window_takes_the_last_strobe_and_the_release_before_it():
    period = comparator_noise.PERIOD
    time = np.linspace(0, comparator_noise.STOP, 40001)
    vdd, tau = 1.35, 10e-9
    phase = np.mod(time, period)
    strobe = vdd * ((phase > 1.9e-9) & (phase < 9.5e-9))
    reset = vdd * ((phase > 8.3e-9) & (phase < 9.9e-9))
    since = np.mod(time - 9.9e-9, period)
    response = np.where(reset > 0, 0.0, SETTLED * (1 - np.exp(-since / tau)))
    after_strobe = np.mod(time - 1.9e-9, period)
    level = np.where(strobe > 0, after_strobe * 1e9, 0.0)
    runs = []
    for sign in (1, -1):
        runs.append({"time": time, "v(prst)": reset, "v(strobe)": strobe,
                     "stage1": sign * comparator_noise.HELD * response,
                     "stage2": sign * comparator_noise.HELD * 4 * response,
                     "latch_level": level, "cross_vth": np.full(time.size, 0.3)})
    window, gain1, gain2, integration, vth = comparator_noise.release_window(*runs, vdd)
    assert window[-1] == pytest.approx(period - 8e-9, rel=2e-3)
    assert gain1[-1] == pytest.approx(SETTLED * (1 - np.exp(-(period - 8e-9) / tau)), rel=2e-3)
    assert gain2[-1] == pytest.approx(4 * gain1[-1], rel=1e-6)
    assert integration == pytest.approx(0.3e-9, rel=0.02)
    assert vth == pytest.approx(0.3)
    with pytest.raises(noise.NoiseError):
        comparator_noise.release_window(*[dict(run, **{"v(prst)": 0 * reset}) for run in runs], vdd)


EXTRACTED = """* preamp, extracted
.subckt preamp inp inn s1p s1n outp outn prst pbias vdd vss
X0 outn s1p tail2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=10 l=0.5
X1 s1n inp tail1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5
+ as=1 ps=5 w=20 l=0.7
X2 s1p vss vss sky130_fd_pr__res_high_po w=1.41 l=10
X3 vss outp vss sky130_fd_pr__res_high_po w=1.41 l=21
X4 s1p s1n sky130_fd_pr__cap_mim_m3_1 w=23 l=23
X5 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X6 outp prst outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
C0 s1p vss 12f
.ends
"""


def test_stages_found_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt latch a b\n.ends\n" + EXTRACTED)
    stages = comparator_noise.preamp_stages(netlist)
    assert stages["stage1"] == ("xpreamp.x1", "xpreamp.x2", "xpreamp.x5")
    assert stages["stage2"] == ("xpreamp.x0", "xpreamp.x3", "xpreamp.x6")
    assert stages["loads1"] == ("xpreamp.x2",)
    assert stages["loads2"] == ("xpreamp.x3",)


def test_stages_need_the_preamp(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt latch a b\n.ends\n")
    with pytest.raises(noise.NoiseError):
        comparator_noise.preamp_stages(netlist)
    netlist.write_text(EXTRACTED.replace("res_high_po w=1.41 l=10", "cap_mim_m3_1 w=1 l=1"))
    with pytest.raises(noise.NoiseError, match="loads1"):
        comparator_noise.preamp_stages(netlist)
