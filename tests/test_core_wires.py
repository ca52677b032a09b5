"""Core wire report tests"""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "core_wires.py")
CASES = os.path.join(ROOT, "tests", "cases")
CORE = os.path.join(CASES, "core_wires_core.spice")
CELL = os.path.join(CASES, "core_wires_cell.spice")


def run(core=CORE, cell=CELL):
    result = subprocess.run([sys.executable, SCRIPT, core, cell], capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


class SmallCase(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("\ncore_wires: reading the small case", file=sys.stderr)
        cls.result, cls.figures = run()

    def test_succeeds(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)

    def test_column_mean_and_spread(self):
        # SL0 to SL3 carry 1, 2, 3 and 2 fF, so no bit alone and no sum of the four gives the figures.
        self.assertAlmostEqual(self.figures["sl_ff_per_bit"], 2.0, places=3)
        self.assertAlmostEqual(self.figures["sl_ff_spread"], 2.0, places=3)

    def test_coupling_counts_on_both_nets(self):
        self.assertAlmostEqual(self.figures["bl_ff_per_bit"], 1.7, places=3)
        self.assertAlmostEqual(self.figures["blb_ff_per_bit"], 1.0, places=3)

    def test_units_are_read(self):
        self.assertAlmostEqual(self.figures["rbl_ff_per_bit"], 4.0, places=3)
        self.assertAlmostEqual(self.figures["slb_ff_per_bit"], 0.5, places=3)

    def test_cell_lines_count_the_shield(self):
        self.assertAlmostEqual(self.figures["ml_ff_per_bit"], 3.25, places=3)
        self.assertAlmostEqual(self.figures["sml_ff_per_bit"], 1.0, places=3)
        self.assertAlmostEqual(self.figures["ml_sml_ff_per_bit"], 0.25, places=3)

    def test_core_lines(self):
        self.assertAlmostEqual(self.figures["ml_ff_core"], 12.8, places=3)
        self.assertAlmostEqual(self.figures["sml_ff_core"], 10.8, places=3)
        self.assertAlmostEqual(self.figures["ml_sml_ff_core"], 0.8, places=3)

    def test_node_d(self):
        self.assertAlmostEqual(self.figures["d_ff"], 0.8, places=3)
        self.assertAlmostEqual(self.figures["d_kp_ff"], 0.3, places=3)


class SwappedInputs(unittest.TestCase):
    def test_cell_given_as_core_fails(self):
        print("\ncore_wires: the two netlists given in the wrong order", file=sys.stderr)
        result, _ = run(core=CELL, cell=CORE)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no subcircuit moucam_core", result.stderr)


class BadInput(unittest.TestCase):
    def test_missing_netlist_fails(self):
        print("\ncore_wires: a missing netlist", file=sys.stderr)
        result, figures = run(core=os.path.join(CASES, "no_such_core.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)
        self.assertEqual(figures, {})

    def test_garbled_value_fails(self):
        print("\ncore_wires: a capacitor with no value", file=sys.stderr)
        result, figures = run(core=os.path.join(CASES, "core_wires_garbled.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read the value", result.stderr)
        self.assertEqual(figures, {})

    def test_netlist_without_wires_fails(self):
        print("\ncore_wires: a netlist extracted without capacitance", file=sys.stderr)
        result, figures = run(core=os.path.join(CASES, "core_wires_no_wires.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no wire capacitor", result.stderr)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
