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


CELLS_PS = (37, 40, 41, 39, 40, 42, 38, 40, 39, 44)
TAP_BUFFERS_PS = {"ph0": 15, "ph2": 17, "ph10": 16, "hold": 14}


def path_edges(codes, skews, period=PERIOD):
    """Rising edges of a forced-lock run, one period a code in codes (None for no pulse), and the output's falls.
    Period n starts at n T + 10 ps with c0 and ch; the cells and tap buffers take CELLS_PS and TAP_BUFFERS_PS, rst
    and the hold fall come 20 and 30 ps after the start, and set and the rise 20 and 30 ps after the tap's tenth,
    each late by its code's skew, so a code's duty is short by its skew."""
    bases = 10 * PS + period * np.arange(len(codes) + 2)
    edges = {f"c{k}": bases + np.sum(CELLS_PS[:k]) * PS for k in range(11)}
    edges["ch"] = bases.copy()
    for output, node in duty_path.TAP_BUFFERS.items():
        edges[output] = edges[node] + TAP_BUFFERS_PS[output] * PS
    edges["rst"] = bases + 20 * PS
    edges["clk_out_fall"] = bases + 30 * PS
    sets = [base + duty_path.duty.tap(code) * period / 10 + 20 * PS + skews[code]
            for base, code in zip(bases, codes) if code is not None]
    edges["set"] = np.array(sets)
    edges["clk_out"] = edges["set"] + 10 * PS
    return edges


class ChainDelays(unittest.TestCase):
    def setUp(self):
        starts = 10 * PS + PERIOD * np.arange(6)
        self.chain = [starts, starts + 30 * PS, starts + 75 * PS]

    def test_known_stages(self):
        delays = duty_path.chain_delays(self.chain, 0, 6 * PERIOD, PERIOD / 5)
        assert_allclose(np.array(delays) / PS, [30, 45], atol=1e-6)

    def test_window_picks_its_edges(self):
        chain = [self.chain[0], self.chain[1] + ps(0, 0, 8, 0, 0, 0)]
        delays = duty_path.chain_delays(chain, 2 * PERIOD, 3 * PERIOD, PERIOD / 5)
        assert_allclose(np.array(delays) / PS, [38], atol=1e-6)

    def test_missing_output_edge(self):
        chain = [self.chain[0], np.delete(self.chain[1], 2), self.chain[2]]
        with self.assertRaises(Error):
            duty_path.chain_delays(chain, 0, 6 * PERIOD, PERIOD / 5)

    def test_falling_edge_given_for_a_rising_one(self):
        chain = [self.chain[0], self.chain[1] + PERIOD / 2]
        with self.assertRaises(Error):
            duty_path.chain_delays(chain, 0, 6 * PERIOD, PERIOD / 5)

    def test_no_input_edge_in_the_window(self):
        with self.assertRaises(Error):
            duty_path.chain_delays(self.chain, 20 * PERIOD, 21 * PERIOD, PERIOD / 5)
        with self.assertRaises(Error):
            duty_path.chain_delays([np.array([]), self.chain[1]], 0, 6 * PERIOD, PERIOD / 5)


class LineSystematics(unittest.TestCase):
    def test_known_terms(self):
        found = duty_path.line_systematics(path_edges([3] * 6, {3: 0.0}), PERIOD, PERIOD, 5 * PERIOD)
        expected = {"cell1_delay": 37, "cell_delay_mean": 39.875, "delta": -2.875, "tapbuf_ph0": 15,
                    "tapbuf_ph2": 17, "tapbuf_ph10": 16, "tapbuf_hold": 14, "dtb": 2, "dtb_pfd": 1, "dtb_mux": 3}
        self.assertEqual(set(found), set(expected))
        for name, value in expected.items():
            assert_allclose(found[name] / PS, value, atol=1e-6, err_msg=name)

    def test_missing_cell_edge(self):
        edges = path_edges([3] * 6, {3: 0.0})
        edges["c5"] = np.delete(edges["c5"], 3)
        with self.assertRaises(Error):
            duty_path.line_systematics(edges, PERIOD, PERIOD, 5 * PERIOD)

    def test_missing_tap_buffer_output(self):
        edges = path_edges([3] * 6, {3: 0.0})
        edges["hold"] = np.array([])
        with self.assertRaises(Error):
            duty_path.line_systematics(edges, PERIOD, PERIOD, 5 * PERIOD)


