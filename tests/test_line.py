"""Known-answer tests of the line delay and band-end figures."""

import unittest
from pathlib import Path

import numpy as np
from numpy.testing import assert_allclose

from bench.rutil import line, measure

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FS = 1e-15
TAPS = [f"ph{k}" for k in range(11)]

# line_taps.dat holds eleven trapezoid taps sampled at their corners only, 10 ps ramps from 0 to 0.7 V.
# Input edges leave ph0 at 100, 400, 700 and 1000 ps, every cell adds 35 ps, so the line delay is 350 ps,
# longer than the 300 ps period: ph10's first rise (450 ps) comes after ph0's second (400 ps).
PERIOD = 300 * PS
CELL = 35 * PS


def taps():
    waves = measure.read_wrdata(CASES / "line_taps.dat", TAPS)
    return waves["time"], [waves[tap] for tap in TAPS]


class TapEdges(unittest.TestCase):
    def test_each_edge_followed_through_the_line(self):
        time, values = taps()
        rows = line.tap_edges(time, values, 0.35, PERIOD)
        self.assertEqual(rows.shape, (4, 11))
        assert_allclose(rows[:, 0], np.array([100, 400, 700, 1000]) * PS, rtol=0, atol=FS)
        assert_allclose(np.diff(rows, axis=1), CELL, rtol=0, atol=FS)
        assert_allclose(rows[:, -1] - rows[:, 0], 350 * PS, rtol=0, atol=FS)

    def test_start_drops_earlier_edges(self):
        time, values = taps()
        rows = line.tap_edges(time, values, 0.35, PERIOD, start=500 * PS)
        assert_allclose(rows[:, 0], np.array([700, 1000]) * PS, rtol=0, atol=FS)

    def test_lost_pulse_fails(self):
        time, values = taps()
        values = [value.copy() for value in values]
        values[6][(time > 250 * PS) & (time < 450 * PS)] = 0.0
        with self.assertRaises(measure.MeasureError):
            line.tap_edges(time, values, 0.35, PERIOD)

    def test_flat_line_fails(self):
        time, values = taps()
        with self.assertRaises(measure.MeasureError):
            line.tap_edges(time, [values[0]] + [np.zeros_like(time)] * 10, 0.35, PERIOD)

    def test_one_tap_fails(self):
        time, values = taps()
        with self.assertRaises(measure.MeasureError):
            line.tap_edges(time, values[:1], 0.35, PERIOD)


class SettledDelay(unittest.TestCase):
    def rows(self, delays):
        starts = np.arange(len(delays)) * PERIOD
        return np.column_stack([starts, starts + np.array(delays) * PS])

    def test_mean_of_the_last_edges(self):
        delay = line.settled_delay(self.rows([200, 351, 349, 350]), count=3)
        self.assertAlmostEqual(delay / PS, 350.0, places=6)

    def test_drifting_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            line.settled_delay(self.rows([330, 340, 350]), count=3)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            line.settled_delay(self.rows([350, 350]), count=3)


class BandFigures(unittest.TestCase):
    # fast and slow ends in ps; band 1 starts 10 % below band 0's slow end, band 2 20 %, band 3 30 %
    ENDS = {0: (200, 330), 1: (300, 500), 2: (500 / 1.2, 700), 3: (700 / 1.3, 900)}

    def figures(self, ends):
        return line.band_figures({band: (fast * PS, slow * PS) for band, (fast, slow) in ends.items()})

    def test_known_answer(self):
        figures = self.figures(self.ENDS)
        self.assertAlmostEqual(figures["f_high_ghz"], 5.0, places=9)
        self.assertAlmostEqual(figures["f_low_ghz"], 1 / 0.9, places=9)
        self.assertAlmostEqual(figures["overlap_min_pct"], 10.0, places=6)
        self.assertAlmostEqual(figures["overlap12_pct"], 20.0, places=6)
        self.assertAlmostEqual(figures["band2_slow_ghz"], 1 / 0.7, places=9)

    def test_least_overlap_in_either_order(self):
        reversed_overlaps = {0: (200, 390), 1: (300, 440), 2: (400, 700), 3: (700 / 1.3, 900)}
        figures = self.figures(reversed_overlaps)
        self.assertAlmostEqual(figures["overlap_min_pct"], 10.0, places=6)
        self.assertAlmostEqual(figures["overlap01_pct"], 30.0, places=6)

    def test_gap_is_negative(self):
        ends = {**self.ENDS, 1: (350, 500)}
        self.assertLess(self.figures(ends)["overlap_min_pct"], 0)

    def test_swapped_ends_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.figures({**self.ENDS, 2: (700, 500 / 1.2)})

    def test_missing_band_fails(self):
        ends = dict(self.ENDS)
        del ends[2]
        with self.assertRaises(measure.MeasureError):
            self.figures(ends)


