import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import printed

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "printed"


class KnownLog(unittest.TestCase):
    def test_hysteresis_bench(self):
        # the comparator bench's log at tt_1v80_27C, ngspice's own meas lines included
        log = (CASES / "hysteresis.log").read_text()
        self.assertEqual(printed.figures(log, ["rise_trip_v", "fall_trip_v", "hyst_mv"]),
                         {"rise_trip_v": 0.509593, "fall_trip_v": 0.503409, "hyst_mv": 6.1838})
        self.assertEqual(printed.figure(log, "v_rise"), 0.5095928)
        self.assertEqual(printed.figure(log, "fall_offset_mv"), -3.091)

    def test_names_are_whole(self):
        log = "baseline_shift = 1\nbaseline_shift_mv = 2.5\n  rout_ohm=7.02734e+04\n"
        self.assertEqual(printed.figure(log, "baseline_shift_mv"), 2.5)
        self.assertEqual(printed.figure(log, "baseline_shift"), 1.0)
        self.assertEqual(printed.figure(log, "rout_ohm"), 70273.4)

    def test_other_garbled_lines_are_left_alone(self):
        log = "vpk = 5.64e-01 at= 7.3e-06\nhit is high\nenc_rms_e = 79.98\n"
        self.assertEqual(printed.figure(log, "enc_rms_e"), 79.98)


class Failures(unittest.TestCase):
    def check_fails(self, log, name="enc_rms_e"):
        with self.assertRaises(printed.FigureError):
            printed.figure(log, name)

    def test_printed_twice_with_unequal_values_in_either_order(self):
        self.check_fails("enc_rms_e = 35.4\nenc_rms_e = 70.9\n")
        self.check_fails("enc_rms_e = 70.9\nenc_rms_e = 35.4\n")

    def test_printed_twice_with_equal_values(self):
        self.check_fails("enc_rms_e = 35.4575\nenc_rms_e = 3.5457500000e+01\n")

    def test_missing(self):
        for log in ["", "other = 1\n", "enc_rms_e 35.4\n", "# enc_rms_e = 35.4\n"]:
            with self.subTest(log=log):
                self.check_fails(log)

    def test_garbled(self):
        for log in ["enc_rms_e = 3x\n", "enc_rms_e =\n", "enc_rms_e = 35.4 at= 1e-6\n", "enc_rms_e = nan\n",
                    "enc_rms_e = inf\n", "enc_rms_e = 35.4\nenc_rms_e = oops\n"]:
            with self.subTest(log=log):
                self.check_fails(log)

    def test_one_missing_name_fails_the_set(self):
        with self.assertRaises(printed.FigureError):
            printed.figures("a = 1\nb = 2\n", ["a", "b", "c"])


if __name__ == "__main__":
    unittest.main()
