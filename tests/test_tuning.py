"""The tuning bench's edge following, held-point reruns and counts over seeds, on synthetic tap edges."""

import math
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np
from numpy.testing import assert_allclose

from bench import tuning

# the bench's own modules, so that its MeasureError is the one raised and caught
measure = tuning.measure

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FS = 1e-15

# tuning_taps.dat holds ref and ph0 to ph10 as trapezoids sampled at their corners, 10 ps ramps from 0 to 0.7 V.
# Input edges rise on ref at 100, 420, 740 and 1060 ps and fall half a 320 ps period later. A rising edge takes
# 45 ps from ref to ph0 and 37 ps a cell, a falling one 41 ps and 33 ps, so the line delay is 370 ps on rising
# edges (330 ps on falling ones) and ph10 rises at 1475 ps at the latest. The file ends at 1800 ps.
PERIOD = 320 * PS
LAUNCHES = np.array([100, 420, 740, 1060]) * PS


def waves():
    return measure.read_wrdata(CASES / "tuning_taps.dat", tuning.NAMES)


def cut(data, end):
    keep = data["time"] <= end
    return {name: values[keep] for name, values in data.items()}


class Follow(unittest.TestCase):
    def test_known_line_delay(self):
        edges = tuning.follow(waves(), tuning.NAMES, 0.35, PERIOD, 200 * PS, 3)
        self.assertEqual((edges.lost, edges.pending), ("", False))
        self.assertEqual(edges.rows.shape, (3, 12))
        assert_allclose(edges.rows[:, 0], LAUNCHES[1:], rtol=0, atol=FS)
        assert_allclose(edges.rows[:, 1] - edges.rows[:, 0], 45 * PS, rtol=0, atol=FS)
        assert_allclose(np.diff(edges.rows[:, 1:], axis=1), 37 * PS, rtol=0, atol=FS)
        delay, spread = tuning.line_delay(edges.rows)
        self.assertAlmostEqual(delay / PS, 370.0, places=3)
        self.assertAlmostEqual(spread / PS, 0.0, places=3)

    def test_start_picks_the_measured_edges(self):
        edges = tuning.follow(waves(), tuning.NAMES, 0.35, PERIOD, 0.0, 3)
        assert_allclose(edges.rows[:, 0], LAUNCHES[:3], rtol=0, atol=FS)

    def test_lost_pulse_reads_lost(self):
        data = waves()
        # ph6 of the edge launched at 420 ps rises at 687 ps and falls at 819 ps
        data["ph6"] = np.where((data["time"] > 650 * PS) & (data["time"] < 850 * PS), 0.0, data["ph6"])
        edges = tuning.follow(data, tuning.NAMES, 0.35, PERIOD, 200 * PS, 3)
        self.assertFalse(edges.pending)
        self.assertIn("input edge 1 of 3: ph6 came 357.0 ps after ph5", edges.lost)
        self.assertEqual(len(edges.rows), 0)

    def test_later_lost_pulse_keeps_the_edges_before_it(self):
        data = waves()
        data["ph6"] = np.where((data["time"] > 1300 * PS) & (data["time"] < 1500 * PS), 0.0, data["ph6"])
        edges = tuning.follow(data, tuning.NAMES, 0.35, PERIOD, 200 * PS, 3)
        self.assertIn("input edge 3 of 3: ph6 never came after ph5", edges.lost)
        self.assertEqual(len(edges.rows), 2)

    def test_taps_in_the_wrong_order_read_lost(self):
        names = ["ref"] + tuning.NAMES[:0:-1]
        edges = tuning.follow(waves(), names, 0.35, PERIOD, 200 * PS, 3)
        self.assertTrue(edges.lost)

    def test_run_ending_before_the_last_edge_is_pending(self):
        # ph7 of the last edge rises at 1364 ps, ph8 at 1401 ps
        edges = tuning.follow(cut(waves(), 1400 * PS), tuning.NAMES, 0.35, PERIOD, 200 * PS, 3)
        self.assertEqual((edges.lost, edges.pending), ("", True))

    def test_run_long_past_a_missing_tap_is_lost(self):
        data = waves()
        data["ph10"] = np.zeros_like(data["ph10"])
        edges = tuning.follow(data, tuning.NAMES, 0.35, PERIOD, 200 * PS, 3)
        self.assertIn("ph10 never came after ph9", edges.lost)
        self.assertFalse(edges.pending)

    def test_too_few_input_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            tuning.follow(waves(), tuning.NAMES, 0.35, PERIOD, 500 * PS, 3)

    def test_missing_signal_fails(self):
        data = waves()
        del data["ph4"]
        with self.assertRaises(KeyError):
            tuning.follow(data, tuning.NAMES, 0.35, PERIOD, 200 * PS, 3)

    def test_no_positive_delay_fails(self):
        with self.assertRaises(measure.MeasureError):
            tuning.line_delay(np.zeros((0, 12)))


