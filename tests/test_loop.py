"""The loop bench's choice of band and start voltage from held errors."""

import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from bench import loop

# the bench's own modules, whose MeasureError they raise
measure = loop.measure
cosim = loop.cosim

PERIOD = 312.5e-12


class FakeHeld:
    """Held errors (ps) from error(band, vctrl); None means the line lost its pulses."""

    period = PERIOD

    def __init__(self, error):
        self.error_of = error
        self.runs = []

    def error(self, band, vctrl):
        self.runs.append((band, vctrl))
        value = self.error_of(band, vctrl)
        if value is None:
            raise measure.MeasureError("a cell took 160.0 ps, half a period or more")
        return value

    def error_or_slow(self, band, vctrl):
        try:
            return self.error(band, vctrl)
        except measure.MeasureError:
            return np.inf


def ends(table):
    """error(band, vctrl) from {band: (fast-end error, slow-end error)}."""
    return lambda band, vctrl: table[band][0] if vctrl == 0.42 else table[band][1]


class Quiet(unittest.TestCase):
    def setUp(self):
        patch = mock.patch.object(loop, "log")
        patch.start()
        self.addCleanup(patch.stop)


class ChooseBand(Quiet):
    def test_first_band_reaching_both(self):
        held = FakeHeld(ends({0: (-10.0, 80.0), 1: (-60.0, 200.0), 2: (-150.0, 400.0)}))
        band, errors = loop.choose_band(held)
        self.assertEqual(band, 1)
        self.assertEqual(errors, {0.42: -60.0, 0.27: 200.0})
        self.assertEqual([band for band, _ in held.runs], [0, 0, 1, 1])

    def test_slow_end_short_of_t_goes_on(self):
        band, _ = loop.choose_band(FakeHeld(ends({0: (-130.0, -5.0), 1: (-40.0, 5.0)})))
        self.assertEqual(band, 1)

    def test_lost_pulses_at_the_slow_end_count_as_slow(self):
        band, errors = loop.choose_band(FakeHeld(ends({0: (-100.0, None)})))
        self.assertEqual(band, 0)
        self.assertEqual(errors[0.27], np.inf)

    def test_lost_pulses_at_the_fast_end_fail(self):
        with self.assertRaises(measure.MeasureError):
            loop.choose_band(FakeHeld(ends({0: (None, 50.0)})))

    def test_no_band_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no band"):
            loop.choose_band(FakeHeld(ends({band: (-20.0, 50.0) for band in range(4)})))


class StartVoltage(Quiet):
    def test_lands_within_tolerance_and_keeps_every_point(self):
        # the line's frequency rises 20 GHz/V from 2.5 GHz at 0.27 V
        def error(band, vctrl):
            return 1e3 / (2.5 + 20 * (vctrl - 0.27)) - PERIOD * 1e12
        held = FakeHeld(error)
        errors = {volts: error(0, volts) for volts in (0.42, 0.27)}
        vctrl, points = loop.start_voltage(held, 0, errors)
        self.assertLessEqual(abs(points[vctrl] - loop.START_ERROR_PS), loop.START_TOLERANCE_PS)
        self.assertAlmostEqual(vctrl, 0.27 + (1e3 / 282.5 - 2.5) / 20, places=9)
        self.assertEqual(errors, {0.42: error(0, 0.42), 0.27: error(0, 0.27)})

        # then one run at the lock, 3.2 GHz at 0.305 V
        self.assertEqual(len(held.runs), 2)
        lock = held.runs[-1][1]
        self.assertAlmostEqual(lock, 0.305, places=9)
        self.assertEqual(set(points), {0.42, 0.27, vctrl, lock})

    def test_slow_end_near_lock_needs_no_lock_run(self):
        def error(band, vctrl):
            return 1e3 / (3.19 + 20 * (vctrl - 0.27)) - PERIOD * 1e12
        held = FakeHeld(error)
        vctrl, points = loop.start_voltage(held, 0, {volts: error(0, volts) for volts in (0.42, 0.27)})
        self.assertEqual(len(held.runs), 1)
        self.assertEqual(set(points), {0.42, 0.27, vctrl})

    def test_search_that_cannot_land_fails(self):
        held = FakeHeld(lambda band, vctrl: 10.0 if vctrl < 0.33 else -70.0)
        with self.assertRaises(measure.MeasureError):
            loop.start_voltage(held, 0, {0.42: -70.0, 0.27: 10.0})


