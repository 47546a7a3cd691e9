#!/usr/bin/env python3
# =============================================================================
# run_model.py          compile and run the modulator's model
# =============================================================================
import argparse
import concurrent.futures
import math
import os
import pathlib
import statistics
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sndr as measure  # noqa: E402

ROOT    = pathlib.Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "sdm_model.sv", ROOT / "model" / "sdm_model_run.sv")
PROGRAM = "sdm_model_run.vvp"

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
POINTS       = measure.POINTS
TONE_BIN     = 261                        # of 65,536 points, about fs/251
TONE_BINS    = (87, 173, 261, 349, 435)   # fifths of a third of the band
WARMUP       = 512
RESET_CYCLES = 2
SEED         = 1
CYCLES       = 256

IDEAL = """\
# ideal loop
vref_v          0.6
osr             25
a1              0.5
a2              0.5
g               {g}
int1_limit_v    100
int1_settle     0
int1_slew_v     100
int1_points     1
int1_level_v_0  0
int1_gain_db_0  200
int2_limit_v    100
int2_settle     0
int2_slew_v     100
int2_points     1
int2_level_v_0  0
int2_gain_db_0  200
noise1_v        0
ktc1_v          0
noise2_v        0
ktc2_v          0
offset_int1_v   0
offset_comp_v   0
"""


class ModelError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------
def read_params(path):
    """Every entry of a parameter file. The model itself checks that each key
    is present and known; this reader only needs vref_v and osr."""
    values = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                if len(words) != 2:
                    raise ValueError
                value = float(words[1])
            except ValueError:
                raise ValueError(f"{path} line {number}: not a name and a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: {words[0]} is not finite")
            values[words[0]] = value
    for key in ("vref_v", "osr"):
        if key not in values:
            raise ValueError(f"{path} has no {key}")
    return values


def write_ideal_params(path, g):
    pathlib.Path(path).write_text(IDEAL.format(g=repr(float(g))))
    return pathlib.Path(path)


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------
def compile_model(build):
    """Compiles into BUILD once, and again only when a source is newer."""
    build = pathlib.Path(build)
    build.mkdir(parents=True, exist_ok=True)
    program = build / PROGRAM
    if program.exists() and all(program.stat().st_mtime >= source.stat().st_mtime
                                for source in SOURCES):
        return program

    # Compile to a private name first, so that a parallel run never loads
    # a half-written program.
    handle, partial = tempfile.mkstemp(dir=build, suffix=".vvp")
    os.close(handle)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", partial,
                                 *map(str, SOURCES)], capture_output=True, text=True)
    except OSError as error:
        os.unlink(partial)
        raise ModelError(f"iverilog cannot run: {error}") from None
    if result.returncode != 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    os.replace(partial, program)
    return program