class CodeFigures(unittest.TestCase):
    """Two periods a code, each code's set late by its skew, so its duty is short by as much."""

    def figures(self, skews):
        codes = [None] + [code for code in duty_path.CODES for _ in range(2)]
        windows = [(code, (2 * code + 1) * PERIOD, (2 * code + 3) * PERIOD) for code in duty_path.CODES]
        return duty_path.code_figures("t", PERIOD, path_edges(codes, skews), windows)

    def test_known_duty_skew_and_worst_code(self):
        skews = dict(zip(duty_path.CODES, ps(1, -2, 3, 0.5, -6, 2, 1)))
        figures = self.figures(skews)
        for code in duty_path.CODES:
            nominal = 100 * duty_path.duty.nominal_duty(code)
            assert_allclose(figures[f"duty_code{code}_t_pct"], nominal - 100 * skews[code] / PERIOD, atol=1e-9)
            assert_allclose(figures[f"skew_code{code}_t_ps"], skews[code] / PS, atol=1e-6)
        self.assertEqual(figures["duty_err_max_code_t"], 4)
        assert_allclose(figures["duty_err_max_t_ps"], 6, atol=1e-6)
        assert_allclose(figures["duty_err_max_t_pct"], 1.5, atol=1e-9)
        assert_allclose(figures["skew_max_t_ps"], 6, atol=1e-6)
        assert_allclose(figures["delta_t_ps"], -2.875, atol=1e-6)
        assert_allclose(figures["dtb_mux_t_ps"], 3, atol=1e-6)

    def test_worst_code_in_both_orders(self):
        low = self.figures(dict(zip(duty_path.CODES, ps(0, -6, 0, 0, 4, 0, 0))))
        high = self.figures(dict(zip(duty_path.CODES, ps(0, 4, 0, 0, -6, 0, 0))))
        self.assertEqual((low["duty_err_max_code_t"], high["duty_err_max_code_t"]), (1, 4))
        assert_allclose([low["duty_err_max_t_ps"], high["duty_err_max_t_ps"]], [6, 6], atol=1e-6)

    def test_code_without_pulses_fails(self):
        codes = [None] + [code for code in duty_path.CODES for _ in range(2)]
        codes[7] = codes[8] = None
        windows = [(code, (2 * code + 1) * PERIOD, (2 * code + 3) * PERIOD) for code in duty_path.CODES]
        edges = path_edges(codes, dict.fromkeys(duty_path.CODES, 0.0))
        with self.assertRaises(Error):
            duty_path.code_figures("t", PERIOD, edges, windows)


