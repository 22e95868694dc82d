"""Tests of the sequencer bench's reading and summing of figures (benches/seq_tb.py), on made-up run
output with known answers, and of its handling of a failed step: no simulation runs here."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import seq_tb  # noqa: E402

LOG = """seq_tb: model step 20.0 ps, VDDH 3.300 V, VFORCE 1.650 V, threshold 10.0 uA
FAIL 608016.600 ns [listed miss M1] slice 3: pull-up and pull-down both on (overlap)
seq_tb: 4050 checks, 3 failed (3 in the listed misses), 618.9 us simulated
failures = 3
/work/tb/seq_tb.sv:808: $finish called at 618918002 (1ps)
"""


class ReadFigure(unittest.TestCase):
    def test_known_value(self):
        self.assertEqual(seq_tb.read_figure(LOG, "failures"), 3)
        self.assertEqual(seq_tb.read_figure("unknown_outputs = 0\n", "unknown_outputs"), 0)
        self.assertEqual(seq_tb.read_figure("unknown_outputs = 1020\n", "unknown_outputs"), 1020)

    def test_only_a_line_that_starts_with_the_name(self):
        text = "listed failures = 2\nfailures = 7\n"
        self.assertEqual(seq_tb.read_figure(text, "failures"), 7)

    def test_missing_line_fails(self):
        with self.assertRaises(seq_tb.BenchError):
            seq_tb.read_figure(LOG.replace("failures = 3\n", ""), "failures")
        with self.assertRaises(seq_tb.BenchError):
            seq_tb.read_figure(LOG, "unknown_outputs")
        with self.assertRaises(seq_tb.BenchError):
            seq_tb.read_figure("", "failures")

    def test_repeated_line_fails(self):
        with self.assertRaises(seq_tb.BenchError):
            seq_tb.read_figure("failures = 0\nfailures = 0\n", "failures")

    def test_garbled_value_fails(self):
        for value in ("x", "", "-1", "2.5", "1e3", "3 4", "0x10"):
            with self.subTest(value=value), self.assertRaises(seq_tb.BenchError):
                seq_tb.read_figure(f"failures = {value}\n", "failures")


class Totals(unittest.TestCase):
    def test_sums_each_figure_over_its_runs(self):
        results = [("failures", 5), ("failures", 14), ("unknown_outputs", 0), ("unknown_outputs", 2)]
        self.assertEqual(seq_tb.totals(results), {"failures": 19, "unknown_outputs": 2})
        self.assertEqual(seq_tb.totals(list(reversed(results))), {"failures": 19, "unknown_outputs": 2})

    def test_a_figure_without_a_run_fails(self):
        with self.assertRaises(seq_tb.BenchError):
            seq_tb.totals([("failures", 0), ("failures", 0)])
        with self.assertRaises(seq_tb.BenchError):
            seq_tb.totals([])

    def test_an_unknown_figure_fails(self):
        with self.assertRaises(seq_tb.BenchError):
            seq_tb.totals([("failures", 0), ("unknown_outputs", 0), ("errors", 1)])


class Runs(unittest.TestCase):
    def test_every_run_names_a_known_figure_and_both_figures_have_runs(self):
        runs = seq_tb.runs()
        self.assertEqual([r[0] for r in runs], ["bench_rtl", "bench_gate", "reset_rtl", "reset_gate"])
        self.assertEqual(seq_tb.totals([(r[3], 0) for r in runs]), {"failures": 0, "unknown_outputs": 0})
        gate = [r for r in runs if r[0].endswith("_gate")]
        for r in gate:
            self.assertIn(seq_tb.ROOT / "build/seq/seq.v", r[2])
            self.assertNotIn(seq_tb.ROOT / "rtl/seq.sv", r[2])


class RunStep(unittest.TestCase):
    def test_output_is_returned_and_logged(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "step.log"
            out = seq_tb.run_step([sys.executable, "-c", "print('failures = 0')"], log)
            self.assertEqual(out, "failures = 0\n")
            self.assertEqual(log.read_text(), "failures = 0\n")

    def test_a_failed_step_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "step.log"
            with self.assertRaises(seq_tb.BenchError):
                seq_tb.run_step([sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"], log)
            self.assertIn("failures = 0", log.read_text())

    def test_a_failed_step_shows_its_error_lines_first(self):
        noise = "".join(f"cells.v:{n}: sorry: ifnone with an edge-sensitive path is not supported.\n"
                        for n in range(40))
        text = "seq.v:12: syntax error\n" + noise + "seq.v:13: error: Invalid module item.\n"
        self.assertEqual(seq_tb.telling_lines(text),
                         ["seq.v:12: syntax error", "seq.v:13: error: Invalid module item."])
        self.assertEqual(seq_tb.telling_lines(noise), noise.splitlines()[-20:])
        self.assertEqual(seq_tb.telling_lines("FATAL: seq_tb.sv:9: time-out\n"), ["FATAL: seq_tb.sv:9: time-out"])
        self.assertEqual(seq_tb.telling_lines(""), [])

    def test_a_missing_source_fails_before_any_tool_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(seq_tb.BenchError):
                seq_tb.run_one(Path(folder), "bench_gate", "seq_tb", [Path(folder) / "seq.v"], "failures")
            self.assertEqual(list(Path(folder).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
