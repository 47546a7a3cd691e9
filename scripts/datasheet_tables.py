#!/usr/bin/env python3
# =============================================================================
# datasheet_tables.py          result tables of the datasheet from a run
# =============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CONFIGS = ("signoff/sdm.limits.toml", "signoff/sdm.toml")
SOURCES = {"model": "model", "agreement": "model and extracted",
           "seq_bench": "RTL", "seq_flow": "routed netlist"}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Block currents: bench, figure, block and state
CURRENTS = (
    ("ota1", "idd_ua", "OTA1 with its shunts", "operation"),
    ("ota2", "idd_ua", "OTA2", "operation"),
    ("cmfb", "idd_ua", "CMFB of the first integrator", "operation"),
    ("comp", "irun_ua", "comparator and SR latch", "operation"),
    ("clkgen", "idd_ua", "clock generator with 200 fF loads", "operation"),
    ("bias", "idd_own_ua", "bias, without the 5 uA into ibias", "operation"),
    ("sequencer", "idd_run_ua", "sequencer, kit cells", "operation"),
    ("wakeup", "idd_ua", "whole modulator, VDD and ibias", "operation"),
    ("wakeup", "iref_ua", "references, larger of the two", "operation"),
    ("bias_off", "idd_off_ua", "bias", "power-down"),
    ("clkgen_off", "idd_ua", "clock generator, clock running", "power-down"),
    ("sequencer", "idd_off_ua", "sequencer, kit cells", "power-down"),
    ("powerdown", "idd_ua", "whole modulator, VDD and ibias", "power-down"),
    ("powerdown", "iref_ua", "references, larger of the two", "power-down"),
)


# -----------------------------------------------------------------------------
# Rows and limits
# -----------------------------------------------------------------------------

def read_rows(root):
    rows = {}
    for name in CONFIGS:
        with open(Path(root) / name, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def margin(value, spec):
    """Distance to the nearer bound, relative to the bound's size; below zero
    is a miss."""
    distances = []
    if "min" in spec:
        distances.append((value - spec["min"]) / max(abs(spec["min"]), 1e-12))
    if "max" in spec:
        distances.append((spec["max"] - value) / max(abs(spec["max"]), 1e-12))
    if not distances:
        raise ValueError(f"row {spec['name']} has no bound")
    return min(distances)


def worst(values, spec):
    """The value with the least margin; the first of equal margins is kept."""
    if not values:
        raise ValueError(f"row {spec['name']} has no value")
    return min(values, key=lambda value: margin(value, spec))


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def read_values(path):
    """Values of each row at each corner, and the netlist they came from."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(
                reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for line in reader:
            corner = line["where"].split()[0]
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: {line['row']} at {line['where']}: "
                                 f"value {line['value']!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line['row']} at {line['where']} is not finite")
            entry = table.setdefault(line["row"], {"netlist": line["netlist"], "corners": {}})
            entry["corners"].setdefault(corner, []).append(value)
    if not table:
        raise ValueError(f"{path}: no values")
    return table


def source(spec, netlist):
    bench = spec["figure"].split(".")[0]
    return SOURCES.get(bench, netlist)


def results_table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, spec in rows.items():
        if name not in values:
            lines.append(f"| {name}{' (stretch)' if spec.get('stretch') else ''} | "
                         f"{limit_text(spec)} | " + " | ".join("" for _ in CORNERS)
                         + " | not run |")
            continue
        cells = []
        for corner in CORNERS:
            found = values[name]["corners"].get(corner)
            cells.append(f"{worst(found, spec):.4g}" if found else "")
        label = f"{name} (stretch)" if spec.get("stretch") else name
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {source(spec, values[name]['netlist'])} |")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Block currents from the run logs
# -----------------------------------------------------------------------------

def log_figure(path, name):
    found = None
    for line in Path(path).read_text().splitlines():
        match = VALUE.match(line)
        if match and match.group(1) == name:
            found = float(match.group(2))
    if found is None:
        raise ValueError(f"{path}: no figure {name}")
    return found


def currents_table(spec_folder, corner="tt", mode="0"):
    lines = ["| Block | State | Current at " + corner + ", mode " + mode + " (uA) |",
             "|---|---|---|"]
    for bench, figure, block, state in CURRENTS:
        runs = sorted(Path(spec_folder, bench).glob(f"{corner}*"))
        runs = [run for run in runs if f"mode_{mode}" in run.name or "mode_" not in run.name]
        runs = [run for run in runs if "sample" not in run.name and "vin_-" not in run.name]
        if not runs:
            lines.append(f"| {block} | {state} | not run at {corner} |")
            continue
        value = log_figure(runs[0] / "run.log", figure)
        lines.append(f"| {block} | {state} | {value:.3g} |")
    return "\n".join(lines)


def replace_marked(text, name, table):
    """Text with the part between the markers of NAME replaced by TABLE."""
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"the document has no single pair of {name} markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{table}\n{end}{tail}"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/sdm/spec")
    parser.add_argument("--root", default=".")
    parser.add_argument("--run", required=True, help="what made the run, e.g. a commit")
    parser.add_argument("--update", help="a document whose marked tables are replaced")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.root)
        values = read_values(Path(args.spec) / "values.csv")
        stamp = f"<!-- written by scripts/datasheet_tables.py from the run {args.run} -->"
        tables = {"results": results_table(rows, values),
                  "currents": currents_table(args.spec)}
        if args.update:
            text = Path(args.update).read_text()
            for name, table in tables.items():
                text = replace_marked(text, name, f"{stamp}\n\n{table}")
            Path(args.update).write_text(text)
        else:
            for table in tables.values():
                print(f"{stamp}\n\n{table}\n")
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
