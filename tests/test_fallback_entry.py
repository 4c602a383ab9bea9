"""Known-answer tests of the fallback entry bench's measurements."""

import unittest
from pathlib import Path
from unittest import mock

import numpy as np
from numpy.testing import assert_allclose

from bench import fallback_entry as fe

PS = 1e-12
PERIOD = 625 * PS
VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"
Error = fe.measure.MeasureError


def ps(*values):
    return np.array(values, float) * PS


class Pulses(unittest.TestCase):
    def test_known_pulses(self):
        found = fe.pulses(ps(100, 700), ps(400, 900))
        assert_allclose(np.array(found) / [PS, PS, 1], [[100, 400, 1], [400, 700, 0], [700, 900, 1]])

    def test_fall_first_gives_a_low_pulse_first(self):
        found = fe.pulses(ps(300), ps(100, 500))
        self.assertEqual([level for _, _, level in found], [0, 1])

    def test_two_rises_in_a_row_fail(self):
        with self.assertRaises(Error):
            fe.pulses(ps(100, 200), ps(300))


class PeriodFaults(unittest.TestCase):
    BOUNDARIES = ps(0, 625, 1250, 1875, 2500)

    def test_clean_periods(self):
        self.assertEqual(fe.period_faults(self.BOUNDARIES, ps(500, 1125, 1750, 2375), ps(100, 725, 1350, 1975)), (0, 0))

    def test_stuck_high_and_a_double_rise(self):
        # high from 500 ps to the end, then a glitch pair in the last period
        self.assertEqual(fe.period_faults(self.BOUNDARIES, ps(500), ps(100)), (3, 0))
        self.assertEqual(fe.period_faults(self.BOUNDARIES, ps(500, 1125, 1750, 1950, 2375), ps(100, 725, 1350, 1900, 1975)),
                         (0, 1))

    def test_a_period_with_a_rise_and_no_fall(self):
        self.assertEqual(fe.period_faults(self.BOUNDARIES, ps(100, 1000, 1700, 2400), ps(400, 1300, 1900)), (1, 0))

    def test_garbled_boundaries_fail(self):
        with self.assertRaises(Error):
            fe.period_faults(ps(0, 625, 600), ps(100), ps(300))
        with self.assertRaises(Error):
            fe.period_faults(ps(0), ps(100), ps(300))


