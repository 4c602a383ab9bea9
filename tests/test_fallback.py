"""Known-answer tests of the fallback bench and the fallback toggle sweep."""

import os
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np
from numpy.testing import assert_allclose

from bench import fallback, fallback_toggle as toggle

PS = 1e-12
PERIOD = 400 * PS
VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"
Error = fallback.measure.MeasureError


def ps(*values):
    return np.array(values, float) * PS


def wave(time, rises, falls, start_high=False):
    """A full-swing square wave sampled at time. On a grid of whole picoseconds plus a half, a half supply crossing
    reads exactly at an edge placed on a whole picosecond."""
    edges = np.concatenate([np.asarray(rises, float), np.asarray(falls, float)])
    kinds = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    place = np.searchsorted(edges, time, side="right") - 1
    high = np.where(place >= 0, kinds[np.maximum(place, 0)], float(start_high))
    return VDD * high


def periodic(first, count, period=PERIOD):
    return first + period * np.arange(count)


# ---------------------------------------------------------------- fallback bench

class SelectTime(unittest.TestCase):
    time = (np.arange(0, 1000) + 0.5) * PS

    def test_rise(self):
        select = wave(self.time, ps(150), [])
        assert_allclose(fallback.select_time(self.time, select, VDD / 2) / PS, 150, atol=1e-6)

    def test_never_rises(self):
        with self.assertRaisesRegex(Error, "never rose"):
            fallback.select_time(self.time, np.zeros_like(self.time), VDD / 2)

    def test_falls_again(self):
        with self.assertRaisesRegex(Error, "fell again"):
            fallback.select_time(self.time, wave(self.time, ps(150), ps(600)), VDD / 2)


class FallbackCycles(unittest.TestCase):
    """Input high from 100 to 300 ps of each 400 ps period; the output rises 50 ps after the input's fall and
    falls 60 ps after its rise, so it is high 210 ps of 400."""

    in_rises = periodic(100 * PS, 8)
    in_falls = periodic(300 * PS, 8)
    out_rises = in_falls + 50 * PS
    out_falls = in_rises + 60 * PS

    def test_known_cycle(self):
        widths, rises, falls = fallback.fallback_cycles(self.in_rises, self.in_falls, self.out_rises, self.out_falls,
                                                        PERIOD, 250 * PS)
        self.assertEqual(widths.size, 7)
        assert_allclose(widths / PS, 210, atol=1e-6)
        assert_allclose(rises / PS, 50, atol=1e-6)
        assert_allclose(falls / PS, 60, atol=1e-6)

    def test_start_skips_earlier_cycles(self):
        widths, _, _ = fallback.fallback_cycles(self.in_rises, self.in_falls, self.out_rises, self.out_falls,
                                                PERIOD, 1000 * PS)
        self.assertEqual(widths.size, 5)

    def test_missing_rise(self):
        with self.assertRaisesRegex(Error, "no output rise"):
            fallback.fallback_cycles(self.in_rises, self.in_falls, np.delete(self.out_rises, 3), self.out_falls,
                                     PERIOD, 0)

    def test_missing_fall(self):
        with self.assertRaisesRegex(Error, "no fall before its next rise"):
            fallback.fallback_cycles(self.in_rises, self.in_falls, self.out_rises, np.delete(self.out_falls, 4),
                                     PERIOD, 0)

    def test_second_rise_before_the_fall(self):
        rises = np.sort(np.append(self.out_rises, self.out_rises[2] + 20 * PS))
        with self.assertRaises(Error):
            fallback.fallback_cycles(self.in_rises, self.in_falls, rises, self.out_falls, PERIOD, 0)

    def test_stuck_output(self):
        with self.assertRaisesRegex(Error, "stuck"):
            fallback.fallback_cycles(self.in_rises, self.in_falls, self.out_rises[:2], self.out_falls[:2], PERIOD,
                                     1500 * PS)

    def test_output_fall_before_the_input_rise(self):
        with self.assertRaisesRegex(Error, "from the input rise"):
            fallback.fallback_cycles(self.in_rises, self.in_falls, self.out_rises, self.in_rises - 20 * PS + PERIOD,
                                     PERIOD, 0)