class HeldLine(unittest.TestCase):
    """held_line on a run folder holding the given file as the deck's dline.dat."""

    def run_with(self, case, probes=None, band=0):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        if case:
            shutil.copy(CASES / case, folder / "dline.dat")
        given = {}

        def run_deck(name, deck, corner, parameters, seed=None):
            given.update(parameters, name=name, deck=deck, seed=seed)
            return mock.Mock(folder=folder, cpu_seconds=12.5)

        corner = mock.Mock(vdd=0.7)
        with mock.patch.object(tuning.sim, "run_deck", run_deck), \
                mock.patch.object(tuning.dline, "PROBES", probes or tuning.dline.PROBES):
            edges, cpu = tuning.held_line(corner, band, 0.27, 2.5 * PS, "b2", 1001, 1, 1.8e-9)
        return edges, cpu, given

    def test_known_answer_through_the_reader(self):
        # band 0 runs at 312.5 ps, so one cycle of settling leaves the edges from 412.7 ps on
        edges, cpu, given = self.run_with("tuning_taps.dat", tuning.NAMES)
        assert_allclose(edges.rows[:, 0], LAUNCHES[1:], rtol=0, atol=FS)
        self.assertAlmostEqual(tuning.line_delay(edges.rows)[0] / PS, 370.0, places=3)
        self.assertEqual(cpu, 12.5)
        self.assertEqual((given["vhold"], given["seed"], given["stop"]), (0.27, 1001, 1.8e-9))
        self.assertEqual(given["period"], tuning.dline.FAST_PERIOD[0])

    def test_band_codes_and_period(self):
        # band 2 at 500 ps leaves two input edges after its settling, one too few
        with self.assertRaises(measure.MeasureError):
            self.run_with("tuning_taps.dat", tuning.NAMES, band=2)
        given = {}
        with mock.patch.object(tuning.sim, "run_deck", side_effect=lambda *args, **kwargs: given.update(args[3]) or
                               mock.Mock(folder=Path("missing"))):
            with self.assertRaises(measure.MeasureError):
                tuning.held_line(mock.Mock(vdd=0.7), 2, 0.3, 2.5 * PS, "b2", None, 2, 3e-9)
        self.assertEqual((given["b0"], given["b1"], given["period"]), (0, 1, tuning.dline.FAST_PERIOD[2]))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_with(None)

    def test_garbled_file_fails(self):
        for case in ("text.dat", "ragged.dat", "empty.dat", "nan.dat"):
            with self.subTest(case=case), self.assertRaises(measure.MeasureError):
                self.run_with(case)

    def test_file_with_too_few_columns_fails(self):
        # twelve signals where the deck writes sixteen
        with self.assertRaises(measure.MeasureError):
            self.run_with("tuning_taps.dat")


def rows_of(delays_ps, period=500 * PS):
    """Rows (input, ph0 … ph10) whose ph0 to ph10 delays are the given values, one input edge a period apart."""
    rows = []
    for index, delay in enumerate(delays_ps):
        launch = index * period
        rows.append([launch, launch + 40 * PS] + [0.0] * 9 + [launch + 40 * PS + delay * PS])
    return np.array(rows)


