import argparse
import hashlib
import json
import statistics
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from analysis import decimation  # noqa: E402
import model  # noqa: E402
import sndr  # noqa: E402
from model_parameters import VA, VB  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SEEDS = (1, 2, 3, 4, 5)
NOISE_UV = (35, 40, 45, 50, 55)
OPTIMISE_UV = (40, 45)
# the coordinate search ranks candidates on two seeds at the row's 45 uV, and the best few then run five seeds
SEARCH_SEEDS = (1, 2)
SEARCH_UV = 45
FINALISTS = 3
GRID = {
    "tau1": (0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1),
    "tau2": (0.6, 0.7, 0.85, 1.0, 1.2),
    "ratio": (0.8, 0.9, 1.0, 1.1, 1.25),
}
ROUNDS = 3
# two model runs at a time, to leave the machine to the circuit simulations
WORKERS = 2
PARAMETER_SETS = "build/sim-sndr-{corner}/spec/sndr/{corner}/model.parameters"


# parameter variants

def packets(parameters):
    """DAC1 and DAC2 packets into A and B at their settled levels, in coulombs."""
    return (parameters["dac1_cd"] * (parameters["dac1_vl"] + VA),
            parameters["dac2_cd"] * (parameters["dac2_vl"] + VB))


def packet_ratio(parameters):
    first, second = packets(parameters)
    return second / first


def restore_ratio(parameters, typical):
    """DAC2 built from DAC1's unit capacitor, with its left-plate voltage set so that the packets keep
    their ratio at typical."""
    changed = dict(parameters)
    changed["dac2_cd"] = typical["dac2_cd"] * parameters["dac1_cd"] / typical["dac1_cd"]
    first, _ = packets(parameters)
    changed["dac2_vl"] = packet_ratio(typical) * first / changed["dac2_cd"] - VB
    return changed


def scale_impedance(parameters, factor):
    """Every loop resistor divided by factor and every loop and DAC capacitance multiplied by it.

    The 1 kOhm source stays, so (source + Rin)·C1 and full scale rise by source·(factor − 1)/(source + Rin)."""
    changed = dict(parameters)
    for name in ("rin", "r2"):
        changed[name] = parameters[name] / factor
    for name in ("c1", "c2", "dac1_cd", "dac1_cp", "dac2_cd", "dac2_cp"):
        changed[name] = parameters[name] * factor
    return changed


def retune(parameters, tau1=1.0, tau2=1.0, ratio=1.0):
    """Rin·C1 scaled by tau1 through Rin, R2·C2 by tau2 through R2, and the packet ratio by ratio through Cd2.

    Both DAC capacitors follow the input resistance inversely, so full scale and the packet ratio hold."""
    changed = dict(parameters)
    source = parameters["source_resistance"]
    changed["rin"] = parameters["rin"] * tau1
    follow = (source + parameters["rin"]) / (source + changed["rin"])
    for name in ("dac1_cd", "dac1_cp", "dac2_cd", "dac2_cp"):
        changed[name] = parameters[name] * follow
    changed["r2"] = parameters["r2"] * tau2
    changed["dac2_cd"] *= ratio
    return changed


def retune_capacitance(parameters, tau1):
    """Rin·C1 scaled by tau1 through C1 and C2 together, with R2 following inversely, so the loop's
    coefficients match retune's while Rin and both packets stay."""
    changed = dict(parameters)
    changed["c1"] = parameters["c1"] * tau1
    changed["c2"] = parameters["c2"] * tau1
    changed["r2"] = parameters["r2"] / tau1
    return changed


def variants(sets):
    typical = sets["tt"]
    restored = {corner: restore_ratio(values, typical) for corner, values in sets.items()}
    return {
        "a": sets,
        "b": restored,
        "c": {corner: scale_impedance(values, 2.0) for corner, values in restored.items()},
    }


