import csv
import math
import os
import pathlib
import random
import statistics
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import curves

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "curves"


def read_csv(path):
    lines = pathlib.Path(path).read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return header, rows


class Output(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)


class ReadPoint(unittest.TestCase):
    def test_noise_point(self):
        figures, failure = curves.read_point(CASES / "noise_3p", "noise", ["enc_rms_e", "enc_fwhm_e"])
        self.assertIsNone(failure)
        self.assertEqual(figures, {"enc_rms_e": 78.9809, "enc_fwhm_e": 186.0})

    def test_a_figure_printed_twice_fails(self):
        # the noise bench once echoed its figures and then printed its vectors again
        figures, failure = curves.read_point(CASES / "noise_twice", "noise", ["enc_rms_e"])
        self.assertIsNone(figures)
        self.assertIn("printed 2 times", failure)

    def test_a_folder_without_its_run_fails(self):
        figures, failure = curves.read_point(CASES / "nonexistent", "noise", ["enc_rms_e"])
        self.assertIsNone(figures)
        self.assertIn("no run of noise", failure)

    def test_command_bench_log(self):
        figures, failure = curves.read_point(CASES / "model_tt", "model", ["threshold_e"], log="command.log")
        self.assertEqual((figures, failure), ({"threshold_e": 337.891}, None))
        figures, failure = curves.read_point(CASES / "model_tt", "model", ["threshold_e"])
        self.assertIn("no run of model", failure)


class Capacitance(unittest.TestCase):
    def test_spice_suffixes(self):
        for text, value in [("0", 0.0), ("1p", 1.0), ("10p", 10.0), ("500f", 0.5), ("1e-12", 1.0)]:
            with self.subTest(text=text):
                self.assertAlmostEqual(curves.capacitance_pf(text), value)

    def test_garbled(self):
        for text in ["", "3 pF", "p", "-1p"]:
            with self.subTest(text=text):
                with self.assertRaises(curves.RecordError):
                    curves.capacitance_pf(text)


class LineFit(unittest.TestCase):
    def test_known_line_in_either_order(self):
        x = [1, 3, 5, 10]
        y = [120 + 22 * c for c in x]
        for order in [x, x[::-1]]:
            intercept, slope = curves.line_fit(order, [120 + 22 * c for c in order])
            self.assertAlmostEqual(intercept, 120)
            self.assertAlmostEqual(slope, 22)
        self.assertNotAlmostEqual(curves.line_fit(y, x)[1], 22)

    def test_one_point_fails(self):
        for x, y in [([3], [180]), ([3, 3], [180, 190]), ([1, 2], [1])]:
            with self.subTest(x=x, y=y):
                with self.assertRaises(curves.RecordError):
                    curves.line_fit(x, y)


class Nonlinearity(unittest.TestCase):
    def test_three_points_by_hand(self):
        # line 3.333 + 0.035 q; deviations -3.333, +6.667, -3.333 mV of 700 mV
        intercept, slope, deviations, worst = curves.nonlinearity([0, 10000, 20000], [0.0, 360.0, 700.0])
        self.assertAlmostEqual(intercept, 10 / 3)
        self.assertAlmostEqual(slope, 0.035)
        self.assertAlmostEqual(deviations[worst], 100 * (20 / 3) / 700)
        self.assertEqual(worst, 1)

    def test_worst_in_both_orders(self):
        charges = [0, 5000, 10000, 15000, 20000]
        peaks = [0.0, 175.0, 352.0, 520.0, 700.0]
        forward = curves.nonlinearity(charges, peaks)
        backward = curves.nonlinearity(charges[::-1], peaks[::-1])
        self.assertEqual(charges[forward[3]], charges[::-1][backward[3]])
        self.assertAlmostEqual(forward[2][forward[3]], backward[2][backward[3]])

    def test_against_numpy(self):
        charges = list(range(0, 20001, 500))
        peaks = [34.9e-3 * q * (1 - q / 400000) for q in charges]
        slope, intercept = np.polyfit(charges, peaks, 1)
        expected = 100 * np.max(np.abs(np.array(peaks) - (intercept + slope * np.array(charges)))) / peaks[-1]
        _, _, deviations, worst = curves.nonlinearity(charges, peaks)
        self.assertAlmostEqual(abs(deviations[worst]), expected, places=9)

    def test_no_positive_top_fails(self):
        with self.assertRaises(curves.RecordError):
            curves.nonlinearity([0, 10000, 20000], [0.0, -350.0, -700.0])


