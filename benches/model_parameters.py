import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import bitstream, ngspice  # noqa: E402
import quantizer_bench  # noqa: E402
import comparator_noise  # noqa: E402
import model  # noqa: E402

PERIOD = 15.625e-9
SOURCE = 1e3
VA = 0.25
VB = 0.247
PROBE_HZ = 1e6
FULL_SCALE_INPUT = 0.5
# the trip points of codes 0, 63 and 127 follow from code 64 at the nominal step, since the
# benches that use this file hold code 64
NOMINAL_STEP = 0.2e-3
# decision times at two overdrives beyond the trip point give the latch time constant
LARGE_OVERDRIVE = 1e-3
SMALL_OVERDRIVE = 0.1e-3
TIMING_STEP = 20e-12
# the operating point charges the first dac packet fully, so the second positive cycle and the
# negative one after it are measured
DAC_PERIODS = {1: 1, 0: 2}
DAC_STOP = 3.6 * PERIOD + 1.05e-9
CLOCK_START = 1e-9


class ParameterError(RuntimeError):
    pass


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(text) + 273.15
    except ValueError:
        raise ParameterError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None


def files(env):
    return [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']


# loop filter

def loop_deck(env):
    """Three copies of the loop filter: A driven for Rin, R2 and C1, B driven for C2 with the
    preamplifier on it, and a free one for .noise. The first copy also gives the short's residual,
    and each side's halves of Rin, C1, R2 and C2, which a mismatch sample draws apart."""
    vdd, vicm = env["vdd"], float(env["vicm"])
    lines = [
        "* model parameters, loop filter",
        *files(env),
        f"vsupply vdd 0 {vdd}",
        f"vreference vref 0 {env['vref']}",
        "vcal cal_short 0 0",
        f"vinp inp_source 0 dc {vicm}",
        f"vinn inn_source 0 dc {vicm}",
        f"rsourcep inp_source inp_s {SOURCE}",
        f"rsourcen inn_source inn_s {SOURCE}",
        "vsensep inp_s inp 0",
        "vsensen inn_s inn 0",
        f"vap ap 0 dc {VA} ac 1",
        f"van an 0 dc {VA}",
        f"vbp bp 0 dc {VB}",
        f"vbn bn 0 dc {VB} ac 1",
        "xdriven inp inn ap an bp bn cal_short vdd 0 loop_filter",
        f"vinp2 inp2_source 0 dc {vicm}",
        f"vinn2 inn2_source 0 dc {vicm}",
        f"rsourcep2 inp2_source inp2 {SOURCE}",
        f"rsourcen2 inn2_source inn2 {SOURCE}",
        f"vap2 ap2 0 dc {VA}",
        f"van2 an2 0 dc {VA}",
        f"vbp2 bp2 0 dc {VB} ac 1",
        f"vbn2 bn2 0 dc {VB}",
        "xloaded inp2 inn2 ap2 an2 bp2 bn2 0 vdd 0 loop_filter",
        "vprst prst 0 0",
        "xbias vref pbias vdd 0 bias",
        "xpreamp bp2 bn2 s1p s1n qp qn prst pbias vdd 0 preamp",
        "xtrim s1p s1n vdd 0 0 0 0 0 0 pbias vdd 0 trim_dac",
        "cqp qp 0 4f",
        "cqn qn 0 4f",
        f"vcommon common 0 {vicm}",
        "vdiff diff 0 dc 0 ac 1",
        "einp sourcep common diff 0 0.5",
        "einn sourcen common diff 0 -0.5",
        f"rsourcep3 sourcep inp3 {SOURCE}",
        f"rsourcen3 sourcen inn3 {SOURCE}",
        "xfree inp3 inn3 ap3 an3 bp3 bn3 0 vdd 0 loop_filter",
        "cinp bp3 0 0.5p",
        "cinn bn3 0 0.5p",
        ".control",
        "set num_threads=1",
        # klu gives wrong .noise results, so the whole deck uses the sparse solver
        "option sparse",
        f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
        "let ya = -i(vap)",
        "let through = -i(vsensep)",
        "let yb = -i(vbp2)",
        "let r_total = real(1 / through)",
        "let r_source = real(v(inp_s) / through)",
        "let r2_inverse = real(i(vbp))",
        f"let c_a = imag(ya) / (2 * pi * {PROBE_HZ})",
        f"let c_b = imag(yb) / (2 * pi * {PROBE_HZ})",
        *[f"print {name}" for name in ("r_total", "r_source", "r2_inverse", "c_a", "c_b")],
        *side_lines("p", "n"),
        # the other side of each integrator, driven alone
        "alter @vap[acmag] = 0",
        "alter @vbn[acmag] = 0",
        "alter @van[acmag] = 1",
        "alter @vbp[acmag] = 1",
        f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
        *side_lines("n", "p"),
        "alter @van[acmag] = 0",
        "alter @vbp[acmag] = 0",
    ]
    for short in (0, 1):
        for sign, name in ((1, "plus"), (-1, "minus")):
            volts = sign * FULL_SCALE_INPUT
            lines += [
                f"alter vcal dc = {vdd * short}",
                f"alter vinp dc = {vicm + volts / 2}",
                f"alter vinn dc = {vicm - volts / 2}",
                "op",
                f"let loop_{name}_{short} = i(vap) + i(vbp) - i(van) - i(vbn)",
                f"print loop_{name}_{short}",
            ]
    lines += [
        # the integrated plot is the current one after noise, and its number depends on the plots before it
        "noise v(bp3,bn3) vdiff dec 20 100 500k",
        "let loop_noise_uv = inoise_total * 1e6",
        "print loop_noise_uv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def side_lines(first, second):
    """Rin's halves and C1 of side first, with its A driven, and C2 and R2 of side second, with its B driven."""
    omega = 2 * math.pi * PROBE_HZ
    return [
        f"let through_{first} = -i(vsense{first})",
        f"let rin_first_{first} = real((v(xdriven.mid{first}) - v(in{first})) / through_{first})",
        f"let rin_second_{first} = real((v(a{first}) - v(xdriven.mid{first})) / through_{first})",
        f"let c1_{first} = imag(-i(va{first})) / {omega!r}",
        f"let r2_{second} = real(-1 / i(vb{second}))",
        f"let c2_{second} = imag(-i(vb{second})) / {omega!r}",
        *[f"print {name}_{side}" for name, side in (("rin_first", first), ("rin_second", first), ("c1", first),
                                                    ("r2", second), ("c2", second))],
    ]


def mismatch(values):
    """p less n over the mean of the two, refusing a value that is not positive."""
    plus, minus = values
    if not (plus > 0 and minus > 0):
        raise ParameterError(f"a side measured {plus:g} against {minus:g}")
    return (plus - minus) / ((plus + minus) / 2)


def loop_parameters(env):
    text = ngspice.run(loop_deck(env), env["dir"], "model_loop")
    value = lambda name: ngspice.measured(text, name)  # noqa: E731
    total, source = value("r_total"), value("r_source")
    r2 = 1.0 / value("r2_inverse")
    c1 = value("c_a")
    c2 = value("c_b")
    if not (0 < source < total and r2 > 0 and c1 > 0 and c2 > 0):
        raise ParameterError(f"the loop filter gave R {source:g}/{total:g}, R2 {r2:g}, C1 {c1:g}, C2 {c2:g}")
    residual, short_offset = short_residual(value("loop_plus_0"), value("loop_minus_0"),
                                            value("loop_plus_1"), value("loop_minus_1"))
    sides = {name: mismatch([value(f"{name}_{side}") for side in "pn"])
             for name in ("rin_first", "rin_second", "c1", "r2", "c2")}
    return {
        "source_resistance": source,
        "rin": total - source,
        "r2": r2,
        "c1": c1,
        "c2": c2,
        "cal_residual": residual,
        **{f"{name}_mismatch": value for name, value in sides.items()},
    }, {"loop_noise_uv": value("loop_noise_uv"), "cal_residual_mv": residual * FULL_SCALE_INPUT * 1e3,
        "short_offset_mv": short_offset * 1e3}


def short_residual(open_plus, open_minus, short_plus, short_minus):
    """The part of the input that reaches the loop through the closed short, and the input-referred
    offset that the closed short adds whatever the input, from the loop currents at +FS and -FS.

    Mismatch of the two halves of Rin drives a current with the short closed that does not follow
    the input, so the residual is taken from the difference of the two signs, and the rest is an offset."""
    slope = (open_plus - open_minus) / (2 * FULL_SCALE_INPUT)
    if not slope > 1e-9:
        raise ParameterError(f"the open loop filter gives {open_plus:g} and {open_minus:g} A at ±{FULL_SCALE_INPUT} V")
    residual = (short_plus - short_minus) / (open_plus - open_minus)
    offset = (short_plus + short_minus) / 2 / slope
    return residual, offset


# dac packets

def dac_deck(env, split=0.02):
    vdd = env["vdd"]
    t0 = CLOCK_START
    high, low = 0.31 + split / 2, 0.31 - split / 2
    change = t0 + 2 * PERIOD
    pattern_p = f"pwl(0 {high} {change} {high} {change + 0.1e-9} {low})"
    pattern_n = f"pwl(0 {low} {change} {low} {change + 0.1e-9} {high})"
    nodes = ["left1_p", "right1_p", "left1_n", "right1_n", "left2_p", "right2_p", "left2_n", "right2_n"]
    lines = [
        "* model parameters, dac packets into held integrator nodes",
        *files(env),
        f"vsupply vdd 0 {vdd}",
        f"vreference vref_source 0 {env['vref']}",
        "rreference vref_source vref 10",
        f"vclock clk_source 0 pulse(0 {vdd} {t0} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "rclock clk_source clk 50",
        f"vqp qp_source 0 {pattern_p}",
        f"vqn qn_source 0 {pattern_n}",
        "rqp qp_source qp 1k",
        "rqn qn_source qn 1k",
        f"vap ap 0 {VA}",
        f"van an 0 {VA}",
        f"vbp bp 0 {VB}",
        f"vbn bn 0 {VB}",
        "xclock clk p1 p1d p2 lrst window strobe prst vdd 0 clock_gen",
        "xdac ap an bp bn vref p1 p1d p2 lrst dump_p dump_n vdd 0 cap_dac",
        "xlatch qp qn strobe clk window bit dump_p dump_n vdd 0 latch",
        "cwp1 p1 0 10f",
        "cwp1d p1d 0 10f",
        "cwp2 p2 0 10f",
        "cwstrobe strobe 0 8f",
        "cwdp dump_p 0 8f",
        "cwdn dump_n 0 8f",
        "cwbit bit 0 6f",
        "cprst prst 0 170f",
    ]
    # running charge into each held node, 1 V per pC
    for node in ("ap", "an", "bp", "bn"):
        lines += [f"fq{node} 0 q{node} v{node} -1", f"cq{node} q{node} 0 1p", f"rq{node} q{node} 0 1e9"]
    saved = " ".join([f"v(q{node})" for node in ("ap", "an", "bp", "bn")] + [f"v(xdac.{node})" for node in nodes])
    lines += [
        ".control",
        "set num_threads=1",
        f"save v(clk) v(window) v(bit) {saved}",
        f"tran 20p {DAC_STOP}",
        f"wrdata dac.txt v(clk) v(window) v(bit) {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["clk", "window", "bit", "qap", "qan", "qbp", "qbn", *nodes]


def crossing_after(time, values, level, after, rising):
    above = values >= level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if edges.size == 0:
        raise ParameterError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} after {after * 1e9:.2f} ns")
    k = edges[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def dac_fit(time, wave, vdd):
    """Packet parameters from the two measured periods.

    The dumped side loses Cd·(V_L + V) + Cp·V and the other side Cp·V, where V is the held node.
    Cd is the dump window's charge over the fall of the capacitor's own voltage, Cp the undumped
    side's charge, and V_L what is left of the dumped side's charge."""
    at = lambda name, moment: float(np.interp(moment, time, wave[name]))  # noqa: E731
    deadlines, charges = {}, {}
    for bit, cycle in DAC_PERIODS.items():
        deadline = crossing_after(time, wave["clk"], vdd / 2, CLOCK_START + (cycle + 0.25) * PERIOD, rising=False)
        if (at("bit", deadline + PERIOD / 4) > vdd / 2) != bool(bit):
            raise ParameterError(f"the latch did not hold bit {bit} after the deadline of cycle {cycle}")
        window_end = crossing_after(time, wave["window"], vdd / 2, deadline, rising=False)
        deadlines[bit] = (deadline, window_end)
        for node in ("ap", "an", "bp", "bn"):
            charges[bit, node] = (at("q" + node, deadline + PERIOD) - at("q" + node, deadline)) * 1e-12

    found, checks = {}, {}
    for dac, held, (node_p, node_n) in ((1, VA, ("ap", "an")), (2, VB, ("bp", "bn"))):
        sign = 1.0 if charges[1, node_p] > charges[1, node_n] else -1.0
        if (charges[0, node_p] > charges[0, node_n]) == (sign > 0):
            raise ParameterError(f"DAC{dac} dumps the same side for both bits")
        dumped_one = node_p if sign > 0 else node_n
        dumped_zero = node_n if sign > 0 else node_p
        idle_one = node_n if sign > 0 else node_p
        idle_zero = node_p if sign > 0 else node_n
        deadline, window_end = deadlines[1]
        side = dumped_one[1]
        across = lambda moment: at(f"left{dac}_{side}", moment) - at(f"right{dac}_{side}", moment)  # noqa: E731
        window_charge = (at("q" + dumped_one, window_end) - at("q" + dumped_one, deadline)) * 1e-12
        fall = across(deadline) - across(window_end)
        if fall <= 0 or window_charge <= 0:
            raise ParameterError(f"DAC{dac} shows no dump in the window")
        cd = window_charge / fall
        cp = (charges[1, idle_one] + charges[0, idle_zero]) / 2 / held
        dumped = (charges[1, dumped_one] + charges[0, dumped_zero]) / 2
        # each side's own packet, without the undumped side's share that both sides carry
        packet = {node[1]: charges[bit, node] - cp * held for bit, node in ((1, dumped_one), (0, dumped_zero))}
        found.update({f"dac{dac}_cd": cd, f"dac{dac}_vl": (dumped - cp * held) / cd - held,
                      f"dac{dac}_cp": cp, f"dac{dac}_sign": sign,
                      f"dac{dac}_mismatch": mismatch([packet["p"], packet["n"]])})
        checks.update({f"packet{dac}_fc": dumped * 1e15, f"idle{dac}_fc": cp * held * 1e15,
                       f"vl{dac}_deadline": across(deadline)})
    return found, checks


def dac_parameters(env, split=0.02):
    """The packets with the latch driven as the cap_dac bench drives it, or by a wider split."""
    text, names = dac_deck(env, split)
    ngspice.run(text, env["dir"], "model_dac")
    time, columns = bitstream.read_columns(env["dir"] / "dac.txt", len(names))
    return dac_fit(time, dict(zip(names, columns)), env["vdd"])


# quantizer timing and trip point

def quantizer_deck(env, trip=None):
    """The trip point at code 64 by bisection, then the decision times beyond it.

    With trip given, the bisection is left out and the overdrives are taken from that trip point."""
    vdd = env["vdd"]
    lines = quantizer_bench.quantizer_lines(env, "model parameters, quantizer trip point and timing")
    lines += ["set num_threads=1", "save v(clk) v(strobe) v(xlatch.outp) v(xlatch.outn)"]
    lines += quantizer_bench.code_lines(64, vdd)
    if trip is None:
        lines += quantizer_bench.search_lines(vdd, quantizer_bench.NEAR_SPAN, quantizer_bench.NEAR_STEPS)
        lines += ["let trip = ($low + $high) / 2"]
    else:
        lines += [f"let trip = {float(trip)!r}"]
    lines += ["echo trip_code64 = $&trip"]
    for name, overdrive in (("large", LARGE_OVERDRIVE), ("small", SMALL_OVERDRIVE)):
        lines += [
            f"let level = trip + {overdrive}",
            "set level = $&level",
            *quantizer_bench.input_lines("$level"),
            # a fine step fails on the second falling edge of this clock, so the run stops before it
            f"tran {TIMING_STEP} {1.45 * PERIOD}",
            "let split = abs(v(xlatch.outp) - v(xlatch.outn))",
            f"wrdata timing_{name}.txt v(clk) v(strobe) split",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_timing(path, vdd):
    """Strobe and decision time of the second cycle from its rising edge of clk, and the deadline of the first."""
    time, (clk, strobe, split) = bitstream.read_columns(path, 3)
    first = crossing_after(time, clk, vdd / 2, 0.0, rising=True)
    deadline = crossing_after(time, clk, vdd / 2, first, rising=False) - first
    edge = crossing_after(time, clk, vdd / 2, 0.5 * PERIOD, rising=True)
    strobe_at = crossing_after(time, strobe, vdd / 2, edge, rising=True)
    decided = crossing_after(time, split, vdd / 2, strobe_at, rising=True)
    return strobe_at - edge, deadline, decided - strobe_at


def quantizer_parameters(env, trip=None):
    vdd = env["vdd"]
    text = ngspice.run(quantizer_deck(env, trip), env["dir"], "model_quantizer")
    trip64 = ngspice.measured(text, "trip_code64")
    strobe, deadline, large = decision_timing(env["dir"] / "timing_large.txt", vdd)
    _, _, small = decision_timing(env["dir"] / "timing_small.txt", vdd)
    if not small > large:
        raise ParameterError(f"the smaller overdrive decided first ({small * 1e9:.3f} against {large * 1e9:.3f} ns)")
    tau = (small - large) / math.log(LARGE_OVERDRIVE / SMALL_OVERDRIVE)
    return {
        "strobe_time": strobe,
        "deadline_time": deadline,
        "latch_tau": tau,
        "latch_reference_input": LARGE_OVERDRIVE,
        "latch_reference_time": large,
        "trip_code0": trip64 + 64 * NOMINAL_STEP,
        "trip_code63": trip64 + NOMINAL_STEP,
        "trip_code64": trip64,
        "trip_code127": trip64 - 63 * NOMINAL_STEP,
    }, {"decision_large_ns": large * 1e9, "decision_small_ns": small * 1e9}


# comparator noise

def comparator_parameters(env):
    figures = comparator_noise.measure(env)
    return {"comparator_noise": figures["noise_uv"] * 1e-6}, {"comparator_noise_uv": figures["noise_uv"]}


# all of them

def timing_parameters(env, trip):
    """Quantizer timing alone, with overdrives beyond a trip point at code 64 that the caller measured."""
    found, checks = quantizer_parameters(env, trip=trip)
    return {name: value for name, value in found.items() if not name.startswith("trip_code")}, checks


PARTS = {
    "loop": loop_parameters,
    "dac": dac_parameters,
    "quantizer": quantizer_parameters,
    "comparator": comparator_parameters,
    "timing": timing_parameters,
}
ALL = ("loop", "dac", "quantizer", "comparator")
# the loop parameters for a caller that measures its own trip points and comparator noise
LOOP = ("loop", "dac", "timing")


def measure(env, parts=ALL, fixed=None):
    """Parameters of the parts named, each part's checks and run time, and fixed values for the rest.

    With LOOP, fixed must give the trip points and the comparator noise."""
    parameters = {"vicm": float(env["vicm"]), "temperature": corner_temperature()}
    parameters.update(fixed or {})
    checks, seconds = {}, {}
    for part in parts:
        start = time.perf_counter()
        if part == "timing":
            if "trip_code64" not in parameters:
                raise ParameterError("the timing part needs the trip point at code 64")
            found, seen = timing_parameters(env, parameters["trip_code64"])
        else:
            found, seen = PARTS[part](env)
        seconds[part] = time.perf_counter() - start
        parameters.update(found)
        checks.update(seen)
    missing = [name for name in model.NAMES if name not in parameters]
    if missing:
        raise ParameterError(f"no part gives {', '.join(missing)}")
    return parameters, checks, seconds


def write(env, name="model.parameters", parts=ALL, fixed=None):
    parameters, checks, seconds = measure(env, parts, fixed)
    path = model.write_parameters(parameters, Path(env["dir"]) / name)
    return path, parameters, checks, seconds


def main():
    env = ngspice.signoff_environment()
    path, parameters, checks, seconds = write(env)
    for name in model.NAMES:
        print(f"* {name} {parameters[name]:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.5g}")
    for part, value in seconds.items():
        print(f"{part}_seconds = {value:.1f}")


if __name__ == "__main__":
    main()