class HeldPoint(unittest.TestCase):
    def run_with(self, *outcomes, expected=500 * PS):
        """held_point on runs that give the outcomes in turn: a list of delays (ps), 'lost' or 'pending'. Returns
        the point and each run's (name, settle, stop)."""
        calls, given = [], list(outcomes)

        def runner(corner, band, vctrl, step, name, seed, settle, stop):
            calls.append((name, settle, stop))
            outcome = given.pop(0)
            if outcome == "lost":
                return tuning.Edges(np.zeros((0, 12)), lost="input edge 1 of 3: ph3 never came after ph2"), 10.0
            if outcome == "pending":
                return tuning.Edges(np.zeros((0, 12)), pending=True), 10.0
            return tuning.Edges(rows_of(outcome)), 10.0

        with mock.patch.object(tuning, "log"):
            point = tuning.held_point(None, 2, 0.27, 1001, "b2", expected, runner=runner)
        self.assertEqual(given, [])
        return point, calls

    def test_settled_edges_take_one_run(self):
        point, calls = self.run_with([900.0, 900.05, 900.02])
        self.assertAlmostEqual(point.delay / PS, 900.0233, places=3)
        self.assertEqual(len(calls), 1)
        self.assertEqual(point.cpu, 10.0)
        # a 500 ps line at a 500 ps input: two line delays of settling
        self.assertEqual(calls[0][1], 2)
        self.assertAlmostEqual(calls[0][2] / PS, tuning.dline.CLOCK_DELAY / PS + 4 * 500 + 1.1 * 500 + 0.3 * 500)

    def test_settling_follows_the_delay_expected(self):
        _, calls = self.run_with([1800.0] * 3, expected=1800 * PS)
        self.assertEqual(calls[0][1], 8)

    def test_pending_run_is_repeated_longer(self):
        point, calls = self.run_with("pending", [900.0] * 3)
        self.assertTrue(point.passed)
        self.assertEqual(calls[1][0], "b2_longer")
        self.assertEqual(calls[1][1], calls[0][1])
        self.assertGreater(calls[1][2], calls[0][2] + 499 * PS)
        self.assertEqual(point.cpu, 20.0)

    def test_lost_twice_reads_lost(self):
        point, calls = self.run_with("lost", "lost")
        self.assertFalse(point.passed)
        self.assertIn("ph3 never came", point.lost)
        self.assertEqual([call[1] for call in calls], [2, 4])
        self.assertEqual(calls[1][0], "b2_settled")

    def test_lost_in_a_start_up_transient_passes(self):
        point, calls = self.run_with("lost", [900.0] * 3)
        self.assertAlmostEqual(point.delay / PS, 900.0)
        self.assertEqual(point.settle, 4)

    def test_drifting_edges_are_settled_longer(self):
        point, calls = self.run_with([899.0, 899.5, 900.0], [900.2] * 3)
        self.assertAlmostEqual(point.delay / PS, 900.2)
        self.assertEqual(len(calls), 2)

    def test_edges_still_drifting_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.run_with([880.0, 890.0, 900.0], [880.0, 890.0, 900.0])

    def test_never_told_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_with(*["pending"] * tuning.RUNS)


def point(band, vctrl, delay_ps=None):
    return tuning.Point(band, vctrl, 500 * PS, delay=None if delay_ps is None else delay_ps * PS,
                        lost="" if delay_ps is not None else "input edge 2 of 3: ph5 never came after ph4")


class Seeds(unittest.TestCase):
    KEYS = [(0, 0.27), (0, 0.42), (1, 0.27), (1, 0.42)]

    def results(self, order):
        every = {1001: {key: point(*key, 400.0) for key in self.KEYS},
                 1002: {key: point(*key, 600.0 if key != (1, 0.27) else None) for key in self.KEYS},
                 1003: {key: point(*key, 500.0) for key in self.KEYS}}
        return {seed: every[seed] for seed in order}

    def test_count_in_both_orders(self):
        for order in ([1001, 1002, 1003], [1003, 1002, 1001]):
            with self.subTest(order=order):
                results = self.results(order)
                self.assertEqual(tuning.pass_count(results), 2)
                failed = tuning.failures(results)
                self.assertEqual(list(failed), [1002])
                self.assertEqual([(entry.band, entry.vctrl) for entry in failed[1002]], [(1, 0.27)])

    def test_extremes_in_both_orders(self):
        for order in ([1001, 1002, 1003], [1003, 1002, 1001]):
            with self.subTest(order=order):
                figures = tuning.end_figures(self.results(order), order, self.KEYS)
                self.assertAlmostEqual(figures["band0_270mv_delay_max_ps"], 600.0)
                self.assertAlmostEqual(figures["band0_270mv_delay_min_ps"], 400.0)
                self.assertEqual(figures["band0_270mv_lost_seeds"], 0)
                self.assertEqual(figures["band1_270mv_lost_seeds"], 1)
                self.assertAlmostEqual(figures["band1_270mv_delay_max_ps"], 500.0)

    def test_every_part_lost(self):
        results = {1001: {(0, 0.27): point(0, 0.27)}, 1002: {(0, 0.27): point(0, 0.27)}}
        self.assertEqual(tuning.pass_count(results), 0)
        figures = tuning.end_figures(results, [1001, 1002], [(0, 0.27)])
        self.assertTrue(math.isnan(figures["band0_270mv_delay_max_ps"]))
        self.assertEqual(figures["band0_270mv_lost_seeds"], 2)

    def test_seed_range(self):
        self.assertEqual(tuning.seed_range("1001-1003"), [1001, 1002, 1003])
        for text in ("1001", "1003-1001", "a-b"):
            with self.subTest(text=text), self.assertRaises(Exception):
                tuning.seed_range(text)


class PassesFrom(unittest.TestCase):
    def test_lowest_voltage_of_the_unbroken_top(self):
        points = [point(0, 0.21, 900.0), point(0, 0.24), point(0, 0.27, 500.0), point(0, 0.30, 400.0)]
        for order in (points, points[::-1]):
            with self.subTest(first=order[0].vctrl):
                self.assertAlmostEqual(tuning.passes_from(order), 0.27)

    def test_top_lost_reads_nan(self):
        self.assertTrue(math.isnan(tuning.passes_from([point(0, 0.27, 500.0), point(0, 0.30)])))


if __name__ == "__main__":
    unittest.main()
