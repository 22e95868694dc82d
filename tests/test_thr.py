"""Tests of the threshold search's measurement code (benches/thr.py), on made-up tests with known
trip points: no simulation runs here."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import thr  # noqa: E402


def fake_test(trip, margin_zero=None, slope_mv=20.0, calls=None):
    """A self-test whose MASK0 flips at trip and whose margin crosses zero at margin_zero."""
    zero = trip if margin_zero is None else margin_zero

    def test(ileak):
        if calls is not None:
            calls.append(ileak)
        return int(ileak > trip), slope_mv * (ileak - zero)

    return test


class Search(unittest.TestCase):
    def check(self, trip, **kwargs):
        calls = []
        flag20, flag5, found = thr.search(fake_test(trip, calls=calls, **kwargs))
        self.assertEqual((flag20, flag5), (1, 0))
        self.assertIsNotNone(found)
        self.assertLessEqual(abs(found - trip), 0.05 + 1e-9, f"trip {trip}, found {found}")
        return calls

    def test_known_trip_few_tests(self):
        calls = self.check(10.37)
        self.assertEqual(calls[:2], [20.0, 5.0])
        self.assertLessEqual(len(calls), 5)

    def test_probe_count_follows_the_offset_from_the_estimate(self):
        # The margin's zero at 10.37: a trip within one resolution of it, on either side, takes the
        # two end tests and two search tests; 0.15 above, one more; 0.25 below, four search tests
        # (steps of 0.1 from 10.37 down to 10.07); 0.35 below, five.
        for trip, count in ((10.40, 4), (10.30, 4), (10.52, 5), (10.12, 6), (10.02, 7)):
            calls = self.check(trip, margin_zero=10.37)
            self.assertEqual(len(calls), count, f"trip {trip}: {calls}")

    def test_comparator_offset_brackets_with_the_first_two_search_tests(self):
        # MASK0 flips 0.06 uA above the margin's zero (the comparator's offset): the tests at 20, 5,
        # then 10.37 (not flagged) and 10.47 (flagged), and the trip reported between them.
        calls = []
        flag20, flag5, found = thr.search(fake_test(10.43, margin_zero=10.37, calls=calls))
        self.assertEqual((flag20, flag5), (1, 0))
        self.assertEqual(len(calls), 4)
        self.assertEqual(calls[:2], [20.0, 5.0])
        self.assertAlmostEqual(calls[2], 10.37, places=9)
        self.assertAlmostEqual(calls[3], 10.47, places=9)
        self.assertAlmostEqual(found, 10.42, places=9)
        # The same offset below the zero: 10.37 flagged, 10.27 not; the trip at 10.32.
        calls = []
        found = thr.search(fake_test(10.31, margin_zero=10.37, calls=calls))[2]
        self.assertEqual(len(calls), 4)
        self.assertAlmostEqual(calls[3], 10.27, places=9)
        self.assertAlmostEqual(found, 10.32, places=9)

    def test_far_trip_steps_four_times_then_doubles_then_bisects(self):
        # Trip 1.29 uA above the margin's zero: search tests at 10.37, 10.47, 10.57, 10.67, 10.77
        # (four unit steps), 10.97, 11.37 (steps of 0.2 and 0.4), 12.17 (0.8, flagged), then
        # bisection at 11.77, 11.57 and 11.67: 13 tests, the trip between 11.57 and 11.67.
        calls = []
        found = thr.search(fake_test(11.66, margin_zero=10.37, calls=calls))[2]
        expected = [20.0, 5.0, 10.37, 10.47, 10.57, 10.67, 10.77, 10.97, 11.37, 12.17, 11.77, 11.57, 11.67]
        self.assertEqual(len(calls), len(expected), calls)
        for got, want in zip(calls, expected):
            self.assertAlmostEqual(got, want, places=9)
        self.assertAlmostEqual(found, 11.62, places=9)

    def test_comparator_offset_moves_the_trip_not_the_estimate(self):
        # MASK0 flips 0.43 uA above the margin's zero: the result follows MASK0.
        self.check(10.8, margin_zero=10.37)
        self.check(9.9, margin_zero=10.37)

    def test_trip_near_either_end(self):
        self.check(5.3)
        self.check(19.6)
        self.check(5.3, margin_zero=6.0)
        self.check(19.6, margin_zero=18.9)

    def test_twice_the_slope_gives_the_same_trip(self):
        self.check(11.2, slope_mv=40.0)
        self.check(11.2, slope_mv=10.0)

    def test_flat_margin_falls_back_to_bisection(self):
        self.check(8.7, slope_mv=0.0)

    def test_no_trip_between_the_ends(self):
        self.assertEqual(thr.search(fake_test(25.0)), (0, 0, None))   # 20 uA not flagged
        self.assertEqual(thr.search(fake_test(3.0)), (1, 1, None))    # 5 uA flagged
        inverted = lambda ileak: (int(ileak < 10.0), 20.0 * (10.0 - ileak))  # sign swapped
        self.assertEqual(thr.search(inverted), (0, 1, None))


class ReadStep(unittest.TestCase):
    def test_reads_mask_and_margin(self):
        log = "Note: x\nmask0 = 1\nmargin_mv = -2.5\nTotal analysis time (seconds) = 3\n"
        self.assertEqual(thr.read_step(log), (1, -2.5))
        self.assertEqual(thr.read_step("mask0 = 0\nmargin_mv = 7\n"), (0, 7.0))

    def test_missing_or_garbled_fails(self):
        for log in ("margin_mv = 1\n", "mask0 = 1\n", "mask0 = 1\nmask0 = 0\nmargin_mv = 1\n",
                    "mask0 = x\nmargin_mv = 1\n", "mask0 = 0.5\nmargin_mv = 1\n", "mask0 = \nmargin_mv = 1\n",
                    "mask0 = 1\nmargin_mv = nope\n", ""):
            with self.assertRaises(thr.StepFailed, msg=repr(log)):
                thr.read_step(log)


if __name__ == "__main__":
    unittest.main()
