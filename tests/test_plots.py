"""Tests of what the datasheet's plot generator (doc/plots.py) reads: signoff's values.csv and ngspice's
wrdata files, on made-up text with known contents. No plot is drawn (matplotlib is not needed)."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402

VALUES = """row,where,value,unit,netlist
phase_margin,typ,90.8888,deg,schematic
phase_margin,typ,98.405,deg,schematic
phase_margin,typ,102.23,deg,schematic
phase_margin,fast,85.341,deg,schematic
threshold,typ sample 1,10.1821,uA,schematic
threshold,typ sample 2,9.9512,uA,schematic
threshold,slow sample 1,10.05,uA,schematic
threshold,slow_cold sample 1,11.5,uA,schematic
threshold,typ,7.0,uA,schematic
offset,"typ, 3sigma of 30 samples",-1.9504,mV,schematic
offset,"typ, 3sigma of 30 samples",1.9086,mV,schematic
offset_stretch,"typ, 3sigma of 30 samples",-1.9504,mV,schematic
offset_stretch,"typ, 3sigma of 30 samples",1.9086,mV,schematic
"""

WRDATA = """ time              v(G0)             v(xc.xs0.gp)
 0.0000000000e+00  0.0000000000e+00  3.3000000000e+00
 1.0000000000e-09  1.6500000000e+00  1.0000000000e+00
 2.0000000000e-09  3.3000000000e+00  0.0000000000e+00
