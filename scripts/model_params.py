#!/usr/bin/env python3
# =============================================================================
# model_params.py          block figures for the modulator's model
# =============================================================================
"""model_params.py --out DIR [--dc-only] [--jobs N]: simulates the decks of
benches/model through the corner's header and netlist and writes
DIR/params_m0.txt and DIR/params_m1.txt."""
import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT  = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SPICE = ROOT / "spice"

# -----------------------------------------------------------------------------
# Model constants
# -----------------------------------------------------------------------------
MODES        = (0, 1)
OSR          = 25
BOLTZMANN    = 1.380649e-23

# The swing limit is the output level where the OTA's incremental gain falls
# to 20 dB, where a unity-gain loop follows its command by less than 91 %.
LIMIT_DB     = 20.0
LEVELS_V     = (0.0, 0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7)

# checks between decks
REST_DB      = 0.5
NETWORK_DB   = 1.0
STEP_SLACK   = 0.2
DITHER_V     = 1.5e-3

# mismatch draws
OTA_SEED     = 1
COMP_SEED    = 2
OTA_COPIES   = 20
COMP_COPIES  = 10

# largest steps of the settling decks: input and DAC level, differential
SETTLE_STEPS = {1: (0.3, -0.6), 2: (0.96, -0.6)}

# Outside signoff, ngspice gets the init file that signoff gives its decks,
# so that the figures agree with the benches.
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

EDGES = ("edge_ph1_fall", "edge_ph1d_rise", "edge_ph1d_fall", "edge_ph2_rise",
         "edge_ph2d_rise", "edge_ph2_fall", "edge_ph2d_fall")
DAC_EDGES = ("edge_dac_rise", "edge_dac_fall")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = [re.compile(pattern) for pattern in (
    r"(?i)^\s*error\b", r"failed!", r"(?i)\baborted\b", r"(?i)timestep too small",
    r"(?i)no such (vector|variable)", r"(?i)could not find", r"(?i)^\s*fatal",
    r"(?i)cannot (evaluate|open|compute)", r"(?i)unknown (subckt|model|device)")]


class ModelError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not a finite number")
    return value


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------
@dataclasses.dataclass
class Corner:
    name: str
    header: pathlib.Path
    netlist: pathlib.Path
    temp_c: float
    vrefp: float
    vrefn: float


