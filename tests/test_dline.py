"""The range bench's band ends when the line loses its pulses: the held runs are replaced by a stand-in line."""

import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from bench import dline

# the bench's own modules, so that its MeasureError is the one raised and caught
line, measure = dline.line, dline.measure

PS = 1e-12


class SlowEnd(unittest.TestCase):
    def run_with(self, passes_from, settling=dline.BENCH_SETTLING):
        """slow_end on a line that loses its pulses below passes_from volts and reads 1 ns there."""
        tried = []

        def held(corner, band, vctrl, period, step, name, seed, settle_cycles, reach, kept, edges):
            self.assertEqual((settle_cycles, reach, kept, edges),
                             (settling.slow_cycles, settling.slow_reach, None, settling.edges))
            tried.append(vctrl)
            if vctrl < passes_from - 1e-9:
                raise measure.MeasureError("no edge went through the whole line")
            return 1000 * PS, 946

        with mock.patch.object(dline, "held_delay", held), mock.patch.object(dline, "log"):
            return dline.slow_end(None, 2, 2e-9, 1e-12, "b2_slow", settling=settling), tried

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

    def test_bench_settling_by_default(self):
        self.assertEqual(dline.BENCH_SETTLING, dline.Settling(dline.FAST_SETTLE_CYCLES, dline.FAST_REACH,
                                                              dline.SLOW_SETTLE_CYCLES, dline.SLOW_REACH,
                                                              dline.MEASURED_EDGES))
        self.assertEqual(self.run_with(line.WINDOW[0])[0][2], line.WINDOW[0])

    def test_settling_given_reaches_the_run(self):
        self.run_with(line.WINDOW[0], dline.Settling(1, 1.25, 4, 1.5, 2))


class FastEnd(unittest.TestCase):
    def run_with(self, shortest_period, settling=dline.BENCH_SETTLING):
        """fast_end on a line that loses the pulses of any input period under shortest_period."""
        periods = []

        def held(corner, band, vctrl, period, step, name, seed, settle_cycles, reach, kept, edges):
            periods.append(period)
            self.assertEqual((settle_cycles, reach, edges), (settling.fast_cycles, settling.fast_reach, settling.edges))
            self.assertEqual(vctrl, line.WINDOW[1])
            if period < shortest_period:
                raise measure.MeasureError("a cell took 40.0 ps, half a period or more")
            return period * 0.9, 946

        with mock.patch.object(dline, "held_delay", held), mock.patch.object(dline, "log"):
            return dline.fast_end(None, 1, lambda period: period / 50, "b1_fast", settling=settling), periods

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

    def test_settling_given_reaches_the_run(self):
        (_, _), periods = self.run_with(0, dline.Settling(1, 1.0, 3, 2.0, 2))
        self.assertEqual(periods, [dline.FAST_PERIOD[1]])


def rows_of(delays_ps):
    """Tap rows whose ph0 to ph10 delays are the given values (ps), one input edge a nanosecond apart."""
    return np.array([[index * 1e-9, index * 1e-9 + delay * PS] for index, delay in enumerate(delays_ps)])


class HeldRun(unittest.TestCase):
    def test_start_and_stop_follow_the_period(self):
        given = {}

        def run_deck(name, deck, corner, parameters, seed=None, shared=False):
            given.update(parameters)
            return mock.Mock(folder=Path("unused"))

        corner = mock.Mock(vdd=0.7)
        with mock.patch.object(dline.sim, "run_deck", run_deck), \
                mock.patch.object(dline.measure, "read_wrdata", return_value={"time": None, **{t: None for t in dline.TAPS}}), \
                mock.patch.object(dline.line, "tap_edges", return_value=rows_of([100.0] * 3)) as edges:
            _, _, _, start = dline.held_run(corner, 2, 0.3, 500 * PS, 2.5 * PS, "b2", settle_cycles=3, reach=2.0)
            self.assertAlmostEqual(start / PS, dline.CLOCK_DELAY / PS + 1500)
            self.assertAlmostEqual(given["stop"] / PS, start / PS + (dline.MEASURED_EDGES + 1) * 500)
            self.assertEqual((given["b0"], given["b1"], given["delay"]), (0, 1, dline.CLOCK_DELAY))
            self.assertEqual(edges.call_args.args[-1], start)

            # two measured edges after one settling cycle: 1 + 1.25 periods from the start
            _, _, _, start = dline.held_run(corner, 2, 0.3, 500 * PS, 2.5 * PS, "b2", settle_cycles=1, reach=1.25,
                                            edges=2)
            self.assertAlmostEqual(start / PS, dline.CLOCK_DELAY / PS + 500)
            self.assertAlmostEqual(given["stop"] / PS, start / PS + 2.25 * 500)


