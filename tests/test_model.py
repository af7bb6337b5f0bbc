"""Tests of the channel model, its shaper fit and its hit count."""

import math
import pathlib
import random
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import channel_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def step_runs(gain, tau_i, tau_d, sources, extra_per_ohm=2.5e-12, step_v=0.008):
    """Shaper step responses at each source resistance, tau_i moving with it."""
    time = np.arange(0.0, 14e-6, 7e-9)
    runs = []
    for source in sources:
        moved = tau_i + (source - sources[0]) * extra_per_ohm
        runs.append((time, 0.5 + step_v * model.two_pole(time - 4.01e-6, gain, moved, tau_d), step_v, source))
    return runs


class ShaperFit(unittest.TestCase):

    def check(self, gain, tau_i, tau_d):
        fit = model.fit_shaper(step_runs(gain, tau_i, tau_d, [70e3, 170e3]), 4.01e-6)
        self.assertAlmostEqual(fit["shaper_gain"] / gain, 1.0, delta=0.005)
        self.assertAlmostEqual(fit["tau_i_s"] / tau_i, 1.0, delta=0.005)
        self.assertAlmostEqual(fit["tau_d_s"] / tau_d, 1.0, delta=0.005)
        self.assertLess(fit["residual"], 1e-3)

    def test_integrator_slower(self):
        self.check(12.0, 1.2e-6, 1.0e-6)

    def test_integrator_faster(self):
        # the same pair of poles the other way round, told apart by the source
        self.check(12.0, 1.0e-6, 1.2e-6)

    def test_other_gain_and_times(self):
        self.check(6.0, 0.6e-6, 2.0e-6)

    def test_one_run_fails(self):
        with self.assertRaises(model.ModelError):
            model.fit_shaper(step_runs(12.0, 1.2e-6, 1.0e-6, [70e3]), 4.01e-6)

    def test_rising_step_fails(self):
        runs = step_runs(12.0, 1.2e-6, 1.0e-6, [70e3, 170e3], step_v=-0.008)
        with self.assertRaises(model.ModelError):
            model.fit_shaper(runs, 4.01e-6)

    def test_short_record_fails(self):
        runs = [(time[:800], value[:800], step, source)
                for time, value, step, source in step_runs(12.0, 1.2e-6, 1.0e-6, [70e3, 170e3])]
        with self.assertRaises(model.ModelError):
            model.fit_shaper(runs, 4.01e-6)

    def test_step_peak(self):
        time = np.arange(0.0, 14e-6, 7e-9)
        value = 0.5 + 0.008 * model.two_pole(time - 4.01e-6, 12.0, 1.2e-6, 1.0e-6)
        expected = 0.008 * 12.0 * model.peak_factor(1.2e-6, 1.0e-6)
        self.assertAlmostEqual(model.step_peak(time, value, 4.01e-6) / expected, 1.0, delta=1e-4)
        # a falling response has no rise
        self.assertLess(model.step_peak(time, 1.0 - value, 4.01e-6), 1e-3 * expected)
        with self.assertRaises(model.ModelError):
            model.step_peak(time[600:], value[600:], 4.01e-6)
        with self.assertRaises(model.ModelError):
            model.step_peak(time[:1500], value[:1500], 4.01e-6)

    def test_peak_factor(self):
        self.assertAlmostEqual(model.peak_factor(1e-6, 1e-6), math.exp(-1.0), places=9)
        time = np.arange(0.0, 10e-6, 1e-10)
        self.assertAlmostEqual(model.peak_factor(1.2e-6, 1e-6), max(model.two_pole(time, 1.0, 1.2e-6, 1e-6)), places=6)