def loop_figures(parameters):
    return {
        "tau1_us": parameters["rin"] * parameters["c1"] * 1e6,
        "tau2_us": parameters["r2"] * parameters["c2"] * 1e6,
        "packet_ratio": packet_ratio(parameters),
    }


# model runs

class Runner:
    """Model runs on the sndr bench's tone and record, kept by parameters, noise and seed."""

    def __init__(self, folder, workers=WORKERS):
        self.workers = workers
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.store = self.folder / "results.json"
        self.results = json.loads(self.store.read_text()) if self.store.is_file() else {}
        self.lock = threading.Lock()
        self.image = model.compile_top(self.folder / "image", model.MODEL_TOP, [model.MODEL], "model_top")
        self.source = hashlib.sha1(model.MODEL.read_bytes() + model.MODEL_TOP.read_bytes()).hexdigest()
        self.cycles = decimation.prime_cycles(sndr.TARGET_HZ, sndr.SAMPLE_HZ, sndr.RECORD)
        self.tone = (sndr.AMPLITUDE, self.cycles * sndr.SAMPLE_HZ / sndr.RECORD, 0.0)

    def key(self, parameters, noise_uv, seed):
        # the model's source is in the key, so a changed model never reuses a run
        text = json.dumps([self.source, sorted((name, repr(float(value))) for name, value in parameters.items()),
                           noise_uv, seed])
        return hashlib.sha1(text.encode()).hexdigest()[:16]

    def one(self, parameters, noise_uv, seed):
        """SNDR in dB with every noise part at noise_uv of comparator noise, or noiseless for None."""
        key = self.key(parameters, noise_uv, seed)
        with self.lock:
            if key in self.results:
                return self.results[key]
        folder = self.folder / "runs" / key
        changed = dict(parameters)
        if noise_uv is not None:
            changed["comparator_noise"] = noise_uv * 1e-6
        bits = model.run(changed, folder, trim=sndr.CODE, tone=self.tone, cycles=sndr.RECORD, settle=sndr.SETTLE,
                         noise=noise_uv is not None, seed=seed, image=self.image, name="record")
        found = decimation.sndr_db(bits, self.cycles, sndr.SAMPLE_HZ, sndr.BAND_HZ)
        with self.lock:
            self.results[key] = found
            self.store.write_text(json.dumps(self.results, indent=0))
        return found

    def many(self, jobs):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(lambda job: self.one(*job), jobs))

    def table(self, sets, levels, seeds):
        """Per corner the noiseless SNDR and, per noise level, the SNDR of each seed."""
        jobs = [(sets[corner], None, 1) for corner in CORNERS]
        jobs += [(sets[corner], level, seed) for corner in CORNERS for level in levels for seed in seeds]
        found = iter(self.many(jobs))
        quiet = {corner: next(found) for corner in CORNERS}
        noisy = {(corner, level): [next(found) for _ in seeds] for corner in CORNERS for level in levels}
        return quiet, noisy


def worst_mean(noisy, level):
    return min(statistics.mean(noisy[corner, level]) for corner in CORNERS)


# reports

def spread(values):
    return f"{statistics.mean(values):.2f} ({min(values):.2f} to {max(values):.2f})"


def write_table(lines, title, quiet, noisy, levels):
    lines += [f"### {title}", "", "| comparator noise at B | " + " | ".join(CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS), "| none (sqnr) | " + " | ".join(f"{quiet[c]:.2f}" for c in CORNERS) + " |"]
    for level in levels:
        lines.append(f"| {level} uV | " + " | ".join(spread(noisy[corner, level]) for corner in CORNERS) + " |")
    lines.append("")


