"""Tests of SHAPE's drain-fall post script (benches/shape.py), on made-up deck outputs with known
answers: drain falls drawn from straight segments and sampled on an irregular time grid. No simulation
runs here."""
import io
import math
import os
import random
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import shape  # noqa: E402

PS = 1e-12
PERIOD = 2000 * PS


def sampled(corners, seed=1):
    """(times, volts): the straight segments between corners [(t, v), ...], sampled at each corner and
    at 0 to 5 points at random inside each segment (an adaptive step's grid)."""
    rng = random.Random(seed)
    times, volts = [], []
    for (ta, va), (tb, vb) in zip(corners, corners[1:]):
        inner = sorted(rng.uniform(ta, tb) for _ in range(rng.randint(0, 5)))
        for t in [ta] + inner:
            if times and t <= times[-1]:
                continue
            times.append(t)
            volts.append(va + (vb - va) * (t - ta) / (tb - ta))
    times.append(corners[-1][0])
    volts.append(corners[-1][1])
    return times, volts


def periods(falls, v_hi=3.3, v_lo=0.0):
    """Corners of a drain that falls once a period, by a straight ramp of falls[k] seconds, and the
    windows' (T0, T1): T0 100 ps before the fall, T1 1 ns after the period's start."""
    corners, windows = [(0.0, v_hi)], []
    for k, fall in enumerate(falls):
        start = k * PERIOD
        corners += [(start + 200 * PS, v_hi), (start + 200 * PS + fall, v_lo),
                    (start + 1200 * PS, v_lo), (start + 1300 * PS, v_hi)]
        windows.append((start + 100 * PS, start + 1000 * PS))
    corners.append((len(falls) * PERIOD, v_hi))
    return corners, windows


def drain_file(times, volts, header=" time v(drn)", extra=False):
    """The drain file as wrdata writes it (with another column after v(drn) when extra)."""
    lines = [header]
    for t, v in zip(times, volts):
        row = " %.15e  %.15e" % (t, v)
        if extra:
            row += "  %.15e" % (1.2 + t * 1e6)
        lines.append(row + " ")
    return "\n".join(lines) + "\n"


def deck_log(lines, end=True, noise=True, style="%.5E"):
    """run.log as the deck prints it: [(label, load, code, mode, t0, t1), ...] as window lines."""
    out = []
    if noise:
        out += ["Note: No compatibility mode selected!", "Circuit: orislicedrive shape bench",
                "No. of Data Rows : 48213", "m_g0                =  1.102340e-06",
                "vhi_v = 3.3", "info: transient to 1.2E-05 s"]
    for label, load, code, mode, t0, t1 in lines:
        out.append("shape_window %s %s %d %s %s %s" % (label, load, code, mode, style % t0, style % t1))
    if end:
        out.append("shape_windows end")
    if noise:
        out.append("ngspice-42 done")
    return "\n".join(out) + "\n"


def bench(cases, v_hi=3.3, v_lo=0.0, order=None, seed=1):
    """(run.log, drain file) for cases [(load, code, mode, fall_s), ...], one period each in that order;
    the window lines in the order of the indices in order (default: the periods' order)."""
    corners, windows = periods([c[3] for c in cases], v_hi, v_lo)
    lines = [("w%d" % k, load, code, mode) + windows[k] for k, (load, code, mode, _) in enumerate(cases)]
    if order is not None:
        lines = [lines[k] for k in order]
    return deck_log(lines), drain_file(*sampled(corners, seed))


# three pairs of unequal falls: ratios 1/3, 0.4 and 1/4
PAIRS = [("res", 0, "unshaped", 100 * PS), ("res", 0, "shaped", 300 * PS),
         ("ind", 0, "unshaped", 80 * PS), ("ind", 0, "shaped", 200 * PS),
         ("res", 3, "unshaped", 150 * PS), ("res", 3, "shaped", 600 * PS)]
FIGURES = {("res", 0): (60 * PS, 180 * PS, 1 / 3), ("ind", 0): (48 * PS, 120 * PS, 0.4),
           ("res", 3): (90 * PS, 360 * PS, 0.25)}


