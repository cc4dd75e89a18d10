PERIOD = 15.625e-9
CYCLES = 2
COMMON_MODE = 0.25
# the trip points next to the major carry lie within the offset's range, and need the finer step
NEAR_SPAN = 0.024
NEAR_STEPS = 11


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
