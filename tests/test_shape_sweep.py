"""Tests of the weak-width sweep (scripts/shape_sweep.py): the swept widths, the deck's rewriting, the
figures on straight ramps with known crossings, and a failed or unfinished run reported as failed.
No simulation runs here."""
import collections
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import shape_sweep as sweep  # noqa: E402

NS = 1e-9
VDD = 3.3


def ramps(signals, t0, t1, step=7e-12):
    """{column: [values]} with 'time': each signal a straight ramp (v_start, v_end, ta, tb), flat
    outside it, sampled every step from t0 to t1 and at every ramp's ends."""
    grid = {t0, t1}
    k = 0
    while t0 + k * step < t1:
        grid.add(t0 + k * step)
        k += 1
    for _, _, ta, tb in signals.values():
        grid.update((ta, tb))
    times = sorted({round(t, 16) for t in grid})       # on a 0.1 fs grid: a file keeps them apart
    cols = {"time": times}
    for name, (va, vb, ta, tb) in signals.items():
        cols[name] = [va if t <= ta else vb if t >= tb else va + (vb - va) * (t - ta) / (tb - ta)
                      for t in times]
    return cols


def period(t0, drain=(1.5, 2.5), gate=(1.2, 3.2)):
    """One code's period from t0: ARM up at 1.0-1.1 ns, GP down at 1.1-1.4 ns, G0 and the drain as
    given (ns after t0), VDDH flat."""
    return {"v(xc.arm0)": (0, VDD, t0 + 1.0 * NS, t0 + 1.1 * NS),
            "v(xc.xs0.gp)": (VDD, 0, t0 + 1.1 * NS, t0 + 1.4 * NS),
            "v(g0)": (0, VDD, t0 + gate[0] * NS, t0 + gate[1] * NS),
            "v(drn)": (VDD, 0, t0 + drain[0] * NS, t0 + drain[1] * NS),
            "v(vddh)": (VDD, VDD, t0, t0 + 1 * NS)}


class Widths(unittest.TestCase):
    def test_swept_widths(self):
        sweep.check_widths()
        self.assertEqual(len(sweep.WEAK), 5)

    def test_bad_fingers_or_no_drawn_width(self):
        for weak in ({"a": (33.0, 3), "b": (24.0, 4)}, {"a": (16.666, 3), "b": (24.0, 4)},
                     {"a": (20.0, 4)}):
            with self.assertRaises(sweep.SweepError):
                sweep.check_widths(weak)


class Rewriting(unittest.TestCase):
    def read(self, *path):
        with open(os.path.join(ROOT, *path)) as f:
            return f.read()

    def test_weak_slice(self):
        text = ("XMPD G GN VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5 m=1\n"
                "XMPUW G GP VDDH VDDH sg13_hv_pmos w=24u l=0.5u ng=4 m=1\n"
                "XMPUB G GB VDDH VDDH sg13_hv_pmos w=76u l=0.5u ng=8 m=1\n")
        out = sweep.weak_slice(text, 16.5, 3)
        self.assertIn("XMPUW G GP VDDH VDDH sg13_hv_pmos w=16.5u l=0.5u ng=3 m=1\n", out)
        self.assertEqual(out.replace("w=16.5u l=0.5u ng=3", "w=24u l=0.5u ng=4"), text)
        with self.assertRaises(sweep.SweepError):
            sweep.weak_slice(text.replace("XMPUW", "XMPUX"), 16.5, 3)

    def test_boost_off(self):
        text = self.read("spice", "orislicedrive.spice")
        out = sweep.boost_off(text)
        for k in range(4):
            self.assertIn("GS%d VSS ARM%d VDDH VSS slice\n" % (k, k), out)
            self.assertRegex(out, r"\nxm%d ARM%d .* BST%d VDDH VSS mpd\n" % (k, k, k))
        with self.assertRaises(sweep.SweepError):
            sweep.boost_off(text.replace(" BST3 ARM3", " BST9 ARM3"))

    def test_edges_deck(self):
        text = self.read("benches", "edges.sp")
        res, ind = sweep.edges_run(text, "res"), sweep.edges_run(text, "ind")
        for out in (res, ind):
            self.assertNotIn(".param vddl=", out)
            self.assertIn("save v(DRN) v(xc.arm0)\n", out)
            self.assertLess(out.index("wrdata sweep_wave.txt"), out.index("\n.endc"))
        self.assertIn("xload G0 G1 G2 G3 DRN VDRN 0 bench_load", res)
        self.assertNotIn("0 bench_load", ind)
        self.assertIn("xload G0 G1 G2 G3 DRN VDRN 0 ind_load", ind)
        self.assertIn("iind VDRN DRN pwl(", ind)
        with self.assertRaises(sweep.SweepError):
            sweep.edges_run(text, "other")
        self.assertNotIn("tran 0.02n 1.8u 0 5p", res)
        self.assertIn("tran 0.02n 1.8u 0 5p\n", sweep.edges_run(text, "res", "5p"))

    def test_header_as_signoff_runs_the_bench(self):
        if not os.path.exists(sweep.SLICE):
            self.skipTest("no slice netlist (make netlists)")
        text = sweep.deck("slow", "res", "w16")
        self.assertIn(".option method=gear abstol=1e-10\n", text)
        self.assertIn(".lib ", text)
        self.assertIn(".temp 125\n.param vdd=3\n.param vddl=1.08\n", text)
        self.assertIn("XMPUW G GP VDDH VDDH sg13_hv_pmos w=16.5u l=0.5u ng=3 m=1", text)
        self.assertNotIn(".include ip.spice", text)


