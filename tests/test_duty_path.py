"""Known-answer tests of the duty-path bench's load request and code-change sweep."""

import re
import unittest

import numpy as np
from numpy.testing import assert_allclose

from bench import duty_path

PS = 1e-12
PERIOD = 400 * PS
Error = duty_path.measure.MeasureError


def ps(*values):
    return np.array(values, float) * PS


def pwl_points(text):
    """(time, level) pairs of a PWL text whose levels are 0 or {n*vdd}."""
    words = text.split()
    return [(float(time), int(re.sub(r"[{}]|\*vdd", "", level))) for time, level in zip(words[::2], words[1::2])]


def pulses(widths, first_fall=40 * PS, period=PERIOD):
    """Output edges with a hold fall at first_fall + n T and each pulse ending at the next fall."""
    falls = first_fall + period * np.arange(len(widths) + 1)
    rises = falls[1:] - np.asarray(widths, float)
    return rises, falls


class SelectLevels(unittest.TestCase):
    def test_load_request_follows_each_change(self):
        levels = duty_path.select_levels([(2.37, 0), (34.0, 1)], PERIOD)
        ld = pwl_points(levels["ld"])
        rises = [time for (time, low), (_, high) in zip(ld[:-1], ld[1:]) if (low, high) == (0, 1)]
        falls = [time for (time, low), (_, high) in zip(ld[:-1], ld[1:]) if (low, high) == (1, 0)]
        assert_allclose(np.array(rises) / PS, [6.37 * 400, 38 * 400], atol=0.5)
        assert_allclose(np.array(falls) / PS, [14.37 * 400, 46 * 400], atol=0.5)

    def test_select_moves_at_its_own_time(self):
        levels = duty_path.select_levels([(2.37, 0), (34.0, 1)], PERIOD)
        bit0 = pwl_points(levels["sel_in0"])
        bit1 = pwl_points(levels["sel_in1"])
        self.assertEqual([level for _, level in bit0], [0, 0, 1, 1, 0])
        assert_allclose(bit0[1][0] / PS, 2.37 * 400, atol=0.5)
        assert_allclose(bit1[3][0] / PS, 34 * 400, atol=0.5)

    def test_static_load(self):
        self.assertEqual(duty_path.select_levels([(0.37, 3)], PERIOD, load=False)["ld"], 1)


class ChangeCycles(unittest.TestCase):
    def test_sweep_covers_one_period_in_tenths(self):
        cycles = duty_path.change_cycles(PERIOD)
        self.assertEqual(len(cycles), len(duty_path.SEQUENCE))
        phases = sorted(round(cycle % 1, 6) for cycle in cycles[1:])
        assert_allclose(phases, np.arange(10) / 10, atol=1e-9)
        self.assertTrue(np.all(np.diff(cycles[1:]) >= duty_path.CYCLES_PER_CODE))
        self.assertEqual(duty_path.CYCLES_PER_CODE, 16)


