# moucam model tests

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moucam import agreement, blocks, model  # noqa: E402

FEMTO = 1e-15
MICRO = 1e-6


def constant_parameters(vdd=1.0, current=10 * MICRO, caps=None):
    """Parameters whose every node is driven by a constant current towards its end of a match.

    Each node then ramps at I/C from the start, so it crosses VDD/2 after C (VDD/2) / I.
    """
    points = 9
    tables = {name: np.zeros((points, points)) for name in model.TABLE_NAMES}
    for name, sign in (("senb", -1), ("search", 1), ("ml", 1), ("d", -1), ("sp", 1), ("spb", -1),
                       ("clear", 1), ("mm", -1)):
        tables[name] = np.full((points, points), sign * current)
    node_caps = {"c_search": 10, "c_ml": 30, "c_sml": 30, "c_d": 20, "c_kp": 5, "c_mismatch": 10,
                 "c_sp": 30, "c_spb": 5, "c_qb": 5, "c_mm": 40, "c_senb_ctrl": 4, "c_senb_word": 1}
    node_caps.update(caps or {})
    curves = {}
    for name in model.CAP_NAMES:
        curves[name] = np.full(len(model.CAP_BIASES), node_caps.get(name, 1.0) * FEMTO)
    for name in model.COUPLING_NAMES:
        curves[name] = np.zeros(1)
    spread = {"sigma_gap_mv": 5.0, "sigma_match_share": 0.05}
    return model.Parameters.from_blocks(tables, curves, vdd, spread)


def stage_time(cap_ff, vdd, current):
    return cap_ff * FEMTO * vdd / 2 / current - model.INPUT_EDGE_S / 2


class StageTimes(unittest.TestCase):
    def test_constant_current_stages(self):
        print("model: stages of known C, swing and I")
        parameters = constant_parameters()
        decision = model.decide(parameters, 0)
        self.assertTrue(decision.match)
        self.assertAlmostEqual(decision.gate, stage_time(10, 1.0, 10 * MICRO), delta=5e-12)
        self.assertAlmostEqual(decision.trip, stage_time(20, 1.0, 10 * MICRO), delta=5e-12)
        self.assertAlmostEqual(decision.decision, stage_time(30, 1.0, 10 * MICRO), delta=5e-12)
        self.assertAlmostEqual(decision.output, stage_time(40, 1.0, 10 * MICRO), delta=5e-12)

    def test_time_follows_capacitance_and_supply(self):
        print("model: a stage doubles with its capacitance and its swing")
        one = model.decide(constant_parameters(caps={"c_mm": 40}), 0).output
        two = model.decide(constant_parameters(caps={"c_mm": 80}), 0).output
        self.assertAlmostEqual(two + model.INPUT_EDGE_S / 2, 2 * (one + model.INPUT_EDGE_S / 2), delta=1e-11)
        high = model.decide(constant_parameters(vdd=1.32), 0).output
        self.assertAlmostEqual(high, stage_time(40, 1.32, 10 * MICRO), delta=5e-12)

    def test_wrong_direction_never_crosses(self):
        print("model: a node driven the wrong way never decides")
        parameters = constant_parameters()
        parameters.tables["sp"] = model.Table(-parameters.raw_tables["sp"], 1.0)
        decision = model.decide(parameters, 0)
        self.assertTrue(math.isinf(decision.decision))
        self.assertTrue(math.isinf(decision.output))