def read_corner(environ):
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                               "SIGNOFF_VREFP", "SIGNOFF_VREFN") if not environ.get(key)]
    if missing:
        raise ModelError(f"the environment has no {', '.join(missing)}")
    corner = Corner(environ.get("SIGNOFF_CORNER", "unnamed"),
                    pathlib.Path(environ["SIGNOFF_HEADER"]).resolve(),
                    pathlib.Path(environ["SIGNOFF_NETLIST"]).resolve(),
                    number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
                    number(environ["SIGNOFF_VREFP"], "SIGNOFF_VREFP"),
                    number(environ["SIGNOFF_VREFN"], "SIGNOFF_VREFN"))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
        if re.search(r"\s", str(path)):
            raise ModelError(f"{path}: a path with spaces cannot be included")
    if corner.vrefp <= corner.vrefn:
        raise ModelError(f"vrefp {corner.vrefp} V is not above vrefn {corner.vrefn} V")
    return corner


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    switch = re.compile(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$")
    if len(switch.findall(text)) != 1:
        raise ModelError("the header has no single '.param MC_MM_SWITCH=0' line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    seed_line = re.compile(r"(?im)^\.option\s+seed\s*=.*$")
    if seed_line.search(text):
        return seed_line.sub(f".option seed={seed}", text)
    return text.rstrip("\n") + f"\n.option seed={seed}\n"


# -----------------------------------------------------------------------------
# Capacitors from the netlists
# -----------------------------------------------------------------------------
def kit_capacitance(header_text, header_dir):
    """Area capacitance (F/um2) and edge bias (um) of cap_mim_m3_1 at this corner,
    from the kit's parameter file that the header includes."""
    if not re.search(r"(?im)^\.param\s+MC_PR_SWITCH\s*=\s*0\s*$", header_text):
        raise ModelError("the header does not hold process variation off (MC_PR_SWITCH=0)")
    factor = re.search(rf"(?im)^\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", header_text)
    if not factor:
        raise ModelError("the header sets no corner_factor")
    includes = re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)", header_text)
    files = [pathlib.Path(header_dir, path) for path in includes
             if pathlib.Path(path).name.startswith("parameters_cap")]
    if len(files) != 1:
        raise ModelError(f"the header includes {len(files)} capacitor parameter files, not one")
    try:
        text = files[0].read_text()
    except OSError as error:
        raise ModelError(f"{files[0]}: cannot be read ({error.strerror})") from None
    return (kit_parameter(text, "sw_cap_mim_ca", float(factor.group(1)), files[0]),
            kit_parameter(text, "sw_cap_mim_dw", float(factor.group(1)), files[0]) * 1e6)


def kit_parameter(text, name, corner_factor, where):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor"
                      rf"\s*\*\s*({NUMBER})\s*\}}", text)
    if not match:
        raise ModelError(f"{where}: no '{name} = {{nominal+corner_factor*shift}}' line")
    return float(match.group(1)) + corner_factor * float(match.group(2))


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ModelError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def tokens(line):
    """Words of an element line, keeping quoted or braced values whole and
    joining 'key = value' into one word."""
    words, word, closing = [], "", []
    for char in line:
        if closing:
            word += char
            if char == closing[-1]:
                closing.pop()
            elif char in "'{(" and closing[-1] != "'":
                closing.append({"'": "'", "{": "}", "(": ")"}[char])
        elif char.isspace():
            if word:
                words.append(word)
            word = ""
        else:
            word += char
            if char in "'{":
                closing.append({"'": "'", "{": "}"}[char])
    if closing:
        raise ModelError(f"unbalanced quote or brace in '{line.strip()[:80]}'")
    if word:
        words.append(word)
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def read_subcircuits(texts):
    """Each subcircuit's ports and element lines, lower case; the first
    definition of a name wins."""
    cells = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = tokens(line.lower())
            if words[0] == ".subckt":
                if current is not None:
                    raise ModelError(f"subcircuit {current[0]} has no .ends")
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                if current is None:
                    raise ModelError("'.ends' without '.subckt'")
                cells.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None:
                current[2].append(words)
        if current is not None:
            raise ModelError(f"subcircuit {current[0]} has no .ends")
    return cells


def device_value(values, key, where):
    if key not in values:
        raise ModelError(f"{where}: no {key}=")
    return number(values[key], where)


def flatten(cells, top):
    """Capacitors (two nets, w, l, count) and switch channels (two nets) of a
    subcircuit, with every level of hierarchy below it expanded."""
    if top not in cells:
        raise ModelError(f"no subcircuit {top}")
    capacitors, channels = [], []

    def walk(name, nets, prefix, depth):
        if depth > 20:
            raise ModelError(f"{name}: the hierarchy is deeper than 20 levels")
        ports, body = cells[name]
        if len(nets) != len(ports):
            raise ModelError(f"{prefix or top}: {len(nets)} nets on {len(ports)} ports of {name}")
        mapping = dict(zip(ports, nets))

        def net(node):
            return node if node == "0" else mapping.get(node, prefix + node)

        for words in body:
            where = f"{name}: {words[0]}"
            if words[0].startswith("x"):
                position = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                model, nodes = position[-1], position[:-1]
                if model.startswith("sky130_fd_pr__cap_mim"):
                    count = 1.0
                    for key in ("mf", "m", "mult"):
                        if key in values:
                            count *= device_value(values, key, where)
                    capacitors.append((net(nodes[0]), net(nodes[1]),
                                       device_value(values, "w", where),
                                       device_value(values, "l", where), count))
                elif re.match(r"sky130_fd_pr__[np]fet", model):
                    channels.append((net(nodes[0]), net(nodes[2])))
                elif model in cells:
                    walk(model, [net(node) for node in nodes], f"{prefix}{words[0]}.", depth + 1)
                else:
                    raise ModelError(f"{where}: unknown subcircuit {model}")
            elif words[0].startswith("m"):
                channels.append((net(words[1]), net(words[3])))

    walk(top, cells[top][0], "", 0)
    return capacitors, channels


