"""Known-answer tests of the pump bench's figures."""

import unittest

import numpy as np

from bench import pump

PS = 1e-12
UA = 1e-6
PERIOD = pump.PERIOD


def pulses(cycles, shapes, step=0.5 * PS):
    """A current or voltage made of rectangles repeated every period: shapes is [(start, width, level)]."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    value = np.zeros_like(time)
    phase = np.mod(time, PERIOD)
    for start, width, level in shapes:
        value[(phase >= start) & (phase < start + width)] = level
    return time, value


class NetCharge(unittest.TestCase):
    def test_known_charge(self):
        # up 20 uA for 12 ps, down 20 uA for 10 ps: +40 aC a cycle, to one sample's error
        time, up = pulses(8, [(50 * PS, 12 * PS, 20 * UA)])
        _, down = pulses(8, [(50 * PS, 10 * PS, 20 * UA)])
        found = pump.net_charge(time, up - down, 2 * PERIOD, 6)
        self.assertAlmostEqual(found / 1e-18, 40.0, delta=5.0)

    def test_sign(self):
        time, down = pulses(8, [(50 * PS, 10 * PS, -20 * UA)])
        self.assertLess(pump.net_charge(time, down, 2 * PERIOD, 6), 0)

    def test_short_run(self):
        time, up = pulses(4, [(50 * PS, 12 * PS, 20 * UA)])
        with self.assertRaises(pump.measure.MeasureError):
            pump.net_charge(time, up, 2 * PERIOD, 6)

    def test_garbled(self):
        with self.assertRaises(pump.measure.MeasureError):
            pump.net_charge([0.0], [1.0], 0.0, 1)
        with self.assertRaises(pump.measure.MeasureError):
            pump.net_charge([0.0, 1.0, 2.0], [1.0, 2.0], 0.0, 1)


class PulseWidth(unittest.TestCase):
    def test_low_and_high_pulses(self):
        time, high = pulses(6, [(40 * PS, 10 * PS, 0.7)], step=0.25 * PS)
        low = 0.7 - pulses(6, [(40 * PS, 12 * PS, 0.7)], step=0.25 * PS)[1]
        self.assertAlmostEqual(pump.pulse_width(time, high, 0.35, PERIOD) / PS, 10.0, delta=0.3)
        self.assertAlmostEqual(pump.pulse_width(time, low, 0.35, PERIOD, active_low=True) / PS, 12.0, delta=0.3)

    def test_wrong_polarity_reads_the_rest_of_the_period(self):
        time, high = pulses(6, [(40 * PS, 10 * PS, 0.7)], step=0.25 * PS)
        self.assertGreater(pump.pulse_width(time, high, 0.35, PERIOD, active_low=True) / PS, 250)

    def test_no_pulse(self):
        time = np.linspace(0, 6 * PERIOD, 100)
        with self.assertRaises(pump.measure.MeasureError):
            pump.pulse_width(time, np.zeros_like(time), 0.35, PERIOD)


class BalancePoint(unittest.TestCase):
    def test_known_balance(self):
        # net -40 aC at zero skew, and 20 uA more for each ps of skew: balance at +2 ps
        offset, current = pump.balance_point(-40e-18, -40e-18 + 20 * UA * 20 * PS, 20 * PS)
        self.assertAlmostEqual(current / UA, 20.0, places=9)
        self.assertAlmostEqual(offset / PS, 2.0, places=9)

    def test_sign_follows_the_charge(self):
        offset, _ = pump.balance_point(40e-18, 40e-18 + 20 * UA * 20 * PS, 20 * PS)
        self.assertAlmostEqual(offset / PS, -2.0, places=9)

    def test_dead_pump(self):
        for skewed in (-40e-18, -50e-18, float("nan")):
            with self.subTest(skewed=skewed), self.assertRaises(pump.measure.MeasureError):
                pump.balance_point(-40e-18, skewed, 20 * PS)
        with self.assertRaises(pump.measure.MeasureError):
            pump.balance_point(0.0, 2 * UA * 20 * PS, 20 * PS, reference_current=20 * UA)

    def test_dead_pump_keeps_its_current(self):
        with self.assertRaises(pump.DeadPump) as weak:
            pump.balance_point(0.0, 2 * UA * 20 * PS, 20 * PS, reference_current=20 * UA)
        self.assertAlmostEqual(weak.exception.current / UA, 2.0, places=9)
        with self.assertRaises(pump.DeadPump) as backwards:
            pump.balance_point(-40e-18, -50e-18, 20 * PS)
        self.assertAlmostEqual(backwards.exception.current / UA, -0.5, places=9)
        with self.assertRaises(pump.measure.MeasureError) as garbled:
            pump.balance_point(-40e-18, float("nan"), 20 * PS)
        self.assertNotIsInstance(garbled.exception, pump.DeadPump)

    def test_skews_measured_at_the_pfd(self):
        # the two runs reach the PFD 1 ps and 11 ps apart: 20 uA, and zero charge at 3 ps
        offset, current = pump.balance_point(-40e-18, -40e-18 + 20 * UA * 10 * PS, 11 * PS, aligned_skew=1 * PS)
        self.assertAlmostEqual(current / UA, 20.0, places=9)
        self.assertAlmostEqual(offset / PS, 3.0, places=9)

    def test_bad_skew(self):
        with self.assertRaises(pump.measure.MeasureError):
            pump.balance_point(-40e-18, 0.0, 0.0)
        with self.assertRaises(pump.measure.MeasureError):
            pump.balance_point(-40e-18, 0.0, 5 * PS, aligned_skew=8 * PS)


class InputSkew(unittest.TestCase):
    def edges(self, delay):
        time, ref = pulses(6, [(40 * PS, 150 * PS, 0.7)], step=0.25 * PS)
        _, fed = pulses(6, [(40 * PS + delay, 150 * PS, 0.7)], step=0.25 * PS)
        return time, ref, fed

    def test_late_and_early(self):
        for delay in (3 * PS, -3 * PS):
            with self.subTest(delay=delay):
                time, ref, fed = self.edges(delay)
                self.assertAlmostEqual(pump.input_skew(time, ref, fed, 0.35, PERIOD) / PS, delay / PS, delta=0.3)

    def test_falling_edges_ignored(self):
        # fed rises 3 ps late but falls 10 ps early; only rising edges count
        time, ref = pulses(6, [(40 * PS, 150 * PS, 0.7)], step=0.25 * PS)
        _, fed = pulses(6, [(43 * PS, 137 * PS, 0.7)], step=0.25 * PS)
        self.assertAlmostEqual(pump.input_skew(time, ref, fed, 0.35, PERIOD) / PS, 3.0, delta=0.3)

    def test_no_edge(self):
        time, ref, _ = self.edges(0.0)
        with self.assertRaises(pump.measure.MeasureError):
            pump.input_skew(time, ref, np.zeros_like(time), 0.35, PERIOD)


class Spread(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for values in ([1.0, -3.0, 0.5], [-3.0, 0.5, 1.0]):
            with self.subTest(values=values):
                sigma, worst, dead = pump.spread(values)
                self.assertEqual(worst, 3.0)
                self.assertAlmostEqual(sigma, float(np.std(values, ddof=1)))
                self.assertEqual(dead, 0)

    def test_dead_counted(self):
        sigma, worst, dead = pump.spread([1.0, float("nan"), -2.0, float("nan")])
        self.assertEqual((worst, dead), (2.0, 2))
        self.assertAlmostEqual(sigma, float(np.std([1.0, -2.0], ddof=1)))

    def test_too_few(self):
        for values in ([], [float("nan"), float("nan")], [1.0]):
            with self.subTest(values=values), self.assertRaises(pump.measure.MeasureError):
                pump.spread(values)


class CurrentSpread(unittest.TestCase):
    def test_known_answer(self):
        # 20, 30 and 40 uA: mean 30, sample sigma 10, a third of the mean
        mean, sigma, share = pump.current_spread({1001: 20.0, 1002: 30.0, 1003: 40.0}, range(1001, 1004))
        self.assertAlmostEqual(mean, 30.0, places=12)
        self.assertAlmostEqual(sigma, 10.0, places=12)
        self.assertAlmostEqual(share, 100 / 3, places=9)

    def test_order_does_not_matter(self):
        currents = {1001: 53.1, 1002: 23.5, 1003: 41.8}
        first = pump.current_spread(currents, [1001, 1002, 1003])
        second = pump.current_spread(dict(reversed(list(currents.items()))), [1003, 1002, 1001])
        for one, other in zip(first, second):
            self.assertAlmostEqual(one, other, places=12)

    def test_only_the_named_seeds(self):
        mean, _, _ = pump.current_spread({1001: 20.0, 1002: 40.0, 3001: 90.0}, [1001, 1002])
        self.assertAlmostEqual(mean, 30.0, places=12)

    def test_missing_seed_fails(self):
        for currents in ({1001: 20.0, 1003: 40.0}, {1001: 20.0, 1002: float("nan"), 1003: 40.0}):
            with self.subTest(currents=currents), self.assertRaisesRegex(pump.measure.MeasureError, "1002"):
                pump.current_spread(currents, range(1001, 1004))

    def test_too_few_or_no_current_fails(self):
        with self.assertRaises(pump.measure.MeasureError):
            pump.current_spread({1001: 20.0}, [1001])
        with self.assertRaises(pump.measure.MeasureError):
            pump.current_spread({1001: 0.0, 1002: 0.0}, [1001, 1002])


if __name__ == "__main__":
    unittest.main()
