#!/usr/bin/env python3
"""moucam encoder SPICE writer"""

import argparse
import json
import os
import sys

TOP = "moucam_encoder"
POWER = {"VDD": "VDD", "VSS": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
SUBCKT_PORTS = (
    ["CLK", "RST_N", "EN"]
    + [f"MM{bit}" for bit in range(16)]
    + [f"ADDR{bit}" for bit in range(4)]
    + ["HIT", "MULTI_HIT"]
)
KIT_SPICE = os.path.join(
    "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"
)


class NetlistError(Exception):
    pass


def progress(message):
    print(f"encoder_spice: {message}", flush=True)


def read_kit_ports(path):
    """Return {cell: [ports]} from the .subckt lines of a SPICE library."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error}") from error

    # join continuation lines
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt found in kit netlist {path}")
    return cells


def read_design(path, top):
    """Return the top module of a Yosys JSON netlist."""
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no 'modules' object")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}' object")
    return module


def port_nets(module):
    """Map every port bit to its subcircuit pin name."""
    nets = {}
    for name, port in module["ports"].items():
        bits = port.get("bits") if isinstance(port, dict) else None
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {name} has no bits")
        for index, bit in enumerate(bits):
            pin = name if len(bits) == 1 else f"{name}{index}"
            if pin not in SUBCKT_PORTS:
                raise NetlistError(f"port bit {pin} is not a pin of {TOP}")
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {pin} is tied to constant {bit!r}")
            if bit in nets:
                raise NetlistError(f"port bits {nets[bit]} and {pin} are the same net")
            nets[bit] = pin

    missing = [pin for pin in SUBCKT_PORTS if pin not in nets.values()]
    if missing:
        raise NetlistError(f"module has no port bit for {', '.join(missing)}")
    return nets


def net_name(bit, nets):
    if isinstance(bit, int):
        return nets.get(bit, f"n{bit}")
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    raise NetlistError(f"cannot map net {bit!r} to a node")


def instance_lines(module, kit, nets):
    lines = []
    for index, (name, cell) in enumerate(module["cells"].items()):
        if not isinstance(cell, dict) or not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"cell {name} has no connections")
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {name} has type {kind!r}, not in the kit netlist")
        connections = cell["connections"]

        # check pins against the kit cell
        extra = [pin for pin in connections if pin not in kit[kind]]
        if extra:
            raise NetlistError(f"cell {name} ({kind}) has pins {extra} that the kit cell lacks")

        # order pins as the kit cell
        nodes = []
        for pin in kit[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cannot map pin {pin} of cell {name} ({kind})")
            nodes.append(net_name(bits[0], nets))
        lines.append(f"Xu{index} {' '.join(nodes)} {kind}")
    if not lines:
        raise NetlistError("module has no cells")
    return lines


def wrap(words, width=78):
    """Split a SPICE line into continuation lines."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def write_netlist(json_path, kit_path, output_path, script_name):
    progress(f"reading kit cells from {kit_path}")
    kit = read_kit_ports(kit_path)
    progress(f"found {len(kit)} kit cells")

    progress(f"reading {json_path}")
    module = read_design(json_path, TOP)
    nets = port_nets(module)
    instances = instance_lines(module, kit, nets)
    progress(f"mapped {len(instances)} cells")

    text = [f"* {TOP} from {json_path}, generated by {script_name}, do not edit", ""]
    text += wrap([".subckt", TOP] + SUBCKT_PORTS + ["VDD", "VSS"])
    text += instances
    text += [f".ends {TOP}", ""]

    directory = os.path.dirname(output_path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(output_path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text))
    progress(f"wrote {output_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the synthesised encoder as a SPICE subcircuit.")
    parser.add_argument("--json", default="build/moucam_encoder.json", help="Yosys JSON netlist")
    parser.add_argument("--kit", help="kit standard-cell SPICE (default: from $PDK_ROOT)")
    parser.add_argument("--output", default="build/moucam_encoder.sp", help="SPICE file to write")
    args = parser.parse_args(argv)

    kit_path = args.kit
    if kit_path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("encoder_spice: error: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 1
        kit_path = os.path.join(pdk_root, KIT_SPICE)

    try:
        write_netlist(args.json, kit_path, args.output, "scripts/encoder_spice.py")
    except NetlistError as error:
        print(f"encoder_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
