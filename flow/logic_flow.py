import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "sky130hd" / "calibration" / "base"
REPORTS = FLOW / "reports" / "sky130hd" / "calibration" / "base"
LOGS = FLOW / "logs" / "sky130hd" / "calibration" / "base"
SDC = ROOT / "flow" / "calibration.sdc"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v56.lib",
}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
VIOLATION = re.compile(r"(?m)^\s*violation type:")
WORST = re.compile(rf"(?m)^worst slack (max|min) (\S+)$")
STA_ERROR = re.compile(r"(?m)^(Error|\[ERROR)")


class FlowError(RuntimeError):
    pass


def router_violations(report_text, log_text):
    """Violations left by the detailed router: its DRC report, which must agree with the last count in its log."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    listed = len(VIOLATION.findall(report_text))
    if listed != int(counts[-1]):
        raise FlowError(f"the DRC report lists {listed} violations and the router's log {counts[-1]}")
    return listed


def worst_slacks(text):
    """Worst setup and hold slack in ns from one OpenSTA run."""
    if STA_ERROR.search(text):
        raise FlowError("OpenSTA reported an error: " + STA_ERROR.search(text).string.splitlines()[0])
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise FlowError(f"OpenSTA gave two worst {kind} slacks")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"worst {kind} slack is not a number: {value}")
        found[kind] = float(value)
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError("OpenSTA gave no worst " + " or ".join(missing) + " slack")
    return found["max"], found["min"]


def worst_of(corners):
    """The least setup and least hold slack over corners given as {name: (setup, hold)}."""
    if set(corners) != set(CORNERS):
        raise FlowError("slack is missing for " + ", ".join(sorted(set(CORNERS) - set(corners))))
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def sta_script(liberty):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {RESULTS / '6_final.v'}",
        "link_design calibration",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {RESULTS / '6_final.spef'}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ])


def corner_slacks(folder, corner, library):
    """Worst setup and hold slack of the routed netlist with only one corner's Liberty loaded."""
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / library
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(liberty))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"sta_{corner}.log").write_text(text)
    if done.returncode != 0:
        raise FlowError(f"sta exited {done.returncode} at the {corner} corner")
    return worst_slacks(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "flow_bench")
    folder.mkdir(parents=True, exist_ok=True)
    for path in (RESULTS / "6_final.v", RESULTS / "6_final.spef", REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log"):
        if not path.exists():
            raise FlowError(f"{path} is missing: run flow/run_flow.sh first")

    violations = router_violations((REPORTS / "5_route_drc.rpt").read_text(), (LOGS / "5_2_route.log").read_text())
    corners = {corner: corner_slacks(folder, corner, library) for corner, library in CORNERS.items()}
    setup, hold = worst_of(corners)

    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
