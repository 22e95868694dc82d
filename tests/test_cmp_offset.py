"""Tests of the comparator offset's post script (benches/blocks/cmp_offset.py), on made-up deck outputs
with known answers: no simulation runs here."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import cmp_offset  # noqa: E402


def deck_output(points, vddl=1.2, end=True, noise=True):
    """run.log text as the deck prints it: (d_mv, decision) pairs, decision 1 or 0 as CMPL at a rail."""
    lines = []
    if noise:
        lines += ["No. of Data Rows : 2841", "m_d                 =  -1.580050e+01", "info: transient to 3.75E-06 s"]
    lines.append("sar: vddl %g" % vddl)
    for k, (d, c) in enumerate(points):
        lines.append("sar: %d %r %s" % (k, d, "%g" % vddl if c else "6.99144E-08"))
    if end:
        lines.append("sar: end")
    return "\n".join(lines) + "\n"


# a search as the deck runs it, around an offset of -0.36 mV (a typ run without mismatch)
TYP = [(-15.8005, 1), (-0.0357283, 0), (-9.59084, 1), (-3.87911, 1), (-0.417395, 1), (1.67024, 0),
       (0.442758, 0), (-0.303686, 0), (-0.754148, 1), (-0.48612, 1)]


class Offset(unittest.TestCase):
    def test_known_bracket(self):
        vos, lo, hi = cmp_offset.offset(deck_output(TYP))
        self.assertAlmostEqual(lo, -0.417395)
        self.assertAlmostEqual(hi, -0.303686)
        self.assertAlmostEqual(vos, 0.5 * (-0.417395 - 0.303686))

    def test_sign_follows_the_decisions(self):
        # the same d values with every decision swapped: the offset is on the positive side when the
        # decisions say SNS must rise above REF to clear CMPL
        pts = [(-2.0, 1), (4.0, 0), (1.0, 1), (2.5, 0), (1.6, 1), (2.0, 0)]
        vos, lo, hi = cmp_offset.offset(deck_output(pts))
        self.assertEqual((lo, hi), (1.6, 2.0))
        self.assertAlmostEqual(vos, 1.8)
        neg = [(-d, 1 - c) for d, c in pts]
        vos, lo, hi = cmp_offset.offset(deck_output(neg))
        self.assertEqual((lo, hi), (-2.0, -1.6))
        self.assertAlmostEqual(vos, -1.8)

    def test_highest_one_and_lowest_zero_in_any_order(self):
        ones = [(-3.0, 1), (-0.5, 1), (-1.0, 1)]
        zeros = [(0.2, 0), (2.0, 0), (0.9, 0)]
        for pts in (ones + zeros, zeros + ones, ones[::-1] + zeros[::-1], zeros[::-1] + ones[::-1]):
            vos, lo, hi = cmp_offset.offset(deck_output(pts))
            self.assertEqual((lo, hi), (-0.5, 0.2))
            self.assertAlmostEqual(vos, -0.15)

    def test_small_inversion_taken(self):
        # a run at slow: 26 uV between -0.455 decided 1 and -0.481 decided 0 (its decision before was 0)
        pts = [(-15.9991, 1), (-0.481239, 0), (-9.33222, 1), (-3.9961, 1), (-0.469032, 1), (1.65952, 0),
               (0.509535, 0), (-0.251909, 0), (-0.711829, 1), (-0.455174, 1)]
        vos, lo, hi = cmp_offset.offset(deck_output(pts))
        self.assertEqual((lo, hi), (-0.455174, -0.481239))
        self.assertAlmostEqual(vos, 0.5 * (-0.455174 - 0.481239))
        # in either order, and up to 0.1 mV
        vos, lo, hi = cmp_offset.offset(deck_output([(0.35, 0), (-1.0, 1), (0.44, 1), (1.0, 0)]))
        self.assertEqual((lo, hi), (0.44, 0.35))
        self.assertAlmostEqual(vos, 0.395)
        vos, lo, hi = cmp_offset.offset(deck_output([(0.44, 1), (1.0, 0), (-1.0, 1), (0.35, 0)]))
        self.assertAlmostEqual(vos, 0.395)

    def test_decision_read_against_vddl(self):
        # at VDDL = 1.32 V a CMPL of 1.2 V is a 1 (above 90%); at VDDL = 1.08 V, 1.0 V is one too
        for vddl, high in ((1.32, 1.2), (1.08, 1.0)):
            text = "sar: vddl %g\nsar: 0 -0.4 %g\nsar: 1 0.2 1e-7\nsar: end\n" % (vddl, high)
            self.assertAlmostEqual(cmp_offset.offset(text)[0], -0.1)
        # 1.1 V is a 1 at VDDL = 1.2 V but lies between the rails at 1.32 V
        text = "sar: vddl %g\nsar: 0 -0.4 1.1\nsar: 1 0.2 1e-7\nsar: end\n"
        self.assertAlmostEqual(cmp_offset.offset(text % 1.2)[0], -0.1)
        with self.assertRaises(cmp_offset.SearchError):
            cmp_offset.offset(text % 1.32)


class Fails(unittest.TestCase):
    def fails(self, text):
        with self.assertRaises(cmp_offset.SearchError):
            cmp_offset.offset(text)

    def test_no_lines(self):
        self.fails("")
        self.fails("info: transient to 1.2E-06 s\n")

    def test_unfinished(self):
        self.fails(deck_output(TYP, end=False))

    def test_vddl_missing(self):
        self.fails(deck_output(TYP).replace("sar: vddl 1.2\n", ""))

    def test_garbled_value(self):
        self.fails(deck_output(TYP).replace("-0.417395", "-0.41x7395"))
        self.fails(deck_output(TYP).replace("sar: 3 ", "sar: 3 nan "))

    def test_missing_or_repeated_decision(self):
        lines = deck_output(TYP).splitlines()
        self.fails("\n".join(l for l in lines if not l.startswith("sar: 4 ")))
        self.fails("\n".join(lines[:6] + [lines[5]] + lines[6:]))

    def test_line_after_end(self):
        self.fails(deck_output(TYP) + "sar: 10 -0.4 1.2\n")

    def test_decision_between_rails(self):
        text = deck_output(TYP).replace("sar: 7 -0.303686 6.99144E-08", "sar: 7 -0.303686 0.6")
        self.fails(text)

    def test_all_on_one_side(self):
        self.fails(deck_output([(d, 1) for d, _ in TYP]))
        self.fails(deck_output([(d, 0) for d, _ in TYP]))

    def test_not_monotonic(self):
        # a d decided 1 above a d decided 0, by more than the comparator's memory of its last decision
        self.fails(deck_output([(-1.0, 1), (1.0, 0), (0.25, 1), (0.1, 0)]))
        self.fails(deck_output([(-1.0, 1), (1.0, 0), (0.3, 0), (0.42, 1)]))

    def test_bracket_too_wide(self):
        self.fails(deck_output([(-1.0, 1), (0.5, 0)]))
        cmp_offset.offset(deck_output([(-0.5, 1), (0.5, 0)]))  # 1 mV is the widest taken


class Main(unittest.TestCase):
    def run_main(self, text):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "run.log")
            if text is not None:
                with open(path, "w") as f:
                    f.write(text)
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                status = cmp_offset.main(["cmp_offset.py", path])
        return status, out.getvalue(), err.getvalue()

    def test_prints_the_figure(self):
        status, out, _ = self.run_main(deck_output(TYP))
        self.assertEqual(status, 0)
        self.assertIn("vos_mv = -0.3605\n", out)

    def test_failure_prints_no_figure(self):
        for text in (None, deck_output(TYP, end=False), "sar: vddl 1.2\nsar: 0 -1 1.2\nsar: end\n"):
            status, out, err = self.run_main(text)
            self.assertEqual(status, 1)
            self.assertNotIn("vos_mv", out)
            self.assertIn("cmp_offset:", err)


if __name__ == "__main__":
    unittest.main()
