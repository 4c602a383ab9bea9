"""Known-answer tests of the duty bench's measurements."""

import itertools
import unittest
from unittest import mock

import numpy as np
from numpy.testing import assert_allclose

from bench import duty

PS = 1e-12
PERIOD = 400 * PS
Error = duty.measure.MeasureError


def ps(*values):
    return np.array(values, float) * PS


def assert_ps(actual, expected):
    assert_allclose(np.asarray(actual) / PS, expected, rtol=0, atol=1e-6)


class PulseWidths(unittest.TestCase):
    def test_widths(self):
        rises, widths = duty.pulse_widths(ps(100, 500, 900), ps(300, 660, 1000), 0, 800 * PS)
        assert_ps(rises, [100, 500])
        assert_ps(widths, [200, 160])

    def test_fall_before_rise_is_not_taken(self):
        _, widths = duty.pulse_widths(ps(100), ps(50, 130), 0, 200 * PS)
        assert_ps(widths, [30])

    def test_second_rise_before_fall_fails(self):
        with self.assertRaises(Error):
            duty.pulse_widths(ps(100, 200), ps(300), 0, 150 * PS)

    def test_no_rise_or_no_fall(self):
        with self.assertRaises(Error):
            duty.pulse_widths(ps(100), ps(300), 200 * PS, 400 * PS)
        with self.assertRaises(Error):
            duty.pulse_widths(ps(100), ps(50), 0, 400 * PS)
        with self.assertRaises(Error):
            duty.pulse_widths([], [], 0, 400 * PS)


