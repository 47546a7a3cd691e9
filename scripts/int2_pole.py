#!/usr/bin/env python3
# =============================================================================
# int2_pole.py          the second integrator's own pole, in both modes
# =============================================================================
# A command bench of studies/sdm_studies.toml, outside CI. It runs the
# model's pole_int2 deck at the corner that signoff gives it, in both modes,
# and fits x2[n+1] = p*x2[n] + k to half the difference of each pair of
# copies, read at each fall of ph2. It prints p - 1 in ppm a cycle for the
# pair loaded as in the loop, the pair whose comparator is not strobed and
# the pair without the resonator's switches, and the charge injected a
# cycle (half the sum of the pair's steps at x2 = 0).

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params as mp  # noqa: E402

PAIRS = {"loop": (0, 1), "no_strobe": (2, 3), "no_resonator": (4, 5)}
SKIP  = 2        # cycles after the reset left out of the fit
LEAST = 12       # cycles needed in the fit


def cycle_rows(name, text):
    """(x2 of each of the six copies) at each numbered cycle, in order."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("cycle "):
            words = line.split()
            if len(words) != 9 or not words[1].isdigit():
                raise mp.ModelError(f"{name}: unparsable line '{line.strip()}'")
            rows[int(words[1])] = [mp.number(word, name) for word in words[3:]]
    if sorted(rows) != list(range(1, len(rows) + 1)) or len(rows) < SKIP + LEAST:
        raise mp.ModelError(f"{name}: {len(rows)} cycles read")
    return [rows[number] for number in sorted(rows)]


def fit_pole(values):
    """p and k of values[n+1] = p*values[n] + k, by least squares."""
    xs, ys = values[:-1], values[1:]
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise mp.ModelError("x2 does not move, so its pole cannot be fitted")
    pole = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return pole, mean_y - pole * mean_x


def figures(name, rows):
    lines = []
    rows = rows[SKIP:]
    for label, (up, down) in PAIRS.items():
        difference = [(row[up] - row[down]) / 2 for row in rows]
        common = [(row[up] + row[down]) / 2 for row in rows]
        pole, _ = fit_pole(difference)
        steps = [later - pole * earlier for earlier, later in zip(common, common[1:])]
        lines += [f"{name}_{label}_pole_ppm = {(pole - 1) * 1e6:.1f}",
                  f"{name}_{label}_injection_uv = {sum(steps) / len(steps) * 1e6:.1f}"]
    return lines


def main():
    try:
        corner, folder = mp.command_bench(os.environ)
        runs = [mp.Run(f"pole_m{mode}", "pole_int2", corner.header, {"mode": mode})
                for mode in mp.MODES]
        done = mp.simulate_all(runs, folder, corner, mp.spice_environment(folder), len(runs))
        lines = []
        for mode in mp.MODES:
            name = f"pole_m{mode}"
            lines += figures(name, cycle_rows(name, done[name].text))
    except (mp.ModelError, OSError) as error:
        print(f"int2_pole: {error}", file=sys.stderr)
        return 1
    print(f"# {len(done)} ngspice runs, {sum(run.seconds for run in done.values()):.1f} s of CPU")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
