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


def params_with(folder, name, **values):
    """A copy of the test parameters with the named lines set to the given text, or left out when None."""
    lines = []
    for line in (CASES / "params.txt").read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key in values:
            if values[key] is not None:
                lines.append(f"{key} {values[key]}")
        else:
            lines.append(line)
    path = pathlib.Path(folder) / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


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

    # held rising trip, 10 mV decaying with 1.5 us, on a pulse of 1000 e at 20 us
    HOLD_V = 0.010
    TAU_HOLD_US = 1.5

    def held(self, hold_v=HOLD_V, tau_us=TAU_HOLD_US):
        name = f"held_{hold_v:g}_{tau_us:g}"
        return params_with(self.folder.name, name, trip_hold_v=f"{hold_v:g}", tau_hold_s=f"{tau_us * 1e-6:g}")

    def trace(self, params, events, name, stop_us):
        """Hits, and the time and out_sh of every step, without noise."""
        folder = pathlib.Path(self.folder.name) / name
        _, hits, _ = model.simulate(self.binary, params, events, folder, noise=False, window_us=3.0,
                                    stop_us=stop_us, trace_every=1)
        rows = np.loadtxt(folder / "trace.txt")
        return hits, rows[:, 0], rows[:, 1]

    def first_fall(self):
        hits, _, _ = self.trace(self.params, [(20.0, 1000.0)], "first", 30.0)
        self.assertEqual(len(hits), 1)
        return hits[0][1]

    def rising_trip(self, time, fall_us, hold_v, tau_us):
        values, _ = model.read_params(self.params)
        return values["trip_rise_v"] + hold_v * np.exp(-(time - fall_us) / tau_us)

    def test_held_trip_follows_its_equation(self):
        fall = self.first_fall()
        events = [(20.0, 1000.0), (fall + 0.5, 1000.0)]
        plain, time, out_sh = self.trace(self.params, events, "plain", fall + 5.0)
        held, _, held_out_sh = self.trace(self.held(), events, "held", fall + 5.0)
        np.testing.assert_array_equal(held_out_sh, out_sh)
        self.assertEqual(held[0], plain[0])

        # hit rises at the first step after the fall where out_sh is above the held trip
        def rise(hold_v, tau_us):
            above = (time > fall) & (out_sh > self.rising_trip(time, fall, hold_v, tau_us))
            return float(time[np.argmax(above)])
        self.assertAlmostEqual(plain[1][0], rise(0.0, self.TAU_HOLD_US), places=6)
        self.assertAlmostEqual(held[1][0], rise(self.HOLD_V, self.TAU_HOLD_US), places=6)
        self.assertGreater(held[1][0], plain[1][0] + 0.1)

        # a size or time constant twice or half as large, or of the other sign, moves the rise
        for hold_v, tau_us in [(2, 1), (0.5, 1), (1, 2), (1, 0.5), (-1, 1)]:
            wrong = rise(hold_v * self.HOLD_V, tau_us * self.TAU_HOLD_US)
            self.assertGreaterEqual(abs(wrong - held[1][0]), 0.025, (hold_v, tau_us))

    def test_falling_trip_unchanged(self):
        values, _ = model.read_params(self.params)
        fall = self.first_fall()
        events = [(20.0, 1000.0), (fall + 0.5, 1000.0)]
        plain, time, out_sh = self.trace(self.params, events, "plain_fall", fall + 8.0)
        held, _, _ = self.trace(self.held(), events, "held_fall", fall + 8.0)
        self.assertEqual(len(held), 2)
        self.assertEqual([end for _, end in held], [end for _, end in plain])
        for _, end in held:
            step = int(np.argmin(np.abs(time - end)))
            self.assertLessEqual(out_sh[step], values["trip_fall_v"])
            self.assertGreater(out_sh[step - 1], values["trip_fall_v"])

    def test_held_trip_needs_more_charge(self):
        fall = self.first_fall()
        folder = pathlib.Path(self.folder.name)

        def charge_to_fire(params, arrival):
            low, high = 0.0, 1000.0
            for _ in range(16):
                middle = (low + high) / 2
                _, hits = model.run(self.binary, params, [(20.0, 1000.0), (arrival, middle)], folder / "second",
                                    noise=False, window_us=3.0)
                if any(arrival <= rise <= arrival + model.HIT_WINDOW_US for rise, _ in hits):
                    high = middle
                else:
                    low = middle
            return (low + high) / 2

        # The model is linear with these parameters, so out_sh is the first
        # pulse's tail plus the second pulse scaled from 1000 e, and the
        # charge to fire is the least that lifts one step above the held trip.
        def expected(arrival, hold_v):
            stop = arrival + 3.5
            _, time, tail = self.trace(self.params, [(20.0, 1000.0)], "tail", stop)
            _, _, alone = self.trace(self.params, [(arrival, 1000.0)], "alone", stop)
            values, _ = model.read_params(self.params)
            per_charge = (alone - values["baseline_v"]) / 1000.0
            window = (time >= arrival) & (time <= arrival + model.HIT_WINDOW_US) & (per_charge > 1e-9)
            needed = (self.rising_trip(time, fall, hold_v, self.TAU_HOLD_US) - tail)[window] / per_charge[window]
            return float(np.min(needed))

        soon, late = fall + 0.5, fall + 10 * self.TAU_HOLD_US
        plain_soon = charge_to_fire(self.params, soon)
        held_soon = charge_to_fire(self.held(), soon)
        plain_late = charge_to_fire(self.params, late)
        held_late = charge_to_fire(self.held(), late)
        self.assertGreater(held_soon, held_late + 20.0)
        self.assertAlmostEqual(held_late, plain_late, delta=0.05)
        self.assertAlmostEqual(plain_soon, expected(soon, 0.0), delta=0.05)
        self.assertAlmostEqual(held_soon, expected(soon, self.HOLD_V), delta=0.05)
        self.assertAlmostEqual(held_late, expected(late, self.HOLD_V), delta=0.05)

    def test_held_trip_stops_refire(self):
        values, _ = model.read_params(self.params)
        fall = self.first_fall()
        held = self.held()

        # 435 e lies between the charge to fire 0.2 us after a fall, about 315 e
        # without the hold and 456 e with it, and the 417 e it needs alone
        soon = [(20.0, 1000.0), (fall + 0.2, 435.0)]
        hits, _, _ = self.trace(self.params, soon, "refire_plain", fall + 5.0)
        self.assertEqual(len(hits), 2)
        hits, time, out_sh = self.trace(held, soon, "refire_held", fall + 5.0)
        self.assertEqual(len(hits), 1)
        top = max(out_sh[time > fall])
        self.assertGreater(top, values["trip_rise_v"])
        self.assertLess(top, values["trip_rise_v"] + self.HOLD_V)

        late = [(20.0, 1000.0), (fall + 10 * self.TAU_HOLD_US, 435.0)]
        hits, _, _ = self.trace(held, late, "refire_late", fall + 20.0)
        self.assertEqual(len(hits), 2)

    def test_bad_hold_fails(self):
        folder = pathlib.Path(self.folder.name)
        cases = {"negative_size": {"trip_hold_v": "-0.01", "tau_hold_s": "1.5e-6"},
                 "negative_time": {"trip_hold_v": "0.01", "tau_hold_s": "-1.5e-6"},
                 "size_without_time": {"trip_hold_v": "0.01", "tau_hold_s": "0"},
                 "size_text": {"trip_hold_v": "10m", "tau_hold_s": "1.5e-6"},
                 "time_text": {"trip_hold_v": "0.01", "tau_hold_s": "fast"},
                 "no_size": {"trip_hold_v": None},
                 "no_time": {"tau_hold_s": None}}
        for name, values in cases.items():
            with self.subTest(name), self.assertRaises(model.ModelError):
                model.run(self.binary, params_with(folder, name, **values), [(20.0, 1000.0)], folder / name,
                          noise=False)

    def test_crowded_events_fail(self):
        with self.assertRaises(model.ModelError):
            model.run(self.binary, self.params, [(20.0, 1000.0), (22.0, 1000.0)],
                      pathlib.Path(self.folder.name) / "crowded", noise=False)


if __name__ == "__main__":
    unittest.main()
