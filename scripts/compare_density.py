#!/usr/bin/env python3
# =============================================================================
# compare_density.py          density runs of two sequencer views compared
# =============================================================================
"""compare_density.py REFERENCE.log CANDIDATE.log: pairs the density runs of two
logs of signoff sim and exits 0 only if every pair agrees. Every corner, mode
and input of the grid must be in both logs; a mismatch sample in either log
must be in both."""
import dataclasses
import math
import re
import sys

# -----------------------------------------------------------------------------
# Runs and limits
# -----------------------------------------------------------------------------
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
MODES   = (0.0, 1.0)
INPUTS  = (0.5, -0.5)
FIGURES = ("clk_en_ns", "rst_ns", "valid_us", "ones", "period_error_ns", "density_error_pct")

EDGE_NS     = 1.0
PERIOD_NS   = 0.1
CLOCK_NS    = 200.0
ONES        = 1
DENSITY_PCT = 2.0

RUN    = re.compile(r"density (\S+) mode=(\S+) vin=(\S+?)(?: sample=(\d+))?:\s*(.*)")
FIGURE = re.compile(r"(\w+)=(\S+)")


class BadLog(Exception):
    pass


def label(key):
    corner, mode, vin, sample = key
    text = f"{corner} mode {mode:g} vin {vin:+g}"
    return f"{text} sample {sample}" if sample else text


def grid():
    """The nominal runs (sample 0) that both logs must hold."""
    return [(corner, mode, vin, 0) for corner in CORNERS for mode in MODES for vin in INPUTS]


# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------
def run_key(path, number, corner, mode, vin, sample):
    where = f"{path}:{number}"
    if corner not in CORNERS:
        raise BadLog(f"{where}: unknown corner {corner}, not one of {', '.join(CORNERS)}")
    try:
        key = (corner, float(mode), float(vin), int(sample or 0))
    except ValueError:
        raise BadLog(f"{where}: mode={mode} vin={vin} is not a pair of numbers") from None
    if key[1] not in MODES or key[2] not in INPUTS:
        raise BadLog(f"{where}: mode={mode} vin={vin} is outside the compared set")
    return key