def write_loop(lines, sets):
    lines += ["| corner | tau1 = Rin·C1 (us) | tau2 = R2·C2 (us) | packet ratio Q2/Q1 | Rin (kOhm) | R2 (kOhm) | "
              "C1 (pF) | C2 (pF) | Cd1 (fF) | Cd2 (fF) | V_L2 (V) |", "|---|" + "---|" * 10]
    for corner in CORNERS:
        values = sets[corner]
        figures = loop_figures(values)
        lines.append(f"| {corner} | {figures['tau1_us']:.3f} | {figures['tau2_us']:.3f} | {figures['packet_ratio']:.4f} | "
                     f"{values['rin'] / 1e3:.2f} | {values['r2'] / 1e3:.2f} | {values['c1'] * 1e12:.2f} | "
                     f"{values['c2'] * 1e12:.2f} | {values['dac1_cd'] * 1e15:.1f} | {values['dac2_cd'] * 1e15:.2f} | "
                     f"{values['dac2_vl']:.4f} |")
    lines.append("")


def read_set(path, out):
    """A corner's parameter set, with matched sides where the set predates the mismatch names."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"no parameter set {path}; run the sndr bench at that corner first")
    text = path.read_text()
    names = {line.split()[0] for line in text.splitlines() if line.split()}
    if not names & set(model.MISMATCH):
        text += "".join(f"{name} 0\n" for name in model.MISMATCH)
    folder = Path(out) / "sets"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{path.parent.name}.parameters"
    copy.write_text(text)
    return model.read_parameters(copy)


# search

def search(runner, base, log):
    """Coordinate search over the grid, ranked by the worst corner's mean at SEARCH_UV over SEARCH_SEEDS."""
    point = {name: 1.0 for name in GRID}
    scores = {}

    def score(candidate):
        key = tuple(candidate[name] for name in GRID)
        if key not in scores:
            sets = {corner: retune(base[corner], **candidate) for corner in CORNERS}
            _, noisy = runner.table(sets, (SEARCH_UV,), SEARCH_SEEDS)
            scores[key] = worst_mean(noisy, SEARCH_UV)
            log(f"  tau1 x{key[0]}, tau2 x{key[1]}, ratio x{key[2]}: worst corner {scores[key]:.2f} dB")
        return scores[key]

    for round_number in range(ROUNDS):
        moved = False
        for name, grid in GRID.items():
            # the first round sweeps the whole grid, later rounds the neighbours of the point
            index = grid.index(point[name])
            near = grid if round_number == 0 else grid[max(index - 1, 0):index + 2]
            best = max(near, key=lambda value: (score({**point, name: value}), -abs(value - 1.0)))
            if best != point[name]:
                point[name] = best
                moved = True
        log(f"round {round_number + 1}: tau1 x{point['tau1']}, tau2 x{point['tau2']}, ratio x{point['ratio']}")
        if not moved:
            break
    ranked = sorted(scores, key=scores.get, reverse=True)
    return [dict(zip(GRID, key)) for key in ranked], scores


