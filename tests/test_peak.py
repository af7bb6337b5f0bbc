"""benches/peak.ctl, the shaped peak and its time, on pulses of known height and peaking time."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import printed

DECK = (ROOT / "tests" / "cases" / "peak" / "crrc.sp").read_text()


def run(deck):
    """The log of ngspice on the deck, with benches/ found from the project's root."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        return result.stdout + result.stderr


def changed(*edits):
    """The deck with each (old, new) made, where old must stand in it exactly once."""
    deck = DECK
    for old, new in edits:
        if deck.count(old) != 1:
            raise AssertionError(f"{old!r} stands {deck.count(old)} times in the deck")
        deck = deck.replace(old, new)
    return deck


def with_params(**values):
    params = " ".join(f"{name}={value}" for name, value in values.items())
    return changed((".param amp=30m tau=1u kick=0", f".param {params}"))


class KnownPulse(unittest.TestCase):
    def figures(self, deck):
        return printed.figures(run(deck), ["peak_mv", "peaking_us"])

    def test_height_above_the_baseline_and_time_of_the_peak(self):
        found = self.figures(DECK)
        self.assertAlmostEqual(found["peak_mv"], 30.0, delta=0.03)
        self.assertAlmostEqual(found["peaking_us"], 1.0, delta=0.01)

    def test_half_the_time_constant_gives_half_the_peaking_time(self):
        found = self.figures(with_params(amp="12m", tau="0.5u", kick=0))
        self.assertAlmostEqual(found["peak_mv"], 12.0, delta=0.012)
        self.assertAlmostEqual(found["peaking_us"], 0.5, delta=0.005)

    def test_a_kick_on_the_rising_edge_is_not_the_peak(self):
        # the slope falls below zero just after the bump at 0.5 us
        found = self.figures(with_params(amp="30m", tau="1u", kick="1m"))
        self.assertAlmostEqual(found["peaking_us"], 1.0, delta=0.01)
        self.assertAlmostEqual(found["peak_mv"], 30.0, delta=0.03)


class Failures(unittest.TestCase):
    def check_fails(self, deck):
        with self.assertRaises(printed.FigureError):
            printed.figures(run(deck), ["peak_mv", "peaking_us"])

    def test_no_out_sh(self):
        self.check_fails(changed(("bout out_sh 0", "bout other 0"), ("rout out_sh 0", "rout other 0")))

    def test_a_window_past_the_end_of_the_run(self):
        self.check_fails(changed(("set peak_from = 6u", "set peak_from = 13u"),
                                 ("set peak_to = 12u", "set peak_to = 14u")))

    def test_a_pulse_still_rising_at_the_end_of_the_window(self):
        self.check_fails(changed(("set peak_to = 12u", "set peak_to = 6.5u")))

    def test_a_pulse_already_falling_at_the_start_of_the_window(self):
        self.check_fails(changed(("set peak_from = 6u", "set peak_from = 7.5u")))

    def test_no_window_given(self):
        self.check_fails(changed(("set peak_to = 12u\n", "")))


if __name__ == "__main__":
    unittest.main()