class DutyErrors(unittest.TestCase):
    def test_known_codes(self):
        # code 3 sets 50 %, code 0 sets 20 %; pulses of 210 ps and 76 and 84 ps in a 400 ps period
        rises = ps(100, 500, 600)
        falls = ps(310, 576, 684)
        found = duty.duty_errors(rises, falls, PERIOD, [(3, 0, 400 * PS), (0, 400 * PS, 800 * PS)])
        assert_allclose(found[3], (0.525, 0.025), atol=1e-12)
        assert_allclose(found[0], (0.20, 0.01), atol=1e-12)

    def test_nominal_settings(self):
        self.assertEqual([duty.nominal_duty(code) for code in range(7)], [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
        self.assertEqual([duty.tap(code) for code in range(7)], [8, 7, 6, 5, 4, 3, 2])


class WorstCode(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(duty.worst_code({0: 1.0, 5: 2.5}), (5, 2.5))
        self.assertEqual(duty.worst_code({0: 2.5, 5: 1.0}), (0, 2.5))
        self.assertEqual(duty.worst_code({5: 1.0, 0: 2.5}), (0, 2.5))

    def test_tie_takes_the_lower_code(self):
        self.assertEqual(duty.worst_code({4: 1.0, 2: 1.0}), (2, 1.0))


class WorstCodeSpread(unittest.TestCase):
    """Mean, sample sigma and mean plus three sigma of the seeds' worst-code errors."""

    def test_known_answer_in_both_orders(self):
        for errors in ([1.0, 3.0], [3.0, 1.0]):
            mean, sigma, bound = duty.worst_code_spread(errors)
            self.assertAlmostEqual(mean, 2.0)
            self.assertAlmostEqual(sigma, np.sqrt(2.0))
            self.assertAlmostEqual(bound, 2.0 + 3 * np.sqrt(2.0))

    def test_one_seed_or_a_missing_figure_fails(self):
        with self.assertRaises(duty.measure.MeasureError):
            duty.worst_code_spread([1.5])
        with self.assertRaises(duty.measure.MeasureError):
            duty.worst_code_spread([1.5, float("nan"), 2.0])


class BadPeriods(unittest.TestCase):
    boundaries = ps(0, 400, 800, 1200)

    def test_clean(self):
        self.assertEqual(duty.bad_periods(self.boundaries, ps(150, 550, 950), ps(40, 440, 840)), 0)

    def test_lost_and_extra_pulse(self):
        self.assertEqual(duty.bad_periods(self.boundaries, ps(150, 950), ps(40, 440, 840)), 1)
        self.assertEqual(duty.bad_periods(self.boundaries, ps(150, 550, 600, 950), ps(40, 440, 580, 840)), 1)
        self.assertEqual(duty.bad_periods(self.boundaries, [], []), 3)

    def test_garbled_boundaries(self):
        for boundaries in (ps(0), ps(400, 0), []):
            with self.subTest(boundaries=boundaries), self.assertRaises(Error):
                duty.bad_periods(boundaries, ps(150), ps(40))


class PeriodBoundaries(unittest.TestCase):
    def test_ahead_of_each_fall(self):
        # falls 50 ps after rst: boundaries a tenth of a period (40 ps) ahead of them
        found = duty.period_boundaries(ps(0, 400, 800), ps(50, 450, 850), PERIOD, 0, 1000 * PS)
        assert_ps(found, [10, 410, 810])

    def test_no_fall(self):
        with self.assertRaises(Error):
            duty.period_boundaries(ps(0, 400), [], PERIOD, 0, 1000 * PS)


class TapDelays(unittest.TestCase):
    def test_taps(self):
        found = duty.tap_delays(ps(0, 400), [ps(205, 605), ps(396, 796), ps(3, 401)], PERIOD, 0, 800 * PS, [5, 10, 0])
        assert_allclose([found[5] / PS, found[10] / PS, found[0] / PS], [205, 396, 2], atol=1e-6)

    def test_tap_far_from_its_place(self):
        with self.assertRaises(Error):
            duty.tap_delays(ps(0, 400), [ps(260, 660)], PERIOD, 0, 800 * PS, [5])
        with self.assertRaises(Error):
            duty.tap_delays(ps(0, 400), [ps(205)], PERIOD, 0, 800 * PS, [5])
        with self.assertRaises(Error):
            duty.tap_delays(ps(0), [ps(205)], PERIOD, 100 * PS, 800 * PS, [5])


class TrackStarts(unittest.TestCase):
    def test_first_set_edge_after_each_rst(self):
        # a select loaded at 260 ps makes the mux pass a second set edge at 290 ps, during track
        assert_ps(duty.track_starts(ps(650, 250, 290), ps(0, 400)), [250, 650])

    def test_rst_without_a_set_edge(self):
        assert_ps(duty.track_starts(ps(650), ps(0, 400)), [650])
        assert_ps(duty.track_starts(ps(50), ps(100, 400)), [])
        self.assertEqual(duty.track_starts([], ps(0, 400)).size, 0)
        self.assertEqual(duty.track_starts(ps(250), []).size, 0)


class Skew(unittest.TestCase):
    def test_sign(self):
        assert_allclose(duty.skew(ps(250, 650), ps(0, 400), 240 * PS, 0, 800 * PS) / PS, 10, atol=1e-6)
        assert_allclose(duty.skew(ps(230, 630), ps(0, 400), 240 * PS, 0, 800 * PS) / PS, -10, atol=1e-6)

    def test_set_without_rst(self):
        with self.assertRaises(Error):
            duty.skew(ps(250), ps(300), 240 * PS, 0, 800 * PS)


class SelectMargin(unittest.TestCase):
    def test_later_of_make_and_break(self):
        rst = ps(150, 460)
        assert_ps(duty.select_margin(ps(100, 500), ps(90, 480), rst, 50 * PS), 50)
        assert_ps(duty.select_margin(ps(100, 500), ps(120, 480), rst, 50 * PS), 30)
        assert_ps(duty.select_margin(ps(120, 500), ps(100, 480), rst, 50 * PS), 30)

    def test_no_settling(self):
        with self.assertRaises(Error):
            duty.select_margin(ps(100), [], ps(150), 50 * PS)
        with self.assertRaises(Error):
            duty.select_margin(ps(100), ps(90), ps(80), 50 * PS)


class WindowPower(unittest.TestCase):
    # a supply whose delivered current ramps from 100 uA by 0.5 uA a ps, sampled every 1 ps
    time = np.arange(0, 1000) * PS
    current = -(100 + 0.5 * np.arange(0, 1000)) * 1e-6

    def test_ramp_with_ends_between_samples(self):
        # the mean over 200.3 to 599.7 ps is the current at 400 ps, 300 uA, so 0.21 mW at 0.7 V
        power = duty.window_power(self.time, self.current, 200.3 * PS, 599.7 * PS, 0.7)
        assert_allclose(power, 0.21e-3, rtol=1e-9)

    def test_returned_current_is_negative_power(self):
        power = duty.window_power(self.time, -self.current, 200.3 * PS, 599.7 * PS, 0.7)
        assert_allclose(power, -0.21e-3, rtol=1e-9)

    def test_window_outside_the_samples(self):
        for start, end in ((-10 * PS, 100 * PS), (900 * PS, 1000 * PS), (300 * PS, 300 * PS), (400 * PS, 300 * PS)):
            with self.subTest(start=start, end=end), self.assertRaises(Error):
                duty.window_power(self.time, self.current, start, end, 0.7)

    def test_missing_samples(self):
        with self.assertRaises(Error):
            duty.window_power([], [], 0, PS, 0.7)
        with self.assertRaises(Error):
            duty.window_power(self.time, self.current[:10], 0, PS, 0.7)


class CodePower(unittest.TestCase):
    waves = {"time": np.arange(0, 1000) * PS, "idd": np.where(np.arange(0, 1000) < 500, -200e-6, -400e-6)}
    windows = [(4, 0, 400 * PS), (3, 500 * PS, 900 * PS)]

    def test_the_code_window(self):
        assert_allclose(duty.code_power(self.waves, self.windows, 3, 0.7), 0.28e-3, rtol=1e-9)
        assert_allclose(duty.code_power(self.waves, self.windows, 4, 0.7), 0.14e-3, rtol=1e-9)

    def test_missing_code_or_current(self):
        with self.assertRaisesRegex(Error, "code 2"):
            duty.code_power(self.waves, self.windows, 2, 0.7)
        with self.assertRaisesRegex(Error, "supply current"):
            duty.code_power({"time": self.waves["time"]}, self.windows, 3, 0.7)


class Schedule(unittest.TestCase):
    def test_each_code_gets_its_own_period(self):
        for phase in (0.05, 0.36, 0.38, 0.95):
            boundaries = np.arange(1, 21) + phase
            windows = duty.code_windows(boundaries, 1.0)
            with self.subTest(phase=phase):
                self.assertEqual([code for code, _, _ in windows], list(duty.ORDER))
                starts = [start for _, start, _ in windows]
                self.assertTrue(np.all(np.diff(starts) >= 1))
                # the last window's ph0 edge still runs through the line, and its fall is in the run
                self.assertGreaterEqual(duty.stepping_cycles() - windows[-1][2], 1.1)

    def test_every_change_lands_two_periods_before_its_window(self):
        boundaries = np.arange(1, 21) + 0.3
        windows = duty.code_windows(boundaries, 1.0)
        for change, (_, start, _) in zip(duty.change_times(1.0), windows[1:]):
            self.assertAlmostEqual(start - np.floor(change - 0.3) - 0.3, 2)


class EveryChange(unittest.TestCase):
    def test_euler_circuit(self):
        sequence = duty.every_change()
        pairs = list(zip(sequence[:-1], sequence[1:]))
        self.assertEqual(len(sequence), 43)
        self.assertEqual(sorted(pairs), sorted(itertools.permutations(range(7), 2)))


class ChangeFailures(unittest.TestCase):
    # code 0 at 80 ps and code 6 at 320 ps in a 400 ps period; a change 0 to 6 at 450 ps
    boundaries = ps(0, 400, 800, 1200, 1600)
    widths = {0: 80 * PS, 6: 320 * PS}
    changes = [(0, 6, 450 * PS)]

    def test_clean_change(self):
        rises = ps(360, 460, 860, 1250)
        falls = ps(440, 780, 1180, 1570)
        self.assertEqual(duty.change_failures(rises, falls, PERIOD, self.boundaries, self.changes, self.widths), [])

    def test_runt_and_stretch(self):
        rises = ps(360, 460, 860, 1250)
        for falls, share in ((ps(440, 500, 1180, 1570), 0.1), (ps(440, 800, 1180, 1570), 0.85)):
            found = duty.change_failures(rises, falls, PERIOD, self.boundaries, self.changes, self.widths)
            self.assertEqual(len(found), 1)
            self.assertEqual(found[0][:2], (0, 6))
            self.assertAlmostEqual(found[0][2], share)

    def test_lost_pulse(self):
        found = duty.change_failures(ps(360, 1250), ps(440, 1570), PERIOD, self.boundaries, self.changes, self.widths)
        self.assertTrue(np.isnan(found[0][2]))

    def test_change_outside_the_run(self):
        with self.assertRaises(Error):
            duty.change_failures(ps(360), ps(440), PERIOD, self.boundaries, [(0, 6, 1500 * PS)], self.widths)


if __name__ == "__main__":
    unittest.main()


class BiasTableLookup(unittest.TestCase):
    def setUp(self):
        # vcn falls 0.5 V a volt of vctrl, given in descending order as the ramp gives it
        self.table = duty.BiasTable([0.45, 0.35, 0.25], {"vcn": [0.50, 0.45, 0.40], "vcp": [0.2, 0.3, 0.4]})

    def test_interpolation(self):
        found = self.table.at(0.30)
        self.assertAlmostEqual(found["vcn"], 0.425)
        self.assertAlmostEqual(found["vcp"], 0.35)

    def test_initial_line(self):
        self.assertEqual(self.table.initial(0.35, "xrutil."), ".ic v(xrutil.vcn)=0.45 v(xrutil.vcp)=0.3\n")

    def test_outside_the_table(self):
        with self.assertRaises(Error):
            self.table.at(0.20)
        with self.assertRaises(Error):
            self.table.at(0.50)


class SecantStep(unittest.TestCase):
    def test_exponential_frequency_in_one_step(self):
        # 2.8 GHz at 0.42 V, rising by e every 0.125 V: the 400 ps period (2.5 GHz) lies at 0.42 + 0.125 ln(2.5 / 2.8)
        period = 400 * PS
        points = [0.42, 0.30]
        errors = [(1 / (2.8e9 * np.exp(8 * (volts - 0.42))) - period) / PS for volts in points]
        root = 0.42 + np.log(2.5 / 2.8) / 8
        self.assertAlmostEqual(duty.next_voltage(points, errors, period), root, places=9)
        self.assertAlmostEqual(duty.next_voltage(points[::-1], errors[::-1], period), root, places=9)

    def test_curvature_bends_the_step(self):
        # ln f rises 8 per volt at 0.30 V, where the line takes 380 ps, and bends by -30 per square volt; the
        # 400 ps period lies below 0.30 V, where ln f has fallen by ln(400 / 380)
        period, rise = 400 * PS, np.log(400 / 380)

        def error(volts):
            offset = volts - 0.30
            return (380 * PS * np.exp(-(8 * offset - 15 * offset ** 2)) - period) / PS

        root = 0.30 + (8 - np.sqrt(64 + 60 * rise)) / 30
        points = [0.27, 0.30]
        errors = [error(volts) for volts in points]
        self.assertAlmostEqual(duty.next_voltage(points, errors, period, curvature=-30.0), root, places=9)
        self.assertAlmostEqual(duty.next_voltage(points[::-1], errors[::-1], period, curvature=-30.0), root, places=9)
        self.assertGreater(abs(duty.next_voltage(points, errors, period) - root), 1e-4)

    def test_curvature_without_a_root_takes_the_straight_step(self):
        points, errors = [0.30, 0.31], [20.0, 10.0]
        self.assertEqual(duty.next_voltage(points, errors, 400 * PS, curvature=-1e5),
                         duty.next_voltage(points, errors, 400 * PS))

    def test_outside_the_bracket_halves_it(self):
        self.assertAlmostEqual(duty.next_voltage([0.42, 0.41], [-100.0, -99.0], 400 * PS, (0.27, 0.41)), 0.34)
        self.assertAlmostEqual(duty.next_voltage([0.30, 0.29], [-2.0, -1.0], 400 * PS, (0.20, 0.40)), 0.28, places=3)
        self.assertAlmostEqual(duty.next_voltage([0.30, 0.29], [-2.0, -1.0], 400 * PS, (0.285, 0.40)), 0.3425)

    def test_wrong_sign_or_same_point(self):
        with self.assertRaises(Error):
            duty.next_voltage([0.42, 0.39], [-20.0, -30.0], 400 * PS)
        with self.assertRaises(Error):
            duty.next_voltage([0.40, 0.40], [-20.0, -10.0], 400 * PS)


class StartBand(unittest.TestCase):
    def test_first_typical_slow_end_at_or_above_the_period(self):
        self.assertEqual(duty.start_band(312.5 * PS), 0)
        self.assertEqual(duty.start_band(625 * PS), 2)
        self.assertEqual(duty.start_band(593 * PS), 1)
        self.assertEqual(duty.start_band(1500 * PS), 3)


class FindBand(unittest.TestCase):
    def search(self, ends, start):
        runs = []

        def slow_error(band):
            runs.append(band)
            return ends[band]
        band, found = duty.find_band(slow_error, start)
        self.assertEqual(found, {key: ends[key] for key in runs})
        return band, runs

    def test_boundary_from_either_side(self):
        ends = [-250.0, -130.0, 150.0, 300.0]
        self.assertEqual(self.search(ends, 2), (2, [2, 1]))
        self.assertEqual(self.search(ends, 1), (2, [1, 2]))
        self.assertEqual(self.search(ends, 0), (2, [0, 1, 2]))
        self.assertEqual(self.search(ends, 3), (2, [3, 2, 1]))

    def test_lowest_band_and_lost_pulses(self):
        self.assertEqual(self.search([60.0, 200.0, 400.0, 500.0], 2), (0, [2, 1, 0]))
        self.assertEqual(self.search([-20.0, np.inf, np.inf, np.inf], 2), (1, [2, 1, 0]))
        self.assertEqual(self.search([-20.0, 0.0, 10.0, 20.0], 0), (1, [0, 1]))

    def test_no_band_reaches_the_period(self):
        with self.assertRaises(Error):
            self.search([-400.0, -300.0, -200.0, -1.0], 2)


class FirstGuess(unittest.TestCase):
    def test_known_gain(self):
        # a line 1.2 T slow at 0.27 V reaches T where ln f has risen by ln 1.2
        self.assertAlmostEqual(duty.first_guess(0.2 * PERIOD / PS, PERIOD), 0.27 + np.log(1.2) / duty.START_GAIN)
        self.assertAlmostEqual(duty.first_guess(0.5 * PERIOD / PS, PERIOD, (0.2, 0.4)),
                               0.2 + np.log(1.5) / duty.START_GAIN)

    def test_outside_the_window_gives_its_middle(self):
        self.assertAlmostEqual(duty.first_guess(3 * PERIOD / PS, PERIOD), 0.345)
        self.assertAlmostEqual(duty.first_guess(-0.5 * PERIOD / PS, PERIOD), 0.345)
        self.assertAlmostEqual(duty.first_guess(0.0, PERIOD, (0.2, 0.4)), 0.3)


class LockPoint(unittest.TestCase):
    """The search on a made-up line whose delay falls by e every 1/9 V of vctrl, 375, 500, 775 and 950 ps at the
    window's slow end in bands 0 to 3, with every held run costing 1 s."""
    period = 625 * PS
    slow_ends = [375, 500, 775, 950]

    def held(self, corner, band, period, vctrl, seed, table, name, steps):
        self.names.append(name)
        if band in self.lost and vctrl == 0.27:
            raise Error("lost pulses")
        return self.slow_ends[band] * np.exp(-9 * (vctrl - 0.27)) - period / PS, 1.0

    def search(self, slow_ends=None, lost=(), **options):
        self.names, self.lost = [], lost
        self.slow_ends = slow_ends or self.slow_ends
        with mock.patch.object(duty, "held_error", self.held):
            return duty.lock_point(None, self.period, 1001, None, "t", **options)

    def test_band_and_lock(self):
        band, vlock, error, tried, cpu = self.search()
        self.assertEqual(band, 2)
        self.assertAlmostEqual(vlock, 0.27 + np.log(775 / 625) / 9, places=4)
        self.assertLessEqual(abs(error), duty.LOCK_TOLERANCE_PS)
        self.assertEqual(self.names, ["held_t_seed1001_b2_slow", "held_t_seed1001_b1_slow", "held_t_seed1001_b2_guess",
                                      "held_t_seed1001_b2_1"])
        self.assertEqual((len(tried), cpu), (3, 4.0))

    def test_every_held_run_listed(self):
        runs = []
        self.search(runs=runs)
        self.assertEqual([band for band, _ in runs], [2, 1, 2, 2])
        self.assertEqual(runs[:2], [(2, 0.27), (1, 0.27)])

    def test_curvature_saves_a_run(self):
        # ln f of a line whose delay falls as exp(-7 v + 15 v^2) bends by -30 per square volt
        def bent(corner, band, period, vctrl, seed, table, name, steps):
            self.names.append(name)
            volts = vctrl - 0.27
            return self.slow_ends[band] * np.exp(-7 * volts + 15 * volts ** 2) - period / PS, 1.0

        found = {}
        for curvature in (0.0, -30.0):
            self.names, self.lost = [], ()
            with mock.patch.object(duty, "held_error", bent):
                found[curvature] = duty.lock_point(None, self.period, 1001, None, "t", curvature=curvature)
            found[curvature] += (len(self.names),)
        self.assertEqual(found[0.0][-1], found[-30.0][-1] + 1)
        self.assertAlmostEqual(found[-30.0][1], found[0.0][1], places=4)
        self.assertAlmostEqual(found[-30.0][2], 0.0, places=6)
        self.assertEqual(self.names[-1], "held_t_seed1001_b2_1")

    def test_band_above_the_start(self):
        band, vlock, error, _, _ = self.search([375, 500, 600, 950])
        self.assertEqual(band, 3)
        self.assertAlmostEqual(vlock, 0.27 + np.log(950 / 625) / 9, places=4)

    def test_slow_end_lost_pulses(self):
        band, vlock, error, tried, _ = self.search(lost=(2,))
        self.assertEqual(band, 2)
        self.assertEqual(tried[0][0], 0.42)
        self.assertLessEqual(abs(error), duty.LOCK_TOLERANCE_PS)

    def test_no_band_reaches_the_period(self):
        with self.assertRaises(Error):
            self.search([375, 450, 520, 600])


class ChangesReport(unittest.TestCase):
    def test_lines_of_one_outcome(self):
        period = 1 / 3.2e9
        outcome = ([(0, 1, 0.5)], 2, {1: 0.3 * period, 0: 0.2 * period}, (0, 5, 12.6e-12), 836.7)
        lines = duty.changes_report("3p2_seed1001", period, outcome)
        self.assertEqual(lines, ["changes_3p2_seed1001: 42 changes, failed = 1, bad_periods = 2, cpu_s = 836.7",
                                 "changes_3p2_seed1001: settled duty code0 20.00 %, code1 30.00 %",
                                 "changes_3p2_seed1001: least select margin 12.6 ps, code 0 to 5",
                                 "changes_3p2_seed1001: code 0 to 1 gave a pulse of 50.00 %"])



class ChangesCase(unittest.TestCase):
    def test_held_lock_point_is_used(self):
        with mock.patch.object(duty, "changes_run", return_value="run") as run, \
                mock.patch.object(duty, "bias_table") as table:
            self.assertEqual(duty.changes_case("corner", 3.2, 1001, 2e-12, (0, 0.31, "held table")), "run")
        table.assert_not_called()
        self.assertEqual(run.call_args.args[:5], ("duty_changes_3p2_seed1001", "corner", 0, 0.31, "held table"))

    def test_own_lock_point_without_held(self):
        with mock.patch.object(duty, "changes_run", return_value="run") as run, \
                mock.patch.object(duty, "bias_table", return_value=("table", None)), \
                mock.patch.object(duty, "lock_point", return_value=(1, 0.33, 0.0)):
            duty.changes_case("corner", 1.6, None, 2e-12)
        self.assertEqual(run.call_args.args[2:5], (1, 0.33, "table"))
