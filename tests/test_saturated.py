import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import saturated

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "saturated"


def lists(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(("set core_nfets", "set core_pfets")):
            name, _, rest = line[4:].partition(" = ")
            found[name] = rest.strip("( )").split()
    return found


class Saturated(unittest.TestCase):
    schematic = [(CASES / "schematic.spice").read_text()]

    def test_schematic_names_are_kept(self):
        text = saturated.script((CASES / "schematic.spice").read_text(), self.schematic, "core", "xdut",
                                ["xamp.xm1", "xamp.xm3"])
        self.assertTrue(text.startswith("*ng_script\n"))
        self.assertEqual(lists(text), {"core_nfets": ["xdut.xamp.xm3"], "core_pfets": ["xdut.xamp.xm1"]})

    def test_every_finger_is_found_either_way_round(self):
        text = saturated.script((CASES / "extracted.spice").read_text(), self.schematic, "core", "xdut",
                                ["xamp.xm1", "xamp.xm2", "xamp.xm3"])
        self.assertEqual(lists(text), {"core_nfets": ["xdut.x5"],
                                       "core_pfets": ["xdut.x0", "xdut.x1", "xdut.x2", "xdut.x3"]})

    def test_the_dummy_is_not_taken_for_a_device(self):
        text = saturated.script((CASES / "extracted.spice").read_text(), self.schematic, "core", "xdut", ["xamp.xm2"])
        self.assertEqual(lists(text)["core_pfets"], ["xdut.x2", "xdut.x3"])

    def test_a_device_missing_from_either_netlist_fails(self):
        extracted = (CASES / "extracted.spice").read_text()
        for netlist, wanted in [(extracted, ["xamp.xm9"]),
                                (extracted.replace("X5 out out vss", "X5 out xamp_bias vss"), ["xamp.xm3"]),
                                ((CASES / "schematic.spice").read_text(), ["xamp.xm9"])]:
            with self.subTest(wanted=wanted):
                with self.assertRaises(saturated.NetlistError):
                    saturated.script(netlist, self.schematic, "core", "xdut", wanted)

    def test_garbled_netlists_fail(self):
        for netlist in ["", ".subckt other a b\n.ends\n", ".subckt core a b\nX0 a\n.ends\n",
                        ".subckt core a b\nX0 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"]:
            with self.subTest(netlist=netlist):
                with self.assertRaises(saturated.NetlistError):
                    saturated.script(netlist, self.schematic, "core", "xdut", ["xamp.xm3"])


if __name__ == "__main__":
    unittest.main()
