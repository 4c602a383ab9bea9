"""Known-answer tests of the edge measurements."""

import unittest
import warnings
from pathlib import Path

import numpy as np
from numpy.testing import assert_allclose

from bench.rutil import measure

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FS = 1e-15
PERIOD = 400 * PS


def edges(*picoseconds):
    return np.array(picoseconds, float) * PS


def assert_times(actual, expected):
    assert_allclose(actual, expected, rtol=0, atol=FS)


# square.dat holds two trapezoids sampled at their corners only, so linear interpolation is exact.
# ph0 has 20 ps ramps, rises through 0.35 V at 113, 513 and 913 ps and falls through it at 317, 717 and 1117 ps.
# ph10 rises at 516 and 910 ps (3 ps late, then 3 ps early) and falls at 716 and 1115 ps.
def square():
    return measure.read_wrdata(CASES / "square.dat", ["ph0", "ph10"])


class ReadWrdata(unittest.TestCase):
    def test_columns(self):
        waves = square()
        self.assertEqual(set(waves), {"time", "ph0", "ph10"})
        self.assertEqual(waves["time"].size, 22)
        assert_times(waves["time"][[0, 7, -1]], edges(0, 523, 1200))
        self.assertEqual(waves["ph0"][6], 0.105)
        self.assertEqual(waves["ph10"][6], 0.0)
        self.assertEqual(waves["ph10"][7], 0.595)

    def test_names_follow_columns(self):
        waves = measure.read_wrdata(CASES / "square.dat", ["ph10", "ph0"])
        self.assertEqual(waves["ph0"][7], 0.595)

    def test_wrong_name_count(self):
        for names in (["ph0"], ["ph0", "ph10", "hold"], []):
            with self.subTest(names=names), self.assertRaises(measure.MeasureError):
                measure.read_wrdata(CASES / "square.dat", names)

    def test_bad_files(self):
        for name in ("missing.dat", "empty.dat", "single.dat", "ragged.dat", "text.dat", "nan.dat",
                     "backwards.dat"):
            signals = ["ph0", "ph10"] if name in ("single.dat", "ragged.dat") else ["ph0"]
            with self.subTest(file=name), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                with self.assertRaises(measure.MeasureError):
                    measure.read_wrdata(CASES / name, signals)


    def test_repeated_time_keeps_the_later_sample(self):
        waves = measure.read_wrdata(CASES / "repeated.dat", ["ph0"])
        self.assertEqual(list(waves["time"][:2]), [0.0, 1.0e-11])
        self.assertEqual(waves["ph0"][1], 0.7)


class Crossings(unittest.TestCase):
    def test_square_at_half_supply(self):
        waves = square()
        time = waves["time"]
        assert_times(measure.crossings(time, waves["ph0"], 0.35), edges(113, 513, 913))
        assert_times(measure.crossings(time, waves["ph0"], 0.35, rising=False), edges(317, 717, 1117))
        assert_times(measure.crossings(time, waves["ph10"], 0.35), edges(516, 910))
        assert_times(measure.crossings(time, waves["ph10"], 0.35, rising=False), edges(716, 1115))

    def test_square_at_quarter_supply(self):
        waves = square()
        time = waves["time"]
        assert_times(measure.crossings(time, waves["ph0"], 0.175), edges(108, 508, 908))
        assert_times(measure.crossings(time, waves["ph0"], 0.175, rising=False), edges(322, 722, 1122))
        assert_times(measure.crossings(time, waves["ph10"], 0.175, rising=False), edges(721, 1120))

    def test_uneven_samples(self):
        time = edges(0, 10, 13, 30, 41, 70)
        value = [0.0, 0.0, 0.105, 0.7, 0.7, 0.0]
        assert_times(measure.crossings(time, value, 0.35), edges(20))
        assert_times(measure.crossings(time, value, 0.35, rising=False), edges(55.5))

    def test_sample_on_level(self):
        time = edges(0, 10, 20, 30, 40)
        value = [0.0, 0.35, 0.7, 0.35, 0.0]
        assert_times(measure.crossings(time, value, 0.35), edges(10))
        assert_times(measure.crossings(time, value, 0.35, rising=False), edges(30))

    def test_no_crossing(self):
        self.assertEqual(measure.crossings(edges(0, 10, 20), [0.1, 0.2, 0.3], 0.35).size, 0)

    def test_bad_arrays(self):
        for time, value in ((edges(0, 10, 20), [0.0, 0.7]), (edges(0), [0.0]), ([], [])):
            with self.subTest(samples=len(time)), self.assertRaises(measure.MeasureError):
                measure.crossings(time, value, 0.35)


