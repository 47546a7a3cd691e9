#!/usr/bin/env python3
# =============================================================================
# sample_lines.py          density figures of the mismatch samples as run lines
# =============================================================================
"""sample_lines.py FOLDER: prints one line for each mismatch-sample run of the
density bench under FOLDER (signoff sim's RUN folders, named
CORNER_mode_M_vin_V_sample_N), in the form of signoff sim's own run lines,
"density CORNER mode=M vin=V sample=N: name=value, ...", so that
compare_density.py can pair them. signoff sim prints only a summary for
samples. A folder without sample runs, or a run without a figure, fails."""
import pathlib
import re
import sys

from compare_density import FIGURES

NAME    = re.compile(r"(\w+?)_mode_(\S+?)_vin_(\S+?)_sample_(\d+)")
VALUE   = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class BadRun(Exception):
    pass


def run_line(run):
    match = NAME.fullmatch(run.name)
    if not match:
        return None
    corner, mode, vin, sample = match.groups()
    log = run / "run.log"
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise BadRun(f"{log}: cannot be read ({error.strerror})") from None
    values = {}
    for line in text.splitlines():
        found = VALUE.fullmatch(line)
        if found and found.group(1) in FIGURES:
            values[found.group(1)] = found.group(2)
    if missing := [name for name in FIGURES if name not in values]:
        raise BadRun(f"{log}: no figure {', '.join(missing)}")
    body = ", ".join(f"{name}={values[name]}" for name in FIGURES)
    return f"density {corner} mode={mode} vin={vin} sample={sample}: {body}"


def sample_lines(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BadRun(f"{folder}: no such folder")
    lines = [line for run in sorted(folder.iterdir()) if run.is_dir()
             for line in [run_line(run)] if line]
    if not lines:
        raise BadRun(f"{folder}: no sample runs")
    return lines


def main(argv):
    if len(argv) != 1:
        print("usage: sample_lines.py FOLDER", file=sys.stderr)
        return 2
    try:
        print("\n".join(sample_lines(argv[0])))
    except BadRun as error:
        print(f"sample_lines: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
