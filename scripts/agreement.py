#!/usr/bin/env python3
# =============================================================================
# agreement.py          model against transistors on one DC input
# =============================================================================
"""Mean density of the transistors and of the model at one corner and DC input."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import run_model  # noqa: E402

DECK = ROOT / "benches" / "density_cosim.sp"
CYCLES = 256
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"failed!|unable to open", re.I)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I)


def inlined(path, parents=()):
    """Lines of a deck with $ROOT filled in and the project's includes read
    in, since d_cosim's arguments and nested includes need the path itself."""
    path = Path(path)
    if path in parents:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match:
            lines += inlined(Path(match.group(1)), (*parents, path))
        else:
            lines.append(line)
    return lines


def transistor_deck(header, netlist, deck=DECK):
    """The co-simulated density deck with the corner's header and cells."""
    body = inlined(deck)
    if not body or not body[0].startswith("*"):
        raise BenchError(f"{deck}: no title line")
    lines = ["* agreement: whole modulator on transistors, sequencer co-simulated as logic",
             f".include {header}",
             f".include {netlist}"]
    return "\n".join(lines + body[1:]) + "\n"


def read_figures(text, names):
    """The named 'name = value' lines of a log; a missing or garbled one fails."""
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError("simulation error: " + errors[0].strip())
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


def run_transistors(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "transistors.sp"
    deck.write_text(transistor_deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "transistors.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    return read_figures(log, ["ones", "skip", "valid_us"])


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def density_diff_pct(ones_model, ones_transistors, cycles=CYCLES):
    """Difference of two mean densities over the same window, in %FS."""
    for ones in (ones_model, ones_transistors):
        if not 0 <= ones <= cycles or ones != int(ones):
            raise BenchError(f"count of ones {ones} outside 0 to {cycles}")
    return abs(ones_model - ones_transistors) * 2 / cycles * 100


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vin = float(os.environ["SIGNOFF_VIN"])
        mode = float(os.environ["SIGNOFF_MODE"])
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError) as error:
        print(f"agreement: missing or garbled setting {error}", file=sys.stderr)
        return 2
    if mode != 0:
        print("agreement: the model's agreement is judged at 5 MS/s only", file=sys.stderr)
        return 2

    try:
        model_bench.block_simulations(folder / "model", "--dc-only")
        params = folder / "model" / "params_m0.txt"
        transistors = run_transistors(folder / "transistors", header, netlist)
        skip = int(transistors["skip"])
        model = run_model.density(params, folder / "model", dc_v=vin * vref,
                                  cycles=CYCLES, skip=skip)
    except (BenchError, model_bench.BenchError, RuntimeError, ValueError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    ones_model = model["ones"]
    ones_transistors = transistors["ones"]
    print(f"ones_transistors = {ones_transistors:.0f}")
    print(f"ones_model = {ones_model:.0f}")
    print(f"skip = {skip}")
    print(f"density_transistors = {2 * ones_transistors / CYCLES - 1:.6f}")
    print(f"density_model = {2 * ones_model / CYCLES - 1:.6f}")
    print(f"density_diff_pct = {density_diff_pct(ones_model, ones_transistors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