class WorstDuty(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(fallback.worst_duty({1.6: 51.0, 3.2: 47.5}), (3.2, 47.5))
        self.assertEqual(fallback.worst_duty({1.6: 47.5, 3.2: 51.0}), (1.6, 47.5))
        self.assertEqual(fallback.worst_duty({1.6: 52.8, 3.2: 47.5}), (1.6, 52.8))
        self.assertEqual(fallback.worst_duty({1.6: 47.5, 3.2: 52.8}), (3.2, 52.8))

    def test_empty(self):
        with self.assertRaises(Error):
            fallback.worst_duty({})


class MeanCurrent(unittest.TestCase):
    def test_delivered_current_is_positive(self):
        time = np.arange(0, 1000) * PS
        current = np.where(time < 500 * PS, -300e-6, -100e-6)
        assert_allclose(fallback.mean_current(time, current, 500 * PS, 999 * PS), 100e-6, rtol=1e-9)
        assert_allclose(fallback.mean_current(time, current, 0, 400 * PS), 300e-6, rtol=1e-9)
        assert_allclose(fallback.mean_current(time, -current, 0, 400 * PS), -300e-6, rtol=1e-9)

    def test_no_samples(self):
        with self.assertRaises(Error):
            fallback.mean_current(np.arange(10) * PS, np.zeros(10), 100 * PS, 200 * PS)


class FallbackFigures(unittest.TestCase):
    """The whole measure on sampled waves: the select rises at 150 ps, the output then carries the inverted input
    with 50 ps to its rise and 60 ps to its fall. Hold rises once at 200 ps, ahead of any window, and the line's
    nodes sit at the rails."""

    def waves(self, out_rises=None):
        time = (np.arange(0, 4000) + 0.5) * PS
        in_rises, in_falls = periodic(100 * PS, 10), periodic(300 * PS, 10)
        out_rises = in_falls + 50 * PS if out_rises is None else out_rises
        flat = np.zeros_like(time)
        waves = {"time": time, "clk_in": wave(time, in_rises, in_falls),
                 "clk_out": wave(time, out_rises, in_rises + 60 * PS), "reff": flat, "trk": flat,
                 "select": wave(time, ps(150), []), "ph0": flat, "ph1": flat, "hold": wave(time, ps(200), []),
                 "idd": np.full_like(time, -120e-6)}
        waves.update({node: flat + (VDD if int(node[1:]) % 2 else 0) for node in fallback.LINE_NODES})
        return waves

    def test_known_answer(self):
        found = fallback.figures(self.waves(), PERIOD, VDD, settle=0)
        assert_allclose(found["duty_pct"], 52.5, atol=0.01)
        assert_allclose(found["rise_delay_ps"], 50, atol=0.01)
        assert_allclose(found["fall_delay_ps"], 60, atol=0.01)
        assert_allclose(found["idd_ua"], 120, rtol=1e-6)
        assert_allclose(found["power_mw"], 0.084, rtol=1e-6)
        assert_allclose(found["idd_drift_ua"], 0, atol=1e-6)
        assert_allclose(found["window_ns"], 0.7, atol=1e-6)
        self.assertEqual(found["line_edges"], 0)
        self.assertEqual(found["line_floating"], 0)
        self.assertEqual(found["cycles"], 8)

    def test_settle_moves_the_window(self):
        found = fallback.figures(self.waves(), PERIOD, VDD, settle=1000 * PS)
        assert_allclose(found["window_ns"], 1.1, atol=1e-6)
        self.assertEqual(found["cycles"], 7)

    def test_line_edges_in_the_window(self):
        waves = self.waves()
        waves["ph1"] = wave(waves["time"], ps(2000), [])
        waves["ph0"] = wave(waves["time"], ps(900), ps(1000))
        self.assertEqual(fallback.figures(waves, PERIOD, VDD, settle=0)["line_edges"], 3)
        self.assertEqual(fallback.figures(waves, PERIOD, VDD, settle=1000 * PS)["line_edges"], 1)

    def test_floating_node(self):
        waves = self.waves()
        waves["c3"] = np.full_like(waves["time"], 0.3 * VDD)
        waves["c8"] = np.where(waves["time"] < 300 * PS, 0.5 * VDD, VDD)
        self.assertEqual(fallback.figures(waves, PERIOD, VDD, settle=0)["line_floating"], 1)
        waves["c8"] = np.where(waves["time"] < 3000 * PS, VDD, 0.5 * VDD)
        self.assertEqual(fallback.figures(waves, PERIOD, VDD, settle=0)["line_floating"], 2)

    def test_current_drift_both_ways(self):
        waves = self.waves()
        late = waves["time"] >= 2300 * PS
        waves["idd"] = np.where(late, -140e-6, -100e-6)
        assert_allclose(fallback.figures(waves, PERIOD, VDD, settle=0)["idd_drift_ua"], 40, atol=0.01)
        waves["idd"] = np.where(late, -100e-6, -140e-6)
        assert_allclose(fallback.figures(waves, PERIOD, VDD, settle=0)["idd_drift_ua"], -40, atol=0.01)

    def test_drift_needs_its_cycles(self):
        time = np.arange(0, 4000) * PS
        with self.assertRaises(Error):
            fallback.current_drift(time, np.zeros_like(time), 700 * PS, PERIOD, fallback.DRIFT_CYCLES - 1)

    def test_missing_output_edge(self):
        rises = np.delete(periodic(350 * PS, 10), 5)
        with self.assertRaises(Error):
            fallback.figures(self.waves(rises), PERIOD, VDD, settle=0)

    def test_too_few_cycles(self):
        waves = {name: values[:1500] for name, values in self.waves().items()}
        with self.assertRaisesRegex(Error, "whole cycles"):
            fallback.figures(waves, PERIOD, VDD, settle=0)
        with self.assertRaisesRegex(Error, "whole cycles"):
            fallback.figures(self.waves(), PERIOD, VDD, settle=2000 * PS)

    def test_missing_line_probe(self):
        waves = self.waves()
        del waves["ph1"]
        with self.assertRaises(KeyError):
            fallback.figures(waves, PERIOD, VDD, settle=0)

    def test_garbled_and_short_files(self):
        for name in ("fallback_columns.dat", "fallback_garbled.dat"):
            with self.subTest(name=name), self.assertRaises(Error):
                fallback.measure.read_wrdata(CASES / name, fallback.PROBES)
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(Error):
            fallback.measure.read_wrdata(Path(folder) / "fallback.dat", fallback.PROBES)


class CheckSettled(unittest.TestCase):
    def test_quiet_line_passes(self):
        fallback.check_settled({"1p6": 0, "3p2": 0})

    def test_edges_fail_at_either_frequency(self):
        with self.assertRaisesRegex(Error, "2 at 3p2"):
            fallback.check_settled({"1p6": 0, "3p2": 2})
        with self.assertRaisesRegex(Error, "3 at 1p6"):
            fallback.check_settled({"1p6": 3, "3p2": 0})

    def test_a_node_between_the_rails_fails(self):
        fallback.check_settled({"1p6": 0, "3p2": 0}, {"1p6": 0, "3p2": 0})
        with self.assertRaisesRegex(Error, "4 at 3p2"):
            fallback.check_settled({"1p6": 0, "3p2": 0}, {"1p6": 0, "3p2": 4})


class Frequencies(unittest.TestCase):
    def test_signoff_frequency_or_both(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_FIN": "1.6"}):
            self.assertEqual(fallback.frequencies(), [1.6])
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(fallback.frequencies(), [1.6, 3.2])
        self.assertEqual(fallback.tag_of(3.2), "3p2")

    def test_tag_goes_before_the_unit(self):
        self.assertEqual(fallback.tagged("duty_pct", "1p6"), "duty_1p6_pct")
        self.assertEqual(fallback.tagged("rise_delay_ps", "3p2"), "rise_delay_3p2_ps")
        self.assertEqual(fallback.tagged("line_edges", "3p2"), "line_edges_3p2")


# ---------------------------------------------------------------- toggle sweep

class Schedule(unittest.TestCase):
    def test_both_ways_at_every_step_of_the_period(self):
        changes = toggle.schedule()
        self.assertEqual(len(changes), 64)
        self.assertEqual([level for _, level in changes], [1, 0] * 32)
        times = np.array([time for time, _ in changes])
        self.assertTrue(np.all(np.diff(times) > toggle.SPACING_CYCLES * toggle.PERIOD - 1e-18))
        for level in (0, 1):
            offsets = sorted((time - toggle.INPUT_EDGE - toggle.GRID_OFFSET + PS) % toggle.PERIOD - PS
                             for time, new in changes if new == level)
            assert_allclose(np.array(offsets) / PS, np.arange(32) * 10, atol=1e-6)
        self.assertGreater(toggle.stop_time(), times[-1] + toggle.PERIOD)

    def test_source_text(self):
        text = toggle.fb_source([(1e-9, 1), (2e-9, 0)])
        words = re.search(r"pwl\((.*)\)", text)[1].split()
        self.assertEqual(words, ["0", "0", "9.95e-10", "{0*vdd}", "1.005e-09", "{1*vdd}", "1.995e-09", "{1*vdd}",
                                 "2.005e-09", "{0*vdd}"])

    def test_change_to_the_same_level(self):
        with self.assertRaises(Error):
            toggle.fb_source([(1e-9, 1), (2e-9, 1)])


class Pulses(unittest.TestCase):
    def test_known(self):
        starts, ends, levels = toggle.pulses(ps(100, 500), ps(300))
        assert_allclose(starts / PS, [100, 300])
        assert_allclose(ends / PS, [300, 500])
        self.assertEqual(list(levels), [1, 0])

    def test_edges_must_alternate(self):
        with self.assertRaisesRegex(Error, "two rises"):
            toggle.pulses(ps(100, 200), ps(300))
        with self.assertRaisesRegex(Error, "two falls"):
            toggle.pulses(ps(100), ps(200, 300))
        with self.assertRaises(Error):
            toggle.pulses(ps(100), [])

    def test_width_at_level(self):
        rises, falls = ps(100, 500, 900), ps(400, 560)
        self.assertAlmostEqual(toggle.width_at(rises, falls, 200 * PS, 1) / PS, 300)
        self.assertAlmostEqual(toggle.width_at(rises, falls, 450 * PS, 0) / PS, 100)
        self.assertAlmostEqual(toggle.width_at(rises, falls, 520 * PS, 1) / PS, 60)
        # outside every low pulse: the nearest one
        self.assertAlmostEqual(toggle.width_at(rises, falls, 530 * PS, 0) / PS, 100)
        self.assertAlmostEqual(toggle.width_at(rises, falls, 580 * PS, 0) / PS, 340)


class ShortPulses(unittest.TestCase):
    # Source a: high 300 ps, low 100 ps. Source b: high 200, low 200. The output carries a, is cut to a 30 ps high
    # pulse and a 20 ps low pulse at 1200 ps, and then carries b.
    a = (periodic(0, 5), periodic(300 * PS, 5))
    b = (periodic(50 * PS, 5), periodic(250 * PS, 5))
    out_rises = ps(0, 400, 800, 1200, 1250, 1650)
    out_falls = ps(300, 700, 1100, 1230, 1450)

    def test_runts(self):
        for sources in ((self.a, self.b), (self.b, self.a)):
            found, widths, limits = toggle.short_pulses(self.out_rises, self.out_falls, sources, 0)
            self.assertEqual([(round(begin / PS), level) for begin, level, _, _ in found], [(1200, 1), (1230, 0)])
            assert_allclose([width / PS for _, _, width, _ in found], [30, 20], atol=1e-6)
            assert_allclose([limit / PS for _, _, _, limit in found], [200, 100], atol=1e-6)
            self.assertEqual(widths.size, 10)

    def test_tolerance(self):
        rises, falls = ps(0, 396), ps(296)
        found, _, _ = toggle.short_pulses(rises, falls, [self.a], 0, tolerance=5 * PS)
        self.assertEqual(found, [])
        found, _, _ = toggle.short_pulses(rises, falls, [self.a], 0, tolerance=3 * PS)
        self.assertEqual(len(found), 1)

    def test_no_pulse_after_start(self):
        with self.assertRaises(Error):
            toggle.short_pulses(self.out_rises, self.out_falls, [self.a], 5000 * PS)


class DoubleRises(unittest.TestCase):
    def test_known(self):
        boundaries = ps(0, 400, 800, 1200)
        self.assertEqual(toggle.double_rises(boundaries, ps(100, 500, 900)), [])
        found = toggle.double_rises(boundaries, ps(100, 500, 560, 900))
        assert_allclose(np.array(found) / PS, [400])

    def test_bad_boundaries(self):
        with self.assertRaises(Error):
            toggle.double_rises(ps(0), ps(100))
        with self.assertRaises(Error):
            toggle.double_rises(ps(0, 400, 300), ps(100))


class Switches(unittest.TestCase):
    changes = [(1000 * PS, 1), (3000 * PS, 0), (5000 * PS, 1)]

    def test_latencies(self):
        latencies = toggle.switch_latencies(self.changes, ps(900, 1200, 3100), ps(3300), 7000 * PS)
        assert_allclose(latencies[:2] / PS, [200, 300])
        self.assertTrue(np.isnan(latencies[2]))

    def test_an_edge_after_the_next_change_is_not_the_switch(self):
        latencies = toggle.switch_latencies(self.changes, ps(3500), ps(3600), 7000 * PS)
        self.assertTrue(np.isnan(latencies[0]))
        assert_allclose(latencies[1] / PS, 600)

    def test_spans(self):
        normal, fallback_spans = toggle.settled_spans(ps(1200), ps(3300), 0, 6000 * PS, PERIOD)
        assert_allclose(np.array(normal) / PS, [[400, 1200], [3700, 6000]])
        assert_allclose(np.array(fallback_spans) / PS, [[1600, 3300]])
        with self.assertRaises(Error):
            toggle.settled_spans([], [], 0, 6000 * PS, PERIOD)

    def test_path_delay(self):
        source = periodic(100 * PS, 10)
        output = source + 40 * PS
        output[6:] += 30 * PS
        assert_allclose(toggle.path_delay(source, output, [(0, 2000 * PS)], PERIOD) / PS, 40)
        assert_allclose(toggle.path_delay(source, output, [(2400 * PS, 4000 * PS)], PERIOD) / PS, 70)
        with self.assertRaises(Error):
            toggle.path_delay(source, output, [(5000 * PS, 6000 * PS)], PERIOD)

    def test_a_far_output_edge_is_not_the_source_own(self):
        source = periodic(100 * PS, 10)
        output = np.append(source[:5] + 40 * PS, source[5:] + 250 * PS)
        assert_allclose(toggle.path_delay(source, output, [(0, 4000 * PS)], PERIOD) / PS, 40)
        with self.assertRaises(Error):
            toggle.path_delay(source, output, [(2000 * PS, 4000 * PS)], PERIOD)


class Phases(unittest.TestCase):
    def test_set_phase(self):
        in_rises = periodic(100 * PS, 10)
        set_rises = periodic(250 * PS, 10, 440 * PS)
        phases = toggle.set_phases([(0, 1), (1000 * PS, 0)], set_rises, in_rises, PERIOD)
        assert_allclose(phases / PS, [150, 230])
        with self.assertRaises(Error):
            toggle.set_phases([(9000 * PS, 1)], set_rises, in_rises, PERIOD)

    def test_largest_gap(self):
        self.assertAlmostEqual(toggle.largest_gap(ps(10, 50, 300), PERIOD) / PS, 250)
        self.assertAlmostEqual(toggle.largest_gap(ps(300, 50, 10), PERIOD) / PS, 250)
        self.assertAlmostEqual(toggle.largest_gap(ps(10, 390), PERIOD) / PS, 380)
        with self.assertRaises(Error):
            toggle.largest_gap([], PERIOD)


class ToggleFigures(unittest.TestCase):
    """The output is an ideal mux of trk and reff, 40 ps late, except that trk's falls reach it 50 ps late. The input
    is high from 100 to 300 ps of each 400 ps period, reff low from 120 to 320 ps, trk low from 160 to 260 ps."""

    changes = [(2100 * PS, 1), (4500 * PS, 0)]

    def waves(self, up_switch):
        time = (np.arange(0, 8000) + 0.5) * PS
        count = 20
        in_rises, in_falls = periodic(100 * PS, count), periodic(300 * PS, count)
        reff_rises, reff_falls = periodic(-80 * PS, count + 1), periodic(120 * PS, count)
        trk_rises, trk_falls = periodic(260 * PS, count), periodic(160 * PS, count)
        select_rises, select_falls = ps(up_switch), ps(4600)
        late = time - 40 * PS
        chosen = wave(late, select_rises, select_falls) > VDD / 2
        out = np.where(chosen, wave(late, reff_rises, reff_falls, True),
                       wave(late, trk_rises, trk_falls + 10 * PS, True))
        return {"time": time, "clk_in": wave(time, in_rises, in_falls), "ph2": wave(time, trk_rises - 10 * PS, trk_rises + 150 * PS),
                "rst": wave(time, in_rises + 40 * PS, in_falls + 40 * PS), "trk": wave(time, trk_rises, trk_falls, True),
                "reff": wave(time, reff_rises, reff_falls, True),
                "fb": wave(time, [self.changes[0][0]], [self.changes[1][0]]),
                "select": wave(time, select_rises, select_falls), "clk_out": out}

    def test_clean_switches(self):
        values, notes = toggle.figures(self.waves(2200), self.changes, PERIOD, VDD)
        self.assertEqual(values["toggles"], 2)
        self.assertEqual(values["toggles_switched"], 2)
        self.assertEqual((values["short_pulses"], values["double_rises"]), (0, 0))
        self.assertEqual((values["short_pulses_steady"], values["double_rises_steady"]), (0, 0))
        self.assertAlmostEqual(values["switch_latency_max_ps"], 100, delta=1)
        for name, delay in (("trk_rise", 40), ("trk_fall", 50), ("reff_rise", 40), ("reff_fall", 40)):
            self.assertAlmostEqual(values[f"{name}_delay_ps"], delay, delta=0.01)
        self.assertAlmostEqual(values["shortest_pulse_ps"], 90, delta=0.01)
        self.assertAlmostEqual(values["least_margin_ps"], 0, delta=0.01)
        self.assertEqual(notes, [])

    def test_cut_pulse(self):
        # the select moves at 290 ps, while trk is high and reff low: a 30 ps high pulse, a 30 ps low one, and a
        # second rise in that period
        values, notes = toggle.figures(self.waves(2290), self.changes, PERIOD, VDD)
        self.assertEqual((values["short_pulses"], values["double_rises"]), (2, 1))
        self.assertEqual((values["short_pulses_steady"], values["double_rises_steady"]), (0, 0))
        self.assertEqual((values["short_pulses_up"], values["short_pulses_down"]), (2, 0))
        self.assertAlmostEqual(values["shortest_pulse_ps"], 30, delta=0.01)
        self.assertAlmostEqual(values["shortest_switch_pulse_ps"], 30, delta=0.01)
        self.assertEqual(len(notes), 3)
        self.assertIn("toggle 0 up", notes[0])

    def test_select_never_moves(self):
        waves = self.waves(2200)
        waves["select"] = np.zeros_like(waves["time"])
        with self.assertRaisesRegex(Error, "none of the toggles"):
            toggle.figures(waves, self.changes, PERIOD, VDD)

    def test_stuck_output(self):
        waves = self.waves(2200)
        waves["clk_out"] = np.full_like(waves["time"], VDD)
        with self.assertRaises(Error):
            toggle.figures(waves, self.changes, PERIOD, VDD)


if __name__ == "__main__":
    unittest.main()