def simulate(params, build, samples, skip=0, prerun=0, dc_v=0.0, amplitude_v=0.0,
             tone_bin=0, period=0, seed=SEED, trace=None):
    """Decisions after the reset's release and SKIP more, exactly SAMPLES of
    them, as an array of 0 and 1. TRACE names a file for the decisions with
    x1 and x2."""
    params = pathlib.Path(params)
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    program = compile_model(build)
    handle, bits = tempfile.mkstemp(dir=build, suffix=".bits")
    os.close(handle)
    arguments = {
        "params":    params.resolve(),
        "bits":      bits,
        "seed":      seed,
        "samples":   samples,
        "skip":      skip,
        "prerun":    prerun,
        "reset":     RESET_CYCLES,
        "dc":        repr(float(dc_v)),
        "amplitude": repr(float(amplitude_v)),
        "bin":       tone_bin,
        "period":    period,
    }
    if trace:
        arguments["trace"] = pathlib.Path(trace).resolve()
    command = ["vvp", "-n", str(program)] + [f"+{name}={value}"
                                             for name, value in arguments.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        log = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in log or "WARNING" in log:
            raise ModelError(f"model run failed ({params.name}):\n{log.rstrip()}")
        decisions = measure.read_bits(bits)
    except OSError as error:
        raise ModelError(f"vvp cannot run: {error}") from None
    except ValueError as error:
        raise ModelError(str(error)) from None
    finally:
        os.unlink(bits)
    if decisions.size != samples:
        raise ModelError(f"model wrote {decisions.size} decisions, expected {samples}")
    return decisions


def tone_bin_for(points):
    """The fixed tone's frequency on a record of POINTS, as the nearest odd bin."""
    return 2 * round((TONE_BIN * points / POINTS - 1) / 2) + 1


def sndr(params, build, amplitude_dbfs=-6.0, points=POINTS, tone_bin=None, seed=SEED):
    config = read_params(params)
    tone_bin = tone_bin_for(points) if tone_bin is None else tone_bin
    measure.check_tone_bin(tone_bin, points, config["osr"])
    amplitude_v = config["vref_v"] * 10.0 ** (amplitude_dbfs / 20.0)
    decisions = simulate(params, build, points, skip=WARMUP, amplitude_v=amplitude_v,
                         tone_bin=tone_bin, period=points, seed=seed)
    return {"sndr_db": measure.sndr_db(decisions, tone_bin, config["osr"], points),
            "tone_bin": tone_bin, "amplitude_v": amplitude_v, "points": points}


def density(params, build, dc_v, cycles=CYCLES, skip=0, prerun=0, seed=SEED):
    """Mean of the decisions as +-1, over CYCLES after SKIP decisions from the
    reset's release, and its distance from the input in percent of full scale."""
    vref_v = read_params(params)["vref_v"]
    decisions = simulate(params, build, cycles, skip=skip, prerun=prerun, dc_v=dc_v, seed=seed)
    ones = int(decisions.sum())
    density = 2.0 * ones / cycles - 1.0
    return {"ones": ones, "density": density,
            "density_error_pct": abs(density - dc_v / vref_v) * 100.0}


def ideal_sndr(build, g, amplitude_dbfs=-6.0, tone_bins=TONE_BINS, jobs=1):
    """The ideal loop's SNDR on each tone bin, with their mean as sndr_db and
    their worst. A one-bit loop's figure moves by a few tenths of a dB from
    one tone bin to the next, so the mean is the figure to compare."""
    compile_model(build)
    params = write_ideal_params(pathlib.Path(build) / f"ideal_g{g:g}.txt", g)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda tone_bin: sndr(params, build, amplitude_dbfs,
                                                       tone_bin=tone_bin), tone_bins))
    figures = {run["tone_bin"]: run["sndr_db"] for run in runs}
    worst_bin, worst_db = measure.worst(figures)
    return {"sndr_db": statistics.fmean(figures.values()), "figures": figures,
            "worst_db": worst_db, "worst_bin": worst_bin}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="run the modulator's model")
    parser.add_argument("--params", help="parameter file")
    parser.add_argument("--build", required=True, help="folder for the program and runs")
    parser.add_argument("--seed", type=int, default=SEED, help="noise seed")
    commands = parser.add_subparsers(dest="command", required=True)

    tone_command = commands.add_parser("sndr", help="SNDR of a tone")
    tone_command.add_argument("--amplitude-dbfs", type=float, default=-6.0)
    tone_command.add_argument("--points", type=int, default=POINTS)
    tone_command.add_argument("--bin", type=int, help="tone bin instead of the fixed one")

    dc_command = commands.add_parser("density", help="mean density of a DC input")
    dc_command.add_argument("--dc", type=float, required=True, help="input (V, differential)")
    dc_command.add_argument("--cycles", type=int, default=CYCLES)
    dc_command.add_argument("--skip", type=int, default=0, help="decisions before the window")

    ideal_command = commands.add_parser("ideal", help="SNDR of the ideal loop on each tone bin")
    ideal_command.add_argument("--g", type=float, required=True, help="resonator coefficient")
    ideal_command.add_argument("--amplitude-dbfs", type=float, default=-6.0)
    ideal_command.add_argument("-j", "--jobs", type=int, default=1)

    args = parser.parse_args(argv)
    if args.command != "ideal" and not args.params:
        parser.error(f"{args.command} needs --params")

    try:
        if args.command == "sndr":
            run = sndr(args.params, args.build, args.amplitude_dbfs, args.points, args.bin,
                       args.seed)
            print(f"tone_bin = {run['tone_bin']}")
            print(f"amplitude_v = {run['amplitude_v']:.4f}")
            print(f"sndr_db = {run['sndr_db']:.2f}")
        elif args.command == "density":
            run = density(args.params, args.build, args.dc, args.cycles, args.skip,
                          seed=args.seed)
            print(f"ones = {run['ones']}")
            print(f"density = {run['density']:.6g}")
            print(f"density_error_pct = {run['density_error_pct']:.3f}")
        else:
            run = ideal_sndr(args.build, args.g, args.amplitude_dbfs, jobs=args.jobs)
            for tone_bin, figure in run["figures"].items():
                print(f"sndr_db_bin{tone_bin} = {figure:.2f}")
            print(f"sndr_db_mean = {run['sndr_db']:.2f}")
            print(f"sndr_db_worst = {run['worst_db']:.2f}")
    except (OSError, ValueError, ModelError) as error:
        print(f"run_model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
