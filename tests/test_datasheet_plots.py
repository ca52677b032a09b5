"""Datasheet figure parsing tests"""

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_plots as plots  # noqa: E402

RUN = os.path.join(CASES, "datasheet_run")
GARBLED = os.path.join(CASES, "datasheet_garbled")
WAVES = os.path.join(CASES, "datasheet_waves.txt")
WAVE_COLUMNS = [vector for _, vector in plots.WAVE_NODES]


def say(message):
    print(f"datasheet test: {message}", file=sys.stderr)


class Figures(unittest.TestCase):
    def test_known_values(self):
        say("reading known figures")
        log = os.path.join(RUN, "spec", "core", "tt_temp_-20.0_vdd_1.0", "run.log")
        figures = plots.read_figures(log, ["search_time_ns", "residual_ua"])
        self.assertEqual(figures, {"search_time_ns": 1.8347, "residual_ua": 0.039258})

    def test_unit_after_number_fails(self):
        say("refusing a figure with text after it")
        log = os.path.join(GARBLED, "spec", "core", "tt_temp_85.0_vdd_1.0", "run.log")
        with self.assertRaisesRegex(plots.DatasheetError, "not a number"):
            plots.read_figures(log, ["search_time_ns"])

    def test_missing_line_fails(self):
        say("refusing a log without the figure")
        log = os.path.join(RUN, "spec", "core", "tt_temp_85.0_vdd_1.32", "run.log")
        with self.assertRaisesRegex(plots.DatasheetError, "no line 'residual_ua"):
            plots.read_figures(log, ["residual_ua"])

    def test_missing_log_fails(self):
        say("refusing a missing log")
        with self.assertRaisesRegex(plots.DatasheetError, "no such log"):
            plots.read_figures(os.path.join(RUN, "absent.log"), ["search_time_ns"])


class Points(unittest.TestCase):
    def test_names(self):
        say("reading point names")
        point = plots.parse_point("ss_cold_temp_-20.0_vdd_1.32")
        self.assertEqual((point["process"], point["temp"], point["vdd"], point["sample"]),
                         ("ss", -20.0, 1.32, None))
        sample = plots.parse_point("ss_cold_temp_85_vdd_1.0_sample_41")
        self.assertEqual((sample["temp"], sample["sample"]), (85.0, 41))
        self.assertIsNone(plots.parse_point("ss_cold"))
        self.assertIsNone(plots.parse_point("ss_cold_temp_85"))

    def test_core_sweep(self):
        say("reading a core sweep")
        points = plots.read_core_sweep(RUN)
        found = {(p["temp"], p["vdd"]): p["search_time_ns"] for p in points}
        self.assertEqual(found, {(-20.0, 1.0): 1.8347, (85.0, 1.0): 2.0361, (85.0, 1.32): 1.2168})

    def test_sweep_without_points_fails(self):
        say("refusing a run with samples only")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(os.path.join(RUN, "spec", "core", "ss_cold_temp_85_vdd_1.0_sample_41"),
                            os.path.join(folder, "spec", "core", "ss_cold_temp_85_vdd_1.0_sample_41"))
            with self.assertRaisesRegex(plots.DatasheetError, "no core point"):
                plots.read_core_sweep(folder)

    def test_missing_run_fails(self):
        say("refusing a missing run folder")
        with self.assertRaisesRegex(plots.DatasheetError, "no such run folder"):
            plots.read_core_sweep(os.path.join(CASES, "no_such_run"))

    def test_garbled_point_fails(self):
        say("refusing a garbled core point")
        with self.assertRaisesRegex(plots.DatasheetError, "not a number"):
            plots.read_core_sweep(GARBLED)


class Samples(unittest.TestCase):
    def test_grouped_by_temperature(self):
        say("reading mismatch samples")
        samples = plots.read_samples(RUN)
        self.assertEqual(samples, {-20.0: [(2, 2.5, 0), (10, 2.25, 0)], 85.0: [(41, 3.02393, 2)]})

    def test_run_without_samples_fails(self):
        say("refusing a run without samples")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(os.path.join(RUN, "spec", "core", "tt_temp_85.0_vdd_1.0"),
                            os.path.join(folder, "spec", "core", "tt_temp_85.0_vdd_1.0"))
            with self.assertRaisesRegex(plots.DatasheetError, "no mismatch sample"):
                plots.read_samples(folder)

    def test_sample_without_log_fails(self):
        say("refusing a sample folder without its log")
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "spec", "core", "ss_cold_temp_-20_vdd_1.0_sample_7"))
            with self.assertRaisesRegex(plots.DatasheetError, "no such log"):
                plots.read_samples(folder)


