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

# Offsets from each device's sensitivity: a copy of the cell for each device,
# its gate shifted by this many of its threshold sigmas. The comparator's
# shift is large enough that the servo's readout, good to a few tenths of a
# millivolt, is a small part of each change. An input transistor's copy must
# read its shift back within READBACK of it.
OFFSET_SHIFT = {"ota1": 1.0, "comp": 4.0}
READBACK     = 0.05
OFFSET_CELLS = {"ota1": "sdm_ota1", "comp": "sdm_comp"}
# Every device of OTA1 is shifted. The comparator's copies shift the devices
# with a drain or source on its latch's nodes, which set its trip point; its
# buffers and set-reset latch act on a decision already made. With all 27 of
# its devices shifted (model_params.py at tt on 2026-12-24, schematic), each
# of those 16 had a share of 0.054 mV a sigma or less, 15 of them the same
# way, which is the servo's readout, and the run took 80 s of CPU against 16.
OFFSET_NODES = {"ota1": None, "comp": ("tail", "xn", "xp", "ln", "lp")}
INPUT_PORTS  = ("inp", "inn")

# largest steps of the settling decks: input and DAC level, differential.
# int2's is the loop's largest step of x2, 0.52 V (the ideal loop at -2 dBFS,
# the largest from -1 to -3 dBFS); its deck also steps by half of it.
INT2_STEP_V  = 0.52
SETTLE_STEPS = {1: (0.3, -0.6), 2: (INT2_STEP_V / 0.5 - 0.6, -0.6)}
HALF_STEP    = (INT2_STEP_V - 0.6, -0.6)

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


def command_bench(environ):
    """The corner and the run folder of a command bench that signoff starts."""
    corner = read_corner(environ)
    if not environ.get("SIGNOFF_DIR"):
        raise ModelError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return corner, folder


