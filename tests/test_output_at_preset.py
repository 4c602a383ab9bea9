"""Known-answer tests of the output-at-preset bench's measurements (review R43)."""

import unittest

import numpy as np
from numpy.testing import assert_allclose

from bench import output_at_preset as oap

PS = 1e-12
PERIOD = 312.5 * PS
Error = oap.measure.MeasureError


def ps(*values):
    return np.array(values, float) * PS


class PresetLevel(unittest.TestCase):
    def waves(self, vctrl_end):
        time = np.linspace(0, 16e-9, 5)
        return {"time": time, "preset": np.array([0, 0, 0.7, 0.7, 0.7]), "vctrl": np.array([0.2, 0.2, 0.3, 0.38, vctrl_end]),
                "vpre": np.array([0.39, 0.39, 0.39, 0.39, 0.392])}

    def test_known_level(self):
        assert_allclose(oap.preset_level(self.waves(0.391), 0.7), (0.392, 0.391))

    def test_vctrl_on_its_way_is_taken(self):
        assert_allclose(oap.preset_level(self.waves(0.37), 0.7), (0.392, 0.37))

    def test_vctrl_that_did_not_move_fails(self):
        with self.assertRaises(Error):
            oap.preset_level(self.waves(0.25), 0.7)


class LineDelays(unittest.TestCase):
    def test_line_longer_than_the_period_pairs_its_own_edges(self):
        # ten cells of 40 ps: the line takes 400 ps against a 312.5 ps period
        ph0 = PERIOD * np.arange(6)
        taps = [ph0 + k * 40 * PS for k in range(11)]
        moments, delays = oap.line_delays(taps, PERIOD / 2)
        assert_allclose(moments, ph0)
        assert_allclose(delays / PS, 400)

    def test_edge_beyond_the_run_is_left_out(self):
        ph0 = PERIOD * np.arange(4)
        taps = [ph0 + k * 25 * PS for k in range(10)] + [ph0[:3] + 250 * PS]
        moments, delays = oap.line_delays(taps, PERIOD / 2)
        assert_allclose(moments, ph0[:3])
        assert_allclose(delays / PS, 250)

    def test_no_edge_through_fails(self):
        with self.assertRaises(Error):
            oap.line_delays([ps(0, 312.5)] + [ps()] * 10, PERIOD / 2)


class SettledFrom(unittest.TestCase):
    def test_settles_after_the_last_outlier(self):
        moments = PERIOD * np.arange(10)
        delays = ps(230, 236, 239.8, 240.1, 239.9, 240.0, 240.2, 239.9, 240.0, 240.1)
        start, final = oap.settled_from(moments, delays)
        self.assertAlmostEqual(start, moments[2])
        self.assertAlmostEqual(final / PS, 240.05)

    def test_settled_from_the_start(self):
        start, _ = oap.settled_from(PERIOD * np.arange(6), ps(240, 240.1, 240, 239.9, 240, 240))
        self.assertEqual(start, 0)

    def test_still_moving_at_the_end_gives_no_time(self):
        start, _ = oap.settled_from(PERIOD * np.arange(8), ps(230, 232, 234, 236, 238, 240, 242, 244))
        self.assertIsNone(start)

    def test_too_few_delays_fail(self):
        with self.assertRaises(Error):
            oap.settled_from(PERIOD * np.arange(3), ps(240, 240, 240))


class Phases(unittest.TestCase):
    def test_known_hold_and_track(self):
        falls = ps(100, 412.5, 725, 1037.5)
        rises = falls[:-1] + 48 * PS
        _, holds, tracks = oap.phases(rises, falls, 0, 800 * PS)
        assert_allclose(holds / PS, 48)
        assert_allclose(tracks / PS, 312.5 - 48)

    def test_hold_without_a_following_track_is_left_out(self):
        falls = ps(100, 412.5)
        rises = ps(148)
        fall_times, holds, _ = oap.phases(rises, falls, 0, 500 * PS)
        assert_allclose(fall_times / PS, [100])

    def test_no_whole_phase_fails(self):
        with self.assertRaises(Error):
            oap.phases(ps(), ps(100), 0, 500 * PS)


