#!/usr/bin/env python3
# =============================================================================
# bench_minutes.py          core-minutes of each bench in a sign-off run
# =============================================================================
"""bench_minutes.py SPEC_FOLDER: one line per bench of the runs under
SPEC_FOLDER/BENCH/RUN, each run on one core from its deck or command to
its log, then ngspice's counts of one run at tt of each deck that prints
them (rusage)."""
import pathlib
import re
import sys

COUNTS = {"points": "Transient timepoints", "iterations": "Transient iterations",
          "equations": "Circuit Equations"}


def run_seconds(run):
    """A deck's run lasts from run.sp to run.log, a command's from its
    command line to its log."""
    for deck, log in ((run / "run.sp", run / "run.log"),
                      (run / "command.log.cmd", run / "command.log")):
        if deck.is_file() and log.is_file():
            break
    else:
        raise ValueError(f"{run}: no run.sp and run.log, or command.log.cmd and command.log")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{run}: log older than its deck")
    return seconds


def bench_minutes(spec):
    spec = pathlib.Path(spec)
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ValueError(f"{bench}: no runs")
        times = [run_seconds(run) for run in runs]
        benches[bench.name] = (len(times), sum(times) / 60, max(times) / 60)
    if not benches:
        raise ValueError(f"{spec}: no benches")
    return benches


def run_counts(log):
    """ngspice's rusage counts in a run's log, or None if it prints none."""
    text = log.read_text(errors="replace")
    found = {key: re.findall(rf"(?m)^{label} = (\S+)\s*$", text) for key, label in COUNTS.items()}
    if not any(found.values()):
        return None
    counts = {}
    for key, values in found.items():
        if len(values) != 1 or not values[0].isdigit():
            raise ValueError(f"{log}: {COUNTS[key]} read as {values}")
        counts[key] = int(values[0])
    return counts


def tt_counts(spec):
    """The counts of each bench's first run at tt, by folder name."""
    counts = {}
    for bench in sorted(path for path in pathlib.Path(spec).iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir()
                      if path.is_dir() and (path.name == "tt" or path.name.startswith("tt_")))
        for run in runs:
            log = run / "run.log"
            found = run_counts(log) if log.is_file() else None
            if found:
                counts[bench.name] = (run.name, found)
                break
    return counts


def counts_table(counts):
    lines = ["| Bench | Run at tt | Points | Iterations | Equations |",
             "|---|---|---|---|---|"]
    for name, (run, found) in sorted(counts.items()):
        lines.append(f"| {name} | {run} | {found['points']:,} | {found['iterations']:,} "
                     f"| {found['equations']:,} |")
    return "\n".join(lines)


def table(benches):
    lines = ["| Bench | Runs | Core-minutes | Longest run (min) |",
             "|---|---|---|---|"]
    ordered = sorted(benches.items(), key=lambda item: -item[1][1])
    for name, (runs, total, longest) in ordered:
        lines.append(f"| {name} | {runs} | {total:.1f} | {longest:.1f} |")
    runs = sum(value[0] for value in benches.values())
    total = sum(value[1] for value in benches.values())
    lines.append(f"| all | {runs} | {total:.1f} | |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        print(table(bench_minutes(sys.argv[1])))
        counts = tt_counts(sys.argv[1])
        if counts:
            print()
            print(counts_table(counts))
    except (OSError, ValueError) as error:
        sys.exit(f"bench_minutes: {error}")
