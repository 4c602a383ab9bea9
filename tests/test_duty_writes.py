"""Known-answer tests of the duty-path bench's write timing (review R42): from the load request to the first period
at the new duty."""

import unittest

import numpy as np
from numpy.testing import assert_allclose

from bench import duty_path

PS = 1e-12
PERIOD = 312.5 * PS
Error = duty_path.measure.MeasureError
TOLERANCE = 0.005 * PERIOD


def ps(*values):
    return np.array(values, float) * PS


def output(widths, first_fall=100 * PS):
    """Falls at first_fall + n T, each pulse of the given width ending at the next fall."""
    falls = first_fall + PERIOD * np.arange(len(widths) + 1)
    rises = falls[1:] - np.asarray(widths, float)
    return rises, falls


class Schedule(unittest.TestCase):
    def test_each_change_four_phases_a_quarter_apart(self):
        schedule = duty_path.write_schedule(duty_path.WRITE_CHAINS["wide"])
        changes = schedule[1:]
        self.assertEqual([code for _, code in schedule], [6, 0, 6, 0, 6, 0, 6, 0, 6])
        down = sorted(cycle % 1 for cycle, code in changes if code == 0)
        up = sorted(cycle % 1 for cycle, code in changes if code == 6)
        assert_allclose(down, [0, 0.25, 0.5, 0.75])
        assert_allclose(up, [0.125, 0.375, 0.625, 0.875])

    def test_load_requests_do_not_overlap(self):
        schedule = duty_path.write_schedule(duty_path.WRITE_CHAINS["middle"])
        for (first, _), (second, _) in zip(schedule[:-1], schedule[1:]):
            self.assertGreater(second, first + duty_path.LOAD_DELAY + duty_path.LOAD_CYCLES)
        self.assertGreater(duty_path.write_cycles(duty_path.WRITE_CHAINS["middle"]),
                           schedule[-1][0] + duty_path.LOAD_DELAY + duty_path.WRITE_SETTLED_AFTER + 2)


class LateChain(unittest.TestCase):
    def test_its_own_offsets(self):
        chain, offsets = duty_path.WRITE_EXTRA_CHAINS["late"], duty_path.WRITE_OFFSETS["late"]
        schedule = duty_path.write_schedule(chain, offsets)
        assert_allclose([cycle % 1 for cycle, _ in schedule[1:]], offsets)
        self.assertEqual(duty_path.write_cycles(chain, offsets), schedule[-1][0] + duty_path.LOAD_DELAY
                         + duty_path.WRITE_TAIL_CYCLES)

    def test_offsets_must_match_the_changes(self):
        with self.assertRaises(ValueError):
            duty_path.write_schedule((6, 0, 6), (0.1,))

    def test_unknown_chain_fails_before_any_run(self):
        with self.assertRaises(Error):
            duty_path.writes(None, ("nonesuch",))