class PeriodCounts(unittest.TestCase):
    BOUNDARIES = ps(0, 312.5, 625, 937.5, 1250)

    def test_clean(self):
        self.assertEqual(oap.period_counts(self.BOUNDARIES, ps(100, 412.5, 725, 1037.5), ps(40, 352.5, 665, 977.5)), (0, 0))

    def test_lost_and_doubled(self):
        self.assertEqual(oap.period_counts(self.BOUNDARIES, ps(100, 725, 1037.5), ps(40, 352.5, 665, 977.5)), (1, 0))
        self.assertEqual(oap.period_counts(self.BOUNDARIES, ps(100, 412.5, 500, 725, 1037.5),
                                           ps(40, 352.5, 450, 665, 977.5)), (0, 1))

    def test_garbled_boundaries_fail(self):
        with self.assertRaises(Error):
            oap.period_counts(ps(0, 300, 200), ps(100), ps(40))


class Figures(unittest.TestCase):
    """A synthetic run: line at 240 ps from the third period, code 6 loaded at 0.8 ns, tap 2 at a fifth of the line."""

    def run_edges(self, lose=None):
        count = 32
        clk = 119 * PS + PERIOD * np.arange(count)
        ph0 = clk + 30 * PS
        line = np.full(count, 240 * PS)
        line[:2] = ps(200, 230)
        taps = [ph0 + k * line / 10 for k in range(11)]
        rst = clk + 60 * PS
        falls = rst + 40 * PS
        rises = ph0 + 2 * line / 10 + 40 * PS
        loaded = 0.8e-9
        keep = rises > loaded
        rises, falls = rises[keep], falls[falls > loaded]
        if lose is not None:
            rises = np.delete(rises, lose)
        edges = {f"ph{k}": taps[k] for k in range(11)}
        edges |= {"clk_in": clk, "rst": rst, "clk_out": rises, "clk_out_fall": falls, "sel6": np.array([loaded])}
        time = np.linspace(0, count * PERIOD, 200)
        waves = {"time": time, "vctrl": np.full(time.size, 0.392)}
        return edges, waves, count * PERIOD

    def test_clean_run(self):
        edges, waves, stop = self.run_edges()
        values, findings, rows = oap.figures(edges, waves, PERIOD, 0.392, stop)
        self.assertEqual(findings, [])
        self.assertAlmostEqual(values["line_delay_ps"], 240, places=6)
        self.assertAlmostEqual(values["hold_min_ps"], 48 + 30 - 60 - 40 + 40, places=6)
        self.assertAlmostEqual(values["hold_mean_ps"] + values["track_mean_ps"], 312.5, places=6)
        self.assertGreaterEqual(values["periods_settled"], oap.SETTLED_PERIODS)
        self.assertEqual((values["lost_periods"], values["doubled_periods"]), (0, 0))
        self.assertAlmostEqual(values["hold_lock_ps"], 62.5)
        self.assertEqual(values["line_settled"], 1)
        self.assertEqual(len(rows), values["periods_checked"])
        self.assertIn("hold 18.00 ps, track 294.50 ps", rows[-1])

    def test_lost_pulse_is_a_finding(self):
        edges, waves, stop = self.run_edges(lose=12)
        values, findings, rows = oap.figures(edges, waves, PERIOD, 0.392, stop)
        self.assertEqual(values["lost_periods"], 1)
        self.assertEqual(len(findings), 1)

    def test_lost_pulse_is_named_in_its_row(self):
        edges, waves, stop = self.run_edges(lose=12)
        _, _, rows = oap.figures(edges, waves, PERIOD, 0.392, stop)
        self.assertEqual(sum("0 rises and 1 falls" in row for row in rows), 1)

    def test_line_still_moving_is_a_finding(self):
        edges, waves, stop = self.run_edges()
        # the line drifts by 1 ps a period to the end
        count = edges["ph0"].size
        drift = PS * np.arange(count)
        for k in range(1, 11):
            edges[f"ph{k}"] = edges[f"ph{k}"] + drift * k / 10
        values, findings, _ = oap.figures(edges, waves, PERIOD, 0.392, stop)
        self.assertEqual(values["line_settled"], 0)
        self.assertTrue(any("not settled" in finding for finding in findings))

    def test_too_short_a_run_is_not_settled(self):
        edges, waves, _ = self.run_edges()
        values, findings, _ = oap.figures(edges, waves, PERIOD, 0.392, 8 * PERIOD)
        self.assertEqual(values["line_settled"], 0)
        self.assertTrue(findings)


if __name__ == "__main__":
    unittest.main()