class FallTime(unittest.TestCase):
    def window(self, t0, t1):
        return shape.Window("w", "res", 0, "unshaped", t0, t1)

    def test_straight_fall(self):
        # 3.3 V in 100 ps from 200 ps: 80% (2.64 V) at 220 ps, 20% (0.66 V) at 280 ps, 60 ps apart
        corners, windows = periods([100 * PS])
        times, volts = sampled(corners)
        fall, t80, t20, v_hi, v_lo = shape.fall_time(times, volts, self.window(*windows[0]))
        self.assertAlmostEqual(v_hi, 3.3, delta=1e-12)
        self.assertAlmostEqual(v_lo, 0.0, delta=1e-12)
        self.assertAlmostEqual(t80, 220 * PS, delta=1e-18)
        self.assertAlmostEqual(t20, 280 * PS, delta=1e-18)
        self.assertAlmostEqual(fall, 60 * PS, delta=1e-18)

    def test_any_grid(self):
        corners, windows = periods([100 * PS])
        for seed in range(2, 12):
            fall = shape.fall_time(*sampled(corners, seed), self.window(*windows[0]))[0]
            self.assertAlmostEqual(fall, 60 * PS, delta=1e-18)

    def test_levels_from_the_window_ends(self):
        # from 5 V to 0.5 V in 300 ps: 80% of the 4.5 V swing above 0.5 V is 4.1 V, at 60 ps into the
        # fall; 20% is 1.4 V, at 240 ps
        corners, windows = periods([300 * PS], v_hi=5.0, v_lo=0.5)
        fall, t80, t20, v_hi, v_lo = shape.fall_time(*sampled(corners), self.window(*windows[0]))
        self.assertAlmostEqual(v_lo, 0.5, delta=1e-12)
        self.assertAlmostEqual(t80, 260 * PS, delta=1e-18)
        self.assertAlmostEqual(t20, 440 * PS, delta=1e-18)
        self.assertAlmostEqual(fall, 180 * PS, delta=1e-18)

    def test_low_level_interpolated_at_t1(self):
        # 3.3 V to 0.4 V in 100 ps from 100 ps, then a straight drift to 0 V at 1500 ps: at T1 = 1000 ps,
        # between samples, V_lo = 0.4 * 500 / 1300 V, and the levels are counted from it
        times = [0.0, 50 * PS, 100 * PS, 170 * PS, 200 * PS, 900 * PS, 1100 * PS, 1500 * PS]
        volts = [3.3, 3.3, 3.3, 3.3 - 2.9 * 0.7, 0.4, 0.4 * 600 / 1300, 0.4 * 400 / 1300, 0.0]
        fall, t80, t20, v_hi, v_lo = shape.fall_time(times, volts, self.window(50 * PS, 1000 * PS))
        vl = 0.4 * 500 / 1300
        self.assertAlmostEqual(v_lo, vl, delta=1e-12)
        hi, lo = vl + 0.8 * (3.3 - vl), vl + 0.2 * (3.3 - vl)
        self.assertAlmostEqual(t80, 100 * PS + (3.3 - hi) / 2.9 * 100 * PS, delta=1e-18)
        self.assertAlmostEqual(t20, 100 * PS + (3.3 - lo) / 2.9 * 100 * PS, delta=1e-18)
        self.assertAlmostEqual(fall, 0.6 * (3.3 - vl) / 2.9 * 100 * PS, delta=1e-18)

    def test_plateau_and_tail(self):
        # a fall in two steps with a plateau between and an undershoot and ring after (3.3 V to 0 V):
        #   100-122 ps  a bent top, 3.3 - 0.66 ((t - 100 ps) / 22 ps)^2, sampled: 2.64 V (80%) at 122 ps
        #   122-130 ps  to 2.4 V; 130-330 ps a plateau to 2.3 V
        #   330-380 ps  to 0.3 V: 0.66 V (20%) at 330 + 50 (2.3 - 0.66) / 2.0 = 371 ps
        #   380-650 ps  0.3 exp(-(t - 380 ps) / 40 ps), sampled; a ring to -0.4 V at 700 ps and back up
        #               to 0.9 V at 760 ps, above 20% again (a second falling crossing at 776 ps); 0 V from
        #               820 ps on, T1 at 1500 ps
        top = [100, 104, 109, 113.5, 118, 122]
        tail = [380, 391, 407, 430, 462, 511, 560, 650]
        times = [0.0, 50.0, 80.0] + top + [126.0, 130.0, 200.0, 290.0, 330.0, 352.0, 371.0 - 4.5]
        volts = [3.3, 3.3, 3.3] + [3.3 - 0.66 * ((t - 100) / 22) ** 2 for t in top]
        volts += [2.52, 2.4, 2.4 - 0.1 * 70 / 200, 2.4 - 0.1 * 160 / 200, 2.3, 2.3 - 2.0 * 22 / 50,
                  2.3 - 2.0 * (41 - 4.5) / 50]
        times += tail + [700.0, 760.0, 820.0, 1200.0, 2000.0]
        volts += [0.3 * math.exp(-(t - 380) / 40) for t in tail] + [-0.4, 0.9, 0.0, 0.0, 0.0]
        times = [t * PS for t in times]
        # 366.5 ps lies on the 330-380 ps ramp; the next sample is the tail's first, at 380 ps
        fall, t80, t20, v_hi, v_lo = shape.fall_time(times, volts, self.window(50 * PS, 1500 * PS))
        self.assertEqual((v_hi, v_lo), (3.3, 0.0))
        self.assertAlmostEqual(t80, 122 * PS, delta=1e-18)
        self.assertAlmostEqual(t20, 371 * PS, delta=1e-18)
        self.assertAlmostEqual(fall, 249 * PS, delta=1e-18)


