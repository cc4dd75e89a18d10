import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import ngspice, noise  # noqa: E402

# ngspice devices are silent in transient, so this is an estimate: the stage-1 spectrum from .noise
# with the reset open is weighted by the response that a transient of the real clock measures from
# the release of the reset to the strobe, and the later stages are divided by the gain reached there.

PERIOD = 15.625e-9
HELD = 1e-3
STOP = 2 * PERIOD + 6e-9
SWEEP = "dec 20 1k 100g"
LATCH = ("xlatch",)
STAGE1_NETS = {"tail1", "s1p", "s1n"}
STAGE2_NETS = {"tail2", "outp", "outn"}
# a replica of the cross-coupled nmos of the latch, whose terminals copy the real device's nets,
# gives its threshold in a drawn latch too, where the extraction renames every device
LATCH_CROSS = "@m.xcross.msky130_fd_pr__nfet_01v8_lvt[vth]"
CROSS_REPLICA = [
    "ecross_d cross_d 0 xlatch.outp 0 1",
    "ecross_g cross_g 0 xlatch.outn 0 1",
    "xcross cross_d cross_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58",
]

SUPPLIES = [
    "vsupply vdd 0 {vdd}",
    "vreference vref 0 {vref}",
]
LOADS = [
    "xdp1 0 dump_p 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58",
    "xdp2 0 dump_p 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58",
    "xdn1 0 dump_n 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58",
    "xdn2 0 dump_n 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58",
    "xbitp bit_load bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42",
    "xbitn bit_load bit 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42",
    "cwqp qp 0 4f",
    "cwqn qn 0 4f",
    "cwdump_p dump_p 0 8f",
    "cwdump_n dump_n 0 8f",
    "cwbit bit 0 6f",
]
QUANTIZER = [
    "xbias vref pbias vdd 0 bias",
    "xpreamp bp bn s1p s1n qp qn prst pbias vdd 0 preamp",
    "xtrim s1p s1n vdd 0 0 0 0 0 0 pbias vdd 0 trim_dac",
    "xlatch qp qn strobe clk window bit dump_p dump_n vdd 0 latch",
]