class HeldLineFastEnd(Quiet):
    def test_band_0_fast_end_kept_with_the_timing_nodes(self):
        calls = []

        def run(corner, band, period, vctrl, seed, name, steps, settle, stop, initial, extra):
            calls.append((band, vctrl, extra))
            return -100.0 + band, mock.Mock(folder=Path(name))

        def read(path, probes):
            return {"run": str(path.parent), "probes": probes}

        table = mock.Mock()
        with mock.patch.object(loop.duty, "bias_table", return_value=(table, 1.0)), \
                mock.patch.object(loop.line, "held_run", side_effect=run), \
                mock.patch.object(loop.measure, "read_wrdata", side_effect=read):
            held = loop.HeldLine(mock.Mock(), PERIOD, 1001)
            self.assertIsNone(held.fast_end)
            self.assertEqual(held.error(1, 0.42), -99.0)
            self.assertEqual(held.error(0, 0.27), -100.0)
            self.assertIsNone(held.fast_end)
            held.error(0, 0.42)
            held.error(0, 0.31)
        self.assertEqual([extra for _, _, extra in calls], [(), (), loop.TIMING_NODES, ()])
        waves, settle, period = held.fast_end
        self.assertEqual(waves["run"], "loop_held3")
        self.assertEqual(waves["probes"][-4:], ["ph10", "clk_in", "hold", "reff"])
        self.assertEqual((settle, period), (2 * PERIOD, PERIOD))


class ReleaseEdge(unittest.TestCase):
    # ph0 crosses mid-swing at 0.1 ns + k T; en's ramp is 20 ps, so it crosses 10 ps after its start
    TIME = np.arange(0, 3e-9, 0.1e-12)
    VDD = 0.7
    SETTLE = 0.5e-9

    def ph0(self):
        phase = np.mod(self.TIME - 0.1e-9 + 5e-12, PERIOD)
        rising = np.clip(phase / 10e-12, 0, 1) * self.VDD
        return np.where(phase < PERIOD / 2, rising, 0.0)

    def en(self, crossing):
        return np.clip((self.TIME - crossing + 10e-12) / 20e-12, 0, 1) * self.VDD

    def release(self, crossing):
        return cosim.release_edge(self.TIME, self.en(crossing), self.ph0(), self.VDD / 2, self.SETTLE, 2.5e-12)

    def test_edge_just_ahead_of_en_releases(self):
        # en 2 ps after the edge at 0.1 ns + 4 T = 1.35 ns
        enabled, released = self.release(1.352e-9)
        self.assertAlmostEqual(enabled, 1.352e-9, delta=0.05e-12)
        self.assertAlmostEqual(released, 1.35e-9, delta=0.05e-12)

    def test_en_a_step_after_an_edge_waits_for_the_next(self):
        _, released = self.release(1.353e-9)
        self.assertAlmostEqual(released, 1.35e-9 + PERIOD, delta=0.05e-12)

    def test_en_ahead_of_an_edge_takes_it(self):
        _, released = self.release(1.348e-9)
        self.assertAlmostEqual(released, 1.35e-9, delta=0.05e-12)

    def test_en_high_before_the_release_write_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "before"):
            cosim.release_edge(self.TIME, self.en(0.4e-9), self.ph0(), self.VDD / 2, self.SETTLE, 2.5e-12)


if __name__ == "__main__":
    unittest.main()