class NextAfter(unittest.TestCase):
    def test_first_edge_at_or_after(self):
        found = measure.next_after(edges(100, 200, 300), edges(50, 200, 250, 350))
        assert_times(found[:3], edges(100, 200, 300))
        self.assertTrue(np.isnan(found[3]))

    def test_no_edges(self):
        self.assertTrue(np.all(np.isnan(measure.next_after([], edges(50, 150)))))


class PhaseErrors(unittest.TestCase):
    def test_square(self):
        waves = square()
        reference = measure.crossings(waves["time"], waves["ph0"], 0.35)
        line = measure.crossings(waves["time"], waves["ph10"], 0.35)
        assert_times(measure.phase_errors(reference, line, PERIOD), edges(3, -3))

    def test_surplus_line_edges(self):
        errors = measure.phase_errors(edges(100, 500, 900), edges(505, 898, 1301), PERIOD)
        assert_times(errors, edges(5, -2))

    def test_within_half_a_period(self):
        errors = measure.phase_errors(edges(100, 500, 900), edges(690, 710), PERIOD)
        assert_times(errors, edges(190, -190))

    def test_pairing_off(self):
        reference = edges(100, 500, 900, 1300)
        for line in (edges(60, 503, 902), edges(903, 1302), edges(750, 1150)):
            with self.subTest(first=line[0] / PS), self.assertRaises(measure.MeasureError):
                measure.phase_errors(reference, line, PERIOD)

    def test_no_pair(self):
        for reference, line in ((edges(100, 500), []), (edges(100), edges(503)), ([], edges(503))):
            with self.subTest(reference=len(reference), line=len(line)), self.assertRaises(measure.MeasureError):
                measure.phase_errors(reference, line, PERIOD)


class Settling(unittest.TestCase):
    def test_from_above_and_below(self):
        falling = [9, 5, 3, 2, 1.6, 1.4, 1.3, 1.1, 1.0, 0.8, 1.0, 1.2]
        rising = [2 - error for error in falling]
        for case, errors in enumerate((falling, rising, falling[:-3] + falling[:-4:-1])):
            with self.subTest(case=case):
                settled, first, final = measure.settling(errors, 0.5)
                self.assertTrue(settled)
                self.assertEqual(first, 5)
                self.assertAlmostEqual(final, 1.0, places=12)

    def test_spread_tail(self):
        settled, _, final = measure.settling([4, 2, 1, 0, 0, 0, 0, 0, 0, 0.6, -0.6, 0.6], 0.5)
        self.assertFalse(settled)
        self.assertAlmostEqual(final, 0.2, places=12)

    def test_late_excursion(self):
        settled, first, _ = measure.settling([0] * 8 + [2, 0, 0, 0], 0.5)
        self.assertFalse(settled)
        self.assertEqual(first, 9)

    def test_too_short(self):
        with self.assertRaises(measure.MeasureError):
            measure.settling([1, 0, 0, 0, 0, 0, 0], 0.5)


# First-order loop samples: e[n] = final + amplitude * (1 - alpha)**n
def loop_errors(final, amplitude, alpha, count=80):
    return final + amplitude * (1 - alpha) ** np.arange(count)