def preamp_stages(netlist):
    """Stage 1, stage 2 and the poly loads of each, by the nets that each element's current flows between.

    The preamplifier may be the schematic or its extraction, whose element names say nothing, so an
    element belongs to stage 2 when a drain, source or resistor end lies on tail2, outp or outn, and
    else to stage 1 when one lies on tail1, s1p or s1n. Capacitors make no noise and are left out."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().lower().splitlines():
        words = raw.split()
        if words[:2] == [".subckt", "preamp"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and raw.startswith("+") and lines:
            lines[-1] += raw[1:]
        elif inside and raw.startswith("x"):
            lines.append(raw)
    if not lines:
        raise noise.NoiseError(f"{netlist} holds no preamp subcircuit")
    stages = {"stage1": [], "stage2": [], "loads1": [], "loads2": []}
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise noise.NoiseError(f"no kit model in the preamp line: {line}")
        nodes = words[1:words.index(model)]
        if "fet" in model:
            ends = {nodes[0], nodes[2]}
        elif "res" in model:
            ends = set(nodes[:2])
        else:
            continue
        name = "xpreamp." + words[0]
        stage = "stage2" if ends & STAGE2_NETS else "stage1" if ends & STAGE1_NETS else None
        if stage:
            stages[stage].append(name)
            if "res" in model:
                stages["loads" + stage[-1]].append(name)
    empty = [key for key, names in stages.items() if not names]
    if empty:
        raise noise.NoiseError(f"the preamp in {netlist} has no {', '.join(empty)}")
    return {key: tuple(names) for key, names in stages.items()}


def files(env):
    return [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']


def release_deck(env):
    """The quantizer on the real clock, run with the held input of each sign."""
    level = float(env["vicm"]) - 0.25
    return "\n".join([
        "* comparator noise, release to strobe on the real clock",
        *files(env),
        *SUPPLIES,
        "vclock clk_source 0 pulse(0 {vdd} 0 100p 100p 7.712n 15.625n)",
        "rclock clk_source clk 50",
        f"vbp bp_source 0 {level + HELD / 2}",
        f"vbn bn_source 0 {level - HELD / 2}",
        "rbp bp_source bp 100",
        "rbn bn_source bn 100",
        "xclock clk p1 p1d p2 lrst window strobe prst vdd 0 clock_gen",
        *QUANTIZER,
        *LOADS,
        *CROSS_REPLICA,
        "cwclk clk 0 10f",
        "cwstrobe strobe 0 8f",
        "cwp1 p1 0 40f",
        "cwp1d p1d 0 40f",
        "cwp2 p2 0 40f",
        "cwlrst lrst 0 20f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(prst) v(strobe) v(s1p) v(s1n) v(qp) v(qn) v(xlatch.outp) v(xlatch.outn) {LATCH_CROSS}",
        f"tran 5p {STOP}",
        "let stage1 = v(s1p) - v(s1n)",
        "let stage2 = v(qp) - v(qn)",
        "let latch_level = (v(xlatch.outp) + v(xlatch.outn)) / 2",
        f"let cross_vth = {LATCH_CROSS}",
        "wrdata held_plus.txt v(prst) v(strobe) stage1 stage2 latch_level cross_vth",
        "destroy all",
        f"alter vbp dc = {level - HELD / 2}",
        f"alter vbn dc = {level + HELD / 2}",
        f"tran 5p {STOP}",
        "let stage1 = v(s1p) - v(s1n)",
        "let stage2 = v(qp) - v(qn)",
        "let latch_level = (v(xlatch.outp) + v(xlatch.outn)) / 2",
        f"let cross_vth = {LATCH_CROSS}",
        "wrdata held_minus.txt v(prst) v(strobe) stage1 stage2 latch_level cross_vth",
        ".endc",
        ".end",
    ]) + "\n"


def spectra_deck(env):
    """The preamplifier at its bias with the reset open, then closed, for .noise."""
    level = float(env["vicm"]) - 0.25
    return "\n".join([
        "* comparator noise, preamplifier spectra",
        *files(env),
        *SUPPLIES,
        f"vbn bn_source 0 {level}",
        "vin bp_source bn_source dc 0 ac 1",
        "rbp bp_source bp 100",
        "rbn bn_source bn 100",
        "vprst prst_source 0 0",
        "rprst prst_source prst 100",
        "vstrobe strobe 0 0",
        "vclock clk 0 0",
        "vwindow window 0 0",
        *QUANTIZER,
        *LOADS,
        ".control",
        # klu has no noise analysis
        "option sparse",
        "set sqrnoise",
        "set filetype=ascii",
        "op",
        "print v(qp) v(qn)",
        f"noise v(s1p,s1n) vin {SWEEP} 1",
        "setplot noise1",
        "write stage1.raw",
        f"noise v(qp,qn) vin {SWEEP} 1",
        "setplot noise3",
        "write stage2.raw",
        f"alter vprst dc = {env['vdd']}",
        f"noise v(s1p,s1n) vin {SWEEP} 1",
        "setplot noise5",
        "write reset.raw",
        ".endc",
        ".end",
    ]) + "\n"


def latch_deck(env, input_level, output_level):
    """The StrongARM in its integration phase, outputs held and their currents read as voltages.

    The held outputs and the current-sensing sources are fixtures of the measurement only: they
    freeze the latch where its pair integrates, so that .noise sees that bias."""
    return "\n".join([
        "* comparator noise, latch integration spectrum",
        *files(env),
        *SUPPLIES,
        f"vqn qn_source 0 {input_level}",
        "vin qp_source qn_source dc 0 ac 1",
        "rqp qp_source qp 100",
        "rqn qn_source qn 100",
        "vstrobe strobe_source 0 {vdd}",
        "rstrobe strobe_source strobe 100",
        "vclock clk 0 {vdd}",
        "vwindow window 0 0",
        "xlatch qp qn strobe clk window bit dump_p dump_n vdd 0 latch",
        *LOADS,
        "vholdp xlatch.outp holdp 0",
        "vholdn xlatch.outn holdn 0",
        f"vlevelp holdp 0 {output_level}",
        f"vleveln holdn 0 {output_level}",
        "hsensep sensep 0 vholdp 1",
        "hsensen sensen 0 vholdn 1",
        ".control",
        "option sparse",
        "set sqrnoise",
        "set filetype=ascii",
        f"noise v(sensep,sensen) vin {SWEEP} 1",
        "setplot noise1",
        "write latch.raw",
        ".endc",
        ".end",
    ]) + "\n"


def load_release(path):
    path = Path(path)
    if not path.is_file():
        raise noise.NoiseError(f"no transient data {path}")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise noise.NoiseError(f"{path} holds a row that is not numbers") from None
    wanted = ("time", "v(prst)", "v(strobe)", "stage1", "stage2", "latch_level", "cross_vth")
    if tuple(names) != wanted or data.shape[1] != len(wanted) or data.shape[0] < 100:
        raise noise.NoiseError(f"{path} does not hold {', '.join(wanted)}")
    return dict(zip(wanted, data.T))


def latch_integration(run, strobe, vdd):
    """Time from the strobe until the StrongARM outputs' common level reaches the threshold of the
    cross-coupled NMOS pair, or stops rising first.

    Slow and cold, the cross-coupled PMOS pair starts the regeneration while the common level is
    still a little under that threshold, so its peak ends the integration there."""
    after = run["time"] > strobe
    time, level, threshold = run["time"][after], run["latch_level"][after], run["cross_vth"][after]
    if time.size < 10:
        raise noise.NoiseError("the transient ends at the strobe")
    ends = []
    reached = np.nonzero(level >= threshold)[0]
    if reached.size:
        ends.append(noise.crossing(time, level - threshold, 0.0, time[0], rising=True))
    highest = np.maximum.accumulate(level)
    falling = np.nonzero((highest > 0.1 * vdd) & (level < highest - 1e-3))[0]
    if falling.size:
        ends.append(time[np.argmax(level[:falling[0]])])
    if not ends:
        raise noise.NoiseError("the latch outputs neither reach the cross-pair threshold nor level off after the strobe")
    return min(ends) - strobe


def release_window(plus, minus, vdd):
    """Release, strobe, latch integration time and the gains from the release to the strobe.

    The last strobe is used, and the last release of the reset before it, so that the first
    cycle, which starts from the operating point, is never measured."""
    half = vdd / 2
    strobes = [moment for moment in noise.crossings(plus["time"], plus["v(strobe)"], half, rising=True) if moment > PERIOD]
    if not strobes:
        raise noise.NoiseError("no strobe after the first cycle")
    strobe = strobes[-1]
    releases = [moment for moment in noise.crossings(plus["time"], plus["v(prst)"], half, rising=False) if strobe - PERIOD < moment < strobe]
    if not releases:
        raise noise.NoiseError("no release of the preamplifier reset in the period before the strobe")
    release = releases[-1]

    integration = [latch_integration(run, strobe, vdd) for run in (plus, minus)]
    responses = []
    for name in ("stage1", "stage2"):
        difference = (plus[name] - np.interp(plus["time"], minus["time"], minus[name])) / (2 * HELD)
        time, gain = noise.sampled_gain(plus["time"], difference, release, strobe)
        responses.append(gain)
    vth = float(np.interp(strobe, plus["time"], plus["cross_vth"]))
    return time, responses[0], responses[1], float(np.mean(integration)), vth


def measure(env):
    """Every comparator noise figure at the corner of env, as printed by main()."""
    folder = env["dir"]
    vdd = env["vdd"]

    ngspice.run(release_deck(env), folder, "release")
    time, gain1, gain2, integration, vth = release_window(load_release(folder / "held_plus.txt"), load_release(folder / "held_minus.txt"), vdd)

    text = ngspice.run(spectra_deck(env), folder, "spectra")
    input_level = (ngspice.measured(text, "v(qp)") + ngspice.measured(text, "v(qn)")) / 2
    frequency, gain_a, parts_a = noise.contributions(noise.read_raw(folder / "stage1.raw"))
    _, _, parts_b = noise.contributions(noise.read_raw(folder / "stage2.raw"))
    _, _, parts_c = noise.contributions(noise.read_raw(folder / "reset.raw"))

    ngspice.run(latch_deck(env, input_level, vth / 2), folder, "latch")
    latch_frequency, gain_l, parts_l = noise.contributions(noise.read_raw(folder / "latch.raw"))

    stages = preamp_stages(env["netlist"])
    stage1_names = stages["stage1"] + ("xtrim", "xbias")
    for name, parts in ((stages["loads1"], parts_a), (stages["loads2"], parts_b)):
        for load in name:
            if not np.max(noise.group(parts, (load,), "thermal")) > 0:
                raise noise.NoiseError(f"the poly load {load} makes no noise in .noise")

    psd1 = noise.group(parts_a, stage1_names, "thermal") / gain_a
    settled = float(np.sqrt(gain_a[0]))
    stage2 = (frequency, noise.group(parts_b, stages["stage2"], "thermal"))
    reset = noise.total_variance(frequency, noise.group(parts_c, stage1_names + stages["stage2"], "thermal"))
    latch_psd = noise.group(parts_l, LATCH, "thermal") / gain_l
    flicker = (
        noise.band_variance(frequency, noise.group(parts_a, stage1_names, "flicker") / gain_a),
        noise.band_variance(frequency, noise.group(parts_b, stages["stage2"], "flicker")),
        noise.band_variance(latch_frequency, noise.group(parts_l, LATCH, "flicker") / gain_l),
    )
    found = noise.comparator_noise((time, gain1, gain2), (frequency, psd1, settled), stage2, reset,
                                   (latch_frequency, latch_psd, integration), flicker)

    loads = noise.sampled_variance(frequency, noise.group(parts_a, stages["loads1"], "thermal") / gain_a, time, gain1)
    ramp = np.linspace(0, integration, 400)
    loads += noise.sampled_variance(frequency, noise.group(parts_b, stages["loads2"], "thermal"), ramp, ramp) / found["gain2"] ** 2
    figures = {
        "noise_uv": found["noise"] * 1e6,
        "flicker_uv": found["flicker"] * 1e6,
        "load_share_pct": 100 * loads / found["noise"] ** 2,
        "stage1_uv": found["parts"]["stage1"] * 1e6,
        "stage2_uv": found["parts"]["stage2"] * 1e6,
        "reset_uv": found["parts"]["reset"] * 1e6,
        "latch_uv": found["parts"]["latch"] * 1e6,
        "window_ns": time[-1] * 1e9,
        "tau1_ns": found["tau1"] * 1e9,
        "gain1_strobe": found["gain1"],
        "gain_strobe": found["gain2"],
        "gain1_settled": settled,
        "integration_ps": integration * 1e12,
    }
    return figures


def main():
    env = ngspice.signoff_environment()
    for name, value in measure(env).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