def integrator_capacitors(capacitors, channels, area_f, edge_um, resonator):
    """Sampling, integrating and resonator capacitance (F) on each summing node.
    Ci joins a summing node to an output; Cs and Cg reach a summing node with
    one plate and the input or x2 with the other, each through one switch."""
    reach = {}
    for first, second in channels:
        reach.setdefault(first, set()).add(second)
        reach.setdefault(second, set()).add(first)
    summing = ("sump", "sumn")
    found = {node: {"ci": 0.0, "cs": 0.0, "cg": 0.0} for node in summing}

    for first, second, width, length, count in capacitors:
        value = area_f * (width + edge_um) * (length + edge_um) * count
        for top, bottom in ((first, second), (second, first)):
            if top in summing and bottom in ("outp", "outn"):
                found[top]["ci"] += value
            for node in summing:
                if node in reach.get(top, ()):
                    if reach.get(bottom, set()) & {"inp", "inn"}:
                        found[node]["cs"] += value
                    elif reach.get(bottom, set()) & {"x2p", "x2n"}:
                        found[node]["cg"] += value

    needed = ("ci", "cs", "cg") if resonator else ("ci", "cs")
    for node in summing:
        for kind in needed:
            if found[node][kind] <= 0:
                raise ModelError(f"no {kind.upper()} found on summing node {node}")
    return found


def capacitor_ratios(corner):
    header_text = corner.header.read_text()
    area_f, edge_um = kit_capacitance(header_text, corner.header.parent)
    cells = read_subcircuits([corner.netlist.read_text(),
                              (SPICE / "sdm_sampler.spice").read_text(),
                              (SPICE / "sdm_int2.spice").read_text()])
    first = integrator_capacitors(*flatten(cells, "sdm_int1"), area_f, edge_um, True)
    second = integrator_capacitors(*flatten(cells, "sdm_int2"), area_f, edge_um, False)
    return ratios(first, second)


def ratios(first, second):
    def mean(found, kind):
        return (found["sump"][kind] + found["sumn"][kind]) / 2
    return {"a1": mean(first, "cs") / mean(first, "ci"),
            "a2": mean(second, "cs") / mean(second, "ci"),
            "g": mean(first, "cg") / mean(first, "ci"),
            "cs1": mean(first, "cs"), "cs2": mean(second, "cs")}


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------
@dataclasses.dataclass
class Run:
    name: str
    deck: str
    header: pathlib.Path
    params: dict
    text: str = ""
    seconds: float = 0.0


def write_deck(run, folder, corner):
    source = DECKS / f"{run.deck}.sp"
    try:
        title, _, body = source.read_text().partition("\n")
    except OSError as error:
        raise ModelError(f"{source}: cannot be read ({error.strerror})") from None
    lines = [title, f".include {run.header}", f".include {corner.netlist}"]
    lines += [f".param {key} = {value!r}" for key, value in run.params.items()]
    path = folder / f"{run.name}.sp"
    path.write_text("\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT)))
    return path


def check_log(name, text):
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERRORS):
            raise ModelError(f"{name}: ngspice: {line.strip()[:200]}")


def simulate(run, folder, corner, environ):
    deck = write_deck(run, folder, corner)
    log = folder / f"{run.name}.log"
    log.unlink(missing_ok=True)
    try:
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environ,
                                       stdin=subprocess.DEVNULL, stdout=stream,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    run.seconds = usage.ru_utime + usage.ru_stime
    run.text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise ModelError(f"{run.name}: ngspice exited with status {process.returncode}")
    check_log(run.name, run.text)
    return run


def simulate_all(runs, folder, corner, environ, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, run, folder, corner, environ) for run in runs]
        for future in futures:
            future.result()
    return {run.name: run for run in runs}


