#!/usr/bin/env python3
# =============================================================================
# model_bench.py          SNDR of the model fed by block simulations
# =============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import run_model  # noqa: E402
import sndr as measure  # noqa: E402

MODES = {0: "sndr_5m_db", 1: "sndr_2m5_db"}
OFFSETS = ("offset_int1_v", "offset_comp_v")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

def read_params(path):
    """Name and value text of each line, in order, comments kept apart."""
    items = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise BenchError(f"{path}:{number}: not 'name value': {line.strip()}")
        items.append((text[0], text[1]))
    return items


def signed_copy(path, signs, out):
    """The parameter file with each offset given the sign in signs."""
    items = read_params(path)
    names = [name for name, _ in items]
    for name in OFFSETS:
        if names.count(name) != 1:
            raise BenchError(f"{path}: {name} given {names.count(name)} times")
    lines = []
    for name, value in items:
        if name in signs:
            magnitude = abs(float(value))
            value = repr(magnitude if signs[name] > 0 else -magnitude)
        lines.append(f"{name} {value}")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def offset_cases():
    """Every combination of the two offsets' signs, labelled."""
    for int1 in (1, -1):
        for comp in (1, -1):
            label = f"int1{'+' if int1 > 0 else '-'}comp{'+' if comp > 0 else '-'}"
            yield label, {"offset_int1_v": int1, "offset_comp_v": comp}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def block_simulations(folder, *flags):
    """Runs model_params.py into FOLDER, logs it there and returns its output."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    blocks = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_params.py"),
                             "--out", str(folder), *flags], capture_output=True, text=True)
    (Path(folder) / "model_params.log").write_text(blocks.stdout + blocks.stderr)
    if blocks.returncode != 0:
        raise BenchError(f"block simulations failed (exit {blocks.returncode})")
    return blocks.stdout


def offset_sndr(params, build, folder, prefix=""):
    """SNDR for each sign combination of the offsets, and each signed file."""
    figures, files = {}, {}
    for label, signs in offset_cases():
        files[label] = signed_copy(params, signs, Path(folder) / f"{prefix}{label}.txt")
        figures[label] = run_model.sndr(files[label], build)["sndr_db"]
    return figures, files


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the model at one corner")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("model_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        print(block_simulations(folder), end="")
    except BenchError as error:
        print((folder / "model_params.log").read_text(), file=sys.stderr)
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    try:
        build = folder / "model"
        for mode, figure in MODES.items():
            figures, _ = offset_sndr(folder / f"params_m{mode}.txt", build, folder,
                                     f"params_m{mode}_")
            for label, value in figures.items():
                print(f"sndr_m{mode}_{label.replace('+', 'p').replace('-', 'n')}_db "
                      f"= {value:.2f}")
            label, value = measure.worst(figures)
            print(f"# mode {mode}: worst offset signs {label}")
            print(f"{figure} = {value:.2f}")

        # ideal loop on the same tone, without and with the resonator
        for g, name in ((0.0, "ideal_g0_db"), (0.01, "ideal_g001_db")):
            ideal = run_model.write_ideal_params(build / f"ideal_g{g:g}.txt", g)
            print(f"{name} = {run_model.sndr(ideal, build)['sndr_db']:.2f}")
    except (BenchError, run_model.ModelError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