class Energy(unittest.TestCase):
    def test_parts(self):
        say("reading the energy parts")
        energy = plots.read_energy(RUN)
        self.assertEqual(energy["energy_words_fj"], 1000)
        self.assertEqual(energy["energy_sl_drivers_fj"], 500)
        self.assertEqual(energy["fj_per_bit"], 7.8125)
        self.assertEqual(energy["corner"], "tt")

    def test_figure_printed_twice_fails(self):
        say("refusing a part printed twice")
        with self.assertRaisesRegex(plots.DatasheetError, "printed 2 times"):
            plots.read_energy(GARBLED)

    def test_parts_off_the_total_fail(self):
        say("refusing parts that miss the total")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(os.path.join(RUN, "spec", "energy"), os.path.join(folder, "spec", "energy"))
            log = os.path.join(folder, "spec", "energy", "tt", "run.log")
            with open(log) as source:
                text = source.read().replace("energy_words_fj = 1000", "energy_words_fj = 500")
            with open(log, "w") as target:
                target.write(text)
            with self.assertRaisesRegex(plots.DatasheetError, "add up to 1500"):
                plots.read_energy(folder)


class Waves(unittest.TestCase):
    def test_rising_crossing(self):
        say("finding the rising SEARCH_EN crossing")
        waves = plots.read_waves(WAVES, WAVE_COLUMNS)
        crossing = plots.rising_crossing(waves["time"], waves["v(search_en)"], 0.5, 0.0)
        self.assertAlmostEqual(crossing * 1e9, 31.5, places=6)

    def test_crossing_interpolates(self):
        say("interpolating a crossing between points")
        crossing = plots.rising_crossing([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6, 0.0)
        self.assertAlmostEqual(crossing, 1.5)

    def test_no_crossing_fails(self):
        say("refusing a signal that never rises")
        with self.assertRaisesRegex(plots.DatasheetError, "no rising crossing"):
            plots.rising_crossing([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.6, 0.0)

    def test_missing_column_fails(self):
        say("refusing a waveform file without a column")
        with self.assertRaisesRegex(plots.DatasheetError, r"no column v\(xw.xcore.kp2\)"):
            plots.read_waves(WAVES, ["v(xw.xcore.kp2)"])

    def test_garbled_value_fails(self):
        say("refusing a garbled waveform value")
        with self.assertRaisesRegex(plots.DatasheetError, "not a finite number"):
            plots.read_waves(os.path.join(CASES, "datasheet_waves_garbled.txt"), WAVE_COLUMNS)

    def test_missing_file_fails(self):
        say("refusing a missing waveform file")
        with self.assertRaisesRegex(plots.DatasheetError, "no such waveform file"):
            plots.read_waves(os.path.join(CASES, "absent_waves.txt"), WAVE_COLUMNS)


class Deck(unittest.TestCase):
    DECK = ".control\nsave v(a)\ntran 20p 70n\nrusage time\n.endc\n"

    def test_wrdata_after_tran(self):
        say("adding wrdata after tran")
        lines = plots.add_wrdata(self.DECK, ["v(a)", "v(b)"], "w.txt").splitlines()
        self.assertEqual(lines[2], "save v(a) v(b)")
        self.assertEqual(lines[3], "tran 20p 70n")
        self.assertEqual(lines[6], "wrdata w.txt v(a) v(b)")
        self.assertEqual(lines[7], "rusage time")

    def test_deck_without_tran_fails(self):
        say("refusing a deck without tran")
        with self.assertRaisesRegex(plots.DatasheetError, "0 tran lines"):
            plots.add_wrdata(".control\n.endc\n", ["v(a)"], "w.txt")

    def test_deck_with_two_tran_fails(self):
        say("refusing a deck with two tran lines")
        with self.assertRaisesRegex(plots.DatasheetError, "2 tran lines"):
            plots.add_wrdata(self.DECK + "tran 1p 2n\n", ["v(a)"], "w.txt")


if __name__ == "__main__":
    unittest.main()