def s_counts(charges, middle, width, pulses):
    normal = statistics.NormalDist(middle, width)
    return [round(pulses * normal.cdf(q)) for q in charges]


class SCurve(unittest.TestCase):
    def test_known_middle_and_width(self):
        charges = list(range(0, 1001, 50))
        middle, width = curves.s_curve(charges, s_counts(charges, 350, 80, 2000), [2000] * len(charges))
        self.assertAlmostEqual(middle, 350, delta=1)
        self.assertAlmostEqual(width, 80, delta=1)

    def test_floor_and_ceiling_of_stray_hits_are_left_out(self):
        # 2% found by stray hits below the curve and 0.2% lost above it
        charges = list(range(0, 1001, 50))
        counts = [max(40, min(1996, count)) for count in s_counts(charges, 350, 80, 2000)]
        middle, width = curves.s_curve(charges, counts, [2000] * len(charges))
        self.assertAlmostEqual(middle, 350, delta=2)
        self.assertAlmostEqual(width, 80, delta=3)
        wide = curves.s_curve(charges, counts, [2000] * len(charges), fit_from=0, fit_to=1)
        self.assertGreater(wide[1], 100)

    def test_order_of_points_does_not_matter(self):
        charges = list(range(0, 1001, 50))
        counts = s_counts(charges, 420, 40, 2000)
        forward = curves.s_curve(charges, counts, [2000] * len(charges))
        backward = curves.s_curve(charges[::-1], counts[::-1], [2000] * len(charges))
        self.assertAlmostEqual(forward[0], backward[0])
        self.assertAlmostEqual(forward[1], backward[1])

    def test_falling_curve_step_or_bad_counts_fail(self):
        charges = list(range(0, 1001, 50))
        falling = s_counts(charges, 350, 80, 2000)[::-1]
        step = [0 if q < 350 else 2000 for q in charges]
        for counts, pulses in [(falling, 2000), (step, 2000), ([2001] * len(charges), 2000), ([5] * len(charges), 0)]:
            with self.subTest(counts=counts[:3], pulses=pulses):
                with self.assertRaises(curves.RecordError):
                    curves.s_curve(charges, counts, [pulses] * len(charges))


class HitRate(unittest.TestCase):
    def test_poisson_bounds(self):
        self.assertEqual(curves.hit_rate(0, 0.04)[0], 0)
        self.assertAlmostEqual(curves.hit_rate(0, 0.04)[1], -math.log(0.05) / 0.04, places=3)
        rate, upper = curves.hit_rate(3, 1.0)
        self.assertEqual(rate, 3)
        self.assertAlmostEqual(upper, 7.754, places=2)

    def test_many_hits(self):
        # 613 hits: the chi-square bound chi2(0.95, 1228) / 2, by the Wilson-Hilferty form
        dof = 2 * 614
        bound = dof * (1 - 2 / (9 * dof) + 1.644854 * math.sqrt(2 / (9 * dof))) ** 3 / 2
        rate, upper = curves.hit_rate(613, 0.2001)
        self.assertAlmostEqual(rate, 613 / 0.2001)
        self.assertAlmostEqual(upper * 0.2001, bound, delta=0.2)

    def test_no_time_fails(self):
        with self.assertRaises(curves.RecordError):
            curves.hit_rate(1, 0)


