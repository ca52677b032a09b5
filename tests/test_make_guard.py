"""make sim and make mc range guard tests"""

import os
import shutil
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def dry_make(target, *assignments):
    """Run make in its dry form, so no recipe and no simulation runs."""
    if shutil.which("make") is None:
        raise AssertionError("make is not installed")
    print(f"make guard: make -n {target} {' '.join(assignments)}", file=sys.stderr)
    return subprocess.run(
        ["make", "--no-print-directory", "-n", target, *assignments],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


class RefusesOutOfRange(unittest.TestCase):
    def assert_refused(self, target, assignment, words):
        result = dry_make(target, assignment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("signoff sim", result.stdout)
        errors = [line for line in result.stderr.splitlines() if line.strip()]
        self.assertEqual(len(errors), 1, result.stderr)
        self.assertIn(words, errors[0])

    def test_supply_high(self):
        self.assert_refused("sim", "VDD=2.0", "VDD=2.0 is outside the supply range of 1.0 to 1.32 V")

    def test_supply_just_above(self):
        self.assert_refused("sim", "VDD=1.33", "outside the supply range")

    def test_supply_just_below(self):
        self.assert_refused("sim", "VDD=0.99", "outside the supply range")

    def test_supply_not_a_number(self):
        self.assert_refused("sim", "VDD=1.0V", "outside the supply range")

    def test_temperature_hot(self):
        self.assert_refused("sim", "TEMP=86", "TEMP=86 is outside the temperature range of -20 to 85 C")

    def test_temperature_cold(self):
        self.assert_refused("sim", "TEMP=-21", "outside the temperature range")

    def test_mc_supply(self):
        self.assert_refused("mc", "VDD=1.5", "VDD=1.5 is outside the supply range")


class AcceptsInRange(unittest.TestCase):
    def assert_accepted(self, target, assignments, flags):
        result = dry_make(target, *assignments)
        self.assertEqual(result.returncode, 0, result.stderr)
        commands = [line for line in result.stdout.splitlines() if line.startswith("signoff sim")]
        self.assertTrue(commands, result.stdout)
        for flag in flags:
            self.assertIn(flag, commands[0])

    def test_sim_at_both_ends(self):
        self.assert_accepted("sim", ["CORNER=ss", "VDD=1.0", "TEMP=-20"],
                             ["--corner ss_cold", "--at vdd=1.0", "--at temp=-20"])
        self.assert_accepted("sim", ["CORNER=ff", "VDD=1.32", "TEMP=85"],
                             ["--corner ff_hot", "--at vdd=1.32", "--at temp=85"])

    def test_sim_corner_defaults(self):
        self.assert_accepted("sim", [], ["macro --corner tt"])

    def test_mc(self):
        self.assert_accepted("mc", ["VDD=1.0"], ["core --corner ss_cold", "--at vdd=1.0"])


if __name__ == "__main__":
    unittest.main()
