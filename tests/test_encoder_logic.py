"""Encoder logic testbench tests in Icarus"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import logic_bench  # noqa: E402

FAULT = os.path.join(ROOT, "tests", "faults", "encoder_priority_reversed.patch")


def copy_rtl(scratch, old=None, new=None):
    """Copy the RTL into scratch, with one line changed if asked; return its path."""
    with open(logic_bench.RTL, encoding="utf-8") as handle:
        text = handle.read()
    if old is not None:
        if old not in text:
            raise AssertionError(f"'{old}' is not in the RTL")
        text = text.replace(old, new)
    os.makedirs(os.path.join(scratch, "rtl"))
    path = os.path.join(scratch, "rtl", "moucam_encoder.sv")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


class EncoderLogic(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def test_rtl(self):
        print("\nencoder logic: the testbench on the RTL", file=sys.stderr)
        counts = logic_bench.simulate("rtl", [logic_bench.RTL], self.scratch)
        self.assertGreater(counts["checks"], 700)
        self.assertGreater(counts["reset_checks"], 100)
        self.assertEqual(counts["failures"], 0)
        self.assertEqual(counts["unknown_outputs"], 0)

    def test_gates(self):
        # The synthesised netlist holds the kit clock gate, so this also checks its mapping.
        print("encoder logic: the testbench on the synthesised netlist", file=sys.stderr)
        self.assertTrue(os.path.exists(logic_bench.GATES), f"{logic_bench.GATES} is missing; run make encoder first")
        sources = [logic_bench.GATES, *logic_bench.kit_models()]
        counts = logic_bench.simulate("gates", sources, self.scratch, flags=("-gno-specify",))
        self.assertGreater(counts["checks"], 700)
        self.assertEqual(counts["failures"], 0)
        self.assertEqual(counts["unknown_outputs"], 0)

    def test_catches_planted_fault(self):
        print("encoder logic: a copy with the planted priority fault", file=sys.stderr)
        copy = copy_rtl(self.scratch)
        with open(FAULT, encoding="utf-8") as handle:
            patched = subprocess.run(["patch", "-p1", "-d", self.scratch], stdin=handle,
                                     capture_output=True, text=True, check=False)
        self.assertEqual(patched.returncode, 0, patched.stdout + patched.stderr)
        counts = logic_bench.simulate("fault", [copy], self.scratch)
        self.assertGreater(counts["failures"], 0)

    def test_catches_ignored_enable(self):
        print("encoder logic: a copy whose address gate ignores EN", file=sys.stderr)
        copy = copy_rtl(self.scratch, ".GATE (EN && address_next != ADDR)", ".GATE (address_next != ADDR)")
        counts = logic_bench.simulate("enable", [copy], self.scratch)
        self.assertGreater(counts["failures"], 0)

    def test_catches_reset_left_out(self):
        print("encoder logic: a copy whose HIT register has no reset", file=sys.stderr)
        copy = copy_rtl(self.scratch, "            HIT       <= 1'b0;\n", "")
        counts = logic_bench.simulate("reset", [copy], self.scratch)
        self.assertGreater(counts["unknown_outputs"], 0)

    def test_bad_vector_files_fail(self):
        print("encoder logic: missing, empty and garbled vector files", file=sys.stderr)
        empty = os.path.join(self.scratch, "empty.txt")
        garbled = os.path.join(self.scratch, "garbled.txt")
        with open(empty, "w", encoding="utf-8") as handle:
            handle.write("// no vectors\n")
        with open(garbled, "w", encoding="utf-8") as handle:
            handle.write("fffe_1_0_0\nfffd_1_0_q\n")
        for vectors in (os.path.join(self.scratch, "missing.txt"), empty, garbled):
            with self.subTest(vectors), self.assertRaises(logic_bench.BenchError):
                logic_bench.simulate("rtl", [logic_bench.RTL], self.scratch, vectors=vectors)

    def test_incomplete_output_fails(self):
        print("encoder logic: output with a figure missing or checking nothing", file=sys.stderr)
        whole = "logic_bench: checks = 10\nlogic_bench: reset_checks = 4\nfailures = 0\nunknown_outputs = 0\n"
        self.assertEqual(logic_bench.parse_output(whole)["checks"], 10)
        for text in (whole.replace("failures = 0\n", ""), whole.replace("checks = 10", "checks = 0"),
                     whole + "failures = 0\n", ""):
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.parse_output(text)


if __name__ == "__main__":
    unittest.main()