def spice_environment(folder):
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    if not environ.get("SPICE_USERINIT_DIR"):
        init = folder / "spiceinit"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text(SPICE_INIT)
        environ["SPICE_USERINIT_DIR"] = str(init)
    return environ


# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------
def figures(name, text, keys):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in keys:
            found[match.group(1)] = number(match.group(2), f"{name}: {match.group(1)}")
    if missing := [key for key in keys if key not in found]:
        raise ModelError(f"{name}: no {', '.join(missing)} in the log")
    return found


def sweep_points(name, text):
    """(differential output, incremental gain in dB) of each sweep point."""
    points = []
    for line in text.splitlines():
        if line.startswith("point"):
            words = line.split()
            if len(words) != 3:
                raise ModelError(f"{name}: unparsable sweep line '{line.strip()}'")
            points.append((number(words[1], name), number(words[2], name)))
    if len(points) < 10:
        raise ModelError(f"{name}: {len(points)} sweep points")
    return points


def copy_values(name, text, copies, columns):
    """The values of each numbered copy in its 'copy N value ...' line."""
    values = {}
    for line in text.splitlines():
        if line.startswith("copy "):
            words = line.split()
            if len(words) != 2 + columns or not words[1].isdigit():
                raise ModelError(f"{name}: unparsable line '{line.strip()}'")
            values[int(words[1])] = [number(word, name) for word in words[2:]]
    if sorted(values) != list(range(1, copies + 1)):
        raise ModelError(f"{name}: {len(values)} of {copies} copies reported")
    return [values[copy] for copy in sorted(values)]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def swing_sides(points):
    """Each side of the sweep as (|output|, gain) outward from zero, without the
    end points, where the derivative is one-sided."""
    inner = points[1:-1]
    sides = []
    for sign in (1, -1):
        side = sorted((sign * out, gain) for out, gain in inner if sign * out > 0)
        if len(side) < 3:
            raise ModelError(f"the sweep has {len(side)} points of {'+-'[sign < 0]} output")
        sides.append(side)
    return sides


def interpolate(side, level):
    if level <= side[0][0]:
        return side[0][1]
    for (out_a, gain_a), (out_b, gain_b) in zip(side, side[1:]):
        if out_a <= level <= out_b:
            return gain_a + (gain_b - gain_a) * (level - out_a) / (out_b - out_a)
    raise ModelError(f"the sweep ends at {side[-1][0]:.3f} V, short of {level} V")


def side_limit(side):
    """Output level where the gain first falls to LIMIT_DB going outward."""
    if side[0][1] < LIMIT_DB:
        raise ModelError(f"the gain is {side[0][1]:.1f} dB already at {side[0][0]:.3f} V")
    for (out_a, gain_a), (out_b, gain_b) in zip(side, side[1:]):
        if gain_b < LIMIT_DB:
            return out_a + (out_b - out_a) * (gain_a - LIMIT_DB) / (gain_a - gain_b)
    raise ModelError(f"the sweep ends at {side[-1][0]:.3f} V with {side[-1][1]:.1f} dB,"
                     f" above {LIMIT_DB:g} dB")


def gain_table(points):
    """Swing limit and (level, gain) rows, each gain the worse of the two signs."""
    sides = swing_sides(points)
    limit = min(side_limit(side) for side in sides)
    levels = [level for level in LEVELS_V if level < limit - 1e-3] + [limit]
    rows = [(level, min(interpolate(side, level) for side in sides)) for level in levels]
    return limit, rows


def rest_gain(points):
    return min(interpolate(side, 0.0) for side in swing_sides(points))


def comparator_offset(name, offset, spread):
    """A comparator's offset, once its input dithers about the trip point.
    An input still drifting at 0.25 mV a decision spreads 2 mV over the
    eight decisions averaged."""
    if spread > DITHER_V:
        raise ModelError(f"{name}: the input spread {spread * 1e3:.2f} mV at the end, so it"
                         " never settled about the trip point")
    return offset


