#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py          parallel fingers of an extracted netlist joined
# =============================================================================
"""merge_fingers.py EXTRACTED.spice MERGED.spice: joins the MOS fingers that
Magic extracts one by one into one device each, and drops dummies.

Fingers join where model, gate, bulk, length and the pair of diffusion nets
agree. The joined device takes the summed width, the finger count as nf and
the summed junction areas and perimeters of each of its two nets, which is
how the schematic gives a multi-finger device, so ngspice simulates one
BSIM instance where the layout has several. A MOS with every terminal on
one net, or a capacitor with both plates on one net, carries no current and
is dropped. Every other line, the wiring capacitors among them, is kept."""
import dataclasses
import re
import sys

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAP_MODEL = re.compile(r"sky130_fd_pr__cap_mim_\w+$")
GEOMETRY  = ("ad", "pd", "as", "ps", "w", "l")


class BadNetlist(Exception):
    pass


@dataclasses.dataclass
class Device:
    model: str
    gate: str
    bulk: str
    length: str
    nets: tuple
    width: float = 0.0
    fingers: int = 0
    area: dict = dataclasses.field(default_factory=dict)
    perimeter: dict = dataclasses.field(default_factory=dict)

    def add(self, drain, source, values):
        self.width += values["w"]
        self.fingers += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            self.area[net] = self.area.get(net, 0.0) + values[area]
            self.perimeter[net] = self.perimeter.get(net, 0.0) + values[perimeter]

    def line(self, name):
        first, second = self.nets
        return (f"{name} {first} {self.gate} {second} {self.bulk} {self.model}"
                f" ad={self.area.get(first, 0.0):.6g} pd={self.perimeter.get(first, 0.0):.6g}"
                f" as={self.area.get(second, 0.0):.6g} ps={self.perimeter.get(second, 0.0):.6g}"
                f" w={self.width:.6g} l={self.length} nf={self.fingers}")


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def join_continuations(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise BadNetlist(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def mos_values(number, words):
    values = {}
    for word in words:
        if "=" not in word:
            raise BadNetlist(f"line {number}: unexpected word {word!r} in a MOS device")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    missing = [key for key in GEOMETRY if key not in values]
    if missing:
        raise BadNetlist(f"line {number}: MOS device without {', '.join(missing)}")
    if values.get("nf", "1") not in ("1", "1.0") or values.get("m", "1") not in ("1", "1.0"):
        raise BadNetlist(f"line {number}: MOS device already has nf or m")
    try:
        numbers = {key: float(values[key]) for key in GEOMETRY if key != "l"}
    except ValueError as error:
        raise BadNetlist(f"line {number}: {error}") from None
    numbers["l"] = values["l"]
    return numbers


# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------

def merge(text):
    out = []
    devices = None
    subckt = None
    for number, line in join_continuations(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if subckt is not None:
                raise BadNetlist(f"line {number}: nested .subckt")
            subckt, devices = words[1], {}
            out.append(line)
            continue
        if head == ".ends":
            if subckt is None:
                raise BadNetlist(f"line {number}: .ends outside a subcircuit")
            out.extend(device.line(f"XM{index}") for index, device in enumerate(devices.values()))
            subckt = devices = None
            out.append(line)
            continue
        if subckt is not None and head.startswith("x"):
            models = [index for index, word in enumerate(words) if "=" not in word]
            model = words[models[-1]]
            if MOS_MODEL.match(model):
                if models[-1] != 5:
                    raise BadNetlist(f"line {number}: MOS device without four terminals")
                drain, gate, source, bulk = words[1:5]
                values = mos_values(number, words[6:])
                if drain == gate == source == bulk:
                    continue
                nets = tuple(sorted((drain, source)))
                key = (model, gate, bulk, values["l"], nets)
                device = devices.setdefault(key, Device(model, gate, bulk, values["l"], nets))
                device.add(drain, source, values)
                continue
            if CAP_MODEL.match(model) and models[-1] == 3 and words[1] == words[2]:
                continue
        out.append(line)
    if subckt is not None:
        raise BadNetlist(f"subcircuit {subckt} has no .ends")
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in out):
        raise BadNetlist("no subcircuit in the netlist")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            merged = merge(source.read())
    except (OSError, BadNetlist) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