class Ratio(unittest.TestCase):
    def test_three_times_slower(self):
        log, drain = bench(PAIRS[:2])
        [(load, code, fall_u, fall_s, ratio)] = shape.measure(log, drain)
        self.assertEqual((load, code), ("res", 0))
        self.assertAlmostEqual(fall_u, 60 * PS, delta=1e-18)
        self.assertAlmostEqual(fall_s, 180 * PS, delta=1e-18)
        self.assertAlmostEqual(ratio, 1 / 3, delta=1e-9)

    def test_shaped_faster_is_a_figure_above_one(self):
        # the labels swapped in the deck: the shaped drain falls 3 times faster, ratio 3 (the limit's
        # business, not a failure)
        cases = [("res", 1, "shaped", 100 * PS), ("res", 1, "unshaped", 300 * PS)]
        [(_, _, _, _, ratio)] = shape.measure(*bench(cases))
        self.assertAlmostEqual(ratio, 3.0, delta=1e-9)

    def test_orders(self):
        # the same three pairs, window lines in several orders: shaped first, unshaped first, loads
        # interleaved; the figures follow the shaped windows' order
        for order in (None, [1, 0, 3, 2, 5, 4], [5, 3, 1, 0, 2, 4], [2, 0, 4, 1, 5, 3], [1, 3, 5, 0, 2, 4]):
            results = shape.measure(*bench(PAIRS, order=order))
            shaped = [k for k in (order or range(6)) if PAIRS[k][2] == "shaped"]
            self.assertEqual([r[:2] for r in results], [PAIRS[k][:2] for k in shaped])
            for load, code, fall_u, fall_s, ratio in results:
                want = FIGURES[(load, code)]
                self.assertAlmostEqual(fall_u, want[0], delta=1e-18)
                self.assertAlmostEqual(fall_s, want[1], delta=1e-18)
                self.assertAlmostEqual(ratio, want[2], delta=1e-9)

    def test_periods_in_any_order(self):
        # shaped periods run before unshaped ones in the deck
        cases = [PAIRS[k] for k in (5, 1, 3, 0, 4, 2)]
        results = shape.measure(*bench(cases))
        self.assertEqual([r[:2] for r in results], [("res", 3), ("res", 0), ("ind", 0)])
        for load, code, fall_u, fall_s, ratio in results:
            self.assertAlmostEqual(ratio, FIGURES[(load, code)][2], delta=1e-9)


class Reading(unittest.TestCase):
    def test_number_styles(self):
        for style in ("%.5E", "%g", "%r", "%.9e"):
            corners, windows = periods([100 * PS, 300 * PS])
            lines = [("a", "ind", 2, "unshaped") + windows[0], ("b", "ind", 2, "shaped") + windows[1]]
            [result] = shape.measure(deck_log(lines, style=style), drain_file(*sampled(corners)))
            self.assertAlmostEqual(result[4], 1 / 3, delta=1e-6)

    def test_windows_read(self):
        log = deck_log([("a", "res", 0, "unshaped", 1.1e-06, 1.9e-06),
                        ("b", "ind", 3, "shaped", 2.1e-6, 2.9e-6)])
        self.assertEqual(shape.parse_windows(log),
                         [shape.Window("a", "res", 0, "unshaped", 1.1e-6, 1.9e-6),
                          shape.Window("b", "ind", 3, "shaped", 2.1e-6, 2.9e-6)])

    def test_drain_column_by_name(self):
        # v(drn) in any case, with a column after it or before it
        times, volts = sampled(periods([100 * PS])[0])
        as_written = [float("%.15e" % v) for v in volts]
        for header, extra in ((" time v(drn)", False), (" TIME V(DRN)", False), (" time v(drn) v(g0)", True)):
            self.assertEqual(shape.parse_drain(drain_file(times, volts, header, extra))[1], as_written)
        text = drain_file(times, volts, " time v(g0) v(drn)", True)
        self.assertEqual(shape.parse_drain(text)[1], [float("%.15e" % (1.2 + t * 1e6)) for t in times])
        self.assertEqual(shape.parse_drain(text)[0], [float("%.15e" % t) for t in times])