class Runts(unittest.TestCase):
    # track: 500 ps high, 125 ps low; inverted input: 312.5 ps each
    TRACK = [(t * PS, (t + 500) * PS, 1) for t in (0, 625, 1250)] + [(t * PS, (t + 125) * PS, 0) for t in (500, 1125)]
    INPUT = [(t * PS, (t + 312.5) * PS, (t // 312.5 + 1) % 2) for t in np.arange(0, 1875, 312.5)]

    def check(self, output, count):
        for sources in ([self.TRACK, self.INPUT], [self.INPUT, self.TRACK]):
            self.assertEqual(len(fe.runts(output, sources, PERIOD)), count)

    def test_each_level_against_its_own_sources(self):
        # 200 ps is short for a high pulse (the shortest is 312.5 ps) and long for a low one (125 ps)
        self.check([(700 * PS, 900 * PS, 1)], 1)
        self.check([(700 * PS, 900 * PS, 0)], 0)

    def test_half_the_shortest_is_a_runt_and_the_tolerance_holds(self):
        self.check([(1125 * PS, 1187.5 * PS, 0)], 1)
        self.check([(1125 * PS, 1240 * PS, 0)], 0)
        self.check([(1125 * PS, 1100 * PS + 125 * PS - 0.03 * PERIOD - 1 * PS, 0)], 1)

    def test_reports_width_and_reference(self):
        start, width, level, shortest = fe.runts([(700 * PS, 900 * PS, 1)], [self.TRACK, self.INPUT], PERIOD)[0]
        assert_allclose([start / PS, width / PS, level, shortest / PS], [700, 200, 1, 312.5])

    def test_pulse_with_no_source_of_its_level_nearby(self):
        found = fe.runts([(5000 * PS, 5400 * PS, 1)], [self.TRACK, self.INPUT], PERIOD)
        self.assertEqual(len(found), 1)
        self.assertTrue(np.isinf(found[0][3]))


class PathDelay(unittest.TestCase):
    def test_known_delay(self):
        sources = ps(0, 625, 1250, 1875)
        self.assertAlmostEqual(fe.path_delay(sources + 35 * PS, sources, 0, 2000 * PS) / PS, 35)
        self.assertAlmostEqual(fe.path_delay(sources + 70 * PS, sources, 0, 2000 * PS) / PS, 70)

    def test_only_the_window(self):
        sources = ps(0, 625, 1250, 1875)
        outputs = np.concatenate([sources[:2] + 90 * PS, sources[2:] + 35 * PS])
        self.assertAlmostEqual(fe.path_delay(outputs, sources, 1000 * PS, 2000 * PS) / PS, 35)

    def test_no_source_before_fails(self):
        with self.assertRaises(Error):
            fe.path_delay(ps(10), ps(100), 0, 1000 * PS)
        with self.assertRaises(Error):
            fe.path_delay(ps(), ps(100), 0, 1000 * PS)


class FirstFollow(unittest.TestCase):
    # the inverted input rises at 312.5 ps and falls at 0 ps of each period; the output follows it by 35 ps up
    # and 20 ps down from period 4, and before that rises at 100 ps and falls at 70 ps of each period
    STARTS = np.arange(10) * PERIOD
    SOURCE = (STARTS + 312.5 * PS, STARTS)
    DELAYS = (35 * PS, 20 * PS)

    def output(self, rise_delay=35 * PS, fall_delay=20 * PS):
        rises = np.concatenate([self.STARTS[:4] + 100 * PS, self.STARTS[4:] + 312.5 * PS + rise_delay])
        falls = np.concatenate([self.STARTS[:5] + 70 * PS, self.STARTS[5:] + fall_delay])
        return rises, falls

    def test_known_switch(self):
        found = fe.first_follow(self.output(), self.SOURCE, self.DELAYS, 10 * PERIOD)
        self.assertAlmostEqual(found / PS, 4 * 625 + 347.5)

    def test_swapped_delays_do_not_follow(self):
        # rise and fall delays exchanged: 15 ps off, beyond the 10 ps tolerance
        self.assertIsNone(fe.first_follow(self.output(20 * PS, 35 * PS), self.SOURCE, self.DELAYS, 10 * PERIOD))

    def test_a_dropped_edge_moves_the_start(self):
        rises, falls = self.output()
        found = fe.first_follow((np.delete(rises, 6), falls), self.SOURCE, self.DELAYS, 10 * PERIOD)
        self.assertAlmostEqual(found / PS, 7 * 625 + 20)

    def test_a_pair_split_by_the_end_is_not_a_miss(self):
        # the run stops 5 ps after the last output fall, whose source fall lies less than the tolerance before it
        end = 9 * PERIOD + 25 * PS
        found = fe.first_follow(self.output(), self.SOURCE, self.DELAYS, end)
        self.assertAlmostEqual(found / PS, 4 * 625 + 347.5)

    def test_a_stuck_output_never_follows(self):
        self.assertIsNone(fe.first_follow((ps(100), ps()), self.SOURCE, self.DELAYS, 10 * PERIOD))


class HighShare(unittest.TestCase):
    def test_known_shares(self):
        starts = np.arange(8) * PERIOD
        self.assertAlmostEqual(fe.high_share(starts + 312.5 * PS, starts, False, 0, 8 * PERIOD), 0.5)
        self.assertAlmostEqual(fe.high_share(starts + 500 * PS, starts, False, 0, 8 * PERIOD), 0.2)
        self.assertAlmostEqual(fe.high_share(starts + 125 * PS, starts, True, 200 * PS, 200 * PS + 7 * PERIOD), 0.8)

    def test_stuck_levels(self):
        self.assertEqual(fe.high_share(ps(), ps(), True, 0, 4 * PERIOD), 1.0)
        self.assertEqual(fe.high_share(ps(), ps(), False, 0, 4 * PERIOD), 0.0)

    def test_garbled_edges_and_empty_window_fail(self):
        with self.assertRaises(Error):
            fe.high_share(ps(100, 200), ps(), False, 0, PERIOD)
        with self.assertRaises(Error):
            fe.high_share(ps(100), ps(), True, 0, PERIOD)
        with self.assertRaises(Error):
            fe.high_share(ps(), ps(), True, PERIOD, PERIOD)


class NearestCode(unittest.TestCase):
    def test_codes_off_lock(self):
        # line of 378 ps at 625 ps: code 6 takes ph2 (549.4 ps high), code 0 ph8 (322.6 ps)
        self.assertEqual(fe.nearest_code(549 * PS, PERIOD, 378 * PS)[0], 6)
        self.assertEqual(fe.nearest_code(511 * PS, PERIOD, 378 * PS)[0], 5)
        self.assertEqual(fe.nearest_code(323 * PS, PERIOD, 378 * PS)[0], 0)
        self.assertAlmostEqual(fe.nearest_code(0, PERIOD, 378 * PS)[1][6] / PS, 549.4)


# ---------------------------------------------------------------- the whole measure on a made-up run

RAMP = 10 * PS


def wave(rises, falls, high_at_start=False, time_axis=None):
    """A wave crossing half the supply at each edge, with 10 ps linear ramps."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = int(high_at_start)
    knots_t, knots_v = [0.0], [level * VDD]
    for moment, new in edges:
        knots_t += [moment - RAMP / 2, moment + RAMP / 2]
        knots_v += [level * VDD, new * VDD]
        level = new
    return np.interp(time_axis, knots_t, knots_v)


class Run:
    """Waves of the bench's run as the logic and the output path are meant to behave, with the output's switch
    and its failures chosen by the test."""

    LINE = 378 * PS

    def __init__(self, switch=True, stuck_high=False, cut=None, states=None, rise_delay=35 * PS):
        self.schedule = fe.schedule_for(PERIOD)
        cycle = fe.LOGIC_PERIODS * PERIOD
        first = fe.FIRST_EDGE + fe.FIRST_LOGIC_EDGE * PERIOD

        def edge(number):
            return first + (number - 1) * cycle

        self.edge = edge
        stop = self.schedule["stop"]
        time_axis = np.arange(0, stop, 1 * PS)
        waves = {"time": time_axis}
        inputs = fe.FIRST_EDGE + np.arange(int(stop / PERIOD) + 1) * PERIOD
        inputs = inputs[inputs < stop - PERIOD]
        waves["clk_in"] = wave(inputs, inputs + PERIOD / 2, time_axis=time_axis)
        clock = np.array([edge(number) for number in range(1, fe.STOP_EDGE + 2) if edge(number) < stop])
        waves["clk_div4"] = wave(clock, clock + cycle / 2, time_axis=time_axis)

        # logic
        timeline = states or [(0, 0), (8, 6), (12, 7), (16, 8), (20, 0), (26, 1)]
        self.fb_rise, self.pdn_rise, self.pdn_fall = edge(12) + 30 * PS, edge(16) + 30 * PS, edge(20) + 30 * PS
        self.loaded = edge(8) + 1.5 * PERIOD
        for bit in range(4):
            rises, falls, level = [], [], 0
            for number, code in timeline:
                new = code >> bit & 1
                if new != level:
                    (rises if new else falls).append(edge(number) + PS if number else 0.5 * PS)
                level = new
            waves[f"rdata{bit + 4}"] = wave(rises, falls, time_axis=time_axis)
        waves["rdata2"] = wave([edge(12) + PS], [], time_axis=time_axis)
        for name in ("rdata3", "rdata1", "rdata0", "en", "ld"):
            waves[name] = np.zeros_like(time_axis)
        waves["rdy"] = np.full_like(time_axis, VDD)
        waves["vctrl"] = np.full_like(time_axis, 0.42)
        waves["fb"] = wave([self.fb_rise], [], time_axis=time_axis)
        waves["pdn"] = wave([self.pdn_rise], [self.pdn_fall], time_axis=time_axis)
        waves["preset"] = wave([edge(26) + 30 * PS], [], time_axis=time_axis)
        waves["sel6"] = wave([self.loaded], [], time_axis=time_axis)

        # line and track, stopped while pdn is high
        running = inputs[(inputs < self.pdn_rise - PERIOD) | (inputs > self.pdn_fall + 2 * PERIOD)]
        ph0 = running + 20 * PS
        waves["ph0"] = wave(ph0, ph0 + PERIOD / 2, time_axis=time_axis)
        waves["ph2"] = wave(ph0 + self.LINE / 5, ph0 + self.LINE / 5 + PERIOD / 2, time_axis=time_axis)
        waves["ph10"] = wave(ph0 + self.LINE, ph0 + self.LINE + PERIOD / 2, time_axis=time_axis)
        track_rises, track_falls = ph0 + self.LINE / 5 + 40 * PS, ph0 + 40 * PS
        if stuck_high:
            # the line stops between a set and the hold edge that would end the pulse
            track_falls = track_falls[track_falls < self.pdn_rise - PERIOD]
            track_rises = track_rises[track_rises < track_falls[-1] + PERIOD / 2]
        waves["trk"] = wave(track_rises, track_falls, time_axis=time_axis)
        reff_rises, reff_falls = inputs + PERIOD / 2 + 15 * PS, inputs + 15 * PS
        waves["reff"] = wave(reff_rises, reff_falls, high_at_start=True, time_axis=time_axis)

        # output buffer: switched at the first window with both sources low after fb
        after = inputs[inputs + 60 * PS > self.fb_rise][0]
        self.switch = after + 70 * PS if switch else np.inf
        waves["m"] = wave([self.switch] if switch else [], [], time_axis=time_axis)
        rises = np.concatenate([track_rises[track_rises < self.switch] + 30 * PS, reff_rises[reff_rises > self.switch] + rise_delay])
        falls = np.concatenate([track_falls[track_falls < self.switch] + 30 * PS, reff_falls[reff_falls > self.switch] + 32 * PS])
        if cut is not None:
            # the track pulse under way at the switch ends early
            last = np.nonzero(falls < self.switch + 30 * PS)[0][-1]
            falls[last] = rises[rises < falls[last]][-1] + cut
        waves["clk_out"] = wave(rises, falls, time_axis=time_axis)
        self.follows = after + PERIOD / 2 + 15 * PS + rise_delay
        self.waves = {name: waves[name] for name in ["time", *fe.PROBES]}

    def figures(self):
        with mock.patch.object(fe, "log"):
            return fe.figures(fe.sim.Corner("tt", "tt", VDD, 25.0), PERIOD, self.waves, self.schedule)


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.clean = Run()
        cls.values, cls.findings = cls.clean.figures()

    def test_entry_and_exit_times(self):
        values, run = self.values, self.clean
        assert_allclose([values["fb_rise_ns"], values["pdn_rise_ns"], values["pdn_fall_ns"], values["follows_ns"]],
                        np.array([run.fb_rise, run.pdn_rise, run.pdn_fall, run.follows]) * 1e9, atol=1e-3)
        self.assertAlmostEqual(values["pdn_after_fb_cycles"], 4.0, places=3)
        self.assertGreater(values["follows_before_pdn_ns"], 9)

    def test_clean_output(self):
        values = self.values
        self.assertEqual((values["stuck_periods"], values["runts"], values["double_rises"]), (0, 0, 0))
        self.assertEqual(self.findings, [])
        # fallback high: 312.5 ps less 35 ps up plus 32 ps down; lowest low: track's 378/5 ps
        assert_allclose([values["min_high_ps"], values["min_low_ps"], values["fallback_duty_pct"]],
                        [309.5, 75.6, 49.52], atol=0.05)
        assert_allclose([values["reff_to_out_rise_ps"], values["reff_to_out_fall_ps"]], [35, 32], atol=0.05)
        assert_allclose([values["line_delay_ps"], values["code_high_ps"], values["code_high_expected_ps"]],
                        [378, 549.4, 549.4], atol=0.05)

    def test_line_down_before_the_switch_is_stuck(self):
        values, findings = Run(switch=False, stuck_high=True).figures()
        self.assertNotIn("follows_ns", values)
        self.assertEqual(values["fallback_duty_pct"], 100.0)
        # stuck from the first period without a hold edge to the end of the run
        self.assertGreater(values["stuck_periods"], 40)
        self.assertTrue(any("did not follow" in finding for finding in findings))
        self.assertTrue(any("input periods without" in finding for finding in findings))

    def test_cut_pulse_at_the_switch_is_a_runt(self):
        values, findings = Run(cut=150 * PS).figures()
        self.assertEqual(values["runts"], 1)
        self.assertAlmostEqual(values["min_high_ps"], 150, places=1)
        self.assertTrue(any("runt" in finding for finding in findings))

    def test_fallback_duty_outside_its_limits(self):
        self.assertEqual(fe.fallback_limits(), (47.0, 53.0))
        # A rise 28 ps later than the fall gives (312.5 - 28) / 625. Each high pulse is then also 9 ps past the
        # runt tolerance, which is the same 3 % of T.
        values, findings = Run(rise_delay=60 * PS).figures()
        self.assertAlmostEqual(values["fallback_duty_pct"], 45.52, places=2)
        self.assertTrue(any("fallback duty 45.5 %" in finding for finding in findings))
        self.assertFalse(any("did not follow" in finding for finding in findings))

    def test_a_path_without_fb_enter_fails(self):
        with self.assertRaisesRegex(Error, "not WAIT_RDY HOLD FB_ENTER"):
            Run(states=[(0, 0), (8, 6), (16, 8), (20, 0), (26, 1)]).figures()

    def test_a_run_cut_before_the_exit_fails(self):
        run = Run()
        keep = run.waves["time"] < run.edge(19)
        run.waves = {name: values[keep] for name, values in run.waves.items()}
        with self.assertRaises(Error):
            run.figures()


class Waves(unittest.TestCase):
    def test_garbled_or_missing_files_fail(self):
        for name in ("fallback_entry_columns.dat", "fallback_entry_text.dat", "fallback_entry_missing.dat"):
            with self.subTest(name), self.assertRaises(Error):
                fe.measure.read_wrdata(CASES / name, fe.PROBES)


if __name__ == "__main__":
    unittest.main()