class SpiceOutput(unittest.TestCase):

    def test_deck_params(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "values.spice"
            path.write_text("* values\n.param vref_v=0.9 vth_v=0.5065\n.PARAM ibias_cmp_i=2u\nr1 a b 1k\n")
            self.assertEqual(model.deck_params(path), {"vref_v": "0.9", "vth_v": "0.5065", "ibias_cmp_i": "2u"})
            path.write_text(".param vth_v 0.5065\n")
            with self.assertRaises(model.ModelError):
                model.deck_params(path)
            with self.assertRaises(model.ModelError):
                model.deck_params(pathlib.Path(folder) / "absent.spice")

    def test_wave_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "wave.txt"
            with self.assertRaises(model.ModelError):
                model.read_wave(path)
            good = "".join(f"{k * 1e-8:.9e} {0.5 + k * 1e-6:.9e}\n" for k in range(200))
            path.write_text(good)
            time, value = model.read_wave(path)
            self.assertEqual(len(time), 200)
            self.assertAlmostEqual(value[10], 0.50001)
            for bad in (good.replace("\n", " 1\n", 1), good + "1e-6 oops\n", good + "0 0.5\n", good[:500]):
                path.write_text(bad)
                with self.assertRaises(model.ModelError):
                    model.read_wave(path)

    def test_deck_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            template = pathlib.Path(folder) / "t.sp"
            template.write_text("* title\n.param rsource=66k step_v=8m\n.include $ROOT/x.spice\n")
            deck = model.spice_deck(template, "h.spice", "n.spice", {"rsource": "70000"})
            self.assertIn(".param rsource=70000 step_v=8m", deck)
            self.assertIn(f".include {model.ROOT}/x.spice", deck)
            self.assertTrue(deck.startswith("* title\n.include h.spice\n.include n.spice\n"))
            with self.assertRaises(model.ModelError):
                model.spice_deck(template, "h", "n", {"absent": "1"})


class HitCount(unittest.TestCase):

    def test_gaussian_amplitudes(self):
        # 700 e pulses with 100 e rms against a 600 e threshold: 84.13% detected
        draw = random.Random(7)
        times = [20.0 + 100.0 * k for k in range(20000)]
        rises = [t + 1.2 for t in times if draw.gauss(700.0, 100.0) > 600.0]
        detected, stray = model.count_hits(times, rises, 3.0)
        self.assertEqual(detected, len(rises))
        self.assertEqual(stray, 0)
        self.assertAlmostEqual(detected / len(times), 0.8413, delta=4 * math.sqrt(0.84 * 0.16 / len(times)))

    def test_window_edges(self):
        times = [100.0, 200.0]
        # before the first event, inside, just past the window, twice for one event
        detected, stray = model.count_hits(times, [99.0, 100.5, 203.01, 201.0, 202.0], 3.0)
        self.assertEqual((detected, stray), (2, 2))


class ChannelModel(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = model.build(pathlib.Path(cls.folder.name) / "build")
        cls.params = CASES / "params.txt"

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_peak_against_continuous(self):
        values, curve = model.read_params(self.params)
        tau_i, tau_d, tau_r = values["tau_i_s"], values["tau_d_s"], values["tau_r_s"]
        volts = curve[0][1]

        # continuous response of the two poles to a step that decays with tau_r
        def lag(t, tau):
            return (np.exp(-t / tau_r) - np.exp(-t / tau)) / (1.0 - tau / tau_r)
        time = np.arange(0.0, 5e-6, 1e-10)
        continuous = max(volts * values["shaper_gain"] * tau_d / (tau_d - tau_i) * (lag(time, tau_i) - lag(time, tau_d)))

        peaks, hits = model.run(self.binary, self.params, [(20.0, 1000.0)], pathlib.Path(self.folder.name) / "peak",
                                noise=False)
        self.assertAlmostEqual(peaks[0][2] / continuous, 1.0, delta=0.002)
        self.assertEqual(len(hits), 1)

    def test_compression_follows_curve(self):
        peaks, _ = model.run(self.binary, self.params, [(20.0, 1000.0), (4000.0, 20000.0)],
                             pathlib.Path(self.folder.name) / "curve", noise=False)
        # the curve gives 160 mV at 20000 e against 8 mV at 1000 e: 20 times
        self.assertAlmostEqual(peaks[1][2] / peaks[0][2], 20.0, delta=0.02)

    def test_series_noise_scaled(self):
        rms = model.noise_rms(self.binary, self.params, pathlib.Path(self.folder.name) / "noise", length_us=20000.0)
        self.assertAlmostEqual(rms / 0.0028, 1.0, delta=0.05)

    def test_dark_current_adds_noise(self):
        quiet = model.noise_rms(self.binary, self.params, pathlib.Path(self.folder.name) / "quiet", seed=4,
                                length_us=5000.0)
        dark = model.noise_rms(self.binary, self.params, pathlib.Path(self.folder.name) / "dark", seed=4,
                               idark=1e-9, length_us=5000.0)
        self.assertGreater(dark, 1.5 * quiet)

    def test_seed_repeats(self):
        first = model.noise_rms(self.binary, self.params, pathlib.Path(self.folder.name) / "a", seed=9, length_us=500.0)
        again = model.noise_rms(self.binary, self.params, pathlib.Path(self.folder.name) / "b", seed=9, length_us=500.0)
        other = model.noise_rms(self.binary, self.params, pathlib.Path(self.folder.name) / "c", seed=10, length_us=500.0)
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)

    def test_bad_parameter_files_fail(self):
        for name in ("garbled.txt", "missing.txt", "absent.txt"):
            with self.assertRaises(model.ModelError):
                model.run(self.binary, CASES / name, [(20.0, 1000.0)], pathlib.Path(self.folder.name) / name,
                          noise=False)

    def test_threshold_search(self):
        values, _ = model.read_params(self.params)
        folder = pathlib.Path(self.folder.name)
        peaks, _ = model.run(self.binary, self.params, [(20.0, 1000.0)], folder / "unit", noise=False)
        expected = 1000.0 * (values["trip_rise_v"] - values["baseline_v"]) / peaks[0][2]
        self.assertAlmostEqual(model.threshold(self.binary, self.params, folder / "search"), expected, delta=0.05)
        for low, high in [(0.0, 0.9 * expected), (1.1 * expected, 1000.0)]:
            with self.assertRaises(model.ModelError):
                model.threshold(self.binary, self.params, folder / "search", low=low, high=high)

    def test_efficiency_and_its_seed(self):
        folder = pathlib.Path(self.folder.name)
        # about 400 e threshold and 87 e rms of series noise, 200 pulses a point
        detected, stray, seconds = model.efficiency(self.binary, self.params, folder / "e1000", 1000.0, pulses=200)
        self.assertGreaterEqual(detected, 198)
        self.assertAlmostEqual(seconds, 0.0201)
        self.assertLess(stray / seconds, 2000)
        none, _, _ = model.efficiency(self.binary, self.params, folder / "e0", 0.0, pulses=200)
        self.assertLessEqual(none, 4)
        again = model.efficiency(self.binary, self.params, folder / "again", 1000.0, pulses=200)
        self.assertEqual(again, (detected, stray, seconds))
        self.assertEqual(model.efficiency_seed(700.0), 701)

    def test_crowded_events_fail(self):
        with self.assertRaises(model.ModelError):
            model.run(self.binary, self.params, [(20.0, 1000.0), (22.0, 1000.0)],
                      pathlib.Path(self.folder.name) / "crowded", noise=False)


if __name__ == "__main__":
    unittest.main()