def run_figures(where, body):
    fields = [field.strip() for field in body.split(",")]
    matches = [FIGURE.fullmatch(field) for field in fields]
    if not any(matches):
        raise BadLog(f"{where}: the run has no figures: {body[:160]}")
    figures = {}
    for field, match in zip(fields, matches):
        if not match:
            raise BadLog(f"{where}: unparsable field '{field}'")
        name, text = match.groups()
        if name in figures:
            raise BadLog(f"{where}: figure {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BadLog(f"{where}: figure {name}={text} is not a number")
        figures[name] = value
    if missing := [name for name in FIGURES if name not in figures]:
        raise BadLog(f"{where}: no figure {', '.join(missing)}")
    if figures["ones"] != int(figures["ones"]) or figures["ones"] < 0:
        raise BadLog(f"{where}: ones={figures['ones']:g} is not a count")
    if figures["density_error_pct"] < 0:
        raise BadLog(f"{where}: density_error_pct={figures['density_error_pct']:g} is negative")
    return figures


def read_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise BadLog(f"{path}: cannot be read ({error.strerror})") from None
    if not text.strip():
        raise BadLog(f"{path}: the log is empty")

    runs, lines = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("density "):
            continue
        match = RUN.fullmatch(line.rstrip())
        if not match:
            raise BadLog(f"{path}:{number}: unparsable run line: {line[:160]}")
        corner, mode, vin, sample, body = match.groups()
        key = run_key(path, number, corner, mode, vin, sample)
        if key in runs:
            raise BadLog(f"{path}:{number}: {label(key)} appears twice, first on line {lines[key]}")
        runs[key] = run_figures(f"{path}:{number}: {label(key)}", body)
        lines[key] = number

    if not runs:
        raise BadLog(f"{path}: no density run lines")
    return runs


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------
@dataclasses.dataclass
class Pair:
    key: tuple
    clk_en_ns: float
    rst_ns: float
    valid_ns: float
    period_ns: float
    ones: tuple
    errors: tuple
    misses: list

    @property
    def agrees(self):
        return not self.misses


def difference(candidate, reference, scale=1.0):
    # Edges exactly 1 ns apart can subtract to just over 1 ns in binary
    # (255.04 to 256.04 gives 1.0000000000000284), so differences are rounded
    # to a femtosecond before the limits. The added zero turns -0.0 into 0.0.
    return round((candidate - reference) * scale, 6) + 0.0


def compare_run(key, reference, candidate):
    clk_en = difference(candidate["clk_en_ns"], reference["clk_en_ns"])
    reset  = difference(candidate["rst_ns"], reference["rst_ns"])
    valid  = difference(candidate["valid_us"], reference["valid_us"], 1000.0)
    period = difference(candidate["period_error_ns"], reference["period_error_ns"])
    ones   = (int(reference["ones"]), int(candidate["ones"]))
    errors = (reference["density_error_pct"], candidate["density_error_pct"])

    misses = []
    if abs(clk_en) > EDGE_NS:
        misses.append("clock enable")
    if abs(reset) > EDGE_NS:
        misses.append("reset")
    if not abs(valid) < CLOCK_NS / 2:
        misses.append("data valid")
    # A lost or doubled phase moves the mean period by 200/256 ns or more
    if abs(period) > PERIOD_NS:
        misses.append("period")
    if abs(ones[1] - ones[0]) > ONES:
        misses.append("ones")
    if (errors[0] <= DENSITY_PCT) != (errors[1] <= DENSITY_PCT):
        misses.append("verdict")
    return Pair(key, clk_en, reset, valid, period, ones, errors, misses)


def compare(reference_path, candidate_path):
    reference = read_log(reference_path)
    candidate = read_log(candidate_path)

    # A combination missing from both logs is a gap in the set, so it fails
    # like one missing from a single log.
    # A mismatch sample is paired only where either log holds it, so it can
    # be in neither log only as a grid run.
    keys = grid() + sorted(key for key in set(reference) | set(candidate) if key[3])
    absent = []
    for key in keys:
        if key not in reference and key not in candidate:
            absent.append(f"{label(key)} is in neither log")
        elif key not in candidate:
            absent.append(f"{label(key)} is in {reference_path} but not in {candidate_path}")
        elif key not in reference:
            absent.append(f"{label(key)} is in {candidate_path} but not in {reference_path}")
    if absent:
        raise BadLog("; ".join(absent))

    return [compare_run(key, reference[key], candidate[key]) for key in keys]


def largest_edge(pairs):
    edges = [(pair.clk_en_ns, "clock enable", pair.key) for pair in pairs]
    edges += [(pair.rst_ns, "reset", pair.key) for pair in pairs]
    return max(edges, key=lambda edge: abs(edge[0]))


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
HEADER = ("Corner", "Mode", "Input", "Clock enable (ns)", "Reset (ns)", "Data valid (ns)",
          "Period (ns)",
          "Reference ones", "Candidate ones", "Reference error (%FS)", "Candidate error (%FS)",
          "Agrees")


def report(pairs, reference_path, candidate_path):
    lines = [f"Reference {reference_path}, candidate {candidate_path}.",
             "Differences are candidate less reference.",
             "",
             "| " + " | ".join(HEADER) + " |",
             "|---" * len(HEADER) + "|"]
    for pair in pairs:
        corner, mode, vin, sample = pair.key
        cells = [f"{corner} sample {sample}" if sample else corner, f"{mode:g}", f"{vin:+g}",
                 f"{pair.clk_en_ns:+.2f}", f"{pair.rst_ns:+.2f}", f"{pair.valid_ns:+.1f}",
                 f"{pair.period_ns:+.3f}",
                 f"{pair.ones[0]}", f"{pair.ones[1]}", f"{pair.errors[0]:g}", f"{pair.errors[1]:g}",
                 "yes" if pair.agrees else "no: " + ", ".join(pair.misses)]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    for pair in pairs:
        if "verdict" in pair.misses:
            lines.append(f"{label(pair.key)}: the density verdict differs"
                         f" ({pair.errors[0]:g} against {pair.errors[1]:g} %FS, limit {DENSITY_PCT:g})."
                         " Judge this run with every cell on transistors.")

    value, edge, key = largest_edge(pairs)
    agreed = sum(pair.agrees for pair in pairs)
    lines.append(f"{agreed} of {len(pairs)} runs agree,"
                 f" largest edge difference {value:+.2f} ns ({edge}, {label(key)})")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv):
    if len(argv) != 2:
        print("usage: compare_density.py REFERENCE.log CANDIDATE.log", file=sys.stderr)
        return 2
    try:
        pairs = compare(*argv)
    except BadLog as error:
        print(f"compare_density: {error}", file=sys.stderr)
        return 2
    print(report(pairs, *argv))
    return 0 if all(pair.agrees for pair in pairs) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