class NoiseRecord(Output):
    def test_fit_takes_one_picofarad_up_and_keeps_the_failed_point(self):
        points = [(name, CASES / f"noise_{name}") for name in ["10p", "0", "3p", "5p", "1p"]]
        fit, failures = curves.noise_record("abc1234", self.folder / "n.csv", self.folder / "n.png", points)
        self.assertAlmostEqual(fit[0], 120, places=3)
        self.assertAlmostEqual(fit[1], 22, places=3)
        header, rows = read_csv(self.folder / "n.csv")
        self.assertIn("abc1234", header[0])
        self.assertIn("120.0 + 22.00 C", header[2])
        self.assertEqual([row["cdet_pf"] for row in rows], ["0", "1", "3", "5", "10"])
        self.assertEqual([row["in_fit"] for row in rows], ["no", "yes", "yes", "no", "yes"])
        self.assertEqual(rows[0]["enc_fwhm_e"], "60")
        self.assertTrue(rows[3]["status"].startswith("failed"))
        self.assertEqual(len(failures), 1)
        self.assertTrue((self.folder / "n.png").stat().st_size > 1000)

    def test_too_few_points_fail_the_fit(self):
        points = [("0", CASES / "noise_0"), ("1p", CASES / "noise_1p"), ("5p", CASES / "noise_5p")]
        fit, failures = curves.noise_record("abc1234", self.folder / "n.csv", self.folder / "n.png", points)
        self.assertIsNone(fit)
        self.assertTrue(any(failure.startswith("fit") for failure in failures))


class BgoRecord(Output):
    def test_deficits_and_a_garbled_corner(self):
        points = [("ss_1v62_0C", CASES / "bgo_ss"), ("tt_1v80_27C", CASES / "bgo_tt"),
                  ("ff_1v98_70C", CASES / "bgo_garbled")]
        failures = curves.bgo_record("abc1234", self.folder / "b.csv", self.folder / "b.png", points)
        _, rows = read_csv(self.folder / "b.csv")
        self.assertEqual([row["corner"] for row in rows], ["ss_1v62_0C", "tt_1v80_27C", "ff_1v98_70C"])
        self.assertAlmostEqual(float(rows[0]["deficit_pct"]), 4.0, places=3)
        self.assertAlmostEqual(float(rows[1]["deficit_pct"]), 6.5, places=3)
        self.assertTrue(rows[2]["status"].startswith("failed"))
        self.assertEqual(len(failures), 1)

    def test_missing_run_is_a_failed_row(self):
        failures = curves.bgo_record("abc1234", self.folder / "b.csv", self.folder / "b.png",
                                     [("tt_1v80_27C", CASES / "nonexistent")])
        _, rows = read_csv(self.folder / "b.csv")
        self.assertEqual(len(rows), 1)
        self.assertTrue(rows[0]["status"].startswith("failed"))
        self.assertEqual(len(failures), 1)


class FakeModel:
    """Stands in for channel_model: a compressing gain and a Gaussian S-curve."""

    EFFICIENCY_PULSES = 2000
    EFFICIENCY_SPACING_US = 100.0
    EFFICIENCY_DARK_A = 200e-12
    HIT_WINDOW_US = 3.0

    def __init__(self, gain_v=34.9e-6, compression=400000, middle=350, width=80, noise_hits=0, broken=(),
                 counts=None):
        self.gain_v, self.compression = gain_v, compression
        self.counts = counts or {}
        self.middle, self.width, self.noise_hits = middle, width, noise_hits
        self.broken = broken
        self.built = 0

    def build(self, folder):
        self.built += 1
        return pathlib.Path(folder) / "channel"

    def run(self, binary, params_file, events, folder, seed=1, idark=0.0, noise=True):
        # the model runs its binary from the run's folder, so every path must be absolute
        if not all(pathlib.Path(path).is_absolute() for path in (binary, params_file, folder)):
            raise RuntimeError("relative path given to the model")
        if any(name in params_file for name in self.broken):
            raise RuntimeError("model run failed")
        peaks = [(time, charge, self.gain_v * charge * (1 - charge / self.compression)) for time, charge in events]
        generator = random.Random(seed)
        normal = statistics.NormalDist(self.middle, self.width)
        hits = [(time + 1.2, time + 3.0) for time, charge in events if generator.random() < normal.cdf(charge)]
        if events and events[0][1] == 0 and noise:
            hits += [(events[0][0] + 10.0 + 20.0 * k, events[0][0] + 11.0 + 20.0 * k) for k in range(self.noise_hits)]
        return peaks, sorted(hits)

    def efficiency(self, binary, params_file, folder, charge):
        if not all(pathlib.Path(path).is_absolute() for path in (binary, params_file, folder)):
            raise RuntimeError("relative path given to the model")
        if any(name in params_file for name in self.broken):
            raise RuntimeError("model run failed")
        generator = random.Random(1 + charge)
        probability = statistics.NormalDist(self.middle, self.width).cdf(charge)
        detected = sum(1 for _ in range(self.EFFICIENCY_PULSES) if generator.random() < probability)
        detected = self.counts.get(charge, detected)
        stray = self.noise_hits if charge == 0 else 0
        return detected, stray, 1e-6 * self.EFFICIENCY_SPACING_US * (self.EFFICIENCY_PULSES + 1)


