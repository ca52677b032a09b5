#!/usr/bin/env python3
"""Encoder logic testbench runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tests", "logic_bench.sv")
RTL = os.path.join(ROOT, "rtl", "moucam_encoder.sv")
GATES = os.path.join(ROOT, "build", "moucam_encoder_gates.v")
VECTORS = os.path.join(ROOT, "tests", "cases", "encoder_vectors.txt")
KIT_VERILOG = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
FIGURES = ("checks", "reset_checks", "failures", "unknown_outputs")


class BenchError(Exception):
    """The testbench could not be compiled or run, or its output is incomplete."""


def kit_models():
    """Return the kit's cell and primitive models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit cell models cannot be read")
    models = os.path.join(pdk_root, KIT_VERILOG)
    files = [os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v")]
    for path in files:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    return files


def parse_output(text):
    """Return the bench's counts from its printed lines, failing on any that is missing."""
    counts = {}
    for name in FIGURES:
        pattern = rf"^(?:logic_bench: )?{name} = (\d+)$"
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise BenchError(f"the testbench printed {len(found)} lines of {name}, not one")
        counts[name] = int(found[0])
    if counts["checks"] == 0 or counts["reset_checks"] == 0:
        raise BenchError("the testbench checked nothing")
    return counts


def simulate(name, sources, work, vectors=VECTORS, flags=()):
    """Compile and run the testbench on one netlist in work; return its counts."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed, so the encoder cannot be simulated")
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")

    # compile
    image = os.path.join(work, f"logic_bench_{name}.vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", *flags, "-o", image, BENCH, *sources],
        capture_output=True, text=True, check=False,
    )
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the {name} netlist:\n{compiled.stderr}")

    # run
    run = subprocess.run(
        ["vvp", "-n", image, f"+vectors={vectors}"],
        capture_output=True, text=True, check=False, timeout=600,
    )
    output = run.stdout + run.stderr
    with open(os.path.join(work, f"logic_bench_{name}.log"), "w", encoding="utf-8") as handle:
        handle.write(output)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with code {run.returncode} on the {name} netlist:\n{output}")
    return parse_output(output)


def netlists():
    """Return each netlist's name, sources and compile flags."""
    # Timing checks are left out, since the gate netlist carries no delays.
    return [
        ("rtl", [RTL], ()),
        ("gates", [GATES, *kit_models()], ("-gno-specify",)),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "run", "logic_bench")))
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)

    # run each netlist and add up
    totals = dict.fromkeys(FIGURES, 0)
    try:
        for name, sources, flags in netlists():
            print(f"logic_bench: simulating the {name} netlist", flush=True)
            counts = simulate(name, sources, arguments.out, flags=flags)
            print(f"logic_bench: {name}: " + ", ".join(f"{key} {value}" for key, value in counts.items()), flush=True)
            for key in FIGURES:
                totals[key] += counts[key]
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
