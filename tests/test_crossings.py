"""Crossings runner tests"""

import os
import stat
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import run_crossings  # noqa: E402

PERIPH = (
    "periph: measuring\n"
    "t_sd_rise           =  1.008600e-08\n"
    "sl_settle_ns = 0.82142\n"
    "write_errors = 0\n"
    "read_errors = 1\n"
    "read_time_ns = 1.2024\n"
    "sl_energy_fj = 32.242\n"
)


class ParseFigures(unittest.TestCase):
    def test_known_line(self):
        print("\ncrossings: parsing a periph line", file=sys.stderr)
        figures = run_crossings.parse_figures("periph", PERIPH)
        self.assertEqual(figures["sl_settle_ns"], "0.82142")
        self.assertEqual(figures["read_errors"], "1")
        self.assertEqual(figures["read_time_ns"], "1.2024")

    def test_meas_line_is_not_a_figure(self):
        text = PERIPH.replace("sl_settle_ns = 0.82142", "sl_settle_ns        =  8.2142e-01 at= 1e-08")
        with self.assertRaises(run_crossings.RunError):
            run_crossings.parse_figures("periph", text)

    def test_missing_output(self):
        with self.assertRaises(run_crossings.RunError):
            run_crossings.parse_figures("periph", "ngspice: fatal error\n")

    def test_missing_figure(self):
        with self.assertRaises(run_crossings.RunError) as caught:
            run_crossings.parse_figures("periph", PERIPH.replace("sl_settle_ns = 0.82142\n", ""))
        self.assertIn("sl_settle_ns", str(caught.exception))

    def test_garbled_figure(self):
        with self.assertRaises(run_crossings.RunError):
            run_crossings.parse_figures("periph", PERIPH.replace("sl_settle_ns = 0.82142", "sl_settle_ns = fail"))

    def test_missed_rows(self):
        text = "row search_time, missed on the schematic: 3.2 ns (at most 3.0) at ss_cold\nrow x, met\n"
        self.assertEqual(len(run_crossings.missed_rows(text)), 1)


class CrossingList(unittest.TestCase):
    def test_every_crossing_of_the_ranges(self):
        settings = {name: (corner, at) for name, corner, at in run_crossings.CROSSINGS}
        self.assertEqual(settings["ss_1v00_85c"], ("ss_cold", ("vdd=1.0", "temp=85")))
        self.assertEqual(settings["ff_1v32_m20c"], ("ff_hot", ("vdd=1.32", "temp=-20")))
        self.assertEqual(settings["ff_1v00_85c"], ("ff_hot", ("vdd=1.0", "temp=85")))
        self.assertEqual(settings["tt_1v00_27c"], ("tt", ("vdd=1.0", "temp=27")))
        self.assertEqual(settings["tt_1v32_27c"], ("tt", ("vdd=1.32", "temp=27")))
        self.assertEqual(sorted(run_crossings.FIGURES), ["cell_write", "core", "periph", "startup"])


FAKE_SIGNOFF = """#!/usr/bin/env python3
import os
import sys
bench = sys.argv[3]
out = sys.argv[sys.argv.index("--out") + 1]
if "{fail}" and bench == "{fail}":
    print("SIGNOFF ERROR: at.vdd takes numbers")
    sys.exit(2)
figures = {{
    "cell_write": ["margin_mv = 150"],
    "periph": ["sl_settle_ns = 0.8", "write_errors = 0", "read_errors = 0", "read_time_ns = 1.2"],
    "core": ["search_time_ns = 2.5", "residual_ua = 0.3", "wrong_decisions = 0", "extra_edges = 0"],
    "startup": ["errors = 0", "match_time_ns = 2.1", "mismatch_time_ns = 1.9", "overlap_word_ua = 0.05"],
}}
folder = os.path.join(out, "spec", bench, "corner")
os.makedirs(folder)
with open(os.path.join(folder, "run.log"), "w") as handle:
    handle.write("\\n".join(figures[bench]) + "\\n")
print(bench + " corner: and 19 more")
print("row search_time, missed on the schematic: 3.1 ns (at most 3) at x")
sys.exit(1)
"""


class WholeRun(unittest.TestCase):
    def run_with(self, fail):
        with tempfile.TemporaryDirectory() as scratch:
            fake = os.path.join(scratch, "signoff")
            with open(fake, "w", encoding="utf-8") as handle:
                handle.write(FAKE_SIGNOFF.format(fail=fail))
            os.chmod(fake, os.stat(fake).st_mode | stat.S_IEXEC)
            return run_crossings.main(["--out", os.path.join(scratch, "out"), "--jobs", "2", "--signoff", fake])

    def test_missed_rows_still_run(self):
        print("\ncrossings: whole run with a stand-in signoff that misses a row", file=sys.stderr)
        self.assertEqual(self.run_with(""), 0)

    def test_run_that_cannot_run_fails(self):
        print("crossings: whole run with a stand-in signoff that cannot run core", file=sys.stderr)
        self.assertEqual(self.run_with("core"), 1)


if __name__ == "__main__":
    unittest.main()