class SpanFailures(unittest.TestCase):
    def setUp(self):
        # four periods of 80 ps pulses, then four of 240 ps
        self.rises, self.falls = pulses(ps(80, 80, 80, 80, 240, 240, 240, 240))
        self.boundaries = self.falls - 40 * PS

    def check(self, rises, falls, low=78 * PS, high=242 * PS):
        return duty_path.span_failures(self.boundaries, rises, falls, 10 * PS, self.boundaries[-1], low, high)

    def test_clean_change(self):
        self.assertEqual(self.check(self.rises, self.falls), (0, []))

    def test_runt_and_stretch(self):
        rises = self.rises.copy()
        rises[2] += 30 * PS
        rises[5] -= 60 * PS
        bad, outside = self.check(rises, self.falls)
        self.assertEqual(bad, 0)
        assert_allclose(np.array(outside) / PS, [50, 300], atol=1e-6)

    def test_lost_pulse(self):
        bad, outside = self.check(np.delete(self.rises, 3), np.delete(self.falls, 4))
        self.assertEqual((bad, outside), (2, []))

    def test_missing_fall(self):
        bad, outside = self.check(self.rises, np.delete(self.falls, 4))
        self.assertEqual(bad, 1)
        self.assertEqual(len(outside), 1)
        self.assertTrue(np.isnan(outside[0]))

    def test_swapped_edges(self):
        bad, outside = self.check(self.falls[1:], self.rises)
        self.assertGreater(bad + len(outside), 0)

    def test_span_outside_the_periods(self):
        with self.assertRaises(Error):
            duty_path.span_failures(self.boundaries, self.rises, self.falls, -10 * PS, 500 * PS, 0, 1)
        with self.assertRaises(Error):
            duty_path.span_failures(self.boundaries, self.rises, self.falls, 10 * PS, 9 * PERIOD, 0, 1)

    def test_garbled_boundaries(self):
        with self.assertRaises(Error):
            duty_path.span_failures(self.boundaries[::-1], self.rises, self.falls, 10 * PS, 500 * PS, 0, 1)


class SweepFigures(unittest.TestCase):
    """A whole stepping run built from the bench's own schedule, with each new code starting as late as the
    retimer allows: from the third period after the one in which ld rises."""

    def setUp(self):
        self.period = PERIOD
        schedule = duty_path.schedule_of(self.period)
        count = int(duty_path.stepping_cycles(self.period)) + 2
        first_fall = 40 * PS
        falls = first_fall + self.period * np.arange(count + 1)
        self.boundaries = falls - 0.1 * self.period
        widths = []
        for index in range(count):
            code = schedule[0][1]
            for cycle, new in schedule:
                loaded = (cycle + duty_path.LOAD_DELAY) * self.period
                place = np.searchsorted(self.boundaries, loaded, side="right") - 1
                if index >= place + 3:
                    code = new
            widths.append(duty_path.duty.nominal_duty(code) * self.period)
        self.rises, self.falls = pulses(widths, first_fall, self.period)
        self.windows = duty_path.code_windows(self.boundaries, self.period)

    def figures(self, rises, falls):
        edges = {"clk_out": rises, "clk_out_fall": falls}
        return duty_path.sweep_figures("t", self.period, edges, self.boundaries, self.windows)

    def test_clean_run(self):
        figures = self.figures(self.rises, self.falls)
        self.assertEqual(figures["sweep_bad_periods_t"], 0)
        self.assertEqual(figures["sweep_pulses_out_of_range_t"], 0)
        self.assertIn("code 0 to 6, sel_in phase 0.7 T, bad periods 0", figures["sweep_t_change8"])

    def test_lost_pulse_and_runt_are_placed(self):
        # change 3 (code 2 to 3) loses the pulse after its sel_in edge; change 9 (6 to 0) gets a 12 % runt
        third = duty_path.change_cycles(self.period)[3] * self.period
        lost = int(np.searchsorted(self.rises, third)) + 1
        rises, falls = np.delete(self.rises, lost), np.delete(self.falls, lost + 1)
        ninth = duty_path.change_cycles(self.period)[9] * self.period
        runt = int(np.searchsorted(rises, ninth)) + 2
        rises = rises.copy()
        rises[runt] = falls[runt + 1] - 0.12 * self.period
        figures = self.figures(rises, falls)
        self.assertEqual(figures["sweep_bad_periods_t"], 2)
        self.assertEqual(figures["sweep_pulses_out_of_range_t"], 1)
        self.assertIn("code 2 to 3, sel_in phase 0.2 T, bad periods 2, pulses out of range 0",
                      figures["sweep_t_change3"])
        self.assertIn("code 6 to 0, sel_in phase 0.8 T, bad periods 0, pulses out of range 1 (12.00 %)",
                      figures["sweep_t_change9"])


if __name__ == "__main__":
    unittest.main()
