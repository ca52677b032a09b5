"""Encoder function tests in Icarus"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tests", "encoder_bench.sv")
RTL = os.path.join(ROOT, "rtl", "moucam_encoder.sv")
GATES = os.path.join(ROOT, "build", "moucam_encoder_gates.v")
KIT_VERILOG = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")


def simulate(sources, extra_flags=()):
    """Compile and run the bench; return (errors, checks, output)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed, so the encoder cannot be simulated")
    with tempfile.TemporaryDirectory() as scratch:
        image = os.path.join(scratch, "bench.vvp")
        compiled = subprocess.run(
            ["iverilog", "-g2012", *extra_flags, "-o", image, BENCH, *sources],
            capture_output=True, text=True, check=False,
        )
        if compiled.returncode != 0:
            raise AssertionError(f"iverilog failed:\n{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=False)
    output = run.stdout + run.stderr
    errors = re.search(r"^encoder_bench: errors = (\d+)$", output, re.M)
    checks = re.search(r"^encoder_bench: checks = (\d+)$", output, re.M)
    if run.returncode != 0 or errors is None or checks is None:
        raise AssertionError(f"the bench did not finish:\n{output}")
    return int(errors.group(1)), int(checks.group(1)), output


class EncoderFunction(unittest.TestCase):
    def test_rtl(self):
        print("\nencoder logic: simulating the RTL", file=sys.stderr)
        errors, checks, output = simulate([RTL])
        self.assertGreater(checks, 1000)
        self.assertEqual(errors, 0, output)

    def test_gates(self):
        # The synthesised netlist holds the kit clock gate, so this also checks its mapping.
        print("encoder logic: simulating the synthesised netlist", file=sys.stderr)
        self.assertTrue(os.path.exists(GATES), f"{GATES} is missing; run make encoder first")
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT is not set, so the kit cell models cannot be read")
        models = os.path.join(pdk_root, KIT_VERILOG)
        sources = [GATES, os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v")]
        errors, checks, output = simulate(sources, ["-gno-specify"])
        self.assertGreater(checks, 1000)
        self.assertEqual(errors, 0, output)

    def test_catches_reversed_pair(self):
        # give word 4 priority over words 0 to 3 in a copy of the RTL
        print("encoder logic: simulating a copy with the priority of word 4 reversed", file=sys.stderr)
        with open(RTL, encoding="utf-8") as handle:
            text = handle.read()
        original = "if (!hit_next) address_next = 4'(w);"
        self.assertIn(original, text)
        with tempfile.TemporaryDirectory() as scratch:
            copy = os.path.join(scratch, "moucam_encoder.sv")
            with open(copy, "w", encoding="utf-8") as handle:
                handle.write(text.replace(original, "if (!hit_next || w == 4) address_next = 4'(w);"))
            errors, _, _ = simulate([copy])
        self.assertGreater(errors, 0)

    def test_catches_ignored_enable(self):
        print("encoder logic: simulating a copy whose address gate ignores EN", file=sys.stderr)
        with open(RTL, encoding="utf-8") as handle:
            text = handle.read()
        original = ".GATE (EN && address_next != ADDR)"
        self.assertIn(original, text)
        with tempfile.TemporaryDirectory() as scratch:
            copy = os.path.join(scratch, "moucam_encoder.sv")
            with open(copy, "w", encoding="utf-8") as handle:
                handle.write(text.replace(original, ".GATE (address_next != ADDR)"))
            errors, _, _ = simulate([copy])
        self.assertGreater(errors, 0)


if __name__ == "__main__":
    unittest.main()