"""

# A shape bench drain file (benches/shape.sp's wrdata, columns as it writes them) of periods k = 0..3,
# each with points at these ns from its PWM rise t_k = 1.0 us + k x 100 ns: two before the drawn
# window (2 to 9 ns), three in it, two after. v(DRN) is 10 k + ns, v(G0) 100 + 10 k + ns, so a value
# tells its period and time.
SHAPE_NS = [1.0, 1.5, 2.5, 5.0, 8.5, 9.5, 12.0]


def shape_text(periods=range(4), columns=("v(DRN)", "v(G0)", "v(xc.xs0.gp)", "v(xc.xs0.gb)"),
               skip=()):
    lines = [" time  " + "  ".join(columns)]
    for k in periods:
        for ns in SHAPE_NS:
            if (k, ns) in skip:
                continue
            values = {"v(DRN)": 10 * k + ns, "v(G0)": 100 + 10 * k + ns, "v(xc.xs0.gp)": 0.0,
                      "v(xc.xs0.gb)": 3.3}
            lines.append(f" {1.0e-6 + k * 100e-9 + ns * 1e-9:.10e}  " +
                         "  ".join(f"{values[c]:.10e}" for c in columns))
    return "\n".join(lines) + "\n"


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.dir / name
        path.write_text(text)
        return path


class Values(Files):
    def test_rows_in_file_order(self):
        rows = plots.read_values(self.write("values.csv", VALUES))
        self.assertEqual(plots.values_at(rows, "phase_margin", "typ"), [90.8888, 98.405, 102.23])
        self.assertEqual(plots.values_at(rows, "phase_margin", "fast"), [85.341])

    def test_samples_of_one_corner_only(self):
        rows = plots.read_values(self.write("values.csv", VALUES))
        self.assertEqual(plots.sample_values(rows, "threshold", "typ"), [10.1821, 9.9512])
        self.assertEqual(plots.sample_values(rows, "threshold", "slow"), [10.05])
        self.assertEqual(plots.sample_values(rows, "threshold", "slow_cold"), [11.5])

    def test_three_sigma_bounds_of_one_row(self):
        rows = plots.read_values(self.write("values.csv", VALUES))
        self.assertEqual(plots.statistic_bounds(rows, "offset", "typ"), [-1.9504, 1.9086])
        with self.assertRaises(plots.PlotDataError):
            plots.statistic_bounds(rows, "offset", "slow")
        one = VALUES.replace('offset,"typ, 3sigma of 30 samples",1.9086,mV,schematic\n', "")
        with self.assertRaises(plots.PlotDataError):
            plots.statistic_bounds(plots.read_values(self.write("one.csv", one)), "offset", "typ")

    def test_absent_row_or_corner_fails(self):
        rows = plots.read_values(self.write("values.csv", VALUES))
        with self.assertRaises(plots.PlotDataError):
            plots.values_at(rows, "phase_margin", "slow")
        with self.assertRaises(plots.PlotDataError):
            plots.sample_values(rows, "threshold", "fast")
        with self.assertRaises(plots.PlotDataError):
            plots.sample_values(rows, "dead_time", "typ")

    def test_missing_file_fails(self):
        with self.assertRaises(plots.PlotDataError):
            plots.read_values(self.dir / "none.csv")

    def test_garbled_files_fail(self):
        for text in ["", "row,where,value\nrise,typ,1\n", VALUES + "rise,typ,0.7x,ns,schematic\n",
                     VALUES + "rise,typ,0.7\n"]:
            with self.assertRaises(plots.PlotDataError, msg=text[-30:]):
                plots.read_values(self.write("values.csv", text))


class Wrdata(Files):
    def test_known_columns(self):
        data = plots.read_wrdata(self.write("w.txt", WRDATA))
        self.assertEqual(list(data), ["time", "v(G0)", "v(xc.xs0.gp)"])
        self.assertEqual(data["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(data["v(G0)"], [0.0, 1.65, 3.3])
        self.assertEqual(data["v(xc.xs0.gp)"], [3.3, 1.0, 0.0])

    def test_window_in_ns_from_its_start(self):
        data = plots.read_wrdata(self.write("w.txt", WRDATA))
        t, v = plots.window(data["time"], data["v(G0)"], 1e-9, 2e-9)
        self.assertEqual(v, [1.65, 3.3])
        self.assertAlmostEqual(t[0], 0.0)
        self.assertAlmostEqual(t[1], 1.0)
        with self.assertRaises(plots.PlotDataError):
            plots.window(data["time"], data["v(G0)"], 5e-9, 6e-9)

    def test_window_bracketed_from_its_origin(self):
        data = plots.read_wrdata(self.write("w.txt", WRDATA))
        t, v = plots.window(data["time"], data["v(G0)"], 0.5e-9, 2e-9, origin=1e-9, bracket=True)
        self.assertEqual(v, [0.0, 1.65, 3.3])
        for got, want in zip(t, [-1.0, 0.0, 1.0]):
            self.assertAlmostEqual(got, want)
        with self.assertRaises(plots.PlotDataError):
            plots.window(data["time"], data["v(G0)"], 0.5e-9, 1.5e-9, bracket=True)

    def test_missing_file_or_column_fails(self):
        with self.assertRaises(plots.PlotDataError):
            plots.read_wrdata(self.dir / "none.txt")
        data = plots.read_wrdata(self.write("w.txt", WRDATA))
        with self.assertRaises(plots.PlotDataError):
            plots.column(data, "v(G1)", "w.txt")

    def test_garbled_files_fail(self):
        lines = WRDATA.splitlines()
        for text in ["", lines[0] + "\n" + lines[1] + "\n",
                     WRDATA + " 3.0e-09  1.0\n",
                     WRDATA + " 3.0e-09  1.0  nan?\n",
                     WRDATA + " 1.5e-09  1.0  1.0\n"]:
            with self.assertRaises(plots.PlotDataError, msg=text[-30:]):
                plots.read_wrdata(self.write("w.txt", text))


class PullUp(unittest.TestCase):
    def test_larger_of_the_two_parts(self):
        vddh = [3.3, 3.3, 3.3, 3.3]
        gp = [3.3, 1.0, 3.0, 3.4]
        gb = [3.3, 3.0, 0.5, 3.35]
        for got, want in zip(plots.pullup_drive(vddh, gp, gb), [0.0, 2.3, 2.8, -0.05]):
            self.assertAlmostEqual(got, want)


class Shape(Files):
    def test_each_load_and_mode_from_its_period(self):
        windows = plots.shape_windows(self.write("shape_drain.txt", shape_text()))
        self.assertEqual(sorted(windows), ["bench", "inductive"])
        for load, mode, k in [("bench", "unshaped", 0), ("bench", "shaped", 1),
                              ("inductive", "shaped", 2), ("inductive", "unshaped", 3)]:
            gate, drain = windows[load][mode]["gate"], windows[load][mode]["drain"]
            # the three points in the window and one either side of it, time in ns from t_k
            for t, v in (gate, drain):
                self.assertEqual(len(t), 5, msg=f"{load} {mode}")
                for got, want in zip(t, [1.5, 2.5, 5.0, 8.5, 9.5]):
                    self.assertAlmostEqual(got, want, places=6)
            for got, want in zip(drain[1], [10 * k + ns for ns in [1.5, 2.5, 5.0, 8.5, 9.5]]):
                self.assertAlmostEqual(got, want, msg=f"{load} {mode}")
            for got, want in zip(gate[1], [100 + 10 * k + ns for ns in [1.5, 2.5, 5.0, 8.5, 9.5]]):
                self.assertAlmostEqual(got, want, msg=f"{load} {mode}")

    def test_missing_file_or_column_fails(self):
        with self.assertRaises(plots.PlotDataError):
            plots.shape_windows(self.dir / "shape_drain.txt")
        for columns in [("v(G0)", "v(xc.xs0.gp)", "v(xc.xs0.gb)"), ("v(DRN)", "v(xc.xs0.gp)")]:
            with self.assertRaises(plots.PlotDataError, msg=columns):
                plots.shape_windows(self.write("shape_drain.txt", shape_text(columns=columns)))

    def test_missing_period_or_points_fail(self):
        for text in [shape_text(periods=range(3)),      # the run ends before k = 3
                     shape_text(periods=range(1, 4)),   # and starts after k = 0
                     shape_text(skip=[(2, 2.5), (2, 5.0)]),   # one point left in k = 2's window
                     shape_text() + " 1.0e-06  1.0  1.0  1.0  1.0\n"]:   # the time falls
            with self.assertRaises(plots.PlotDataError, msg=text[-60:]):
                plots.shape_windows(self.write("shape_drain.txt", text))


class Logs(Files):
    def test_the_one_printed_value(self):
        log = self.write("run.log", "vos_mv_x = 3\ninfo: vos_mv = 9\nvos_mv = -0.664\nib2_diff_ua = 0.01\n")
        self.assertEqual(plots.printed_value(log, "vos_mv"), -0.664)
        self.assertEqual(plots.printed_value(log, "ib2_diff_ua"), 0.01)

    def test_missing_repeated_or_garbled_value_fails(self):
        for text in ["ib2_diff_ua = 0.01\n", "vos_mv = 1\nvos_mv = 2\n", "vos_mv = 1.2.3\n"]:
            with self.assertRaises(plots.PlotDataError, msg=text):
                plots.printed_value(self.write("run.log", text), "vos_mv")
        with self.assertRaises(plots.PlotDataError):
            plots.printed_value(self.dir / "none.log", "vos_mv")

    def test_sample_runs_in_number_order(self):
        for name in ["typ_sample_1", "typ_sample_2", "typ_sample_10", "typ_sample_3", "typ_sample_4",
                     "typ_sample_5", "typ_sample_6", "typ_sample_7", "typ_sample_8", "typ_sample_9",
                     "slow_cold_sample_1", "typ"]:
            (self.dir / "spec" / "offset" / name).mkdir(parents=True)
        runs = plots.sample_runs(self.dir, "offset", "typ")
        self.assertEqual([r.name for r in runs], [f"typ_sample_{n}" for n in range(1, 11)])
        with self.assertRaises(plots.PlotDataError):
            plots.sample_runs(self.dir, "offset", "fast")
        (self.dir / "spec" / "offset" / "typ_sample_12").mkdir()
        with self.assertRaises(plots.PlotDataError):
            plots.sample_runs(self.dir, "offset", "typ")


class Folders(Files):
    def test_first_folder_holding_the_bench(self):
        (self.dir / "a" / "spec" / "edges").mkdir(parents=True)
        (self.dir / "b" / "spec" / "loop").mkdir(parents=True)
        (self.dir / "c" / "spec" / "loop").mkdir(parents=True)
        folders = [self.dir / "a", self.dir / "b", self.dir / "c"]
        self.assertEqual(plots.bench_folder(folders, "loop"), self.dir / "b")
        self.assertEqual(plots.bench_folder(folders, "edges"), self.dir / "a")
        with self.assertRaises(plots.PlotDataError):
            plots.bench_folder(folders, "thr")


if __name__ == "__main__":
    unittest.main()
