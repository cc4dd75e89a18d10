import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import ngspice, trip  # noqa: E402
import model  # noqa: E402
import model_parameters  # noqa: E402
from quantizer_bench import NEAR_SPAN, NEAR_STEPS, code_lines, quantizer_lines, search_lines  # noqa: E402

CODES = (0, 63, 64, 127)
SPAN = 0.08
STEPS = 10
NEAR_CODES = (63, 64)
# differential DC at the input while the short is closed, through its measured residual
MODEL_INPUTS = (0.0, 0.5, -0.5)
LATCH_SPLIT = 0.1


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
    # the loop filter's current with the short closed, which the model's drawn sides carry into the search
    print(f"short_offset_mv = {checks['short_offset_mv']:.4f}")
    print("* sides, p less n over their mean: " + ", ".join(f"{name} {parameters[name]:+.5f}" for name in model.MISMATCH))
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