class HeldDelay(unittest.TestCase):
    def run_with(self, *outcomes, edges=dline.MEASURED_EDGES):
        """held_delay on held runs that return the given delay rows in turn; the calls' (name, settle, reach)."""
        calls, given = [], list(outcomes)

        def held_run(corner, band, vctrl, period, step, name, seed, settle_cycles, reach, measured):
            self.assertEqual(measured, edges)
            calls.append((name, settle_cycles, reach))
            return rows_of(given.pop(0)), {"run": name}, mock.Mock(cpu_seconds=1.0, devices=946), 7 * PS

        kept = {}
        with mock.patch.object(dline, "held_run", held_run), mock.patch.object(dline, "log"):
            delay, devices = dline.held_delay(None, 1, 0.27, 400 * PS, 2.5 * PS, "b1", None, 3, 2.0, kept, edges)
        return delay, calls, kept

    def test_settled_rows_take_one_run(self):
        delay, calls, kept = self.run_with([300.0, 200.02, 200.0, 200.04])
        self.assertAlmostEqual(delay / PS, 200.02)
        self.assertEqual(calls, [("b1", 3, 2.0)])
        self.assertEqual(kept, {1: ({"run": "b1"}, 7 * PS, 400 * PS)})

    def test_short_run_is_repeated_longer(self):
        # 1000 ps at a 400 ps input needs 2.5 periods and the input buffer
        delay, calls, _ = self.run_with([1000.0, 1000.0], [990.0, 1001.0, 1001.0, 1001.0])
        self.assertAlmostEqual(delay / PS, 1001.0)
        self.assertEqual(calls[0], ("b1", 3, 2.0))
        self.assertEqual(calls[1][:2], ("b1_longer", 3))
        self.assertAlmostEqual(calls[1][2], 3.25)

    def test_short_run_reaches_further_in_any_case(self):
        _, calls, _ = self.run_with([200.0], [200.0, 200.0, 200.0])
        self.assertAlmostEqual(calls[1][2], 2.5)

    def test_drifting_rows_are_repeated_with_longer_settling(self):
        delay, calls, kept = self.run_with([199.7, 199.9, 200.0], [200.1, 200.1, 200.1])
        self.assertAlmostEqual(delay / PS, 200.1)
        self.assertEqual(calls, [("b1", 3, 2.0), ("b1_settled", 6, 2.0)])
        self.assertEqual(kept[1][0], {"run": "b1_settled"})

    def test_unsettled_rows_still_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.run_with([190.0, 195.0, 200.0], [190.0, 195.0, 200.0])

    def test_two_edges_read_the_last_two(self):
        # the first row is an edge before the bias settled; the mean of the last two is read
        delay, calls, _ = self.run_with([300.0, 200.02, 200.06], edges=2)
        self.assertAlmostEqual(delay / PS, 200.04)
        self.assertEqual(calls, [("b1", 3, 2.0)])

    def test_two_edges_that_drift_are_repeated(self):
        delay, calls, _ = self.run_with([199.7, 200.0], [200.1, 200.1], edges=2)
        self.assertAlmostEqual(delay / PS, 200.1)
        self.assertEqual(calls, [("b1", 3, 2.0), ("b1_settled", 6, 2.0)])

    def test_one_edge_fails(self):
        # a single edge cannot show a drift
        with self.assertRaisesRegex(measure.MeasureError, "two at least"):
            self.run_with([200.0], edges=1)

    def test_drift_known_answer(self):
        self.assertAlmostEqual(dline.drift(rows_of([500.0, 100.0, 100.03, 100.01])) / PS, 0.03)