class Tables(unittest.TestCase):
    def test_table_across_zero_is_linear(self):
        print("model: a current table crossing zero interpolates linearly")
        grid = np.linspace(0, 1.2, 7)
        values = np.tile(2e-6 * (grid - 0.5), (7, 1)) + np.add.outer(grid, grid) * 0
        table = model.Table(values, 1.2)
        for vin, vout in ((0.1, 0.45), (0.77, 0.41), (1.2, 0.59), (0.0, 0.5)):
            self.assertAlmostEqual(table(vin, vout), 2e-6 * (vout - 0.5), delta=1e-15)
        for vin, vout in ((0.0, 0.0), (0.6, 1.2), (1.2, 0.8)):
            self.assertAlmostEqual(table(vin, vout), 2e-6 * (vout - 0.5), delta=1e-15)
        self.assertAlmostEqual(table(0.3, 1.1), math.sqrt(2e-6 * 0.5 * 2e-6 * 0.7), delta=1e-15)

    def test_exponential_table_in_log(self):
        print("model: a subthreshold table interpolates in log current")
        grid = np.linspace(0, 1.0, 11)
        values = np.tile(1e-6 * np.exp(-grid / 0.05), (11, 1))
        table = model.Table(values, 1.0)
        self.assertAlmostEqual(table(0.5, 0.125) / (1e-6 * math.exp(-2.5)), 1.0, delta=1e-6)

    def test_grid_interpolation_of_a_linear_function(self):
        print("model: bilinear interpolation over the supply and temperature grid")

        def plane(vdd, temp):
            return 3.0 * vdd - 0.01 * temp + 1.0

        for vdd, temp in ((1.0, -20), (1.1, 0.0), (1.26, 50.0), (1.32, 85), (1.2, 27)):
            self.assertAlmostEqual(float(model.interpolate(plane, vdd, temp)), plane(vdd, temp), places=9)

    def test_bracket_weights(self):
        low, high, weight = model.bracket(model.GRID_VDD, 1.1)
        self.assertEqual((low, high), (1.0, 1.2))
        self.assertAlmostEqual(weight, 0.5)
        self.assertEqual(model.bracket(model.GRID_TEMP, 85.0), (85.0, 85.0, 0.0))
        self.assertEqual(model.bracket(model.GRID_TEMP, 27.0), (27.0, 27.0, 0.0))

    def test_crossing_edges(self):
        print("model: crossings of a rising and a falling edge")
        times = np.linspace(0, 1e-9, 11)
        rising = np.linspace(0, 1, 11)
        self.assertAlmostEqual(model.crossing(times, rising, 0.55, True), 0.55e-9, delta=1e-15)
        self.assertIsNone(model.crossing(times, rising, 0.55, False))
        self.assertAlmostEqual(model.crossing(times, rising[::-1], 0.25, False), 0.75e-9, delta=1e-15)


class Energy(unittest.TestCase):
    def test_known_budget_lines(self):
        print("model: energy lines of a known budget")
        parameters = constant_parameters(vdd=1.2)
        match = model.Decision(True, 0.1e-9, 1e-9, 1.5e-9, 2e-9, 0.5, 0.0, 0.03, math.inf)
        lines = model.energy_lines(parameters, [match] * 16, changed=2)
        self.assertAlmostEqual(lines["ml_sml"], 16 * 30 * FEMTO * 0.5 * 1.2, delta=1e-18)
        self.assertAlmostEqual(lines["mm_stages"], 2 * (40 + 5) * FEMTO * 1.44, delta=1e-18)
        self.assertAlmostEqual(lines["encoder"], 142 * FEMTO, delta=1e-18)
        control = 4 * (16 * FEMTO + model.LINE_WIRE_F) * 1.44
        self.assertAlmostEqual(lines["control_lines"], control, delta=1e-18)
        self.assertAlmostEqual(lines["pair_sink"], 10 * MICRO * 1.4e-9 * 1.2 * 16, delta=1e-18)


class WrongDecisions(unittest.TestCase):
    def decision(self, match, gap=0.0, race=0.0):
        return model.Decision(match, 0, 0, 0, 1e-9, 0.4, 0.0, gap, race)

    def test_tail_sign(self):
        print("model: wrong-decision chance from the normal tails")
        good = model.wrong_probability([self.decision(True, gap=0.015)], 0.005, 1e-10)
        bad = model.wrong_probability([self.decision(True, gap=-0.015)], 0.005, 1e-10)
        self.assertAlmostEqual(good, 1.3499e-3, delta=1e-6)
        self.assertAlmostEqual(bad, 1 - 1.3499e-3, delta=1e-6)
        race = model.wrong_probability([self.decision(False, race=2e-10)], 0.005, 1e-10)
        self.assertAlmostEqual(race, 0.02275, delta=1e-5)

    def test_words_combine_in_either_order(self):
        words = [self.decision(True, gap=0.01), self.decision(False, race=1e-10)]
        one = model.wrong_probability(words, 0.005, 1e-10)
        two = model.wrong_probability(words[::-1], 0.005, 1e-10)
        self.assertAlmostEqual(one, two, places=15)
        self.assertAlmostEqual(one, 1 - (1 - 0.02275) * (1 - 0.15866), delta=1e-4)


