#!/usr/bin/env python3
# =============================================================================
# offset_population.py          offsets of 200 seeded draws against the model's
# =============================================================================
# A command bench of studies/sdm_studies.toml, outside CI. At the
# corner that signoff gives it, it draws the kit's mismatch into OTA1
# followers (both modes) and comparator servos, each copy its own instance,
# over fixed seeds, and runs the model bench's own offset decks, which take
# each offset's sigma from its devices' sensitivities. It prints both
# figures and the difference of the model's 3 sigma from the draws'.

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params as mp  # noqa: E402

OTA_SEEDS   = range(1, 11)     # 10 decks of 20 followers: 200 draws a mode
OTA_COPIES  = 20
COMP_SEEDS  = range(1, 21)     # 20 decks of 10 comparators: 200 draws
COMP_COPIES = 10


def draw_runs(corner, folder, kind, seeds, copies, params, name):
    """Runs of one offset deck with every copy the nominal cell drawing its
    own mismatch, one run for each seed."""
    runs = []
    for seed in seeds:
        header = folder / f"header_mismatch_seed{seed}.spice"
        if not header.exists():
            header.write_text(mp.mismatch_header(corner.header.read_text(), seed))
        runs.append(mp.Run(f"{name}_seed{seed}", f"offset_{kind}", header, params,
                           [mp.OFFSET_CELLS[kind]] * copies))
    return runs


def drawn(done, prefix, copies, columns):
    """Every copy's values over the seeds of one deck."""
    values = []
    for name in sorted(done):
        if name.startswith(prefix + "_seed"):
            values += mp.copy_values(name, done[name].text, copies, columns)
    return values


def compare(label, draws, model):
    """Lines of figures: the draws' mean, sigma and 3 sigma, the model's, and
    the difference of the model's 3 sigma from the draws'."""
    mean, sigma, _ = mp.offset_figure(draws)
    nominal, model_sigma, applied = model
    return [f"{label}_draws = {len(draws)}",
            f"{label}_mean_mv = {mean * 1e3:.3f}",
            f"{label}_sigma_mv = {sigma * 1e3:.3f}",
            f"{label}_3sigma_mv = {3 * sigma * 1e3:.3f}",
            f"{label}_model_mean_mv = {nominal * 1e3:.3f}",
            f"{label}_model_sigma_mv = {model_sigma * 1e3:.3f}",
            f"{label}_model_3sigma_mv = {3 * model_sigma * 1e3:.3f}",
            f"{label}_model_mv = {applied * 1e3:.3f}",
            f"{label}_diff_pct = {(model_sigma / sigma - 1) * 100:.2f}"]


def main():
    try:
        corner, folder = mp.command_bench(os.environ)
        environ = mp.spice_environment(folder)
        copies = mp.offset_copies(corner, folder, False)
        comp_copies, comp_include, _, _ = copies["comp"]
        ota_copies, ota_include, _, _ = copies["ota1"]

        first = [mp.Run(f"bias_m{mode}", "bias", corner.header, {"mode": mode})
                 for mode in mp.MODES]
        first.append(mp.Run("offset_comp", "offset_comp", corner.header, {},
                            comp_copies, comp_include))
        first += draw_runs(corner, folder, "comp", COMP_SEEDS, COMP_COPIES, {}, "draws_comp")
        done = mp.simulate_all(first, folder, corner, environ, 1)

        second = []
        for mode in mp.MODES:
            bias = mp.figures(f"bias_m{mode}", done[f"bias_m{mode}"].text,
                              ("ibn1_a", "ibp1_a", "vcm_v"))
            params = mp.follower_params(bias)
            second.append(mp.Run(f"offset_ota1_m{mode}", "offset_ota1", corner.header,
                                 params, ota_copies, ota_include))
            second += draw_runs(corner, folder, "ota1", OTA_SEEDS, OTA_COPIES, params,
                                f"draws_ota1_m{mode}")
        done.update(mp.simulate_all(second, folder, corner, environ, 1))
        model, _ = mp.offsets(done, copies)

        lines = []
        comp = [mp.comparator_offset(f"comparator draw {number}", offset, spread)
                for number, (offset, spread)
                in enumerate(drawn(done, "draws_comp", COMP_COPIES, 2), 1)]
        lines += compare("comp", comp, model["offset_comp"])
        for mode in mp.MODES:
            ota = [value for value, in drawn(done, f"draws_ota1_m{mode}", OTA_COPIES, 1)]
            lines += compare(f"ota1_m{mode}", ota, model[f"offset_int1_m{mode}"])
    except (mp.ModelError, OSError) as error:
        print(f"offset_population: {error}", file=sys.stderr)
        return 1
    seconds = sum(run.seconds for run in done.values())
    print(f"# {len(done)} ngspice runs, {seconds:.1f} s of CPU")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