class WriteLatency(unittest.TestCase):
    WIDTHS = {6: 0.8 * PERIOD, 0: 0.2 * PERIOD}

    def edges(self, widths, request, select):
        rises, falls = output(widths)
        return {"clk_out": rises, "clk_out_fall": falls, "ld": np.array([request]), "sel0": np.array([select]),
                "sel6": np.array([])}

    def test_request_in_track(self):
        # code 6 pulses rise 162.5 ps after each fall (100 + n T); ld at 300 ps, in the first pulse
        widths = [0.8 * PERIOD] * 2 + [0.2 * PERIOD] * 8
        edges = self.edges(widths, 300 * PS, 180 * PS + PERIOD)
        found = duty_path.write_latency(edges, PERIOD, 200 * PS, 6, 0, self.WIDTHS, TOLERANCE)
        self.assertEqual(found["period"], 2)
        self.assertEqual(found["ld_in"], "track")
        self.assertAlmostEqual(found["ld_after_hold_edge"] / PS, 200)
        self.assertAlmostEqual(found["to_hold_edge"] / PS, 100 + 2 * 312.5 - 300)
        self.assertAlmostEqual(found["to_set_edge"] / PS, 100 + 2 * 312.5 + 250 - 300)
        self.assertAlmostEqual(found["to_pulse_end"] / PS, 100 + 3 * 312.5 - 300)
        self.assertAlmostEqual(found["select_after_ld"] / PS, 180 + 312.5 - 300)
        self.assertEqual(found["stray"], 0)

    def test_request_in_hold(self):
        # ld at 130 ps, 30 ps after the hold edge at 100 ps and before the rise at 162.5 ps
        widths = [0.8 * PERIOD] * 3 + [0.2 * PERIOD] * 7
        found = duty_path.write_latency(self.edges(widths, 130 * PS, 500 * PS), PERIOD, 0, 6, 0, self.WIDTHS, TOLERANCE)
        self.assertEqual(found["ld_in"], "hold")
        self.assertEqual(found["period"], 3)

    def test_stray_pulse_is_counted(self):
        widths = [0.8 * PERIOD, 0.8 * PERIOD, 0.5 * PERIOD] + [0.2 * PERIOD] * 7
        found = duty_path.write_latency(self.edges(widths, 300 * PS, 600 * PS), PERIOD, 0, 6, 0, self.WIDTHS, TOLERANCE)
        self.assertEqual((found["period"], found["stray"]), (3, 1))

    def test_lost_pulse_is_counted(self):
        rises, falls = output([0.8 * PERIOD] * 2 + [0.2 * PERIOD] * 8)
        edges = {"clk_out": np.delete(rises, 1), "clk_out_fall": falls, "ld": ps(300), "sel0": ps(600)}
        found = duty_path.write_latency(edges, PERIOD, 0, 6, 0, self.WIDTHS, TOLERANCE)
        self.assertEqual((found["period"], found["stray"]), (2, 1))

    def test_new_width_that_does_not_stay_is_not_taken(self):
        widths = [0.8 * PERIOD, 0.8 * PERIOD, 0.2 * PERIOD, 0.8 * PERIOD] + [0.2 * PERIOD] * 6
        found = duty_path.write_latency(self.edges(widths, 300 * PS, 600 * PS), PERIOD, 0, 6, 0, self.WIDTHS, TOLERANCE)
        self.assertEqual(found["period"], 4)

    def test_never_reached_fails(self):
        widths = [0.8 * PERIOD] * 12
        with self.assertRaises(Error):
            duty_path.write_latency(self.edges(widths, 300 * PS, 600 * PS), PERIOD, 0, 6, 0, self.WIDTHS, TOLERANCE)

    def test_no_load_request_fails(self):
        widths = [0.8 * PERIOD] * 2 + [0.2 * PERIOD] * 10
        with self.assertRaises(Error):
            duty_path.write_latency(self.edges(widths, 300 * PS, 600 * PS), PERIOD, 400 * PS, 6, 0, self.WIDTHS,
                                    TOLERANCE)


class SettledWidths(unittest.TestCase):
    def test_median_after_each_request(self):
        schedule = [(0.37, 3), (20.0, 4)]
        widths = [0.5 * PERIOD] * 20 + [0.4 * PERIOD] * 14
        # a stray pulse early in code 4's slot stays out of its settled width
        widths[21] = 0.45 * PERIOD
        rises, falls = output(widths, first_fall=0.1 * PERIOD)
        edges = {"clk_out": rises, "clk_out_fall": falls, "ld": PERIOD * np.array([4.5, 24.0])}
        found = duty_path.settled_widths(schedule, PERIOD, edges, 35 * PERIOD)
        assert_allclose([found[3] / PERIOD, found[4] / PERIOD], [0.5, 0.4])

    def test_missing_request_fails(self):
        rises, falls = output([0.5 * PERIOD] * 10)
        with self.assertRaises(Error):
            duty_path.settled_widths([(0.37, 3)], PERIOD, {"clk_out": rises, "clk_out_fall": falls, "ld": ps()},
                                     10 * PERIOD)


if __name__ == "__main__":
    unittest.main()