class Worst(unittest.TestCase):
    def test_latest_word_sets_the_time(self):
        print("model: the latest word's decision sets the search time")
        parameters = constant_parameters()
        late = model.Decision(False, 0, 0, 1e-9, 3e-9, 0.3, 0.2, 0.0, 1e-9)
        early = model.Decision(True, 0, 0, 1e-9, 2e-9, 0.4, 0.0, 0.03, math.inf)
        for order in ((late, early), (early, late)):
            table = {0: order[0], 1: order[1]}
            words = [model.KEY] + [model.KEY ^ 1] * 15
            time = model.evaluate(parameters, words, model.KEY if order[0].match else model.KEY ^ 1,
                                  decide_one=lambda n: table[0 if n == 0 else 1])[0]
            self.assertEqual(time, 3e-9)

    def test_agreement_takes_each_case(self):
        errors = agreement.errors({"match": 2.2, "far": 2.0}, {"match": 2.0, "far": 2.0})
        self.assertAlmostEqual(errors["match"], 10.0)
        self.assertAlmostEqual(errors["far"], 0.0)
        errors = agreement.errors({"match": 2.0, "far": 1.8}, {"match": 2.0, "far": 2.0})
        self.assertAlmostEqual(max(errors.values()), 10.0)


CORE_LOG = """search 3 match: decision 1.96 ns, mm 2.40 ns, ml 0.417 V, sml 0.0175 V, mismatch peak 0.03 V
search 4 mismatch: decision 1.87 ns, mm 2.23 ns, ml 0.381 V, sml 0.299 V, sp peak 0.17 V
search 5 match: decision 1.96 ns, mm 2.43 ns, ml 0.417 V, sml 0.0175 V, mismatch peak 0.03 V
search 6 mismatch: decision 1.87 ns, mm 2.24 ns, ml 0.381 V, sml 0.300 V, sp peak 0.17 V
search_time_ns = 2.43
"""


