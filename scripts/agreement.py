#!/usr/bin/env python3
# =============================================================================
# agreement.py          model against the density run's transistors
# =============================================================================
"""Post script of the density bench: the model, closed-loop on its own
decisions, over the same 256 decisions as the transistors of the run."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import run_model  # noqa: E402

CYCLES = 256
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"failed!|unable to open", re.I)

# The run's deck includes its cells after the corner's model lines.
CELLS_LINE = re.compile(r"^\.include\s+\"?cells\.spice\"?\s*$", re.I)
# The density run's own conditions; the model's decks set the mode themselves.
CONDITIONS = re.compile(r"^\.param\s+(mode|vin)\s*=", re.I)
# OTA1 is flattened into the extracted first integrator, so the run's cells
# do not hold it alone, as the model's gain and offset decks need it.
SCHEMATICS = {"sdm_ota1": ROOT / "build" / "cells" / "sdm_ota1.spice"}


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Density run
# -----------------------------------------------------------------------------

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


def run_header(deck):
    """The model lines, temperature and parameters of the run's own deck,
    from below its title to the include of its cells."""
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if CELLS_LINE.match(line.strip())]
    if len(ends) != 1:
        raise BenchError(f"the run's deck includes cells.spice {len(ends)} times, not once")
    header = [line for line in lines[1:ends[0]] if not CONDITIONS.match(line.strip())]
    if not any(line.lower().startswith(".temp") for line in header):
        raise BenchError("the run's deck sets no temperature before its cells")
    return "\n".join(header) + "\n"


def model_netlist(cells, schematics=SCHEMATICS):
    """The run's cells with each block that the model's decks need and the run
    does not hold."""
    defined = {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", cells)}
    parts = [cells]
    for name, path in schematics.items():
        if name.lower() not in defined:
            if not path.is_file():
                raise BenchError(f"{path} does not exist; run make cells")
            parts.append(path.read_text())
    return "\n".join(parts)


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

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = os.environ["SIGNOFF_SEED"]
        vin = float(os.environ["SIGNOFF_VIN"])
        mode = float(os.environ["SIGNOFF_MODE"])
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError) as error:
        print(f"agreement: missing or garbled setting {error}", file=sys.stderr)
        return 2

    # The model_agreement row holds the 5 MS/s runs without mismatch; the
    # model's offsets are those of the circuit without mismatch.
    if seed or mode != 0:
        print(f"agreement: no model run for mode {mode:g}"
              + (f", mismatch sample {seed}" if seed else ""), file=sys.stderr)
        return 0

    try:
        transistors = read_figures((folder / "run.log").read_text(), ["ones", "skip"])
        build = folder / "model"
        build.mkdir(exist_ok=True)
        header = build / "header.spice"
        netlist = build / "cells.spice"
        header.write_text(run_header((folder / "run.sp").read_text()))
        netlist.write_text(model_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
        os.environ["SIGNOFF_HEADER"] = str(header)
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
        model_bench.block_simulations(build, "--dc-only")
        model = run_model.density(build / "params_m0.txt", build, dc_v=vin * vref,
                                  cycles=CYCLES, skip=int(transistors["skip"]))
        diff = density_diff_pct(model["ones"], transistors["ones"])
    except (BenchError, model_bench.BenchError, RuntimeError, ValueError, OSError,
            KeyError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"model_ones = {model['ones']}")
    print(f"model_diff_pct = {diff:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