class CodesRun(unittest.TestCase):
    """A whole codes run built from the bench's schedule, each code reaching the output two periods after the one
    in which it changed, as the retimer loads in every hold."""

    def edges(self, skews, delay=2):
        count = int(np.ceil(duty_path.codes_cycles()))
        changes = [(int(np.floor(cycle)), code) for cycle, code in zip(duty_path.code_changes(), duty_path.CODES)]
        codes = []
        for index in range(count):
            running = [code for place, code in changes if index >= place + delay]
            codes.append(running[-1] if running else 0)
        return path_edges(codes, skews)

    def test_schedule(self):
        schedule = duty_path.codes_schedule()
        self.assertEqual([code for _, code in schedule], list(duty_path.CODES))
        self.assertEqual(schedule[0][0], duty_path.CHANGE_PHASE)
        assert_allclose(np.diff(duty_path.code_changes()), duty_path.CODE_CYCLES)
        self.assertGreaterEqual(duty_path.codes_cycles(), duty_path.code_changes()[-1] + duty_path.CODE_CYCLES + 1)

    def test_windows_hold_settled_periods(self):
        boundaries = PERIOD * np.arange(int(duty_path.codes_cycles()))
        windows = duty_path.codes_windows(boundaries, PERIOD)
        self.assertEqual([code for code, _, _ in windows], list(duty_path.CODES))
        for (code, start, end), cycle in zip(windows, duty_path.code_changes()):
            assert_allclose([start / PERIOD, end / PERIOD], [np.floor(cycle) + 2, np.floor(cycle) + 4])

    def test_windows_need_the_last_periods(self):
        with self.assertRaises(Error):
            duty_path.codes_windows(PERIOD * np.arange(int(duty_path.code_changes()[-1]) + 2), PERIOD)

    def test_clean_run(self):
        skews = dict(zip(duty_path.CODES, ps(0.5, 1, -1.5, 2, 0, -2.5, 1)))
        figures = duty_path.codes_figures("t", PERIOD, self.edges(skews))
        self.assertEqual(figures["bad_periods_t"], 0)
        for code in duty_path.CODES:
            nominal = 100 * duty_path.duty.nominal_duty(code)
            assert_allclose(figures[f"duty_code{code}_t_pct"], nominal - 100 * skews[code] / PERIOD, atol=1e-9)
        self.assertEqual(figures["duty_err_max_code_t"], 5)
        assert_allclose(figures["dtb_pfd_t_ps"], 1, atol=1e-6)

    def test_lost_pulse_is_counted(self):
        edges = self.edges(dict.fromkeys(duty_path.CODES, 0.0))
        lost = int(np.searchsorted(edges["clk_out"], (np.floor(duty_path.code_changes()[3]) + 2) * PERIOD))
        edges["clk_out"] = np.delete(edges["clk_out"], lost)
        figures = duty_path.codes_figures("t", PERIOD, edges)
        self.assertEqual(figures["bad_periods_t"], 1)
        self.assertEqual(figures["change_bad_periods_t"], 0)

    def test_pulse_lost_at_a_change_is_counted_apart(self):
        edges = self.edges(dict.fromkeys(duty_path.CODES, 0.0))
        lost = int(np.searchsorted(edges["clk_out"], duty_path.code_changes()[3] * PERIOD))
        edges["clk_out"] = np.delete(edges["clk_out"], lost)
        figures = duty_path.codes_figures("t", PERIOD, edges)
        self.assertEqual(figures["bad_periods_t"], 0)
        self.assertEqual(figures["change_bad_periods_t"], 1)

    def test_late_code_is_caught(self):
        skews = dict.fromkeys(duty_path.CODES, 0.0)
        figures = duty_path.codes_figures("t", PERIOD, self.edges(skews, delay=4))
        self.assertGreater(figures["duty_err_max_t_pct"], 5)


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


def stage_edges(period, set_delay, rst_delay, set_skew=lambda code: 5 * PS, rst_skew=5 * PS):
    """Ideal taps and hold edges as the stage deck makes them, and an output whose code follows the stage
    schedule from the first tap edge 0.15 T after each change, about when the retimer loads it: each pulse rises set_delay(code) after its
    tap edge and falls rst_delay(code) after the hold edge that ends its track."""
    origin = duty_path.CLOCK_DELAY + 10 * PS
    count = duty_path.stage_cycles()
    starts = origin + period * np.arange(count + 1)
    edges = {f"ph{k}": starts + k * period / 10 for k in range(2, 9)}
    edges["hold"] = starts
    edges["rst"] = starts + rst_skew
    schedule = duty_path.stage_schedule()
    rises, falls, sets = [], [], []
    for start in starts[:-1]:
        chosen = [code for cycle, code in schedule
                  if cycle * period <= start + duty_path.duty.tap(code) * period / 10 - 0.15 * period]
        if not chosen:
            continue
        code = chosen[-1]
        launched = start + duty_path.duty.tap(code) * period / 10
        rises.append(launched + set_delay(code))
        falls.append(start + period + rst_delay(code))
        sets.append(launched + set_skew(code))
    edges["set"] = np.array(sets)
    edges["clk_out"] = np.array(rises)
    return edges, np.array(falls)


