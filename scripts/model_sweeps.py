#!/usr/bin/env python3
# =============================================================================
# model_sweeps.py          SNDR curve, spectra and density windows of the model
# =============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench  # noqa: E402
import run_model  # noqa: E402
import sndr as measure  # noqa: E402

LEVELS_DBFS = (-60, -50, -40, -30, -20, -14, -10, -8, -6, -4, -3, -2, -1)
MODE_NAMES = {0: "5 MS/s, 100 kHz band", 1: "2.5 MS/s, 50 kHz band"}
RATES = {0: 5e6, 1: 2.5e6}
WINDOWS = 40
DENSITY_LIMIT_PCT = 2.0


def worst_signs(params, build, out):
    """The offset signs that give the lowest SNDR at -6 dBFS, as a file."""
    Path(out).mkdir(parents=True, exist_ok=True)
    figures, files = model_bench.offset_sndr(params, build, out)
    label, _ = measure.worst(figures)
    return files[label], label


# -----------------------------------------------------------------------------
# SNDR against input level
# -----------------------------------------------------------------------------

def level_sweep(params, build):
    return [(level, run_model.sndr(params, build, amplitude_dbfs=level)["sndr_db"])
            for level in LEVELS_DBFS]


def plot_levels(curves, png, title):
    figure, axis = plt.subplots(figsize=(5.6, 3.8))
    for mode, points in curves.items():
        levels, figures = zip(*points)
        axis.plot(levels, figures, marker="o", markersize=3, label=MODE_NAMES[mode])
    axis.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


# -----------------------------------------------------------------------------
# Output spectrum
# -----------------------------------------------------------------------------

def plot_spectra(runs, png, title):
    figure, axes = plt.subplots(len(runs), 1, figsize=(5.6, 2.6 * len(runs)))
    for axis, (mode, (params, build, figure_db)) in zip(np.atleast_1d(axes), runs.items()):
        config = run_model.read_params(params)
        points = run_model.POINTS
        tone_bin = run_model.tone_bin_for(points)
        amplitude = config["vref_v"] * 10 ** (-6 / 20)
        decisions = run_model.simulate(params, build, points, skip=run_model.WARMUP,
                                       amplitude_v=amplitude, tone_bin=tone_bin,
                                       period=points)
        power = measure.spectrum(measure.as_samples(decisions, points))
        full_scale = (points / 4) ** 2       # a full-scale tone through the window
        frequency = np.arange(power.size) * RATES[mode] / points
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30),
                      linewidth=0.5)
        axis.axvline(RATES[mode] / (2 * config["osr"]), color="grey", linestyle="--",
                     linewidth=0.8)
        axis.set_ylim(-160, 0)
        axis.set_ylabel("dBFS")
        axis.set_title(f"{MODE_NAMES[mode]}: SNDR {figure_db:.1f} dB", fontsize=9)
        axis.grid(linewidth=0.3)
    np.atleast_1d(axes)[-1].set_xlabel("frequency (Hz)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


# -----------------------------------------------------------------------------
# Density over window starts
# -----------------------------------------------------------------------------

def density_windows(params, build, vref_v):
    """256-cycle density error for each window start, at +-0.5 FS and both
    signs of the measured offsets; returns every error and the failing ones."""
    errors = []
    for label, signs in model_bench.offset_cases():
        signed = model_bench.signed_copy(params, signs, Path(build) / f"window_{label}.txt")
        for vin in (0.5, -0.5):
            for skip in range(WINDOWS):
                run = run_model.density(signed, build, vin * vref_v, skip=skip)
                errors.append((label, vin, skip, run["density_error_pct"]))
    failing = [error for error in errors if error[3] > DENSITY_LIMIT_PCT]
    return errors, failing


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="sweeps of the model from block parameters")
    parser.add_argument("folder", help="a model bench run folder holding params_m0.txt "
                        "and params_m1.txt")
    parser.add_argument("--out", required=True, help="folder for the results")
    parser.add_argument("--label", required=True, help="corner and run, for the titles")
    parser.add_argument("--levels-png")
    parser.add_argument("--spectrum-png")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        curves, spectra = {}, {}
        for mode in (0, 1):
            params = Path(args.folder) / f"params_m{mode}.txt"
            build = out / f"m{mode}"
            signed, label = worst_signs(params, build, build)
            curves[mode] = level_sweep(signed, build)
            peak_level, peak = max(curves[mode], key=lambda point: point[1])
            for level, figure in curves[mode]:
                print(f"sndr_m{mode}_{-level}dbfs_db = {figure:.2f}")
            print(f"# mode {mode}: offsets {label}")
            print(f"peak_sndr_m{mode}_db = {peak:.2f}")
            print(f"peak_level_m{mode}_dbfs = {peak_level}")
            spectra[mode] = (signed, build, dict(curves[mode])[-6])

            errors, failing = density_windows(signed, build,
                                              run_model.read_params(signed)["vref_v"])
            print(f"density_windows_m{mode} = {len(errors)}")
            print(f"density_windows_failing_m{mode} = {len(failing)}")
            print(f"density_worst_m{mode}_pct = {max(error[3] for error in errors):.3f}")

        if args.levels_png:
            plot_levels(curves, args.levels_png, f"SNDR against input level, model, {args.label}")
        if args.spectrum_png:
            plot_spectra(spectra, args.spectrum_png, f"output spectrum at -6 dBFS, model, "
                         f"{args.label}")
    except (model_bench.BenchError, run_model.ModelError, ValueError, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
