import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|no such vector|could not find a valid modelname")


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """The corner and files that signoff hands a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("run under signoff: " + ", ".join(f"SIGNOFF_{name}" for name in missing) + " not set")
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    found["vdd"] = float(found["vdd"])
    found["dir"] = Path(found["dir"])
    for name in ("VREF", "VICM", "SEED"):
        found[name.lower()] = os.environ.get(f"SIGNOFF_{name}", "")
    return found


def run(deck_text, folder, name):
    """Run one batch deck in folder; return the log, or raise on any ngspice failure."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        bad = FAILURE.search(text)
        raise SimulationError(f"ngspice failed on {deck}: {bad.group(0) if bad else f'exit {done.returncode}'}; see {log}")
    return text


def measured(text, name):
    """The value that a meas or print line gave for name."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SimulationError(f"the log gives no value for {name}")
    return float(found[-1])


def values(text, name):
    """Every value printed for name, in order."""
    return [float(value) for value in re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)]