def main():
    options = argparse.ArgumentParser(description="SNDR scans of the model on the sign-off parameter sets")
    options.add_argument("--sets", default=PARAMETER_SETS, help="parameter file of each corner, with {corner}")
    options.add_argument("--out", default="build/scan")
    options.add_argument("--part", choices=("variants", "optimise", "capacitance", "design", "all"), default="all")
    options.add_argument("--tau1", type=float, default=0.5, help="tau1 factor that the capacitance part applies")
    options.add_argument("--workers", type=int, default=WORKERS, help="model runs at a time")
    arguments = options.parse_args()

    sets = {corner: read_set(arguments.sets.format(corner=corner), arguments.out) for corner in CORNERS}
    runner = Runner(arguments.out, arguments.workers)
    lines = []

    def log(text):
        print(text, flush=True)

    built = variants(sets)
    titles = {"a": "(a) the design as it is", "b": "(b) packet ratio held at its tt value",
              "c": "(b) with the impedance halved"}
    if arguments.part in ("variants", "all"):
        for name, title in titles.items():
            log(f"variant {name}")
            quiet, noisy = runner.table(built[name], NOISE_UV, SEEDS)
            write_table(lines, title, quiet, noisy, NOISE_UV)
            write_loop(lines, built[name])

    if arguments.part in ("optimise", "all"):
        base = built["c"]
        log("coordinate search on (c)")
        ranked, scores = search(runner, base, log)
        lines += [f"### Coordinate search on (c), worst corner mean at {SEARCH_UV} uV, seeds {SEARCH_SEEDS}", "",
                  "| tau1 | tau2 | ratio | worst corner (dB) |", "|---|---|---|---|"]
        for candidate in ranked:
            key = tuple(candidate[name] for name in GRID)
            lines.append(f"| x{key[0]} | x{key[1]} | x{key[2]} | {scores[key]:.2f} |")
        lines.append("")

        finalists = [{name: 1.0 for name in GRID}] + [c for c in ranked if any(v != 1.0 for v in c.values())][:FINALISTS]
        best, best_score = None, None
        for candidate in finalists:
            sets_here = {corner: retune(base[corner], **candidate) for corner in CORNERS}
            quiet, noisy = runner.table(sets_here, OPTIMISE_UV, SEEDS)
            title = f"(c) retuned: tau1 x{candidate['tau1']}, tau2 x{candidate['tau2']}, ratio x{candidate['ratio']}"
            write_table(lines, title, quiet, noisy, OPTIMISE_UV)
            write_loop(lines, sets_here)
            here = worst_mean(noisy, SEARCH_UV)
            if best_score is None or here > best_score:
                best, best_score = candidate, here

        for candidate in ({name: 1.0 for name in GRID}, best):
            # a third of today's impedance is two thirds of (c)'s
            sets_here = {corner: retune(scale_impedance(built["b"][corner], 3.0), **candidate) for corner in CORNERS}
            quiet, noisy = runner.table(sets_here, OPTIMISE_UV, SEEDS)
            title = (f"(b) at a third of the impedance: tau1 x{candidate['tau1']}, tau2 x{candidate['tau2']}, "
                     f"ratio x{candidate['ratio']}")
            write_table(lines, title, quiet, noisy, OPTIMISE_UV)
            write_loop(lines, sets_here)
        lines += [f"Recommended on (c): tau1 x{best['tau1']}, tau2 x{best['tau2']}, ratio x{best['ratio']}, "
                  f"worst corner mean {best_score:.2f} dB at {SEARCH_UV} uV over seeds {SEEDS}", ""]

    if arguments.part == "capacitance":
        # the same loop as a tau1 retune through Rin, built with smaller capacitors instead
        for name, build in (("through Rin", lambda values: retune(values, tau1=arguments.tau1)),
                            ("through C1 and C2", lambda values: retune_capacitance(values, arguments.tau1))):
            sets_here = {corner: build(built["c"][corner]) for corner in CORNERS}
            quiet, noisy = runner.table(sets_here, OPTIMISE_UV, SEEDS)
            write_table(lines, f"(c) with tau1 x{arguments.tau1} {name}", quiet, noisy, OPTIMISE_UV)
            write_loop(lines, sets_here)

    if arguments.part == "design":
        # the sets as measured, over the noise levels and at each corner's own comparator noise
        quiet, noisy = runner.table(sets, NOISE_UV, SEEDS)
        write_table(lines, "the design as measured", quiet, noisy, NOISE_UV)
        own = {corner: runner.many([(sets[corner], round(sets[corner]["comparator_noise"] * 1e6, 2), seed)
                                    for seed in SEEDS]) for corner in CORNERS}
        lines += ["| corner | comparator noise at B (uV) | SNDR, mean and range of five seeds (dB) |", "|---|---|---|"]
        for corner in CORNERS:
            lines.append(f"| {corner} | {sets[corner]['comparator_noise'] * 1e6:.2f} | {spread(own[corner])} |")
        lines.append("")
        write_loop(lines, sets)

    report = Path(arguments.out) / f"scan_{arguments.part}.md"
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"written to {report}")


if __name__ == "__main__":
    main()
