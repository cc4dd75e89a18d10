import re
import subprocess

NUMBER = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)$")
FAILURE = re.compile(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted")


def run_bench(folder, bench, blocks, cells, replacements=()):
    """Run a bench deck with the named blocks swapped for stand-in cells; return its figures and whether ngspice failed."""
    deck = re.sub(rf"(?m)^\.include ip/({'|'.join(blocks)})\.spice\n", "", bench)
    for pattern, replacement in replacements:
        deck = re.sub(pattern, replacement, deck)
    deck = deck.replace("\n", "\n.include cells.spice\n.param vdd=1.35 vref=1.0 vicm=0.5\n", 1)
    (folder / "cells.spice").write_text(cells)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    return {name: float(value) for name, value in NUMBER.findall(text)}, FAILURE.search(text) is not None
