"""The range bench's band ends when the line loses its pulses: the held runs are replaced by a stand-in line."""

import unittest
from unittest import mock

from bench import dline

# the bench's own modules, so that its MeasureError is the one raised and caught
line, measure = dline.line, dline.measure

PS = 1e-12


class SlowEnd(unittest.TestCase):
    def run_with(self, passes_from):
        """slow_end on a line that loses its pulses below passes_from volts and reads 1 ns there."""
        tried = []

        def held(corner, band, vctrl, period, step, name, seed=None):
            tried.append(vctrl)
            if vctrl < passes_from - 1e-9:
                raise measure.MeasureError("no edge went through the whole line")
            return 1000 * PS, 946

        with mock.patch.object(dline, "held_delay", held), mock.patch.object(dline, "log"):
            return dline.slow_end(None, 2, 2e-9, 1e-12, "b2_slow"), tried

    def test_window_bottom_when_pulses_pass(self):
        (delay, devices, vctrl), tried = self.run_with(line.WINDOW[0])
        self.assertEqual((delay, devices), (1000 * PS, 946))
        self.assertAlmostEqual(vctrl, line.WINDOW[0])
        self.assertEqual(len(tried), 1)

    def test_steps_up_to_where_pulses_pass(self):
        (_, _, vctrl), tried = self.run_with(line.WINDOW[0] + 0.05)
        self.assertAlmostEqual(vctrl, line.WINDOW[0] + 2 * dline.SLOW_END_STEP)
        self.assertEqual(len(tried), 3)
        self.assertTrue(all(later > earlier for earlier, later in zip(tried, tried[1:])))

    def test_no_pulse_anywhere_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_with(line.WINDOW[1] + 0.1)


class FastEnd(unittest.TestCase):
    def run_with(self, shortest_period):
        """fast_end on a line that loses the pulses of any input period under shortest_period."""
        periods = []

        def held(corner, band, vctrl, period, step, name, seed=None):
            periods.append(period)
            self.assertEqual(vctrl, line.WINDOW[1])
            if period < shortest_period:
                raise measure.MeasureError("a cell took 40.0 ps, half a period or more")
            return period * 0.9, 946

        with mock.patch.object(dline, "held_delay", held), mock.patch.object(dline, "log"):
            return dline.fast_end(None, 1, lambda period: period / 50, "b1_fast"), periods

    def test_band_period_when_pulses_pass(self):
        (delay, _), periods = self.run_with(0)
        self.assertEqual(periods, [dline.FAST_PERIOD[1]])
        self.assertAlmostEqual(delay / PS, 0.9 * dline.FAST_PERIOD[1] / PS)

    def test_period_doubled_until_pulses_pass(self):
        (delay, _), periods = self.run_with(3 * dline.FAST_PERIOD[1])
        self.assertEqual(periods, [dline.FAST_PERIOD[1] * factor for factor in (1, 2, 4)])
        self.assertAlmostEqual(delay / PS, 0.9 * 4 * dline.FAST_PERIOD[1] / PS)

    def test_gives_up_after_the_retries(self):
        with self.assertRaises(measure.MeasureError):
            self.run_with(100 * dline.FAST_PERIOD[1])


if __name__ == "__main__":
    unittest.main()
