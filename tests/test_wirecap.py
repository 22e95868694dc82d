"""Tests of the estimated wiring capacitance (scripts/wirecap.py) and of the sequencer view's input
loads (scripts/seq_views.py), on small made-up netlists and a made-up Liberty file with known
answers."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import seq_views  # noqa: E402
import wirecap  # noqa: E402

CELL = """** a made-up cell
.subckt inv2 IN OUT VDDH VSS
XMP MID IN VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMN MID IN VSS VSS sg13_hv_nmos w=1u
+ l=0.6u ng=1 m=1
XR1 MID OUT VSS rppd w=1u l=10u m=1 b=0
XC1 OUT VDDH cap_cmim w=5u l=5u m=1
.ends
"""


def caps_of(text):
    """{net: fF} of the Cw_ lines of a netlist."""
    return {w[1]: float(w[3].rstrip("f")) for w in (l.split() for l in text.splitlines()) if w and w[0].startswith("Cw_")}


class WireCap(unittest.TestCase):
    def test_rule(self):
        caps = caps_of(wirecap.add_wire_caps(CELL))
        # IN: 2 gates; MID: 2 drains + 1 resistor end; OUT: resistor + cap; VDDH: source, body, cap
        self.assertAlmostEqual(caps["IN"], 1.6)
        self.assertAlmostEqual(caps["MID"], 1.9)
        self.assertAlmostEqual(caps["OUT"], 1.6)
        self.assertAlmostEqual(caps["VDDH"], 1.9)
        self.assertNotIn("VSS", caps)
        self.assertEqual(set(caps), {"IN", "MID", "OUT", "VDDH"})

    def test_caps_inside_the_subckt(self):
        lines = wirecap.add_wire_caps(CELL).splitlines()
        self.assertLess(max(i for i, l in enumerate(lines) if l.startswith("Cw_")),
                        next(i for i, l in enumerate(lines) if l.startswith(".ends")))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            wirecap.add_wire_caps(CELL.replace(".ends\n", ""))
        with self.assertRaises(ValueError):
            wirecap.add_wire_caps(CELL.replace("VDDH VSS\n", "VDDH GND\n", 1))
        with self.assertRaises(ValueError):
            wirecap.add_wire_caps(CELL.replace("XR1 MID OUT VSS rppd", "Q1 MID", 1))  # too few nodes
        with self.assertRaises(ValueError):
            wirecap.add_wire_caps(CELL.replace("XR1", "Z1", 1))  # an element it cannot read

    def test_command_fails_on_missing_input(self):
        with tempfile.TemporaryDirectory() as tmp:
            done = subprocess.run([sys.executable, str(ROOT / "scripts/wirecap.py"), f"{tmp}/none.spice",
                                   f"{tmp}/out.spice"], capture_output=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(Path(tmp, "out.spice").exists())


class InputLoads(unittest.TestCase):
    LIB = ROOT / "tests/cases/tiny_cells.lib"

    def test_liberty(self):
        caps = seq_views.liberty_pin_caps(self.LIB)
        self.assertAlmostEqual(caps[("tiny_inv_1", "A")], 2e-15)
        self.assertAlmostEqual(caps[("tiny_dff_1", "CLK")], 3e-15)  # clock line before direction
        self.assertAlmostEqual(caps[("tiny_dff_1", "D")], 1.5e-15)
        self.assertNotIn(("tiny_dff_1", "Q"), caps)                 # outputs are not loads

    def test_loads(self):
        cells = [("tiny_inv_1", "u1", {"A": "CLKIN", "Y": "n1"}),
                 ("tiny_dff_1", "u2", {"CLK": "CLKIN", "D": "n1", "Q": "q"}),
                 ("tiny_dff_1", "u3", {"CLK": "CLKIN", "D": "DIN", "Q": "q2"})]
        loads = seq_views.input_loads(cells, ["CLKIN", "DIN"], seq_views.liberty_pin_caps(self.LIB))
        self.assertAlmostEqual(loads["CLKIN"] * 1e15, 2 + 3 + 3 + 1 + 0.9)
        self.assertAlmostEqual(loads["DIN"] * 1e15, 1.5 + 1.3)

    def test_garbled_liberty(self):
        with tempfile.TemporaryDirectory() as tmp:
            bad = Path(tmp, "bad.lib")
            bad.write_text(self.LIB.read_text().replace("capacitive_load_unit (1,pf);", ""))
            with self.assertRaises(SystemExit):
                seq_views.liberty_pin_caps(bad)
        cells = [("tiny_inv_1", "u1", {"A": "X", "Y": "n1"})]
        with self.assertRaises(SystemExit):      # an input that drives nothing
            seq_views.input_loads(cells, ["CLKIN"], seq_views.liberty_pin_caps(self.LIB))
        cells = [("tiny_nand_1", "u1", {"A": "CLKIN", "Y": "n1"})]
        with self.assertRaises(SystemExit):      # a cell the Liberty file lacks
            seq_views.input_loads(cells, ["CLKIN"], seq_views.liberty_pin_caps(self.LIB))


if __name__ == "__main__":
    unittest.main()