class LinearityRecord(Output):
    def params(self, *corners):
        files = {}
        for corner in corners:
            path = self.folder / f"{corner}.params"
            path.write_text("gain 1\n")
            files[corner] = str(path)
        return files

    def test_model_curve_transistor_points_and_failures(self):
        points = [("tt_1v80_27C", 20000, CASES / "gain_tt_20000"), ("tt_1v80_27C", 1000, CASES / "gain_tt_1000"),
                  ("tt_1v80_27C", 7000, CASES / "gain_tt_7000"), ("ss_1v62_0C", 1000, CASES / "gain_ss_1000"),
                  ("ss_1v62_0C", 7000, CASES / "gain_ss_7000")]
        params = self.params("tt_1v80_27C", "ss_1v62_0C")
        params["ff_1v98_70C"] = str(self.folder / "missing.params")
        model = FakeModel(broken=("ss_1v62_0C",))
        build = os.path.relpath(self.folder / "build")
        fits, failures = curves.linearity_record("abc1234", self.folder / "l.csv", self.folder / "l.png",
                                                 build, points, params, model=model)
        self.assertEqual(model.built, 1)
        charges = np.array(curves.LINEARITY_CHARGES, dtype=float)
        peaks = 34.9e-3 * charges * (1 - charges / 400000)
        slope, intercept = np.polyfit(charges, peaks, 1)
        worst = np.max(np.abs(peaks - intercept - slope * charges)) / peaks[-1] * 100
        self.assertAlmostEqual(abs(fits["tt_1v80_27C"][2][fits["tt_1v80_27C"][3]]), worst, places=6)
        self.assertNotIn("ss_1v62_0C", fits)

        header, rows = read_csv(self.folder / "l.csv")
        self.assertIn("abc1234", header[0])
        model_rows = [row for row in rows if row["source"] == "model"]
        self.assertEqual(len(model_rows), 3 * len(curves.LINEARITY_CHARGES))
        tt = [row for row in model_rows if row["corner"] == "tt_1v80_27C"]
        self.assertAlmostEqual(float(tt[-1]["peak_mv"]), 34.9e-3 * 20000 * 0.95, places=2)
        self.assertTrue(all(row["status"].startswith("failed") for row in model_rows
                            if row["corner"] != "tt_1v80_27C"))
        transistor = [row for row in rows if row["source"] == "transistors"]
        self.assertEqual([(row["corner"], row["charge_e"]) for row in transistor],
                         [("tt_1v80_27C", "1000"), ("tt_1v80_27C", "7000"), ("tt_1v80_27C", "20000"),
                          ("ss_1v62_0C", "1000"), ("ss_1v62_0C", "7000")])
        self.assertEqual((transistor[2]["peak_mv"], transistor[2]["mv_per_ke"]), ("690", "34.5"))
        self.assertTrue(transistor[4]["status"].startswith("failed"))
        self.assertEqual(len(failures), 3)

    def test_mismatched_peaks_fail_the_corner(self):
        class Shifted(FakeModel):
            def run(self, *arguments, **options):
                peaks, hits = super().run(*arguments, **options)
                return [(time + 1.0, charge, volts) for time, charge, volts in peaks], hits
        fits, failures = curves.linearity_record("abc1234", self.folder / "l.csv", self.folder / "l.png",
                                                 self.folder / "build", [], self.params("tt_1v80_27C"),
                                                 model=Shifted())
        self.assertEqual(fits, {})
        self.assertEqual(len(failures), 1)


