import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import ngspice, trip  # noqa: E402
import model  # noqa: E402
import model_parameters  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 15.625e-9
CODES = (0, 63, 64, 127)
SPAN = 0.08
STEPS = 10
# the trip points next to the major carry lie within the offset's range, and need the finer step
NEAR_SPAN = 0.024
NEAR_STEPS = 11
NEAR_CODES = (63, 64)
CYCLES = 2
COMMON_MODE = 0.25
# differential DC at the input while the short is closed, through its measured residual
MODEL_INPUTS = (0.0, 0.5, -0.5)
LATCH_SPLIT = 0.1


def code_lines(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(7)]


def quantizer_lines(env, title):
    """The quantizer with its clock and bias, inputs at the common mode, and control that starts with bit saved."""
    vdd = env["vdd"]
    return [
        f"* {title}",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f"vsupply vdd 0 {vdd}",
        f"vreference vref_source 0 {env['vref']}",
        "rreference vref_source vref 10",
        f"vinp inp_source 0 {COMMON_MODE}",
        f"vinn inn_source 0 {COMMON_MODE}",
        "rsourcep inp_source inp 1k",
        "rsourcen inn_source inn 1k",
        f"vclock clk_source 0 pulse(0 {vdd} 0 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "rclock clk_source clk 50",
        *[f"vtrim{bit} trim{bit} 0 0" for bit in range(7)],
        "xclock clk p1 p1d p2 lrst window strobe prst vdd 0 clock_gen",
        "xbias vref pbias vdd 0 bias",
        "xpreamp inp inn s1p s1n qp qn prst pbias vdd 0 preamp",
        "xtrim s1p s1n trim6 trim5 trim4 trim3 trim2 trim1 trim0 pbias vdd 0 trim_dac",
        "xlatch qp qn strobe clk window bit dump_p dump_n vdd 0 latch",
        "cdumpp dump_p 0 20f",
        "cdumpn dump_n 0 20f",
        ".control",
        "save v(bit)",
    ]


def input_lines(volts):
    return [f"alter vinp dc = {COMMON_MODE} + {volts} / 2", f"alter vinn dc = {COMMON_MODE} - {volts} / 2"]


def decision_lines():
    """One decision from the operating point: the bit of the second cycle, read before its deadline passes."""
    return [
        f"tran 0.2n {(CYCLES - 0.1) * PERIOD}",
        f"meas tran decided find v(bit) at={(CYCLES - 0.15) * PERIOD}",
    ]


def search_lines(vdd, span, steps):
    """Bisection of the trip point over span, leaving it between $low and $high."""
    return [
        f"set low = {-span / 2}",
        f"set high = {span / 2}",
        f"repeat {steps}",
        "  let middle = ($low + $high) / 2",
        "  set middle = $&middle",
        *["  " + line for line in input_lines("$middle") + decision_lines()],
        f"  if decided > {vdd / 2}",
        "    set high = $middle",
        "  else",
        "    set low = $middle",
        "  end",
        "  destroy all",
        "end",
    ]


def deck(env):
    vdd = env["vdd"]
    lines = quantizer_lines(env, "quantizer trip point at four trim codes")
    for code in CODES:
        lines += code_lines(code, vdd)
        # control variables, unlike vectors, survive the plots that each tran makes and destroys
        span, steps = (NEAR_SPAN, NEAR_STEPS) if code in NEAR_CODES else (SPAN, STEPS)
        lines += search_lines(vdd, span, steps)
        lines += ["let trip = ($low + $high) / 2", f"echo trip_code{code} = $&trip"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = ngspice.signoff_environment()
    text = ngspice.run(deck(env), env["dir"], "trip")
    trips = {code: ngspice.measured(text, f"trip_code{code}") for code in CODES}
    figures = trip.calibration_figures(trips, {code: NEAR_SPAN if code in NEAR_CODES else SPAN for code in CODES})
    for name, value in figures.items():
        print(f"{name} = {value * 1e3:.5f}")

    # the model with the logic at this sample's trip points
    fixed = {f"trip_code{code}": trips[code] for code in CODES}
    # a mismatch sample's latch can decide the 20 mV split of the nominal packet run the other way
    fixed.update(model_parameters.dac_parameters(env, split=LATCH_SPLIT)[0])
    parameters, checks, _ = model_parameters.measure(env, parts=("loop", "timing", "comparator"), fixed=fixed)
    # the loop filter's own mismatch with the short closed, which the matched model leaves out
    print(f"short_offset_mv = {checks['short_offset_mv']:.4f}")
    seed = int(env["seed"] or 1)
    for index, volts in enumerate(MODEL_INPUTS):
        found = model.calibrate(parameters, env["dir"] / f"model{index}", vdc=volts, seed=seed + index)
        if not found["done"]:
            raise ngspice.SimulationError(f"the calibration logic never finished at {volts:+.1f} V")
        print(f"* model and logic at {volts:+.1f} V: code {found['code']}")
        print(f"offset_mv = {found['offset_mv']:.4f}")
        print(f"clocks = {found['clocks']}")


if __name__ == "__main__":
    main()
