#!/usr/bin/env python3
"""Wire loads of the extracted core."""

import argparse
import re
import sys
from collections import defaultdict

# Total on node d that the match path was sized for, in the schematic (gates, junctions and wire).
D_SIZED_FF = 1.2
BITS = 4
COLUMNS = ("SL", "SLB", "BL", "BLB", "RBL")
SENSE = ("kp", "sp", "mismatch", "xsense_search", "SEN")


class NetlistError(Exception):
    pass


def read_wires(path, cell):
    """Every wire capacitor of the subcircuit cell, as {(net, net): farads} with each pair sorted."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends\b", text)
    if not body:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    wires = defaultdict(float)
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}: cannot read the capacitor '{line.strip()}'")
        value = number(words[3])
        if value is None or value < 0:
            raise NetlistError(f"{path}: cannot read the value of '{line.strip()}'")
        a, b = sorted(words[1:3])
        if a != b:
            wires[(a, b)] += value
    if not wires:
        raise NetlistError(f"{path}: {cell} holds no wire capacitor, so it was not extracted with capacitance")
    return wires


def number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?", word.lower())
    if not match:
        return None
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def total(wires, net):
    """All wire capacitance on a net, to ground and to every other net."""
    found = [value for pair, value in wires.items() if net in pair]
    if not found:
        raise NetlistError(f"the netlist has no wire on {net}")
    return sum(found)


def report(core, cell):
    """The figures, in fF, each named as printed."""
    figures = {}
    for column in COLUMNS:
        values = [total(core, f"{column}{bit}") for bit in range(BITS)]
        figures[f"{column.lower()}_ff_per_bit"] = sum(values) / BITS * 1e15
        figures[f"{column.lower()}_ff_spread"] = (max(values) - min(values)) * 1e15
    figures["ml_ff_per_bit"] = total(cell, "ML") * 1e15
    figures["sml_ff_per_bit"] = total(cell, "SML") * 1e15
    figures["ml_sml_ff_per_bit"] = cell.get(("ML", "SML"), 0.0) * 1e15
    figures["ml_ff_core"] = total(core, "ML") * 1e15
    figures["sml_ff_core"] = total(core, "SML") * 1e15
    figures["ml_sml_ff_core"] = core.get(("ML", "SML"), 0.0) * 1e15
    figures["d_ff"] = total(core, "xsense_d") * 1e15
    figures["d_kp_ff"] = core.get(tuple(sorted(("xsense_d", "kp"))), 0.0) * 1e15
    for net in SENSE:
        if any(net in pair for pair in core):
            figures[f"{net.lower()}_ff"] = total(core, net) * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("core", help="extracted netlist of moucam_core")
    parser.add_argument("cell", help="extracted netlist of moucam_cell")
    args = parser.parse_args(argv)
    print(f"core wires: reading {args.core} and {args.cell}")
    try:
        figures = report(read_wires(args.core, "moucam_core"), read_wires(args.cell, "moucam_cell"))
    except NetlistError as error:
        print(f"core wires: {error}", file=sys.stderr)
        return 1
    print("core wires: per bit from the four drawn cells, mean and spread")
    for column in COLUMNS:
        key = column.lower()
        print(f"  {column:4s} {figures[key + '_ff_per_bit']:6.2f} fF  (spread {figures[key + '_ff_spread']:.2f} fF)")
    print("core wires: per bit from the cell alone, every neighbour counted")
    print(f"  ML   {figures['ml_ff_per_bit']:6.2f} fF")
    print(f"  SML  {figures['sml_ff_per_bit']:6.2f} fF")
    print(f"  ML to SML {figures['ml_sml_ff_per_bit']:6.3f} fF")
    print("core wires: whole core, sense amplifier included")
    print(f"  ML   {figures['ml_ff_core']:6.2f} fF, SML {figures['sml_ff_core']:6.2f} fF, ML to SML {figures['ml_sml_ff_core']:.3f} fF")
    print(f"core wires: node d {figures['d_ff']:.2f} fF of wire ({figures['d_kp_ff']:.2f} fF of it to KP), "
          f"against {D_SIZED_FF:.1f} fF in all that the match path was sized for")
    found = [net for net in SENSE if f"{net.lower()}_ff" in figures]
    if found:
        print("core wires: sense amplifier nets " + ", ".join(f"{net} {figures[net.lower() + '_ff']:.2f} fF" for net in found))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