class StageMeasure(unittest.TestCase):
    def test_unequal_codes(self):
        for period in (1 / 3.2e9, 1 / 1.6e9):
            edges, falls = stage_edges(period, lambda code: (50 + 0.5 * code) * PS, lambda code: (60 + code) * PS,
                                       set_skew=lambda code: (5 + 0.1 * code) * PS, rst_skew=4.8 * PS)
            found = duty_path.stage_measure(edges, falls, period)
            self.assertEqual(found["bad_periods"], 0)
            for code in duty_path.CODES:
                assert_allclose(found[code][0] / PS, 10 + 0.5 * code, atol=1e-6)
                assert_allclose(found[code][1] / PS, 0.2 + 0.1 * code, atol=1e-6)

    def test_set_path_slower_than_the_shortest_track(self):
        # ss at 3.2 GHz: code 0 rises 70.9 ps after its tap, after the next hold edge 62.5 ps later
        period = 1 / 3.2e9
        edges, falls = stage_edges(period, lambda code: 70.9 * PS, lambda code: (66.5 if code == 0 else 68.8) * PS)
        found = duty_path.stage_measure(edges, falls, period)
        assert_allclose(found[0][0] / PS, -4.4, atol=1e-6)
        assert_allclose([found[code][0] / PS for code in range(1, 7)], [-2.1] * 6, atol=1e-6)

    def test_rst_path_slower_than_the_shortest_hold(self):
        period = 1 / 3.2e9
        edges, falls = stage_edges(period, lambda code: 60 * PS, lambda code: 70 * PS)
        found = duty_path.stage_measure(edges, falls, period)
        assert_allclose([found[code][0] / PS for code in duty_path.CODES], [10] * 7, atol=1e-6)

    def test_swapped_edges(self):
        period = 1 / 3.2e9
        edges, falls = stage_edges(period, lambda code: 50 * PS, lambda code: 52 * PS)
        rises = edges["clk_out"]
        edges["clk_out"] = falls
        with self.assertRaises(Error):
            duty_path.stage_measure(edges, rises, period)

    def test_missing_hold_edge(self):
        period = 1 / 3.2e9
        edges, falls = stage_edges(period, lambda code: 50 * PS, lambda code: 52 * PS)
        settled = duty_path.stage_schedule()[3][0] + 2.2
        edges["hold"] = edges["hold"][np.abs(edges["hold"] - settled * period) > 0.5 * period]
        with self.assertRaises(Error):
            duty_path.stage_measure(edges, falls, period)

    def test_lost_pulse(self):
        period = 1 / 3.2e9
        edges, falls = stage_edges(period, lambda code: 50 * PS, lambda code: 52 * PS)
        # a pulse between two measured periods, and one in a measured period
        between = (duty_path.stage_schedule()[2][0] + 0.5) * period
        lost = int(np.searchsorted(edges["clk_out"], between))
        rises, falls_left = np.delete(edges["clk_out"], lost), np.delete(falls, lost)
        self.assertEqual(duty_path.stage_measure({**edges, "clk_out": rises}, falls_left, period)["bad_periods"], 2)
        boundaries = duty_path.duty.period_boundaries(edges["rst"], falls, period, period,
                                                      duty_path.stage_cycles() * period)
        start, _ = duty_path.duty.settled_interval(boundaries, duty_path.stage_schedule()[2][0] * period)
        lost = int(np.searchsorted(edges["clk_out"], start))
        rises, falls_left = np.delete(edges["clk_out"], lost), np.delete(falls, lost)
        with self.assertRaises(Error):
            duty_path.stage_measure({**edges, "clk_out": rises}, falls_left, period)

    def test_first_code_not_loaded(self):
        # the retimer's power-up path loads nothing: no pulse before code 0, which is loaded on a trk edge
        period = 1 / 3.2e9
        edges, falls = stage_edges(period, lambda code: (50 + code) * PS, lambda code: 52 * PS)
        keep = edges["clk_out"] > (duty_path.stage_schedule()[1][0] + 0.25) * period
        found = duty_path.stage_measure({**edges, "clk_out": edges["clk_out"][keep]}, falls[keep], period)
        self.assertEqual(found["bad_periods"], 0)
        assert_allclose([found[code][0] / PS for code in duty_path.CODES], 2.0 - np.arange(7), atol=1e-6)

    def test_deck_step_and_length(self):
        for frequency in (1.6e9, 3.2e9):
            tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+) uic$", duty_path.stage_deck(1 / frequency), re.M)
            self.assertIsNotNone(tran)
            assert_allclose([float(tran[1]), float(tran[3])], [1.5625e-12] * 2, rtol=1e-3)
            assert_allclose(float(tran[2]) * frequency, duty_path.stage_cycles(), rtol=1e-6)

    def test_signed_worst(self):
        self.assertEqual(duty_path.signed_worst([0.3, -0.7, 0.5]), -0.7)
        self.assertEqual(duty_path.signed_worst([0.5, -0.7, 0.3]), -0.7)
        self.assertEqual(duty_path.signed_worst([-0.3, 0.7]), 0.7)
        self.assertEqual(duty_path.signed_worst([0.7, -0.3]), 0.7)


