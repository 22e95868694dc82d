"""Tests of scripts/crossings.py: figure parsing, judging against targets, the deck header, and one
short ngspice run with a known answer."""
import contextlib
import importlib.util
import io
import os
import shutil
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "scripts", "crossings.py"))
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)

LOG = """Note: No compatibility mode selected!
m_inr               =  1.600150e-06
delay_r_ns = 0.656
m_outf              =  1.650800e-06
delay_f_ns = 0.523
dist_ns = -0.133
info: leak 1e-15 A: V(FB) 1.65 V(VREF) 1.65
pm_deg = 90.1
pm_deg = 108.85
"""

TARGETS = {"delay_r_ns": (0, 2.0, 1), "delay_f_ns": (0, 2.0, 1), "dist_ns": (-0.3, 0.3, 1)}


class ParseTest(unittest.TestCase):
    def test_known_values_in_order(self):
        found = crossings.parse_figures(LOG, ["delay_r_ns", "dist_ns", "pm_deg", "absent"])
        self.assertEqual(found["delay_r_ns"], [0.656])
        self.assertEqual(found["dist_ns"], [-0.133])
        self.assertEqual(found["pm_deg"], [90.1, 108.85])
        self.assertEqual(found["absent"], [])

    def test_other_names_ignored(self):
        found = crossings.parse_figures(LOG, ["m_inr_x"])
        self.assertEqual(found["m_inr_x"], [])

    def test_garbled_value_fails(self):
        for bad in ("dist_ns = 0.1.2", "dist_ns = nan", "dist_ns = inf", "dist_ns = ?"):
            with self.assertRaises(ValueError):
                crossings.parse_figures(bad + "\n", ["dist_ns"])


class JudgeTest(unittest.TestCase):
    def test_pass(self):
        verdict, shown = crossings.judge(crossings.parse_figures(LOG, TARGETS), TARGETS)
        self.assertEqual(verdict, "PASS")
        self.assertEqual([s[2] for s in shown], [True, True, True])

    def test_factor_of_two_fails(self):
        # delay 1.2 ns passes a 2 ns limit; twice that does not
        t = {"delay_r_ns": (0, 2.0, 1)}
        self.assertEqual(crossings.judge({"delay_r_ns": [1.2]}, t)[0], "PASS")
        self.assertEqual(crossings.judge({"delay_r_ns": [2.4]}, t)[0], "FAIL")

    def test_swapped_sign_fails(self):
        # a dead time of the wrong sign is an overlap; a window 0.5-5 ns must reject it
        t = {"dead_r_ns": (0.5, 5.0, 1)}
        self.assertEqual(crossings.judge({"dead_r_ns": [1.5]}, t)[0], "PASS")
        self.assertEqual(crossings.judge({"dead_r_ns": [-1.5]}, t)[0], "FAIL")

    def test_worst_of_several_in_both_orders(self):
        t = {"pm_deg": (55, None, 2)}
        self.assertEqual(crossings.judge({"pm_deg": [50.0, 70.0]}, t)[0], "FAIL")
        self.assertEqual(crossings.judge({"pm_deg": [70.0, 50.0]}, t)[0], "FAIL")
        self.assertEqual(crossings.judge({"pm_deg": [56.0, 70.0]}, t)[0], "PASS")

    def test_max_only_and_min_only(self):
        t = {"hold_out_v": (None, 0.3, 1), "frac": (0.9, None, 1)}
        self.assertEqual(crossings.judge({"hold_out_v": [0.0], "frac": [1.0]}, t)[0], "PASS")
        self.assertEqual(crossings.judge({"hold_out_v": [0.31], "frac": [1.0]}, t)[0], "FAIL")
        self.assertEqual(crossings.judge({"hold_out_v": [0.0], "frac": [0.89]}, t)[0], "FAIL")

    def test_missing_or_wrong_count_is_incomplete(self):
        self.assertEqual(crossings.judge({}, TARGETS)[0], "INCOMPLETE")
        self.assertEqual(crossings.judge({"delay_r_ns": [1.0], "delay_f_ns": [1.0]}, TARGETS)[0],
                         "INCOMPLETE")
        t = {"pm_deg": (55, None, 3)}
        self.assertEqual(crossings.judge({"pm_deg": [80.0, 90.0]}, t)[0], "INCOMPLETE")
        # a failing figure does not hide a missing one
        self.assertEqual(crossings.judge({"delay_r_ns": [9.0]}, TARGETS)[0], "INCOMPLETE")