class Figures(unittest.TestCase):
    def test_known_crossings(self):
        t0 = sweep.CODES[0]
        cols = ramps(period(t0), t0 - 1 * NS, t0 + sweep.WINDOW_S + 1 * NS)
        f = sweep.figures(cols, VDD, 0)
        t_on = 1.1 + 0.3 / VDD * 0.3          # ns after t0: VDDH - V(GP) through 0.3 V
        want = {"fall": 0.6, "rise": 1.6, "on_d20": 2.3 - t_on, "on_d5": 2.45 - t_on,
                "on_g90": 3.0 - t_on, "arm_on": t_on - 1.05, "g10_d95": 0.15, "g10_d80": 0.3}
        for name, value in want.items():
            self.assertAlmostEqual(getattr(f, name) / NS, value, places=9, msg=name)

    def test_no_drain_fall_or_no_gate_edge(self):
        t0 = sweep.CODES[3]
        cols = ramps(period(t0, drain=(50, 60)), t0 - 1 * NS, t0 + 70 * NS)
        with self.assertRaises(sweep.shape.ShapeError):
            sweep.figures(cols, VDD, 3)
        cols = ramps(period(t0, gate=(1.2, 60)), t0 - 1 * NS, t0 + 70 * NS)
        with self.assertRaises(sweep.SweepError):
            sweep.figures(cols, VDD, 3)


def two_periods():
    """The waveform file of a run whose periods at codes 0 and 3 hold the ramps of period(), to 1.8 us."""
    names = ["time"] + list(sweep.COLUMNS)
    rows = []
    for t0 in sweep.CODES.values():
        cols = ramps(period(t0), t0 - 1 * NS, t0 + sweep.WINDOW_S + 1 * NS)
        rows += [[cols[n][k] for n in names] for k in range(len(cols["time"]))]
    rows = [[0.0] + rows[0][1:]] + rows + [[1.8e-6] + rows[-1][1:]]
    return " ".join(names) + "\n" + "\n".join(" ".join("%.15e" % v for v in r) for r in rows) + "\n"


class Runs(unittest.TestCase):
    def folder(self, log, wave=None):
        d = tempfile.TemporaryDirectory()
        self.addCleanup(d.cleanup)
        with open(os.path.join(d.name, "run.log"), "w") as f:
            f.write(log)
        if wave is not None:
            with open(os.path.join(d.name, sweep.WAVE), "w") as f:
                f.write(wave)
        return d.name

    def fails(self, folder, rc=0, killed=False):
        with self.assertRaises(sweep.SweepError):
            sweep.judge_run(folder, "typ", "res", rc, killed, 10)

    def test_finished_run(self):
        figs = sweep.judge_run(self.folder("trise_ns = 0.76\n", two_periods()), "typ", "res", 0,
                               False, 10)
        self.assertEqual(sorted(figs), sorted(sweep.CODES))
        for f in figs.values():
            self.assertAlmostEqual(f.fall / NS, 0.6, places=6)

    def test_failed_or_unfinished(self):
        good = two_periods()
        self.fails(self.folder("trise_ns = 0.76\n", good), rc=1)
        self.fails(self.folder("Error: no such vector xc.arm0\n", good))
        self.fails(self.folder("doAnalyses: TRAN:  Timestep too small\n", good))
        self.fails(self.folder("edges: the transient stopped at 1.2e-06 s; no figure\n", good))
        self.fails(self.folder("trise_ns = 0.76\n"))
        short = good.replace("1.800000000000000e-06", "1.750000000000000e-06")
        self.assertNotEqual(short, good)
        self.fails(self.folder("trise_ns = 0.76\n", short))
        self.fails(self.folder("trise_ns = 0.76\n", good.replace("v(drn)", "v(d)")))
        self.fails(self.folder("trise_ns = 0.76\n", good), killed=True)

    def test_table_counts_failures(self):
        R = sweep.Result
        fig = sweep.Figures(*([1e-10] * 8))
        figs = {c: fig for c in sweep.CODES}
        half = {c: fig._replace(fall=2e-10) for c in sweep.CODES}
        lines, failed = sweep.table([R("res", "typ", "full", figs, 1.0, None),
                                     R("res", "typ", "w24", half, 1.0, None),
                                     R("ind", "typ", "full", None, 1.0, "ngspice exit 1"),
                                     R("ind", "typ", "w24", figs, 1.0, None)])
        self.assertEqual(failed, 2)
        self.assertEqual(sum("FAILED" in l for l in lines), 2)
        self.assertTrue(any(l.startswith("res  typ   w24 ") and " 0.500 " in l for l in lines))


if __name__ == "__main__":
    unittest.main()