class Stages(unittest.TestCase):
    """The seeded spread with stage_figures replaced by known answers: seed s adds s ps to code 0 of the
    nominal figures, and one seed's run fails."""

    def setUp(self):
        self.saved = duty_path.stage_figures

        def figures(corner, seed, period, codes=duty_path.CODES):
            if seed == 3:
                raise duty_path.measure.MeasureError("no rising edge")
            found = {code: (0.1 * PS * code, 0.0) for code in codes}
            if seed is not None:
                found[0] = (seed * PS, 0.0)
            return {**found, "bad_periods": 2 if seed == 5 and period < 400 * PS else 0, "cpu": 1.0}

        duty_path.stage_figures = figures

    def tearDown(self):
        duty_path.stage_figures = self.saved

    def test_failed_seed_is_named_and_left_out(self):
        figures = duty_path.stages(None, [1, 2, 3, 5])
        self.assertEqual(figures["stage_failed_runs"], 2)
        self.assertIn("stage_failed_3p2_seed3", figures)
        self.assertEqual(figures["stage_duty_seed5_3p2_worst_ps"], 5.0)
        self.assertAlmostEqual(figures["stage_duty_seed1_1p6_worst_ps"], 1.0)
        self.assertNotIn("stage_duty_seed3_3p2_worst_ps", figures)
        errors = np.array([[1, 0, 0, 0, 0, 0, 0], [2, 0, 0, 0, 0, 0, 0], [5, 0, 0, 0, 0, 0, 0]], float)
        assert_allclose(figures["stage_duty_sigma_3p2_ps"], np.std(errors, ddof=1), rtol=1e-9)
        self.assertEqual(figures["stage_duty_worst_3p2_ps"], 5.0)

    def test_a_seed_with_bad_periods_is_named(self):
        figures = duty_path.stages(None, [1, 2, 5])
        self.assertEqual(figures["stage_bad_periods"], 2)
        self.assertEqual(figures["stage_bad_periods_3p2_seed5"], 2)
        self.assertNotIn("stage_bad_periods_1p6_seed5", figures)
        self.assertNotIn("stage_bad_periods_3p2_seed1", figures)

    def test_too_few_seeds(self):
        with self.assertRaises(Error):
            duty_path.stages(None, [1, 3])


if __name__ == "__main__":
    unittest.main()