def mismatch_header(text, seed=None):
    """The corner's header with the kit's mismatch switched on, and a fixed
    seed if one is given."""
    switch = re.compile(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$")
    if len(switch.findall(text)) != 1:
        raise ModelError("the header has no single '.param MC_MM_SWITCH=0' line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    if seed is None:
        return text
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
# Threshold mismatch from the kit
# -----------------------------------------------------------------------------
# The kit's continuous models draw each transistor's mismatch once, as a
# shift of its threshold (delvto), through one AGAUSS call. Its sigma is
# the change of delvto for a unit draw, from the kit's own expressions.

EXPRESSION_ITEM = re.compile(r"\s*(?:(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)"
                             r"|([a-z_]\w*)|(\S))")
KIT_FUNCTIONS   = ("sqrt", "agauss")
INLINE_COMMENT  = re.compile(r"\s;.*$")


def expression_items(text):
    """Numbers, names and symbols of an expression, lower case. A number
    with a unit suffix is refused, since its scale would be a guess."""
    items, position, text = [], 0, text.lower().strip()
    while position < len(text):
        match = EXPRESSION_ITEM.match(text, position)
        if not match or match.end() == position:
            break
        value, name, symbol = match.groups()
        if value is not None:
            if re.match(r"[a-z_]", text[match.end():match.end() + 1]):
                raise ModelError(f"'{text}': a number with a unit suffix")
            items.append(("number", float(value)))
        elif name is not None:
            items.append(("name", name))
        elif symbol is not None:
            if symbol not in "+-*/(),":
                raise ModelError(f"'{text}': unknown operator '{symbol}'")
            items.append(("symbol", symbol))
        position = match.end()
    return items


def kit_value(text, lookup, draw, draws):
    """Value of a kit expression. Names come from lookup, and
    AGAUSS(nominal, variation, sigmas) gives nominal + draw*variation/sigmas,
    counted in draws."""
    text = text.strip()
    if len(text) > 1 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        text = text[1:-1]
    items = expression_items(text)
    if not items:
        raise ModelError("an empty expression")
    position = 0

    def peek(kind, value):
        return position < len(items) and items[position] == (kind, value)

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(items):
            raise ModelError(f"'{text}' ends early")
        item = items[position]
        if (kind and item[0] != kind) or (value and item[1] != value):
            raise ModelError(f"'{text}': '{item[1]}' where {value or kind} was expected")
        position += 1
        return item

    def total():
        value = product()
        while peek("symbol", "+") or peek("symbol", "-"):
            sign = take()[1]
            value = value + product() if sign == "+" else value - product()
        return value

    def product():
        value = factor()
        while peek("symbol", "*") or peek("symbol", "/"):
            if take()[1] == "*":
                value *= factor()
            else:
                divisor = factor()
                if divisor == 0:
                    raise ModelError(f"'{text}' divides by zero")
                value /= divisor
        return value

    def factor():
        if peek("symbol", "-") or peek("symbol", "+"):
            return -factor() if take()[1] == "-" else factor()
        kind, value = take()
        if kind == "number":
            return value
        if kind == "symbol":
            if value != "(":
                raise ModelError(f"'{text}': '{value}' where a value was expected")
            inner = total()
            take("symbol", ")")
            return inner
        if not peek("symbol", "("):
            return lookup(value)
        if value not in KIT_FUNCTIONS:
            raise ModelError(f"'{text}': unknown function {value}")
        take("symbol", "(")
        arguments = [total()]
        while peek("symbol", ","):
            take()
            arguments.append(total())
        take("symbol", ")")
        return call(value, arguments)

    def call(name, arguments):
        if name == "sqrt":
            if len(arguments) != 1 or arguments[0] < 0:
                raise ModelError(f"'{text}': sqrt of {arguments}")
            return math.sqrt(arguments[0])
        if len(arguments) != 3 or arguments[2] == 0:
            raise ModelError(f"'{text}': agauss takes nominal, variation and sigmas")
        draws.append(name)
        return arguments[0] + draw * arguments[1] / arguments[2]

    value = total()
    if position != len(items):
        raise ModelError(f"'{text}': '{items[position][1]}' after the end")
    return value


def assignments(words):
    """name: value text of 'name=value' words; None if a word is not one."""
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"[a-z_]\w*", name) or not value:
            return None
        found[name] = value
    return found


def kit_lines(text):
    return logical_lines("\n".join(INLINE_COMMENT.sub("", line)
                                   for line in text.splitlines()))


def read_kit(header_text, header_dir, models):
    """Top-level parameters of the header and of each file it includes, and
    the subcircuit of each model in models. A name given twice with
    different values, or on a line that cannot be read, is kept as unknown."""
    includes = re.findall(r"(?im)^\s*\.include\s+\"?([^\"\s]+)", header_text)
    sources = [header_text]
    for include in includes:
        path = pathlib.Path(header_dir, include)
        try:
            sources.append(path.read_text(errors="replace"))
        except OSError as error:
            raise ModelError(f"{path}: cannot be read ({error.strerror})") from None

    params, unreadable, blocks = {}, set(), {}
    for text in sources:
        depth, block = 0, None
        for line in kit_lines(text):
            first = line.split(None, 1)[0].lower()
            if first == ".subckt":
                depth += 1
                name = line.split()[1].lower()
                if name in models:
                    if name in blocks:
                        raise ModelError(f"{name} is defined twice in the kit")
                    block = blocks.setdefault(name, [])
            elif first == ".ends":
                depth, block = depth - 1, None
            elif first == ".param" and not depth:
                words = tokens(line.lower())
                found = assignments(words[1:])
                if found is None:
                    unreadable.update(word.partition("=")[0] for word in words[1:])
                    continue
                for name, value in found.items():
                    if params.get(name, value) != value:
                        unreadable.add(name)
                    params[name] = value
            if block is not None:
                block.append(line.strip().lower())
    for model in models:
        if model not in blocks:
            raise ModelError(f"the kit files hold no subcircuit {model}")
    return {"params": params, "unreadable": unreadable,
            "devices": {name: kit_device(name, block) for name, block in blocks.items()}}


def kit_device(name, block):
    """Local parameters and delvto of one kit transistor, from the lines of
    its subcircuit."""
    draws = sum(line.count("agauss(") for line in block)
    if draws != 1:
        raise ModelError(f"{name}: the kit's subcircuit draws {draws} times, not once")
    local = assignments([word for word in tokens(block[0])[2:] if "=" in word]) or {}
    elements = [tokens(line) for line in block[1:] if line.startswith("m")]
    if len(elements) != 1:
        raise ModelError(f"{name}: {len(elements)} transistors in the kit's subcircuit, not one")
    values = assignments([word for word in elements[0] if "=" in word])
    if values is None or "delvto" not in values:
        raise ModelError(f"{name}: the kit's transistor has no readable delvto")
    for line in block[1:]:
        if line.startswith(".param"):
            found = assignments(tokens(line)[1:])
            if found is None:
                raise ModelError(f"{name}: unreadable '.param' line in the kit")
            local.update(found)
    return {"local": local, "delvto": values["delvto"]}


def threshold_sigma(kit, model, instance):
    """Sigma (V) of a transistor's threshold: the change of the kit's delvto
    for a unit draw, with instance's values (expressions) over the kit's
    defaults. The mismatch must enter once and linearly."""
    device = kit["devices"][model]
    scopes = (instance, device["local"])

    def evaluate(draw):
        cache, active, draws = {}, set(), []

        def lookup(name):
            if name in cache:
                return cache[name]
            if name in active:
                raise ModelError(f"{model}: {name} depends on itself")
            active.add(name)
            for scope in scopes:
                if name in scope:
                    cache[name] = kit_value(scope[name], lookup, draw, draws)
                    break
            else:
                if name in kit["unreadable"] or name not in kit["params"]:
                    raise ModelError(f"{model}: unknown name {name}")
                cache[name] = kit_value(kit["params"][name], lookup, draw, draws)
            active.discard(name)
            return cache[name]

        value = kit_value(device["delvto"], lookup, draw, draws)
        if len(draws) != 1:
            raise ModelError(f"{model}: delvto draws {len(draws)} times, not once")
        return value

    low, middle, high = (evaluate(draw) for draw in (-1.0, 0.0, 1.0))
    sigma = abs(high - middle)
    if abs(high - 2 * middle + low) > 1e-9 * max(sigma, 1e-12):
        raise ModelError(f"{model}: delvto is not linear in its draw")
    return sigma


# -----------------------------------------------------------------------------
# Copies with one gate shifted
# -----------------------------------------------------------------------------
def cell_models(cells, names):
    """The models that the named cells' instances use other than the cells'
    own subcircuits: the kit's devices."""
    models = set()
    for name in names:
        if name not in cells:
            raise ModelError(f"no subcircuit {name}")
        for words in cells[name][1]:
            position = [word for word in words[1:] if "=" not in word]
            if words[0].startswith("x") and position and position[-1] not in cells:
                models.add(position[-1])
    return sorted(models)


def cell_devices(cells, cell, kit):
    """Each transistor of a flat cell: name, model, gate net, instance values
    and threshold sigma (V)."""
    if cell not in cells:
        raise ModelError(f"no subcircuit {cell}")
    devices = []
    for words in cells[cell][1]:
        if words[0].startswith("."):
            continue
        position = [word for word in words[1:] if "=" not in word]
        if not words[0].startswith("x") or not position:
            raise ModelError(f"{cell}: {words[0]} is not a kit transistor")
        model = position[-1]
        if model not in kit["devices"]:
            raise ModelError(f"{cell}: {words[0]} is a {model}, not a kit transistor")
        if len(position) != 5:
            raise ModelError(f"{cell}: {words[0]} has {len(position) - 1} nets, not four")
        values = assignments([word for word in words[1:] if "=" in word])
        if values is None:
            raise ModelError(f"{cell}: unreadable parameters on {words[0]}")
        devices.append({"name": words[0], "model": model, "gate": position[1],
                        "channel": (position[0], position[2]),
                        "values": values, "sigma": threshold_sigma(kit, model, values)})
    if not devices:
        raise ModelError(f"{cell} holds no transistors")
    return devices


def shifted_cells(cells, cell, devices, scale):
    """Subcircuits CELL_shiftK, each the cell with device K's gate driven
    through a source of scale times its threshold sigma."""
    ports, body = cells[cell]
    nets = {word for words in body for word in words[1:] if "=" not in word}
    if "shifted_gate" in nets or "vshift" in {words[0] for words in body}:
        raise ModelError(f"{cell} already uses the name shifted_gate or vshift")
    lines = [f"* {cell} with one gate shifted a copy, written by model_params.py"]
    for number, device in enumerate(devices, 1):
        lines.append(f".subckt {cell}_shift{number} {' '.join(ports)}")
        for words in body:
            if words[0] == device["name"]:
                words = [words[0], words[1], "shifted_gate"] + words[3:]
            lines.append(" ".join(words))
        lines.append(f"vshift shifted_gate {device['gate']} {scale * device['sigma']:.6e}")
        lines.append(f".ends {cell}_shift{number}")
    return "\n".join(lines) + "\n"


def offset_sensitivity(nominal, shifted, devices, scale):
    """Mean, sigma and applied figure of an offset, from the nominal copy and
    the copies shifted by scale sigmas of one device each, and each device's
    share (V, signed)."""
    if len(shifted) != len(devices):
        raise ModelError(f"{len(shifted)} shifted copies for {len(devices)} devices")
    shares = [(value - nominal) / scale for value in shifted]
    sigma = math.sqrt(sum(share * share for share in shares))
    return (nominal, sigma, abs(nominal) + 3 * sigma), shares


def check_readback(name, devices, shares):
    """An input transistor's shift is an input offset of the same size, so
    its copy must read it back: a check of the readout at the shift used."""
    inputs = [(device, share) for device, share in zip(devices, shares)
              if device["gate"] in INPUT_PORTS]
    if len(inputs) != 2:
        raise ModelError(f"{name}: {len(inputs)} transistors on the inputs, not two")
    for device, share in inputs:
        if abs(abs(share) - device["sigma"]) > READBACK * device["sigma"]:
            raise ModelError(f"{name}: {device['name']} shifted by"
                             f" {device['sigma'] * 1e3:.3f} mV reads back"
                             f" {abs(share) * 1e3:.3f} mV")


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------
@dataclasses.dataclass
class Run:
    name: str
    deck: str
    header: pathlib.Path
    params: dict
    copies: list = dataclasses.field(default_factory=list)
    include: pathlib.Path = None
    text: str = ""
    seconds: float = 0.0


def write_deck(run, folder, corner):
    source = DECKS / f"{run.deck}.sp"
    try:
        title, _, body = source.read_text().partition("\n")
    except OSError as error:
        raise ModelError(f"{source}: cannot be read ({error.strerror})") from None
    lines = [title, f".include {run.header}", f".include {corner.netlist}"]
    if run.include:
        lines.append(f".include {run.include}")
    lines += [f".param {key} = {value!r}" for key, value in run.params.items()]
    path = folder / f"{run.name}.sp"
    path.write_text("\n".join(lines) + "\n" + copy_lines(run, body.replace("$ROOT", str(ROOT))))
    return path


def copy_lines(run, body):
    """The deck's body with each '$COPY' line written once for each copy k,
    with {k} and {cell} filled in, and $COPIES the list of copy numbers."""
    marked = "$COPY " in body or "$COPIES" in body
    if bool(run.copies) != marked:
        raise ModelError(f"{run.name}: {len(run.copies)} copies for a deck"
                         f" {'with' if marked else 'without'} copy lines")
    lines = []
    for line in body.splitlines():
        if line.startswith("$COPY "):
            lines += [line[6:].replace("{k}", str(k)).replace("{cell}", cell)
                      for k, cell in enumerate(run.copies)]
        else:
            lines.append(line.replace("$COPIES", " ".join(map(str, range(len(run.copies))))))
    return "\n".join(lines) + "\n"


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
    """The values of each copy, numbered from 0, in its 'copy N value ...' line."""
    values = {}
    for line in text.splitlines():
        if line.startswith("copy "):
            words = line.split()
            if len(words) != 2 + columns or not words[1].isdigit():
                raise ModelError(f"{name}: unparsable line '{line.strip()}'")
            values[int(words[1])] = [number(word, name) for word in words[2:]]
    if sorted(values) != list(range(copies)):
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


def slewing_error(linear, limit, step):
    """Settling error of a step. Beyond the limit (slew rate times time
    constant) the amplifier slews for (step - limit)/rate, one time constant
    for each limit of extra step, and then settles linearly."""
    step = abs(step)
    if step <= limit:
        return linear
    return linear * limit / step * math.exp(step / limit - 1.0)


def slewing_fit(name, small, large):
    """Linear error and limit from the (step, error) of two steps."""
    (step_a, error_a), (step_b, error_b) = small, large
    if not 0 < step_a < step_b:
        raise ModelError(f"{name}: steps of {step_a:.3f} and {step_b:.3f} V do not ascend")
    if error_a <= 0 or error_b <= 0:
        raise ModelError(f"{name}: a settling error of zero cannot be fitted")
    ratio = error_b / error_a
    if ratio <= 1.0:
        return max(error_a, error_b), step_b
    if ratio <= slewing_error(1.0, step_a, step_b):
        low, high = step_a, step_b
        for _ in range(60):
            middle = (low + high) / 2
            if slewing_error(1.0, middle, step_b) > ratio:
                low = middle
            else:
                high = middle
        return error_a, (low + high) / 2
    limit = (step_b - step_a) / math.log(ratio * step_b / step_a)
    return error_a * step_a / limit * math.exp(1.0 - step_a / limit), limit


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def params_text(corner, mode, values, dc_only):
    lines = [f"# model parameters at {corner.name}, mode {mode}, from block simulations",
             "# noise is estimated from .noise; levels are differential output volts"]
    if dc_only:
        lines.append("# settle, noise and ktc not measured (--dc-only), written as 0,"
                     " and slew_v as the output limit")
    for key, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{key} {text}")
    return "\n".join(lines) + "\n"


def mode_values(base, mode, results, dc_only):
    values = dict(base)
    for stage in (1, 2):
        limit, rows = results[f"table{stage}_m{mode}"]
        values[f"int{stage}_limit_v"] = limit
        linear, slew = (0.0, limit) if dc_only else results[f"slewing{stage}_m{mode}"]
        values[f"int{stage}_settle"] = linear
        values[f"int{stage}_slew_v"] = slew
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
def offset_copies(corner, folder, dc_only):
    """Each offset deck's copies, its file of shifted cells and its devices:
    the nominal cell first and, unless dc_only, a copy for each device with
    its gate shifted."""
    if dc_only:
        return {kind: ([cell], None, [], 1.0) for kind, cell in OFFSET_CELLS.items()}
    cells = read_subcircuits([corner.netlist.read_text()])
    models = cell_models(cells, OFFSET_CELLS.values())
    kit = read_kit(mismatch_header(corner.header.read_text()), corner.header.parent, models)
    found = {}
    for kind, cell in OFFSET_CELLS.items():
        devices = cell_devices(cells, cell, kit)
        if OFFSET_NODES[kind]:
            devices = [device for device in devices
                       if set(device["channel"]) & set(OFFSET_NODES[kind])]
        scale = OFFSET_SHIFT[kind]
        include = folder / f"{cell}_shifted.spice"
        include.write_text(shifted_cells(cells, cell, devices, scale))
        copies = [cell] + [f"{cell}_shift{number}" for number in range(1, len(devices) + 1)]
        found[kind] = (copies, include, devices, scale)
    return found


def plan(corner, folder, dc_only):
    """Runs of the first stage, a function giving those of the second, and
    the offset decks' copies."""
    nominal = corner.header
    copies = offset_copies(corner, folder, dc_only)
    comp_copies, comp_include, _, _ = copies["comp"]
    ota_copies, ota_include, _, _ = copies["ota1"]
    first = [Run("offset_comp", "offset_comp", nominal, {}, comp_copies, comp_include)]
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
                runs += [Run(f"settle_int1_m{mode}", "settle_int1", nominal,
                             {"mode": mode, **edges}),
                         Run(f"settle_int2_m{mode}", "settle_int2", nominal,
                             {"mode": mode, "step": INT2_STEP_V, **edges})]
            for stage in (1, 2):
                runs.append(Run(f"ota{stage}_gain_m{mode}", f"ota{stage}_gain", nominal,
                                {"ibn_bias": bias[f"ibn{stage}_a"],
                                 "ibp_bias": bias[f"ibp{stage}_a"], "vcm_bias": bias["vcm_v"]}))
            runs.append(Run(f"offset_ota1_m{mode}", "offset_ota1", nominal,
                            follower_params(bias), ota_copies, ota_include))
        return runs

    return first, second, copies


def follower_params(bias):
    return {"ibn_bias": bias["ibn1_a"], "ibp_bias": bias["ibp1_a"], "vcm_bias": bias["vcm_v"]}


def offsets(done, copies):
    """Nominal offset, sigma and applied figure of OTA1 in each mode and of
    the comparator, and each device's share of the sigma."""
    results, shares = {}, {}
    comp_copies, _, devices, scale = copies["comp"]
    rows = copy_values("offset_comp", done["offset_comp"].text, len(comp_copies), 2)
    values = [comparator_offset(f"offset_comp copy {copy}", offset, spread)
              for copy, (offset, spread) in enumerate(rows)]
    results["offset_comp"], shares["offset_comp"] = device_figure(
        "offset_comp", values, devices, scale)
    ota_copies, _, devices, scale = copies["ota1"]
    for mode in MODES:
        name = f"offset_ota1_m{mode}"
        values = [value for value, in copy_values(name, done[name].text, len(ota_copies), 1)]
        results[f"offset_int1_m{mode}"], shares[name] = device_figure(
            name, values, devices, scale)
    return results, shares


def device_figure(name, values, devices, scale):
    """An offset's figure from the nominal copy and the shifted copies,
    after the input transistors' copies have read back their shift."""
    if not devices:
        return (values[0], 0.0, abs(values[0])), []
    figure, shares = offset_sensitivity(values[0], values[1:], devices, scale)
    check_readback(name, devices, shares)
    return figure, shares


def shares_text(shares, copies):
    """Each device's share of each offset's sigma, largest first."""
    lines = ["# each device's share of the offset for one threshold sigma (mV),"
             " written by model_params.py"]
    for name, values in shares.items():
        devices = copies["comp" if name == "offset_comp" else "ota1"][2]
        ranked = sorted(zip(devices, values), key=lambda item: -abs(item[1]))
        lines += [f"{name} {device['name']} {share * 1e3:+.4f}" for device, share in ranked]
    return "\n".join(lines) + "\n"


def evaluate(done, corner, caps, dc_only, copies):
    results, shares = offsets(done, copies)
    results["shares"] = shares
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
            error = settling(name, found, SETTLE_STEPS[stage], ratio)
            step = abs(found["x_held_v"] - found["x_start_v"])
            results[f"settle{stage}_m{mode}"] = error
            results[f"slewing{stage}_m{mode}"] = (error, step)
            if stage == 2:
                half = figures(name, done[name].text,
                               ("xh_start_v", "xh_held_v", "settle_half"))
                half = {"x_start_v": half["xh_start_v"], "x_held_v": half["xh_held_v"],
                        "settle": half["settle_half"]}
                half_error = settling(f"{name} half step", half, HALF_STEP, ratio)
                half_step = abs(half["x_held_v"] - half["x_start_v"])
                results[f"settle_half_m{mode}"] = half_error
                results[f"slewing2_m{mode}"] = slewing_fit(name, (half_step, half_error),
                                                           (step, error))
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
                      f"int2_settle_half_pct_m{mode} = "
                      f"{results[f'settle_half_m{mode}'] * 100:.4g}",
                      f"int2_slew_v_m{mode} = {results[f'slewing2_m{mode}'][1]:.4f}",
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

        first, second, copies = plan(corner, folder, args.dc_only)
        done = simulate_all(first, folder, corner, environ, args.jobs)
        done.update(simulate_all(second(done), folder, corner, environ, args.jobs))
        results = evaluate(done, corner, caps, args.dc_only, copies)
        (folder / "offset_shares.txt").write_text(shares_text(results["shares"], copies))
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