class CellSpread(unittest.TestCase):
    """The seeds' cell sigma: the root mean of the ten cells' sample variances, and its share of a tenth of T."""

    def test_known_answer(self):
        # cell 0 reads 30 and 32 ps (sample sigma sqrt 2), the other nine 31.25 ps on both seeds
        cells = np.full((2, 10), 31.25)
        cells[:, 0] = [30.0, 32.0]
        sigma, pct = dline.cell_spread(cells, 312.5 * PS)
        self.assertAlmostEqual(sigma, np.sqrt(2 / 10), places=9)
        self.assertAlmostEqual(pct, 100 * np.sqrt(0.2) / 31.25, places=9)

    def test_share_follows_the_period(self):
        cells = np.full((2, 10), 62.5)
        cells[:, 3] = [61.0, 64.0]
        _, at_1p6 = dline.cell_spread(cells, 625 * PS)
        _, at_3p2 = dline.cell_spread(cells, 312.5 * PS)
        self.assertAlmostEqual(at_3p2, 2 * at_1p6, places=9)

    def test_one_seed_or_a_garbled_row_fails(self):
        with self.assertRaises(measure.MeasureError):
            dline.cell_spread(np.full((1, 10), 31.25), 312.5 * PS)
        with self.assertRaises(measure.MeasureError):
            dline.cell_spread(np.full((3, 9), 31.25), 312.5 * PS)
        cells = np.full((3, 10), 31.25)
        cells[1, 2] = np.nan
        with self.assertRaises(measure.MeasureError):
            dline.cell_spread(cells, 312.5 * PS)


class BufferedDelays(unittest.TestCase):
    """Cell delays between the line's nodes and each tap buffer's delay, from one edge through the line."""

    def taps_and_nodes(self):
        # nodes every 31 ps from 100 ps, buffers of 10 ps except tap 3's 13 ps; earlier edges a period back
        nodes = 100e-12 + 31e-12 * np.arange(11)
        buffers = np.full(11, 10e-12)
        buffers[3] = 13e-12
        taps = nodes + buffers
        return taps, [np.array([node - 312.5e-12, node]) for node in nodes], buffers

    def test_known_answer(self):
        taps, nodes, buffers = self.taps_and_nodes()
        cells, found = dline.buffered_delays(taps, nodes)
        np.testing.assert_allclose(cells, np.full(10, 31e-12), atol=1e-18)
        np.testing.assert_allclose(found, buffers, atol=1e-18)

    def test_a_later_node_edge_is_not_taken(self):
        taps, nodes, buffers = self.taps_and_nodes()
        nodes[5] = np.append(nodes[5], taps[5] + 2e-12)
        _, found = dline.buffered_delays(taps, nodes)
        self.assertAlmostEqual(found[5], buffers[5], delta=1e-18)

    def test_a_node_with_no_edge_ahead_or_a_missing_node_fails(self):
        taps, nodes, _ = self.taps_and_nodes()
        broken = list(nodes)
        broken[4] = np.array([taps[4] + 1e-12])
        with self.assertRaises(measure.MeasureError):
            dline.buffered_delays(taps, broken)
        with self.assertRaises(measure.MeasureError):
            dline.buffered_delays(taps, nodes[:-1])

    def test_a_node_edge_a_cell_back_fails(self):
        taps, nodes, _ = self.taps_and_nodes()
        nodes[6] = nodes[6] - 31e-12
        with self.assertRaises(measure.MeasureError):
            dline.buffered_delays(taps, nodes)


if __name__ == "__main__":
    unittest.main()
