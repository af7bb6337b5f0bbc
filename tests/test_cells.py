import pathlib
import unittest

import netlist_rules

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "netlists"
CELLS = ["core", "preamp", "reset_loop", "null_sink", "shaper", "comparator", "channel"]
OWN = CELLS + ["channel_open"]


class CellRules(unittest.TestCase):
    def test_every_cell_keeps_the_rules(self):
        for name in CELLS:
            with self.subTest(cell=name):
                text = (ROOT / "cells" / f"{name}.spice").read_text()
                self.assertEqual(netlist_rules.check(text, OWN), [])


class RuleChecker(unittest.TestCase):
    def case(self, name):
        return (CASES / name).read_text()

    def test_clean_cell_passes(self):
        self.assertEqual(netlist_rules.check(self.case("clean.spice")), [])

    def test_missing_junction_geometry_is_found(self):
        problems = netlist_rules.check(self.case("no_junctions.spice"))
        self.assertEqual(len(problems), 1)
        self.assertIn("ad as pd ps", problems[0])

    def test_multiplier_on_own_subcircuit_is_found(self):
        problems = netlist_rules.check(self.case("own_multiplier.spice"))
        self.assertEqual(len(problems), 1)
        self.assertIn("m= on the project's subcircuit", problems[0])

    def test_ideal_source_is_found(self):
        problems = netlist_rules.check(self.case("ideal_source.spice"))
        self.assertEqual(len(problems), 1)
        self.assertIn("element e1", problems[0].lower())

    def test_unmarked_capacitor_is_found(self):
        problems = netlist_rules.check(self.case("unmarked_cap.spice"))
        self.assertEqual(len(problems), 1)

    def test_foreign_device_is_found(self):
        problems = netlist_rules.check(self.case("foreign_device.spice"))
        self.assertEqual(len(problems), 1)
        self.assertIn("nfet_01v8_lvt", problems[0])

    def test_garbled_netlists_fail(self):
        for text in ["", "* only a comment\n", ".subckt open a b\nxm1 a b a a sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1\n",
                     "xm1 a b a a sky130_fd_pr__nfet_01v8\n", ".ends\n", "+ w=1\n",
                     ".include ../other/cell.spice\n.subckt a b\n.ends\n",
                     ".subckt a b\n.include preamp.spice\n.ends\n"]:
            with self.subTest(text=text):
                with self.assertRaises(netlist_rules.NetlistError):
                    netlist_rules.check(text)


if __name__ == "__main__":
    unittest.main()
