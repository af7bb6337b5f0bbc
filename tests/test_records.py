import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import records

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "records"


class SampleFigures(unittest.TestCase):
    def folder(self, logs):
        top = tempfile.TemporaryDirectory()
        self.addCleanup(top.cleanup)
        for run, text in logs.items():
            path = pathlib.Path(top.name) / "spec" / "leakage" / run
            path.mkdir(parents=True)
            if text is not None:
                (path / "run.log").write_text(text)
        return top.name

    def test_samples_are_read_and_the_nominal_run_is_not(self):
        folder = self.folder({"tt_ileak_1n": "x_mv = 3\n", "tt_ileak_1n_sample_1": "x_mv = 900\n",
                              "tt_ileak_1n_sample_12": "x_mv = 17.5\n"})
        self.assertEqual(records.sample_figures(folder, "leakage", "x_mv"), {1: 900.0, 12: 17.5})

    def test_a_sample_without_its_log_or_figure_fails(self):
        for logs in [{"tt_sample_1": "x_mv = 1\n", "tt_sample_2": None},
                     {"tt_sample_1": "x_mv = 1\n", "tt_sample_2": "operating point off\n"},
                     {"tt": "x_mv = 1\n"}]:
            with self.subTest(logs=logs):
                with self.assertRaises(records.RecordError):
                    records.sample_figures(self.folder(logs), "leakage", "x_mv")

    def test_missing_folder_fails(self):
        with self.assertRaises(records.RecordError):
            records.sample_figures("/nonexistent/records", "leakage", "x_mv")


class MismatchYield(unittest.TestCase):
    def test_counts_and_worst_in_both_orders(self):
        for values in [{1: 3.0, 2: 900.0, 3: 60.0, 4: 49.9}, {4: 49.9, 3: 60.0, 2: 900.0, 1: 3.0}]:
            with self.subTest(values=values):
                summary = records.mismatch_yield(values, 50, 500)
                self.assertEqual((summary["within"], summary["railed"], summary["between"]), (2, 1, 1))
                self.assertEqual((summary["worst_sample"], summary["worst"]), (2, 900.0))

    def test_limit_above_rail_fails(self):
        with self.assertRaises(records.RecordError):
            records.mismatch_yield({1: 1.0}, 500, 50)


class Margin(unittest.TestCase):
    def test_window_takes_the_nearer_edge_either_way(self):
        self.assertAlmostEqual(records.margin_pct("at least 29.75, at most 40.25", 30.8, 38.0), 10.0)
        self.assertAlmostEqual(records.margin_pct("at least 29.75, at most 40.25", 32.0, 39.2), 10.0)

    def test_one_sided_limits(self):
        self.assertAlmostEqual(records.margin_pct("at most 50", 1.0, 45.0), 10.0)
        self.assertAlmostEqual(records.margin_pct("at least 45", 49.5, 90.0), 10.0)
        self.assertLess(records.margin_pct("at most 280", 200.0, 300.0), 0)
        self.assertIsNone(records.margin_pct("at most 0", 0.0, 0.0))
        self.assertIsNone(records.margin_pct("at least 1, at most 1", 1.0, 1.0))

    def test_unreadable_limits_fail(self):
        for limit in ["", "about 5", "at least 40, at most 30"]:
            with self.subTest(limit=limit):
                with self.assertRaises(records.RecordError):
                    records.margin_pct(limit, 1.0, 2.0)


class CornerTable(unittest.TestCase):
    def test_every_value_lands_under_its_corner(self):
        text = records.corner_table((CASES / "values.csv").read_text(), (CASES / "table.md").read_text(), "abc1234")
        lines = text.splitlines()
        self.assertIn("commit abc1234", lines[0])
        gain = lines.index("   * - gain")
        self.assertEqual(lines[gain + 1:gain + 4], ["     - mV/ke", "     - 34.66", "     - 29.88"])
        leakage = lines.index("   * - leakage")
        self.assertEqual(lines[leakage + 2:leakage + 4], ["     - 4.351, 3.156", "     - 1.469"])
        self.assertIn("     - met on the schematic", lines)
        gain_status = lines.index("   * - Shaped peak gain")
        self.assertEqual(lines[gain_status + 4], "     - 1.2")

    def test_a_sampled_row_lands_under_its_corner(self):
        values = ("row,where,value,unit,netlist\n"
                  "gain,tt_1v80_27C,34.6631,mV/ke,schematic\n"
                  "gain,ss_1v62_0C,29.8764,mV/ke,schematic\n"
                  'threshold_dispersion,"tt_1v80_27C, sigma of 30 samples",40.36,e,schematic\n')
        text = records.corner_table(values, (CASES / "table.md").read_text(), "abc1234")
        lines = text.splitlines()
        header = lines[lines.index("   * - Row") + 2:lines.index("   * - gain")]
        self.assertEqual(header, ["     - tt_1v80_27C", "     - ss_1v62_0C"])
        spread = lines.index("   * - threshold_dispersion")
        self.assertEqual(lines[spread + 2:spread + 4], ["     - 40.36", "     - "])

    def test_garbled_inputs_fail(self):
        good_values = (CASES / "values.csv").read_text()
        good_table = (CASES / "table.md").read_text()
        for values, table in [("name,value\ngain,1\n", good_table), ("", good_table),
                              (good_values.replace("34.6631", "n/a"), good_table),
                              (good_values, "no table here\n"),
                              (good_values, good_table.replace("| met on the schematic |", "|"))]:
            with self.subTest(values=values[:20], table=table[:20]):
                with self.assertRaises(records.RecordError):
                    records.corner_table(values, table, "abc1234")


if __name__ == "__main__":
    unittest.main()
