"""Tests of the model bench's own measurements (benches/model.py): reading figures and tables, the
gate-charge curve, the matching of model and transistor edges, and the worst error of a code."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402


class ReadFigures(unittest.TestCase):
    def test_known(self):
        log = "noise\nrg = 36.25\ntr_pu = 2.957000e-10\n"
        self.assertEqual(model.read_figures(log, ["rg", "tr_pu"]), {"rg": 36.25, "tr_pu": 2.957e-10})

    def test_missing_twice_garbled(self):
        with self.assertRaises(model.BenchError):
            model.read_figures("rg = 1\n", ["rg", "tr_pu"])
        with self.assertRaises(model.BenchError):
            model.read_figures("rg = 1\nrg = 2\n", ["rg"])
        with self.assertRaises(model.BenchError):
            model.read_figures("rg = nanny\n", ["rg"])


class RequireDone(unittest.TestCase):
    def test_present_absent_other_deck(self):
        model.require_done("noise\nmodel qg: done\n", "qg")
        with self.assertRaises(model.BenchError):
            model.require_done("model qg: the transient stopped at 3e-09 s\n", "qg")
        with self.assertRaises(model.BenchError):
            model.require_done("model iv: done\n", "qg")


class ReadColumns(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "t.txt"
        path.write_text(text)
        return path

    def test_known(self):
        path = self.write(" v-sweep g ipu ipd\n 0 0 1e-3 0\n 1 1 5e-4 2e-3\n")
        cols = model.read_columns(path, ["g", "ipd"])
        self.assertEqual(cols, {"g": [0.0, 1.0], "ipd": [0.0, 2e-3]})

    def test_missing_column_short_row_garbled_empty(self):
        with self.assertRaises(model.BenchError):
            model.read_columns(self.write("g ipu\n0 1\n"), ["ipd"])
        with self.assertRaises(model.BenchError):
            model.read_columns(self.write("g ipu\n0\n"), ["g"])
        with self.assertRaises(model.BenchError):
            model.read_columns(self.write("g ipu\n0 x\n"), ["ipu"])
        with self.assertRaises(model.BenchError):
            model.read_columns(self.write("g ipu\n"), ["g"])
        with self.assertRaises(model.BenchError):
            model.read_columns(self.write(""), ["g"])


class IvTables(unittest.TestCase):
    def sweep(self, vdd, n=model.NK + 1):
        g = [k * vdd / model.NK for k in range(n)]
        return {"g": g, "ipu": [0.02 * (1 - x / vdd) for x in g], "ipd": [0.03 * x / vdd for x in g]}

    def test_known(self):
        ipu, ipd = model.iv_tables(self.sweep(3.3), 3.3)
        self.assertAlmostEqual(ipu[0], 0.02)
        self.assertAlmostEqual(ipd[-1], 0.03)

    def test_wrong_grid_or_count_or_no_current(self):
        with self.assertRaises(model.BenchError):
            model.iv_tables(self.sweep(3.3, model.NK), 3.3)
        with self.assertRaises(model.BenchError):
            model.iv_tables(self.sweep(3.0), 3.3)
        cols = self.sweep(3.3)
        cols["ipu"], cols["ipd"] = cols["ipd"], cols["ipu"]   # pull-up and pull-down swapped
        with self.assertRaises(model.BenchError):
            model.iv_tables(cols, 3.3)


def charge_test(c_lo, c_hi, v_knee, rg, i0, vdd, dt=1e-12):
    """A gate of capacitance c_lo below v_knee and c_hi above it, behind rg: charged by i0 from 0 V to
    vdd - 0.1 V, then discharged by i0 to 0.1 V. Returns t, v (terminal), i."""
    def q_of(x):
        return c_lo * min(x, v_knee) + c_hi * max(0.0, x - v_knee)

    def v_of(q):
        return q / c_lo if q <= c_lo * v_knee else v_knee + (q - c_lo * v_knee) / c_hi

    t, v, i = [], [], []
    q, now = 0.0, 0.0
    t.append(now); v.append(0.0); i.append(0.0)
    for sign in (1.0, -1.0):
        while (v_of(q) < vdd - 0.1) if sign > 0 else (v_of(q) > 0.1):
            q += sign * i0 * dt
            now += dt
            t.append(now); v.append(v_of(q) + sign * i0 * rg); i.append(sign * i0)
        now += dt
        t.append(now); v.append(v_of(q)); i.append(0.0)
    return t, v, i, q_of


class GateCharge(unittest.TestCase):
    vdd, rg, i0 = 3.3, 36.0, 15e-3

    def test_two_slopes_rising_and_falling(self):
        t, v, i, q_of = charge_test(1e-12, 3e-12, 1.5, self.rg, self.i0, self.vdd)
        for rising in (True, False):
            table = model.gate_charge(t, v, i, self.rg, self.vdd, rising)
            self.assertEqual(len(table), model.NK + 1)
            self.assertEqual(table[0], 0.0)
            for k in (4, 12, 20, 28):
                x = k * self.vdd / model.NK
                self.assertAlmostEqual(table[k], q_of(x), delta=0.01e-12, msg=f"rising={rising} at {x} V")

    def test_the_resistance_is_taken_out(self):
        # Read without the resistance correction, the knee would move by i0 rg = 0.54 V.
        t, v, i, q_of = charge_test(1e-12, 3e-12, 1.5, self.rg, self.i0, self.vdd)
        table = model.gate_charge(t, v, i, 0.0, self.vdd, True)
        x = 16 * self.vdd / model.NK
        self.assertGreater(abs(table[16] - q_of(x)), 0.3e-12)

    def test_too_short_or_wrong_sign(self):
        with self.assertRaises(model.BenchError):
            model.gate_charge([0, 1e-12], [0, 0.1], [0, 1e-3], self.rg, self.vdd, True)
        t, v, i, _ = charge_test(1e-12, 3e-12, 1.5, self.rg, self.i0, self.vdd)
        up = [max(0.0, x) for x in i]                     # no falling edge at all
        with self.assertRaises(model.BenchError):
            model.gate_charge(t, v, up, self.rg, self.vdd, False)
        with self.assertRaises(model.BenchError):
            model.gate_charge(t, v[:-1], i, self.rg, self.vdd, True)


def ref_log(skip=None, extra=""):
    lines = []
    for c in range(4):
        for s in range(c + 1):
            if (c, s) != skip:
                lines.append(f"ref {c} {s} {0.7e-9 + 0.01e-9 * s} {0.5e-9} {4.7e-9} {4.6e-9}")
    return "noise\n" + "\n".join(lines) + "\n" + extra


class ReadRef(unittest.TestCase):
    def test_known(self):
        ref = model.read_ref(ref_log())
        self.assertEqual(len(ref), 10)
        self.assertAlmostEqual(ref[(3, 2)][0], 0.72e-9)
        self.assertAlmostEqual(ref[(1, 0)][3], 4.6e-9)

    def test_missing_twice_garbled(self):
        with self.assertRaises(model.BenchError):
            model.read_ref(ref_log(skip=(2, 1)))
        with self.assertRaises(model.BenchError):
            model.read_ref(ref_log(extra="ref 0 0 1e-9 1e-9 1e-9 1e-9\n"))
        with self.assertRaises(model.BenchError):
            model.read_ref(ref_log(extra="ref 0 0 1e-9 oops 1e-9 1e-9\n"))


def model_out(drop=None):
    lines = []
    for c in range(4):
        t = 8.5e-6 + 0.2e-6 * c
        lines.append(f"model_measure code={c} t_pwm={t:.6e}")
        for s in range(c + 1):
            if (c, s, "rise") != drop:
                lines.append(f"model_edge seg={s} dir=rise n={c + 1} t_cmd={t:.6e} delay_s=4.7e-09 t1090_s={0.75e-9 + 0.01e-9 * c:.6e}")
        for s in range(c + 1):
            lines.append(f"model_edge seg={s} dir=fall n={c + 1} t_cmd={t + 50e-9:.6e} delay_s=4.6e-09 t1090_s=5.2e-10")
        # an edge of another period, which must not be taken
        lines.append(f"model_edge seg=0 dir=rise n={c + 1} t_cmd={t - 100e-9:.6e} delay_s=1e-09 t1090_s=9e-09")
    return "\n".join(lines) + "\n"


class ReadModel(unittest.TestCase):
    def test_known(self):
        found = model.read_model(model_out())
        self.assertEqual(len(found), 10)
        self.assertAlmostEqual(found[(3, 3)][0], 0.78e-9)
        self.assertAlmostEqual(found[(2, 1)][1], 0.52e-9)
        self.assertAlmostEqual(found[(0, 0)][2], 4.7e-9)

    def test_missing_edge_or_code_or_garbled(self):
        with self.assertRaises(model.BenchError):
            model.read_model(model_out(drop=(2, 1, "rise")))
        with self.assertRaises(model.BenchError):
            model.read_model(model_out().replace("model_measure code=3", "model_measure code=2"))
        with self.assertRaises(model.BenchError):
            model.read_model(model_out() + "model_edge seg=0 dir=up\n")


class ErrorsPct(unittest.TestCase):
    def pairs(self, values):
        return {(c, s): values.get((c, s), (1e-9, 1e-9, 1e-9, 1e-9)) for c in range(4) for s in range(c + 1)}

    def test_known_and_worst_in_both_orders(self):
        ref = self.pairs({})
        m = self.pairs({(1, 0): (1.10e-9, 1e-9, 1e-9, 1e-9), (1, 1): (0.95e-9, 1e-9, 1e-9, 1e-9)})
        self.assertEqual([round(x, 6) for x in model.errors_pct(m, ref, 0)], [0, 10, 0, 0])
        m = self.pairs({(1, 0): (0.95e-9, 1e-9, 1e-9, 1e-9), (1, 1): (1.10e-9, 1e-9, 1e-9, 1e-9)})
        self.assertEqual([round(x, 6) for x in model.errors_pct(m, ref, 0)], [0, 10, 0, 0])

    def test_below_counts_as_above_and_against_the_transistors(self):
        ref = self.pairs({(0, 0): (2e-9, 1e-9, 1e-9, 1e-9)})
        m = self.pairs({(0, 0): (1e-9, 1e-9, 1e-9, 1e-9)})
        self.assertAlmostEqual(model.errors_pct(m, ref, 0)[0], 50.0)   # not 100: the base is 2 ns
        self.assertAlmostEqual(model.errors_pct(ref, m, 0)[0], 100.0)

    def test_index_and_bad_reference(self):
        ref = self.pairs({})
        m = self.pairs({(3, 3): (1e-9, 1e-9, 1e-9, 1.2e-9)})
        self.assertAlmostEqual(model.errors_pct(m, ref, 3)[3], 20.0)
        self.assertAlmostEqual(model.errors_pct(m, ref, 0)[3], 0.0)
        with self.assertRaises(model.BenchError):
            model.errors_pct(m, self.pairs({(2, 0): (0.0, 1e-9, 1e-9, 1e-9)}), 0)


if __name__ == "__main__":
    unittest.main()
