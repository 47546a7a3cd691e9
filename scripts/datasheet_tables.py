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
# by figure, else by bench
SOURCES = {"model": "model (extracted int1)", "density.model_diff_pct": "model and extracted int1",
           "seq_bench": "RTL", "seq_flow": "routed netlist"}
# benches whose decks hold the first integrator, which they simulate extracted
EXTRACTED = ("settling", "density", "wakeup", "powerdown", "rewake")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Block currents: bench, figure, block, state and corner
CURRENTS = (
    ("ota1", "idd_ua", "OTA1 with its shunts", "operation", "tt"),
    ("ota2", "idd_ua", "OTA2", "operation", "tt"),
    ("comp", "irun_ua", "comparator and SR latch", "operation", "tt"),
    ("clkgen", "idd_ua", "clock generator with its counted loads", "operation", "tt"),
    ("bias", "idd_own_ua", "bias, without the 5 uA into ibias", "operation", "tt"),
    ("sequencer", "idd_run_ua", "sequencer, kit cells", "operation", "tt"),
    ("wakeup", "idd_ua", "whole modulator, VDD and ibias", "operation", "tt"),
    ("wakeup", "iref_ua", "references, larger of the two", "operation", "tt"),
    ("bias_off", "idd_off_ua", "bias", "power-down", "ff_hot"),
    ("clkgen_off", "idd_ua", "clock generator, clock running", "power-down", "ff_hot"),
    ("sequencer", "idd_off_ua", "sequencer, kit cells", "power-down", "ff_hot"),
    ("powerdown", "idd_ua", "whole modulator, VDD and ibias", "power-down", "ff_hot"),
    ("powerdown", "iref_ua", "references, larger of the two", "power-down", "ff_hot"),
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
            corner = line["where"].split()[0].rstrip(",")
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
    if spec["figure"] in SOURCES:
        return SOURCES[spec["figure"]]
    if bench in EXTRACTED and netlist == "schematic":
        return "extracted int1"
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


def currents_table(spec_folder, mode="0"):
    lines = [f"| Block | State | Corner | Current, mode {mode} (uA) |", "|---|---|---|---|"]
    for bench, figure, block, state, corner in CURRENTS:
        runs = sorted(Path(spec_folder, bench).glob(f"{corner}*"))
        runs = [run for run in runs if f"mode_{mode}" in run.name or "mode_" not in run.name]
        runs = [run for run in runs if "sample" not in run.name and "vin_-" not in run.name]
        if not runs:
            raise ValueError(f"no run of {bench} at {corner}")
        value = log_figure(runs[0] / "run.log", figure)
        lines.append(f"| {block} | {state} | {corner} | {value:.3g} |")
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
# Model and agreement
# -----------------------------------------------------------------------------

# Figure, heading and format of each column of the model's table
MODEL_COLUMNS = (
    ("ota1_gain_db_m0", "OTA1 gain (dB)", "{:.1f}"),
    ("int1_limit_v_m0", "x1 limit (V)", "{:.2f}"),
    ("int2_settle_pct_m0", "int2 settling (%)", "{:.2f}"),
    ("noise1_uv_m0", "OTA1 noise estimate (uV)", "{:.0f}"),
    ("ktc1_uv_m0", "kT/C estimate (uV)", "{:.0f}"),
    ("offset_int1_mv_m0", "int1 offset (mV)", "{:.1f}"),
    ("offset_comp_mv", "comparator offset (mV)", "{:.1f}"),
    ("sndr_5m_db", "SNDR 5 MS/s (dB)", "{:.2f}"),
    ("sndr_2m5_db", "SNDR 2.5 MS/s (dB)", "{:.2f}"),
    ("ideal_g001_db", "ideal loop (dB)", "{:.2f}"),
)


def model_table(spec_folder):
    lines = ["| Corner | " + " | ".join(heading for _, heading, _ in MODEL_COLUMNS) + " |",
             "|---|" + "---|" * len(MODEL_COLUMNS)]
    for corner in CORNERS:
        log = Path(spec_folder, "model", corner, "command.log")
        cells = [form.format(log_figure(log, name)) for name, _, form in MODEL_COLUMNS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def agreement_table(spec_folder):
    lines = ["| Corner | Input (FS) | Ones, transistors | Ones, model | Difference (%FS) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        for vin in ("0.5", "-0.5"):
            runs = [run for run in Path(spec_folder, "density").glob(f"{corner}_mode_*_vin_{vin}")
                    if float(run.name.split("_mode_")[1].split("_")[0]) == 0]
            if len(runs) != 1:
                raise ValueError(f"{len(runs)} density runs at {corner}, 5 MS/s, {vin} FS")
            lines.append(f"| {corner} | {float(vin):+.1f} | "
                         f"{log_figure(runs[0] / 'run.log', 'ones'):.0f} | "
                         f"{log_figure(runs[0] / 'post.log', 'model_ones'):.0f} | "
                         f"{log_figure(runs[0] / 'post.log', 'model_diff_pct'):.2f} |")
    return "\n".join(lines)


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
                  "currents": currents_table(args.spec),
                  "model": model_table(args.spec),
                  "agreement": agreement_table(args.spec)}
        if args.update:
            text = Path(args.update).read_text()
            names = [name for name in tables if f"<!-- {name} begin -->" in text]
            if not names:
                raise ValueError(f"{args.update} marks none of the tables")
            for name in names:
                text = replace_marked(text, name, f"{stamp}\n\n{tables[name]}")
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