class Main(unittest.TestCase):
    def run_main(self, log, drain, args=True):
        """main() on the two texts (None: the file is missing): (status, stdout, stderr)."""
        with tempfile.TemporaryDirectory() as d:
            paths = [os.path.join(d, "run.log"), os.path.join(d, "shape_drain.txt")]
            for path, text in zip(paths, (log, drain)):
                if text is not None:
                    with open(path, "w") as f:
                        f.write(text)
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err), mock.patch.dict(os.environ, {"SIGNOFF_DIR": d}):
                status = shape.main(["shape.py"] + (paths if args else []))
        return status, out.getvalue(), err.getvalue()

    def fails(self, log, drain):
        status, out, err = self.run_main(log, drain)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertTrue(err.startswith("shape: "), err)
        return err

    def test_prints_the_figures(self):
        log, drain = bench(PAIRS, order=[1, 0, 2, 3, 5, 4])
        for args in (True, False):
            status, out, _ = self.run_main(log, drain, args)
            self.assertEqual(status, 0)
            figures = [l for l in out.splitlines() if " = " in l]
            self.assertEqual(figures, ["drain_fall_unshaped_ns = 0.0600", "drain_fall_shaped_ns = 0.1800",
                                       "dvdt_ratio = 0.3333",
                                       "drain_fall_unshaped_ns = 0.0480", "drain_fall_shaped_ns = 0.1200",
                                       "dvdt_ratio = 0.4000",
                                       "drain_fall_unshaped_ns = 0.0900", "drain_fall_shaped_ns = 0.3600",
                                       "dvdt_ratio = 0.2500"])
            self.assertIn("shape: ind code 0: unshaped 0.0480 ns, shaped 0.1200 ns, ratio 0.4000\n", out)

    def test_missing_or_empty_file(self):
        log, drain = bench(PAIRS)
        self.fails(None, drain)
        self.fails(log, None)
        self.fails("", drain)
        self.fails(log, "\n")
        with tempfile.TemporaryDirectory() as d, mock.patch.dict(os.environ, {}, clear=True):
            with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()):
                self.assertEqual(shape.main(["shape.py"]), 1)
                self.assertEqual(shape.main(["shape.py", os.path.join(d, "run.log")]), 1)
            self.assertEqual(out.getvalue(), "")

    def test_garbled_window_line(self):
        log, drain = bench(PAIRS[:2])
        line = [l for l in log.splitlines() if l.startswith("shape_window w1 ")][0]
        fields = line.split()
        for bad in (fields[:6] + ["2.1e-0x9"], fields[:6] + ["nan"], fields[:5] + ["2.1_0000E-09", fields[6]],
                    fields[:6], fields + ["3e-9"], fields[:2] + ["cap"] + fields[3:],
                    fields[:3] + ["4"] + fields[4:], fields[:4] + ["soft"] + fields[5:],
                    fields[:5] + [fields[6], fields[5]], fields[:5] + [fields[5], fields[5]]):
            self.fails(log.replace(line, " ".join(bad)), drain)
        self.fails(log.replace("shape_windows end", "shape_windows done"), drain)

    def test_garbled_drain_file(self):
        log, drain = bench(PAIRS[:2])
        rows = drain.splitlines()
        self.fails(log, drain.replace(rows[7].split()[1], rows[7].split()[1] + "x", 1))
        self.fails(log, "\n".join(rows[:7] + [rows[7].split()[0]] + rows[8:]))
        self.fails(log, "\n".join(rows[:7] + [rows[7] + " 0.1"] + rows[8:]))
        self.fails(log, "\n".join(rows[:7] + [rows[6]] + rows[7:]))         # time repeated
        self.fails(log, "\n".join(rows[:7] + [rows[8], rows[7]] + rows[9:]))  # time going back
        self.fails(log, "\n".join(rows + rows))                               # a second table appended
        self.fails(log, "\n".join(rows[:2]))                                  # one row
        self.fails(log, drain.replace("v(drn)", "v(drain)"))
        self.fails(log, drain.replace(" time v(drn)", " time v(drn) v(drn)"))
        self.fails(log, drain.replace(" time v(drn)", ""))                    # no header

    def test_no_end(self):
        log, drain = bench(PAIRS)
        unfinished = log.replace("shape_windows end\n", "")
        self.fails(unfinished, drain)
        # a window line after the end
        self.fails(unfinished + "shape_windows end\nshape_window late res 1 shaped 1e-9 2e-9\n", drain)

    def test_no_window(self):
        _, drain = bench(PAIRS)
        self.fails(deck_log([]), drain)

    def test_rising_drain(self):
        # the shaped window put on the drain's rise (1.1 to 2.0 ns: low to high): a swapped edge
        log, drain = bench(PAIRS[:2])
        t0, t1 = "%.5E" % (PERIOD + 100 * PS), "%.5E" % (PERIOD + 1000 * PS)
        bad = log.replace("%s %s" % (t0, t1), "%.5E %.5E" % (PERIOD + 1100 * PS, 2 * PERIOD - 100 * PS))
        self.assertNotEqual(bad, log)
        err = self.fails(bad, drain)
        self.assertIn("not a fall", err)
        # the drain file's values negated: every window sees a rise
        rows = drain.splitlines()
        flipped = [rows[0]] + [" %s  %.15e" % (r.split()[0], 3.3 - float(r.split()[1])) for r in rows[1:]]
        self.fails(log, "\n".join(flipped) + "\n")

    def test_small_swing(self):
        cases = [("res", 2, "unshaped", 100 * PS), ("res", 2, "shaped", 300 * PS)]
        corners, windows = periods([c[3] for c in cases], v_hi=0.45)
        lines = [("w%d" % k, c[0], c[1], c[2]) + windows[k] for k, c in enumerate(cases)]
        self.fails(deck_log(lines), drain_file(*sampled(corners)))
        corners, windows = periods([c[3] for c in cases], v_hi=0.55)
        [result] = shape.measure(deck_log(lines), drain_file(*sampled(corners)))
        self.assertAlmostEqual(result[4], 1 / 3, delta=1e-9)

    def test_unpaired_window(self):
        _, drain = bench(PAIRS)
        windows = periods([c[3] for c in PAIRS])[1]
        lines = [("w%d" % k, c[0], c[1], c[2]) + windows[k] for k, c in enumerate(PAIRS)]
        for drop in range(6):
            err = self.fails(deck_log(lines[:drop] + lines[drop + 1:]), drain)
            self.assertIn("no %s window" % PAIRS[drop][2], err)
        # a shaped window at a code with no unshaped one
        self.fails(deck_log(lines[:2] + [("x", "ind", 1, "shaped") + windows[3]]), drain)

    def test_duplicate_window(self):
        _, drain = bench(PAIRS)
        windows = periods([c[3] for c in PAIRS])[1]
        lines = [("w%d" % k, c[0], c[1], c[2]) + windows[k] for k, c in enumerate(PAIRS)]
        for k in range(6):
            err = self.fails(deck_log(lines + [("again",) + lines[k][1:]]), drain)
            self.assertIn("two %s windows" % PAIRS[k][2], err)
        # a second unshaped window on another period of the same load and code
        self.fails(deck_log(lines[:2] + [("w9", "res", 0, "unshaped") + windows[4]]), drain)

    def test_window_outside_the_data(self):
        log, drain = bench(PAIRS[:2])
        end = "%.5E" % (PERIOD + 1000 * PS)
        self.fails(log.replace(end, "%.5E" % (2 * PERIOD + 1 * PS)), drain)
        self.fails(log.replace("%.5E" % (100 * PS), "%.5E" % (-1 * PS)), drain)
        rows = drain.splitlines()
        cut = [r for r in rows[1:] if float(r.split()[0]) < PERIOD + 900 * PS]
        self.fails(log, "\n".join([rows[0]] + cut) + "\n")

    def test_one_bad_pair_prints_nothing(self):
        # the first pair measures well, the last holds no fall: no figure at all
        log, drain = bench(PAIRS)
        line = [l for l in log.splitlines() if l.startswith("shape_window w5 ")][0]
        t0 = "%.5E" % (5 * PERIOD + 1100 * PS)
        t1 = "%.5E" % (6 * PERIOD - 100 * PS)
        self.fails(log.replace(line, " ".join(line.split()[:5] + [t0, t1])), drain)


if __name__ == "__main__":
    unittest.main()
