#!/usr/bin/env python3
# =============================================================================
# seq_spice.py          kit-cell stubs and SPICE netlist of sdm_seq
# =============================================================================
"""stubs KIT_SPICE OUT.v: port stubs of every kit cell, in the SPICE port order.
netlist KIT_SPICE YOSYS.spice OUT.spice: ties the power pins, passes vdd and
vss down to the sequencer's own modules, and appends the subcircuits of the
cells used, with junction areas."""
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# Diffusion beside a gate in the kit's cells; the extracted netlists carry no
# junction areas, which ngspice would take as zero.
DIFFUSION_UM = 0.29


def kit_cells(path):
    cells, name, body = {}, None, []
    for line in open(path):
        if line.startswith(".subckt"):
            fields = line.split()
            name, body = fields[1], [fields[2:], [line]]
        elif name:
            body[1].append(line)
            if line.startswith(".ends"):
                cells[name] = body
                name = None
    return cells


def stubs(kit, out):
    with open(out, "w") as f:
        for name, (ports, _) in kit_cells(kit).items():
            decl = ", ".join(f"inout {p}" for p in ports)
            f.write(f"(* blackbox *) module {name} ({decl}); endmodule\n")


def with_junctions(line):
    match = re.match(r"(X\S+ .* sky130_fd_pr__\S*fet\S*) w=(\S+)u l=(\S+)u\s*$", line)
    if not match:
        return line
    width = float(match.group(2)) * 1e-6  # um, under the kit's scale of 1e-6
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"{match.group(1)} w={match.group(2)}u l={match.group(3)}u"
            f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}\n")


def netlist(kit, yosys_spice, out):
    cells = kit_cells(kit)
    source = open(yosys_spice).readlines()
    own = {line.split()[1] for line in source if line.lower().startswith(".subckt")}
    used, lines = [], []
    for line in source:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[-1] in own:
            line = " ".join(fields[:-1] + ["vdd", "vss", fields[-1]]) + "\n"
        elif fields and fields[0].upper().startswith("X") and fields[-1] in cells:
            ports = cells[fields[-1]][0]
            nets = fields[1:-1]
            assert len(nets) == len(ports), line
            nets = [POWER.get(p, n) for p, n in zip(ports, nets)]
            line = " ".join([fields[0]] + nets + [fields[-1]]) + "\n"
            if fields[-1] not in used:
                used.append(fields[-1])
        elif fields and fields[0].lower() == ".subckt":
            line = line.rstrip("\n") + " vdd vss\n"
        lines.append(line)
    with open(out, "w") as f:
        f.write("* sdm_seq on kit cells, written by scripts/synth_seq.sh\n")
        f.writelines(lines)
        for name in used:
            f.write("\n")
            f.writelines(with_junctions(l) for l in cells[name][1])


if __name__ == "__main__":
    if sys.argv[1] == "stubs":
        stubs(*sys.argv[2:])
    else:
        netlist(*sys.argv[2:])