class DeckTest(unittest.TestCase):
    def test_header_at_a_crossing(self):
        h = crossings.header("ff_hot_low").splitlines()
        libs = [line.split()[-1] for line in h if line.startswith(".lib")]
        self.assertEqual(libs, ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"])
        files = [os.path.basename(line.split()[1]) for line in h if line.startswith(".lib")]
        self.assertEqual(files, ["cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib",
                                 "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"])
        self.assertIn(".temp 125", h)
        self.assertIn(".param vdd=3", h)
        self.assertIn(".param vddl=1.08", h)

    def test_headroom_crossing_is_not_slow_cold(self):
        self.assertEqual(crossings.CORNERS["ss_cold_hvddh"][:4], ("ss", 3.6, 1.08, -40))
        self.assertEqual(crossings.CORNERS["slow_cold"][:4], ("ss", 3.0, 1.08, -40))

    def test_includes_made_absolute(self):
        d = tempfile.mkdtemp()
        try:
            os.makedirs(os.path.join(d, "benches", "blocks"))
            path = os.path.join(d, "benches", "blocks", "b.sp")
            with open(path, "w") as f:
                f.write("* t\n.include ../../build/xschem/x.spice\n.include sg13g2_stdcell.spice\n")
            text = crossings.deck_text(path, "typ")
            self.assertIn(".include %s\n" % os.path.join(d, "build", "xschem", "x.spice"), text)
            self.assertIn(".include sg13g2_stdcell.spice\n", text)
        finally:
            shutil.rmtree(d)

    def test_unknown_block_or_corner_refused(self):
        for args in (["--block", "nosuch", "--list"], ["--at", "nosuch", "--list"]):
            with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as e:
                crossings.main(args)
            self.assertNotEqual(e.exception.code, 0)


@unittest.skipUnless(shutil.which("ngspice"), "ngspice not installed")
class RunTest(unittest.TestCase):
    """A divider from VDDH: half of the corner's vdd, so the header's supply reaches the deck."""

    def _run(self, body, targets, corner):
        d = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, d)
        deck = os.path.join(d, "div.sp")
        with open(deck, "w") as f:
            f.write(body)
        bench = crossings.Bench("div", deck, [corner], targets)
        bench.deck = deck  # absolute: os.path.join(ROOT, deck) keeps it
        return crossings.run_one(bench, corner, d, 60)

    DECK = """* divider
v1 a 0 {vdd}
r1 a b 1k
r2 b 0 1k
.control
op
let h = v(b)
echo "half_v = $&h"
.endc
.end
"""

    def test_known_answer(self):
        verdict, shown, _, note, _ = self._run(self.DECK, {"half_v": (1.64, 1.66, 1)}, "typ")
        self.assertEqual((verdict, note), ("PASS", ""))
        self.assertAlmostEqual(shown[0][1], 1.65, places=6)
        verdict, shown, _, _, _ = self._run(self.DECK, {"half_v": (1.64, 1.66, 1)}, "slow_cold")
        self.assertEqual(verdict, "FAIL")
        self.assertAlmostEqual(shown[0][1], 1.5, places=6)

    def test_missing_deck_is_incomplete(self):
        bench = crossings.Bench("none", "/nonexistent/none.sp", ["typ"], {"half_v": (None, None, 1)})
        d = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, d)
        self.assertEqual(crossings.run_safe(bench, "typ", d, 60)[0], "INCOMPLETE")

    def test_broken_deck_is_incomplete(self):
        verdict, _, _, _, _ = self._run("* broken\nx1 a b nosuchcell\n.end\n",
                                        {"half_v": (None, None, 1)}, "typ")
        self.assertEqual(verdict, "INCOMPLETE")


if __name__ == "__main__":
    unittest.main()