class EfficiencyRecord(Output):
    def record(self, case, model):
        return curves.efficiency_record("abc1234", self.folder / "e.csv", self.folder / "e.png",
                                        os.path.relpath(self.folder / "build"), os.path.relpath(CASES / case),
                                        model=model)

    def test_s_curve_thresholds_and_stray_hits(self):
        # the bench's run at tt gave 1999 of 2000 at 700 e
        model = FakeModel(middle=420, width=60, noise_hits=2, counts={700: 1999})
        curve, bench, rate, failures = self.record("model_tt", model)
        self.assertEqual(failures, [])
        self.assertAlmostEqual(curve[0], 420, delta=6)
        self.assertAlmostEqual(curve[1], 60, delta=6)
        self.assertEqual(bench["threshold_e"], 337.891)
        self.assertEqual(bench["model_threshold_e"], 337.891)
        self.assertAlmostEqual(rate[0], 2 / 0.2001)
        header, rows = read_csv(self.folder / "e.csv")
        self.assertIn("200 pA", header[1])
        self.assertIn("3 us after", header[1])
        self.assertIn("model's without noise 337.9 e", header[3])
        self.assertIn(f"threshold +{curve[0] - 337.891:.1f} e", header[4])
        self.assertEqual(len(rows), 21)
        self.assertEqual(rows[0]["stray_hits"], "2")
        self.assertEqual(rows[-1]["efficiency_pct"], "100")

    def test_the_700e_point_must_repeat_the_row(self):
        *_, failures = self.record("model_tt", FakeModel(middle=700, width=60))
        self.assertEqual(len(failures), 1)
        self.assertIn("700 e gives", failures[0])

    def test_garbled_bench_log_and_missing_params_fail(self):
        curve, bench, rate, failures = self.record("model_garbled", FakeModel())
        self.assertIsNone(bench)
        self.assertIsNone(curve)
        _, rows = read_csv(self.folder / "e.csv")
        self.assertEqual(len(rows), 21)
        self.assertTrue(all(row["status"].startswith("failed") for row in rows))
        self.assertTrue(any(failure.startswith("model bench") for failure in failures))

    def test_broken_model_fails_every_point(self):
        *_, failures = self.record("model_tt", FakeModel(broken=("model.params",)))
        self.assertEqual(len([failure for failure in failures if " e: model" in failure]), 21)


class CommandLine(Output):
    def test_usage_and_bad_pairs(self):
        self.assertEqual(curves.main([]), 2)
        with self.assertRaises(curves.RecordError):
            curves.main(["noise", "abc1234", str(self.folder / "n.csv"), str(self.folder / "n.png"), "3p"])
        with self.assertRaises(curves.RecordError):
            curves.main(["linearity", "abc1234", str(self.folder / "l.csv"), str(self.folder / "l.png"),
                         str(self.folder), "tt_1v80_27C=folder"])

    def test_failed_point_sets_the_exit_status(self):
        arguments = ["noise", "abc1234", str(self.folder / "n.csv"), str(self.folder / "n.png")]
        good = [f"{name}={CASES / f'noise_{name}'}" for name in ["0", "1p", "3p", "10p"]]
        self.assertEqual(curves.main(arguments + good), 0)
        self.assertEqual(curves.main(arguments + good + [f"5p={CASES / 'noise_5p'}"]), 1)


if __name__ == "__main__":
    unittest.main()