class ExponentialFit(unittest.TestCase):
    def test_damped(self):
        final, amplitude, ratio, residual = measure.exponential_fit(loop_errors(1.5, -30, 0.15))
        self.assertAlmostEqual(final, 1.5, places=3)
        self.assertAlmostEqual(amplitude, -30, places=2)
        self.assertAlmostEqual(ratio, 0.85, places=3)
        self.assertLess(residual, 1e-3)

    def test_ringing(self):
        final, _, ratio, _ = measure.exponential_fit(loop_errors(-0.8, 20, 1.6, count=30))
        self.assertAlmostEqual(final, -0.8, places=3)
        self.assertAlmostEqual(ratio, -0.6, places=3)

    def test_bad_input(self):
        for errors in ([1, 2, 3], [0, 1, np.nan, 2, 3, 4, 5]):
            with self.subTest(errors=errors), self.assertRaises(measure.MeasureError):
                measure.exponential_fit(errors)


class LockVerdict(unittest.TestCase):
    def test_settled(self):
        verdict = measure.lock_verdict(loop_errors(-2.0, -30, 0.15), 3, 10)
        self.assertTrue(verdict["locked"])
        self.assertAlmostEqual(verdict["alpha"], 0.15, places=3)
        self.assertAlmostEqual(verdict["fitted"], -2.0, places=3)
        self.assertAlmostEqual(verdict["final"], -2.0, places=2)
        # 30 * 0.85**n stays below 3 ps from n = 15
        self.assertEqual(verdict["lock_cycles"], 15)

    def test_drifting_reads_unlocked(self):
        # 0.15 ps a cycle, 18 ps from lock at the end: the old rule alone called this locked
        errors = -30 + 0.15 * np.arange(80)
        self.assertTrue(measure.settling(errors, 3)[0])
        verdict = measure.lock_verdict(errors, 3, 10)
        self.assertFalse(verdict["locked"])

    def test_slow_crawl_reads_unlocked(self):
        verdict = measure.lock_verdict(loop_errors(0.0, -30, 0.01), 3, 10)
        self.assertFalse(verdict["locked"])
        self.assertAlmostEqual(verdict["alpha"], 0.01, places=3)

    def test_ringing_reads_locked(self):
        verdict = measure.lock_verdict(loop_errors(1.0, -30, 1.5), 3, 10)
        self.assertTrue(verdict["locked"])
        self.assertAlmostEqual(verdict["alpha"], 1.5, places=3)
        # 30 * 0.5**n stays below 3 ps from n = 4
        self.assertEqual(verdict["lock_cycles"], 4)

    def test_settled_outside_the_window(self):
        verdict = measure.lock_verdict(loop_errors(-18.0, -12, 0.3), 3, 10)
        self.assertFalse(verdict["locked"])
        self.assertAlmostEqual(verdict["final"], -18.0, places=3)

    def test_too_short(self):
        with self.assertRaises(measure.MeasureError):
            measure.lock_verdict([1, 0, 0, 0, 0, 0, 0], 3, 10)


class Duty(unittest.TestCase):
    def test_square(self):
        waves = square()
        time = waves["time"]
        for name, expected in (("ph0", [0.51, 0.51, 0.51]), ("ph10", [0.5, 0.5125])):
            with self.subTest(signal=name):
                rises = measure.crossings(time, waves[name], 0.35)
                falls = measure.crossings(time, waves[name], 0.35, rising=False)
                assert_allclose(measure.duty(rises, falls, PERIOD), expected, rtol=0, atol=FS / PERIOD)

    def test_partial_pulses_dropped(self):
        assert_allclose(measure.duty(edges(100, 500), edges(50, 300), PERIOD), [0.5], rtol=0, atol=1e-12)

    def test_lost_fall_fails(self):
        for rises, falls in ((edges(100, 500, 900), edges(300, 1100)), (edges(0, 2, 4, 6), edges(1, 5))):
            with self.subTest(rises=rises), self.assertRaises(measure.MeasureError):
                measure.duty(rises, falls, PERIOD)

    def test_open_last_pulse_left_out(self):
        assert_allclose(measure.duty(edges(100, 500, 900), edges(300, 700), PERIOD), [0.5, 0.5], rtol=0, atol=1e-12)

    def test_no_pulse(self):
        for rises, falls in (([], edges(300)), (edges(100), []), (edges(400), edges(300))):
            with self.subTest(rises=len(rises), falls=len(falls)), self.assertRaises(measure.MeasureError):
                measure.duty(rises, falls, PERIOD)


if __name__ == "__main__":
    unittest.main()