def offset_figure(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return mean, sigma, abs(mean) + 3 * sigma


def ktc_noise(temp_c, cs_f):
    """In-band rms of the sampled noise 4kT/Cs, differential, over OSR."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / cs_f / OSR)


def clock_edges(name, found):
    order = ["edge_ph1_fall", "edge_ph1d_fall", "edge_ph2_rise", "edge_ph2_fall",
             "edge_ph2d_fall"]
    times = [0.0] + [found[key] for key in order] + [found["period"]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ModelError(f"{name}: the phases are out of order: "
                         + ", ".join(f"{key} {found[key] * 1e9:.2f} ns" for key in order))
    lags = (("edge_ph1d_rise", 0.0, "edge_ph1_fall"),
            ("edge_ph2d_rise", found["edge_ph2_rise"], "edge_ph2_fall"),
            ("edge_dac_rise", found["edge_ph2_rise"], "edge_ph2_fall"))
    for key, after, before in lags:
        if not after < found[key] < found[before]:
            raise ModelError(f"{name}: {key} {found[key] * 1e9:.2f} ns is outside its phase")
    return found


def settling(name, found, step, ratio):
    """Settling error as a fraction of the step, after checking that the
    step, taken to its held value, is about ratio*(input - DAC level). The
    first cycle only sets where the step starts; a slow integrator leaves it
    short, and the step from there is the same."""
    moved = found["x_held_v"] - found["x_start_v"]
    expected = ratio * (step[0] - step[1])
    if abs(moved - expected) > STEP_SLACK * abs(expected):
        raise ModelError(f"{name}: the step moved the output {moved:+.3f} V,"
                         f" not about {expected:+.3f} V")
    return found["settle"]


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def params_text(corner, mode, values, dc_only):
    lines = [f"# model parameters at {corner.name}, mode {mode}, from block simulations",
             "# noise is estimated from .noise; levels are differential output volts"]
    if dc_only:
        lines.append("# settle, noise and ktc not measured (--dc-only), written as 0")
    for key, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{key} {text}")
    return "\n".join(lines) + "\n"


def mode_values(base, mode, results, dc_only):
    values = dict(base)
    for stage in (1, 2):
        limit, rows = results[f"table{stage}_m{mode}"]
        values[f"int{stage}_limit_v"] = limit
        values[f"int{stage}_settle"] = 0.0 if dc_only else results[f"settle{stage}_m{mode}"]
        values[f"int{stage}_points"] = len(rows)
        for index, (level, _) in enumerate(rows):
            values[f"int{stage}_level_v_{index}"] = level
        for index, (_, gain) in enumerate(rows):
            values[f"int{stage}_gain_db_{index}"] = gain
    for key in ("noise1_v", "ktc1_v", "noise2_v", "ktc2_v"):
        values[key] = 0.0 if dc_only else results[f"{key}_m{mode}"]
    values["offset_int1_v"] = results[f"offset_int1_m{mode}"][2]
    values["offset_comp_v"] = results["offset_comp"][2]
    return values


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def plan(corner, folder, dc_only):
    """Runs of the first stage, and a function giving those of the second."""
    nominal = corner.header
    first = []
    if not dc_only:
        header_text = corner.header.read_text()
        ota_header = folder / f"header_mismatch_seed{OTA_SEED}.spice"
        comp_header = folder / f"header_mismatch_seed{COMP_SEED}.spice"
        ota_header.write_text(mismatch_header(header_text, OTA_SEED))
        comp_header.write_text(mismatch_header(header_text, COMP_SEED))
        first.append(Run("offset_comp", "offset_comp", comp_header, {}))
    for mode in MODES:
        if not dc_only:
            first.append(Run(f"clkgen_m{mode}", "clkgen", nominal, {"mode": mode}))
            first += [Run(f"ota{stage}_noise_m{mode}", f"ota{stage}_noise", nominal,
                          {"mode": mode}) for stage in (1, 2)]
        first.append(Run(f"bias_m{mode}", "bias", nominal, {"mode": mode}))

    def second(done):
        runs = []
        for mode in MODES:
            bias = figures(f"bias_m{mode}", done[f"bias_m{mode}"].text,
                           ("ibn1_a", "ibp1_a", "ibn2_a", "ibp2_a", "vcm_v"))
            if not dc_only:
                edges = clock_edges(f"clkgen_m{mode}", figures(
                    f"clkgen_m{mode}", done[f"clkgen_m{mode}"].text,
                    ("period",) + EDGES + DAC_EDGES))
                runs += [Run(f"settle_int{stage}_m{mode}", f"settle_int{stage}", nominal,
                             {"mode": mode, **edges}) for stage in (1, 2)]
            for stage in (1, 2):
                runs.append(Run(f"ota{stage}_gain_m{mode}", f"ota{stage}_gain", nominal,
                                {"ibn_bias": bias[f"ibn{stage}_a"],
                                 "ibp_bias": bias[f"ibp{stage}_a"], "vcm_bias": bias["vcm_v"]}))
            follower = {"ibn_bias": bias["ibn1_a"], "ibp_bias": bias["ibp1_a"],
                        "vcm_bias": bias["vcm_v"]}
            if dc_only:
                runs.append(Run(f"offset_nominal_m{mode}", "offset_nominal", nominal, follower))
            else:
                runs.append(Run(f"offset_ota1_m{mode}", "offset_ota1", ota_header, follower))
        return runs

    return first, second


def offsets(done, dc_only):
    """Mean, sigma and applied figure of OTA1 in each mode and of the comparator."""
    results = {}
    if dc_only:
        for mode in MODES:
            name = f"offset_nominal_m{mode}"
            found = figures(name, done[name].text,
                            ("ota_offset_v", "comp_offset_v", "comp_spread_v"))
            comp = comparator_offset(name, found["comp_offset_v"], found["comp_spread_v"])
            results[f"offset_int1_m{mode}"] = offset_figure([found["ota_offset_v"]])
            results.setdefault("offset_comp", offset_figure([comp]))
        return results

    comp = copy_values("offset_comp", done["offset_comp"].text, COMP_COPIES, 2)
    results["offset_comp"] = offset_figure([
        comparator_offset(f"offset_comp copy {copy}", offset, spread)
        for copy, (offset, spread) in enumerate(comp, 1)])
    for mode in MODES:
        name = f"offset_ota1_m{mode}"
        values = copy_values(name, done[name].text, OTA_COPIES, 1)
        results[f"offset_int1_m{mode}"] = offset_figure([value for value, in values])
    return results


def evaluate(done, corner, caps, dc_only):
    results = offsets(done, dc_only)
    for mode in MODES:
        for stage in (1, 2):
            name = f"ota{stage}_gain_m{mode}"
            points = sweep_points(name, done[name].text)
            results[f"table{stage}_m{mode}"] = gain_table(points)
            rest = rest_gain(points)
            small = figures(name, done[name].text, ("rest_gain_db",))["rest_gain_db"]
            if abs(rest - small) > REST_DB:
                raise ModelError(f"{name}: the sweep gives {rest:.2f} dB at rest and the"
                                 f" small-signal run {small:.2f} dB")
            results[f"ota{stage}_gain_db_m{mode}"] = rest
        if dc_only:
            continue

        window = figures(f"clkgen_m{mode}", done[f"clkgen_m{mode}"].text,
                         ("edge_ph2_rise", "edge_ph2_fall"))
        results[f"window_ns_m{mode}"] = (window["edge_ph2_fall"] - window["edge_ph2_rise"]) * 1e9
        for stage, ratio in ((1, caps["a1"]), (2, caps["a2"])):
            name = f"settle_int{stage}_m{mode}"
            found = figures(name, done[name].text,
                            ("x_after_a_v", "x_start_v", "x_end_v", "x_held_v", "settle"))
            results[f"settle{stage}_m{mode}"] = settling(name, found,
                                                         SETTLE_STEPS[stage], ratio)
            name = f"ota{stage}_noise_m{mode}"
            noise = figures(name, done[name].text, ("noise_v", "network_gain_db"))
            gain = results[f"ota{stage}_gain_db_m{mode}"]
            if abs(noise["network_gain_db"] - gain) > NETWORK_DB:
                raise ModelError(f"{name}: the OTA gives {noise['network_gain_db']:.2f} dB in"
                                 f" its network and {gain:.2f} dB in the gain deck")
            results[f"noise{stage}_v_m{mode}"] = noise["noise_v"]
            results[f"ktc{stage}_v_m{mode}"] = ktc_noise(corner.temp_c, caps[f"cs{stage}"])
    return results


def report(results, caps, dc_only):
    lines = []
    for mode in MODES:
        lines += [f"ota1_gain_db_m{mode} = {results[f'ota1_gain_db_m{mode}']:.2f}",
                  f"ota2_gain_db_m{mode} = {results[f'ota2_gain_db_m{mode}']:.2f}",
                  f"int1_limit_v_m{mode} = {results[f'table1_m{mode}'][0]:.4f}",
                  f"int2_limit_v_m{mode} = {results[f'table2_m{mode}'][0]:.4f}"]
        if not dc_only:
            lines += [f"window_ns_m{mode} = {results[f'window_ns_m{mode}']:.2f}",
                      f"int1_settle_pct_m{mode} = {results[f'settle1_m{mode}'] * 100:.4g}",
                      f"int2_settle_pct_m{mode} = {results[f'settle2_m{mode}'] * 100:.4g}",
                      f"noise1_uv_m{mode} = {results[f'noise1_v_m{mode}'] * 1e6:.2f}",
                      f"ktc1_uv_m{mode} = {results[f'ktc1_v_m{mode}'] * 1e6:.2f}",
                      f"noise2_uv_m{mode} = {results[f'noise2_v_m{mode}'] * 1e6:.2f}",
                      f"ktc2_uv_m{mode} = {results[f'ktc2_v_m{mode}'] * 1e6:.2f}"]
        mean, sigma, applied = results[f"offset_int1_m{mode}"]
        lines += [f"offset_int1_mean_mv_m{mode} = {mean * 1e3:.3f}",
                  f"offset_int1_sigma_mv_m{mode} = {sigma * 1e3:.3f}",
                  f"offset_int1_mv_m{mode} = {applied * 1e3:.3f}"]
    mean, sigma, applied = results["offset_comp"]
    lines += [f"offset_comp_mean_mv = {mean * 1e3:.3f}",
              f"offset_comp_sigma_mv = {sigma * 1e3:.3f}",
              f"offset_comp_mv = {applied * 1e3:.3f}",
              f"a1 = {caps['a1']:.5f}", f"a2 = {caps['a2']:.5f}", f"g = {caps['g']:.5f}"]
    if dc_only:
        lines.append("settling, noise and kT/C noise not measured with --dc-only")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="block figures for the modulator's model")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--dc-only", action="store_true")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        corner = read_corner(os.environ)
        folder = args.out.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        for mode in MODES:
            (folder / f"params_m{mode}.txt").unlink(missing_ok=True)
        caps = capacitor_ratios(corner)
        environ = spice_environment(folder)

        first, second = plan(corner, folder, args.dc_only)
        done = simulate_all(first, folder, corner, environ, args.jobs)
        done.update(simulate_all(second(done), folder, corner, environ, args.jobs))
        results = evaluate(done, corner, caps, args.dc_only)
    except (ModelError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    base = {"vref_v": corner.vrefp - corner.vrefn, "osr": OSR,
            "a1": caps["a1"], "a2": caps["a2"], "g": caps["g"]}
    for mode in MODES:
        values = mode_values(base, mode, results, args.dc_only)
        (folder / f"params_m{mode}.txt").write_text(
            params_text(corner, mode, values, args.dc_only))

    seconds = sorted(((run.seconds, name) for name, run in done.items()), reverse=True)
    (folder / "cpu_seconds.txt").write_text(
        "".join(f"{name} {value:.2f}\n" for value, name in seconds))
    print(f"model_params: {sum(value for value, _ in seconds):.1f} s of CPU in"
          f" {len(seconds)} runs", file=sys.stderr)
    print("\n".join(report(results, caps, args.dc_only)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