class SearchVoltage(unittest.TestCase):
    TARGET = -30.0
    T_PS = PERIOD / PS

    def from_rate(self, rate):
        """Held error (ps) of a line whose frequency is rate(vctrl) in GHz."""
        return lambda volts: 1e3 / rate(volts) - self.T_PS

    def search(self, error, points=None, tolerance=2.0, runs=12):
        tried = []

        def held(volts):
            tried.append(volts)
            return error(volts)
        known = points if points is not None else {volts: error(volts) for volts in (0.42, 0.27)}
        volts = line.search_voltage(held, known, self.TARGET, PERIOD, tolerance, runs)
        return volts, tried, known

    def test_straight_rate_lands_at_once(self):
        # 2.5 GHz at 0.27 V rising 20 GHz/V: 300 ps less 30 ps is 3.7037 GHz, at 0.330185 V
        volts, tried, _ = self.search(self.from_rate(lambda v: 2.5 + 20 * (v - 0.27)), tolerance=1e-6)
        self.assertEqual(len(tried), 1)
        self.assertAlmostEqual(volts, 0.27 + (1e3 / 270 - 2.5) / 20, places=9)

    def test_quadratic_rate_lands_on_the_second_run(self):
        error = self.from_rate(lambda v: 2.5 + 30 * (v - 0.27) - 40 * (v - 0.27) ** 2)
        volts, tried, known = self.search(error, tolerance=1e-6)
        self.assertEqual(len(tried), 2)
        self.assertAlmostEqual(error(volts), self.TARGET, places=5)
        self.assertEqual(set(known), {0.42, 0.27, *tried})

    def test_either_order_of_known_points(self):
        error = self.from_rate(lambda v: 2.5 + 30 * (v - 0.27) - 40 * (v - 0.27) ** 2)
        errors = {volts: error(volts) for volts in (0.27, 0.42)}
        self.assertEqual(self.search(error, dict(errors))[0], self.search(error, dict(reversed(errors.items())))[0])

    def test_lost_pulses_at_the_slow_end_halve_the_bracket(self):
        line_error = self.from_rate(lambda v: 2.5 + 20 * (v - 0.27))

        def error(volts):
            return np.inf if volts < 0.28 else line_error(volts)
        volts, tried, _ = self.search(error)
        self.assertAlmostEqual(tried[0], 0.345)
        self.assertLessEqual(abs(error(volts) - self.TARGET), 2.0)

    def test_known_point_within_tolerance_needs_no_run(self):
        volts, tried, _ = self.search(None, {0.42: -100.0, 0.31: -29.0, 0.27: 50.0})
        self.assertEqual((volts, tried), (0.31, []))

    def test_unbracketed_target_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "bracket"):
            self.search(None, {0.42: -100.0, 0.27: -40.0})

    def test_rising_error_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "does not fall"):
            self.search(None, {0.42: -100.0, 0.35: -120.0, 0.27: 50.0})

    def test_lost_pulses_on_the_fast_side_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "does not fall"):
            self.search(None, {0.42: -100.0, 0.35: np.inf, 0.27: 50.0})

    def test_jump_over_the_target_fails(self):
        # the error steps from +10 ps to -70 ps at 0.33 V, so no run comes near -30 ps
        with self.assertRaisesRegex(measure.MeasureError, "jumps across -30.0 ps at 0.3300 V"):
            self.search(lambda volts: 10.0 if volts < 0.33 else -70.0, runs=30)

    def test_too_few_runs_fail(self):
        error = self.from_rate(lambda v: 2.5 + 30 * (v - 0.27) - 40 * (v - 0.27) ** 2)
        with self.assertRaisesRegex(measure.MeasureError, "after 1 runs"):
            self.search(error, tolerance=1e-6, runs=1)

if __name__ == "__main__":
    unittest.main()