class CoreLog(unittest.TestCase):
    def test_reads_each_case(self):
        print("agreement: core testbench log")
        times, levels = agreement.read_core(CORE_LOG)
        self.assertEqual(times, {"match": 2.43, "far": 2.23, "near": 2.24})
        self.assertAlmostEqual(levels["vd_mv"], 417)
        swapped = CORE_LOG.replace("mm 2.40", "mm 2.50")
        self.assertEqual(agreement.read_core(swapped)[0]["match"], 2.50)

    def test_missing_search_fails(self):
        text = "\n".join(line for line in CORE_LOG.splitlines() if not line.startswith("search 4"))
        with self.assertRaises(blocks.BenchError):
            agreement.read_core(text)

    def test_missing_crossing_fails(self):
        with self.assertRaises(blocks.BenchError):
            agreement.read_core(CORE_LOG.replace("mm 2.23 ns", "mm 100 ns"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(blocks.BenchError):
            agreement.read_core(CORE_LOG.replace("search_time_ns = 2.43", "search_time_ns = 2.4.3"))


MACRO_LOG = """search 2 word 0 match: 2.70 ns
search 3 word 0 mismatch: 2.40 ns
search 4 word 15 match: 2.74 ns
search 5 word 15 mismatch: 2.52 ns
match_ns = 2.74
mismatch_ns = 2.52
search_time_ns = 2.74
late_edges = 0
search_errors = 0
"""


class MacroLog(unittest.TestCase):
    def test_reads_slowest_edge_of_each_case(self):
        print("agreement: macro testbench log")
        times, figures = agreement.read_macro(MACRO_LOG)
        self.assertEqual(times, {"match": 2.74, "single": 2.52})
        self.assertEqual(figures["late_edges"], 0)

    def test_wrong_decision_fails(self):
        with self.assertRaises(blocks.BenchError):
            agreement.read_macro(MACRO_LOG.replace("search_errors = 0", "search_errors = 1"))

    def test_missing_case_fails(self):
        text = "\n".join(line for line in MACRO_LOG.splitlines() if "mismatch:" not in line)
        with self.assertRaises(blocks.BenchError):
            agreement.read_macro(text)

    def test_missing_edge_fails(self):
        with self.assertRaises(blocks.BenchError):
            agreement.read_macro(MACRO_LOG.replace("search_time_ns = 2.74", "search_time_ns = 100"))

    def test_missing_figure_fails(self):
        text = "\n".join(line for line in MACRO_LOG.splitlines() if not line.startswith("late_edges"))
        with self.assertRaises(blocks.BenchError):
            agreement.read_macro(text)

    def test_garbled_figure_fails(self):
        with self.assertRaises(blocks.BenchError):
            agreement.read_macro(MACRO_LOG.replace("late_edges = 0", "late_edges = 0.0.1"))

    def test_unknown_argument_is_refused(self):
        self.assertEqual(agreement.main(["--core"]), 2)


def write_sweep(path, vdd, points, garble=False, drop=False):
    grid = np.linspace(0, vdd, points)
    lines = [" v-sweep i(vx)"]
    for _ in range(points):
        for v in grid:
            lines.append(f" {v:.8e} {1e-6 * v:.8e}")
    if drop:
        del lines[5]
    if garble:
        lines[7] = " 1.0e-01 1.2.3e-06"
    Path(path).write_text("\n".join(lines) + "\n")


def cap_log(drop=None, garble=None):
    lines = []
    for name in blocks.CAPS:
        for bias in blocks.CAP_BIASES:
            lines.append(f"cap {name} {bias} 1.5e-15")
    for name in blocks.COUPLINGS:
        lines.append(f"couple {name} 1 2.0e-16")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if garble:
        lines = [garble if line.startswith(garble.split(" x")[0]) else line for line in lines]
    return "\n".join(lines)


class BlockOutput(unittest.TestCase):
    def test_sweep_reads(self):
        print("blocks: sweep files and capacitance lines")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            write_sweep(path, 1.0, 5)
            table = blocks.read_table(path, 1.0, points=5)
            self.assertEqual(table.shape, (5, 5))
            self.assertAlmostEqual(table[3, 2], 0.5e-6)

    def test_sweep_missing_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            write_sweep(path, 1.0, 5, drop=True)
            with self.assertRaises(blocks.BenchError):
                blocks.read_table(path, 1.0, points=5)

    def test_sweep_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            write_sweep(path, 1.0, 5, garble=True)
            with self.assertRaises(blocks.BenchError):
                blocks.read_table(path, 1.0, points=5)

    def test_sweep_missing_file_fails(self):
        with self.assertRaises(blocks.BenchError):
            blocks.read_table("/nonexistent/table.txt", 1.0)

    def test_capacitances_read(self):
        caps = blocks.read_caps(cap_log())
        self.assertAlmostEqual(caps["c_ml"][2], 1.5e-15)
        self.assertAlmostEqual(caps["k_en_senb"][0], 2e-16)

    def test_capacitance_missing_line_fails(self):
        with self.assertRaises(blocks.BenchError):
            blocks.read_caps(cap_log(drop="cap c_ml 0.5"))

    def test_capacitance_garbled_line_fails(self):
        with self.assertRaises(blocks.BenchError):
            blocks.read_caps(cap_log(garble="cap c_ml 0.5 x1.5e-15"))

    def test_negative_node_capacitance_fails(self):
        with self.assertRaises(blocks.BenchError):
            blocks.read_caps(cap_log().replace("cap c_d 0.3 1.5e-15", "cap c_d 0.3 -1.5e-15"))


TABLE_HEAD = "# test table\nprocess,vdd,temp,name,values\n"


class CommittedTable(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "params.csv"
        path.write_text(text)
        return path

    def test_missing_table_fails(self):
        print("model: missing and garbled rows of the parameter table")
        with self.assertRaises(model.TableError):
            model.read_table(Path(tempfile.mkdtemp()) / "params.csv")

    def test_no_header_fails(self):
        with self.assertRaises(model.TableError):
            model.read_table(self.write("tt,1.2,27,c_ml,1e-15\n"))

    def test_garbled_row_fails(self):
        with self.assertRaises(model.TableError):
            model.read_table(self.write(TABLE_HEAD + "tt,1.2,27,c_ml,1e-15 2e-1x5\n"))

    def test_short_row_fails(self):
        with self.assertRaises(model.TableError):
            model.read_table(self.write(TABLE_HEAD + "tt,1.2,27,c_ml\n"))

    def test_missing_parameter_fails(self):
        rows = {name: [0.0] * 81 for name in model.TABLE_NAMES}
        rows.update({name: [1e-15] * 5 for name in model.CAP_NAMES})
        rows.update({name: [0.0] for name in model.COUPLING_NAMES})
        model.Parameters.from_rows(rows, 1.0)
        del rows["ml"]
        with self.assertRaises(model.TableError):
            model.Parameters.from_rows(rows, 1.0)

    def test_table_not_square_fails(self):
        rows = {name: [0.0] * 81 for name in model.TABLE_NAMES}
        rows.update({name: [1e-15] * 5 for name in model.CAP_NAMES})
        rows.update({name: [0.0] for name in model.COUPLING_NAMES})
        rows["sp"] = [0.0] * 80
        with self.assertRaises(model.TableError):
            model.Parameters.from_rows(rows, 1.0)


class Arguments(unittest.TestCase):
    def test_ranges(self):
        print("model: ValueError outside the valid ranges")
        cases = [
            dict(corner="nokit"), dict(vdd=0.99), dict(vdd=1.33), dict(temp=-21), dict(temp=86),
            dict(vdd=True), dict(vdd="1.0"), dict(temp=float("nan")),
        ]
        for case in cases:
            arguments = dict(vdd=1.0, corner="ss", temp=-20)
            arguments.update(case)
            with self.subTest(case=case), self.assertRaises(ValueError) as raised:
                model.search(0xB5E7, **arguments)
            self.assertRegex(str(raised.exception), r"valid|must be")

    def test_words(self):
        for word in (-1, 65536, 1.5, True, "1", None):
            with self.subTest(word=word), self.assertRaises(ValueError) as raised:
                model.search(word, vdd=1.0, corner="ss", temp=-20)
            self.assertIn("0 to 65535", str(raised.exception))

    def test_addresses(self):
        macro = model.Macro()
        for address in (16, -1, 1.0, True, "3"):
            with self.subTest(address=address), self.assertRaises(ValueError) as raised:
                macro.write(address, 0x1234)
            self.assertIn("0 to 15", str(raised.exception))
        with self.assertRaises(ValueError):
            macro.write(3, 1 << 16)


class MacroTables(unittest.TestCase):
    def test_instances_do_not_share(self):
        print("model: each Macro has a table of its own")
        first, second = model.Macro(), model.Macro()
        first.write(3, 0x1234)
        self.assertEqual(first.words[3], 0x1234)
        self.assertEqual(second.words[3], model.KEY ^ 1 << 3)
        self.assertEqual(model.Macro().words, model.default_words())
        self.assertEqual(model.default_words()[0], 0xB5E7)


class OneLine(unittest.TestCase):
    def test_command_in_new_process(self):
        print("model: the one-line search in a new process")
        command = "import moucam.model as m; print(m.search(0xB5E7, vdd=1.0, corner='ss', temp=-20))"
        result = subprocess.run([sys.executable, "-c", command], cwd=ROOT, capture_output=True, text=True,
                                timeout=120)
        self.assertEqual(result.returncode, 0, result.stderr)
        line = result.stdout.strip()
        print(f"  {line}")
        self.assertRegex(line, r"^hit=True address=0 multi_hit=False search_time=\d+\.\d+ ns "
                               r"energy=\d+\.\d fJ p_wrong=\S+$")
        time = float(line.split("search_time=")[1].split()[0])
        self.assertTrue(1.0 < time < 4.0, line)


if __name__ == "__main__":
    unittest.main()
