import sys
from pathlib import Path


def spans(folder):
    """(bench/point, start, end) in seconds for every run under a sign-off spec folder.

    The start is when signoff wrote the run's command line and the end is the last write of its log."""
    runs = []
    # a deck logs to run.log, a command bench to command.log
    for log in sorted([*Path(folder).glob("*/*/run.log"), *Path(folder).glob("*/*/command.log")]):
        command = log.with_name(log.name + ".cmd")
        if not command.exists():
            raise ValueError(f"{log} has no command file, so its start is unknown")
        runs.append((f"{log.parent.parent.name}/{log.parent.name}", command.stat().st_mtime, log.stat().st_mtime))
    if not runs:
        raise ValueError(f"no run logs under {folder}")
    return runs


def critical_path(runs):
    """The run that ended last, with its start and length counted from the first start."""
    first = min(start for _, start, _ in runs)
    name, start, end = max(runs, key=lambda run: run[2])
    return name, start - first, end - start


def main(folder):
    runs = spans(folder)
    first = min(start for _, start, _ in runs)
    for name, start, end in sorted(runs, key=lambda run: run[1]):
        print(f"  {name:40s} start {start - first:7.0f} s  length {end - start:7.0f} s")
    name, start, length = critical_path(runs)
    print(f"critical path: {name}, started at {start:.0f} s, ran {length:.0f} s, ended at {start + length:.0f} s")


if __name__ == "__main__":
    main(sys.argv[1])
