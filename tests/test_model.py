"""The model bench's own reading of its pump runs, held points, bias start-up and step files."""

import contextlib
import io
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from bench import model

PS = 1e-12


def step(dv, skew, up=9 * PS, down=7 * PS, vctrl=0.3):
    return dv, skew, up, down, vctrl


class PumpGain(unittest.TestCase):
    def test_known_answer(self):
        # 4 mV of vctrl a cycle across 40 ps of skew is 0.1 mV/ps; zero charge 5 ps after the early run's skew
        gain, balance, reset, volts = model.pump_gain(step(-0.0015, -20 * PS), step(0.0025, 20 * PS, down=8 * PS, vctrl=0.32))
        self.assertAlmostEqual(gain, 0.1, places=9)
        self.assertAlmostEqual(balance, -5.0, places=6)
        self.assertAlmostEqual(reset, 8.5, places=6)
        self.assertAlmostEqual(volts, 0.31, places=9)

    def test_swapped_runs_fail(self):
        with self.assertRaisesRegex(model.measure.MeasureError, "later"):
            model.pump_gain(step(0.0025, 20 * PS), step(-0.0015, -20 * PS))

    def test_wrong_sign_fails(self):
        with self.assertRaisesRegex(model.measure.MeasureError, "does not raise"):
            model.pump_gain(step(0.0025, -20 * PS), step(-0.0015, 20 * PS))


class FallbackDelay(unittest.TestCase):
    def test_known_answer(self):
        sources = np.array([1000, 1625, 2250]) * PS
        found = model.fallback_delay(sources + 27 * PS, sources)
        self.assertTrue(np.allclose(found, 27 * PS))

    def test_output_left_on_trk_fails(self):
        sources = np.array([1000, 1625, 2250]) * PS
        with self.assertRaisesRegex(model.measure.MeasureError, "did not switch"):
            model.fallback_delay(sources + 340 * PS, sources)

    def test_missing_rise_fails(self):
        sources = np.array([1000, 1625, 2250]) * PS
        with self.assertRaisesRegex(model.measure.MeasureError, "no clk_out rise"):
            model.fallback_delay(sources[:2] + 27 * PS, sources)
        with self.assertRaisesRegex(model.measure.MeasureError, "no clk_out rise"):
            model.fallback_delay(sources, np.array([]))


class HeldTable(unittest.TestCase):
    def test_delays_from_errors_in_order(self):
        table = model.held_table(312.5e-12, {0.42: -132.9, 0.27: 60.7, 0.3076: -30.2})
        self.assertEqual([volts for volts, _ in table], [0.27, 0.3076, 0.42])
        self.assertAlmostEqual(table[0][1], 373.2, places=6)
        self.assertAlmostEqual(table[2][1], 179.6, places=6)

    def test_lost_pulses_left_out(self):
        self.assertEqual(len(model.held_table(312.5e-12, {0.42: -132.9, 0.27: np.inf, 0.3: -20.0})), 2)

    def test_delay_that_rises_with_vctrl_fails(self):
        with self.assertRaisesRegex(model.measure.MeasureError, "does not fall"):
            model.held_table(312.5e-12, {0.42: 10.0, 0.27: -10.0})

    def test_one_point_fails(self):
        with self.assertRaisesRegex(model.measure.MeasureError, "fewer than two"):
            model.held_table(312.5e-12, {0.42: -132.9})


class ModelError(unittest.TestCase):
    def test_known_answer_both_orders(self):
        transistors = [-30.0] + [-10.0] * 11
        modelled = [-30.0] + [-16.0] * 11
        self.assertAlmostEqual(model.model_error_pct(modelled, transistors, -30.0), 20.0)
        self.assertAlmostEqual(model.model_error_pct(transistors, modelled, 30.0), 20.0)

    def test_compares_the_cycles_both_have(self):
        self.assertAlmostEqual(model.model_error_pct([0.0] * 12, [0.0] * 11 + [3.0] + [90.0] * 5, 30.0), 10.0)

    def test_short_or_missing_input_fails(self):
        with self.assertRaises(model.measure.MeasureError):
            model.model_error_pct([0.0] * 5, [0.0] * 20, 30.0)
        with self.assertRaises(model.measure.MeasureError):
            model.model_error_pct([0.0] * 11 + [np.nan], [0.0] * 12, 30.0)


class StepFile(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "step.txt"
            path.write_text(text)
            return model.read_step(path)

    def test_known_file(self):
        cycles, errors, vctrl = self.read("0 -30.0 0.33\n1 -25.5 0.32\n2 -20.0 0.31\n")
        self.assertEqual(list(cycles), [0, 1, 2])
        self.assertEqual(list(errors), [-30.0, -25.5, -20.0])
        self.assertAlmostEqual(vctrl[2], 0.31)

    def test_garbled_files_fail(self):
        with self.assertRaises(model.measure.MeasureError):
            self.read("0 -30.0 0.33\n2 -25.5 0.32\n")
        with self.assertRaises(model.measure.MeasureError):
            self.read("0 -30.0\n1 -25.5\n")
        with self.assertRaises(ValueError):
            self.read("0 -30.0 0.33\n1 x 0.32\n")


def square(time, period, first_rise):
    return 0.7 * (np.mod(time - first_rise, period) < period / 2) * (time >= first_rise)


class InputTiming(unittest.TestCase):
    period = 312.5e-12

    def held(self, start):
        """Waves of band 0's fast end: ph0 40 ps and the hold tap 90 ps after each clk_in rise, reff rising 30 ps
        after each clk_in fall; the first rises after start come 5 ps later, to show which edges are read."""
        time = np.arange(0, 2e-9, 0.25 * PS)
        rise = 100.2 * PS
        late = np.where(time > start, 5 * PS, 0.0)
        waves = {"time": time, "clk_in": square(time, self.period, rise),
                 "ph0": square(time - late, self.period, rise + 40 * PS),
                 "hold": square(time - late, self.period, rise + 90 * PS),
                 "reff": square(time - late, self.period, rise + self.period / 2 + 30 * PS)}
        return waves, start, self.period

    def test_known_delays_after_the_start(self):
        corner = mock.Mock(vdd=0.7)
        with mock.patch.object(model.dline, "held_run") as run:
            found = model.input_timing(corner, None, self.held(100.2 * PS + 2 * self.period))
        run.assert_not_called()
        for value, expected in zip(found, (45.0, 95.0, 35.0)):
            self.assertAlmostEqual(value, expected, delta=0.01)

    def test_run_of_its_own_at_another_period(self):
        waves, start, _ = self.held(100.2 * PS + 2 * self.period)
        with mock.patch.object(model.dline, "held_run", return_value=(None, waves, None, start)) as run:
            found = model.input_timing(mock.Mock(vdd=0.7), None, (None, 0.0, 2 * self.period))
        run.assert_called_once()
        self.assertAlmostEqual(found[0], 45.0, delta=0.01)


class BiasStart(unittest.TestCase):
    def release(self, rises, falls=True):
        """bias_release over its runs, rdy rising at the given times (None: not within the run) and pdn falling at
        1.005 ns, which is halfway between samples on the first run's 10 ps grid and 45 ps early on the second's."""
        waves = []
        for (stop, step), rise in zip(model.BIAS_RUNS, rises):
            time = np.arange(0, stop + step / 2, step)
            pdn = np.where(time < 1.005e-9, 0.7, 0.0) if falls else np.full(time.size, 0.7)
            rdy = np.zeros(time.size) if rise is None else np.where(time < rise, 0.0, 0.7)
            waves.append({"time": time, "pdn": pdn, "rdy": rdy})
        with mock.patch.object(model.sim, "run_deck", return_value=mock.Mock(folder=Path("."))) as run, \
                mock.patch.object(model.measure, "read_wrdata", side_effect=waves):
            found = model.bias_release(mock.Mock(vdd=0.7), None)
        return found, run.call_count

    def test_rise_in_the_first_run(self):
        (delay, started), runs = self.release((1.205e-9,))
        self.assertAlmostEqual(delay, 200.0, places=6)
        self.assertTrue(started)
        self.assertEqual(runs, 1)

    def test_rise_in_the_long_run(self):
        (delay, started), runs = self.release((None, 2.00005e-6))
        self.assertAlmostEqual(delay, 1.999e6, places=3)
        self.assertTrue(started)
        self.assertEqual(runs, 2)

    def test_no_rise_gives_the_run_as_a_lower_bound(self):
        (delay, started), runs = self.release((None, None))
        self.assertAlmostEqual(delay, (3e-6 - 1.05e-9) * 1e12, places=3)
        self.assertFalse(started)
        self.assertEqual(runs, 2)

    def test_pdn_that_never_falls_fails(self):
        with self.assertRaises(model.measure.MeasureError):
            self.release((1.205e-9,), falls=False)

    def bench(self, release):
        corner = mock.Mock(vdd=0.7)
        corner.name = "tt"
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(model.sim, "current_corner", return_value=corner), \
                mock.patch.object(model.sim, "work_folder", return_value=Path(folder)), \
                mock.patch.object(model, "bias_release", return_value=release), \
                mock.patch.object(model, "block_parameters", side_effect=RuntimeError("block benches")) as blocks, \
                mock.patch("sys.argv", ["model.py"]), contextlib.redirect_stdout(output), \
                contextlib.redirect_stderr(io.StringIO()):
            try:
                model.main()
            except RuntimeError:
                pass
        return output.getvalue().splitlines(), blocks

    def test_dead_bias_stops_before_the_block_benches(self):
        lines, blocks = self.bench((2.99898e6, False))
        blocks.assert_not_called()
        self.assertEqual(lines[:3], ["cold_start_locked = 0", "cold_start_us = 2.99898", "param_t_rdy_ps = 2.99898e+06"])

    def test_live_bias_goes_on_with_its_time(self):
        lines, blocks = self.bench((97.8, True))
        blocks.assert_called_once()
        self.assertEqual(blocks.call_args.kwargs, {"bias_ps": 97.8, "workers": model.WORKERS})
        self.assertEqual(lines, [])


def gain_set(**changes):
    """Band 0 from 400 ps at 0.27 V to 200 ps at 0.42 V, so 1/D rises by 1/60 per ps and V; the other bands each
    100 ps slower at both ends. The pump gives 0.06 mV/ps at 0.27 V and 0.30 mV/ps at 0.42 V."""
    params = {"cp_n": 2, "cp_v0": 0.27, "cp_gain0": 0.06, "cp_v1": 0.42, "cp_gain1": 0.30}
    for band in range(4):
        params |= {f"line_b{band}_n": 2, f"line_b{band}_v0": 0.27, f"line_b{band}_d0": 400.0 + 100 * band,
                   f"line_b{band}_v1": 0.42, f"line_b{band}_d1": 200.0 + 100 * band}
    params |= changes
    for name in [name for name, value in params.items() if value is None]:
        del params[name]
    return params


class LoopGain(unittest.TestCase):
    def test_known_answer_at_the_ends(self):
        # fast end: D^2 / 60 = 666.7 ps/V, times 0.30 mV/ps; slow end: 2666.7 ps/V times 0.06 mV/ps
        params = gain_set()
        self.assertAlmostEqual(model.loop_gain(params, 0, 0.42), 0.2, places=9)
        self.assertAlmostEqual(model.loop_gain(params, 0, 0.27), 0.16, places=9)

    def test_slope_and_delay(self):
        delay, slope = model.line_slope(gain_set(), 0, 0.32)
        self.assertAlmostEqual(delay, 300.0, places=9)
        self.assertAlmostEqual(slope, -1.5, places=9)

    def test_pump_gain_between_and_beyond_the_points(self):
        params = gain_set()
        self.assertAlmostEqual(model.gain_at(params, 0.32), 0.14, places=12)
        self.assertAlmostEqual(model.gain_at(params, 0.2), 0.06, places=12)
        self.assertAlmostEqual(model.gain_at(params, 0.5), 0.30, places=12)

    def test_lock_point_in_the_first_band_that_spans_the_period(self):
        params = gain_set()
        self.assertEqual(model.lock_point(params, 300.0)[0], 0)
        band, volts = model.lock_point(params, 300.0)
        self.assertAlmostEqual(volts, 0.32, places=9)
        self.assertAlmostEqual(model.loop_gain(params, band, volts), 0.21, places=9)
        # 450 ps is past band 0's slow end and inside band 1
        band, volts = model.lock_point(params, 450.0)
        self.assertEqual(band, 1)
        self.assertAlmostEqual(model.line_slope(params, band, volts)[0], 450.0, places=9)

    def test_period_outside_every_band_fails(self):
        with self.assertRaises(model.measure.MeasureError):
            model.lock_point(gain_set(), 150.0)

    def test_missing_parameter_fails(self):
        for name in ("cp_gain1", "cp_n", "line_b0_d1", "line_b2_n"):
            with self.subTest(name=name), self.assertRaisesRegex(model.measure.MeasureError, name):
                model.alpha_figures(gain_set(**{name: None}), 30e-6, {1001: 20e-6, 1002: 40e-6}, [1001, 1002])

    def test_delay_that_rises_with_vctrl_fails(self):
        with self.assertRaisesRegex(model.measure.MeasureError, "does not fall"):
            model.loop_gain(gain_set(line_b0_d1=500.0), 0, 0.42)


class AlphaFigures(unittest.TestCase):
    def figures(self, currents):
        return model.alpha_figures(gain_set(), 30e-6, currents, sorted(currents))

    def test_scaled_to_the_seed_extremes_in_both_orders(self):
        for currents in ({1001: 15e-6, 1002: 60e-6, 1003: 30e-6}, {1001: 60e-6, 1002: 30e-6, 1003: 15e-6}):
            with self.subTest(currents=currents):
                found = self.figures(currents)
                self.assertEqual(found["pump_current_lowest_seed"], min(currents, key=currents.get))
                self.assertEqual(found["pump_current_highest_seed"], max(currents, key=currents.get))
                self.assertAlmostEqual(found["pump_current_lowest_ua"], 15.0, places=9)
                self.assertAlmostEqual(found["alpha_b0_fast"], 0.2, places=9)
                self.assertAlmostEqual(found["alpha_b0_fast_lowest"], 0.1, places=9)
                self.assertAlmostEqual(found["alpha_b0_fast_highest"], 0.4, places=9)
                self.assertAlmostEqual(found["alpha_b0_slow_highest"], 0.32, places=9)

    def test_every_point_named(self):
        found = self.figures({1001: 15e-6, 1002: 60e-6})
        points = [f"b{band}_{end}" for band in range(4) for end in ("fast", "slow")] + ["lock_1p6", "lock_3p2"]
        for point in points:
            for label in ("", "_lowest", "_highest"):
                self.assertIn(f"alpha_{point}{label}", found)
        # 625 ps is past the slow ends of bands 0 to 2 (400 to 600 ps), 312.5 ps inside band 0
        self.assertEqual((found["lock_band_1p6"], found["lock_band_3p2"]), (3, 0))
        self.assertEqual(found["alpha_outside_aim"], sum(not 0.1 <= found[f"alpha_{point}{label}"] <= 0.5
                                                         for point in points for label in ("", "_lowest", "_highest")))

    def test_missing_seed_current_fails(self):
        with self.assertRaisesRegex(model.measure.MeasureError, "1002"):
            model.alpha_figures(gain_set(), 30e-6, {1001: 15e-6, 1002: float("nan")}, [1001, 1002])
        with self.assertRaisesRegex(model.measure.MeasureError, "1003"):
            model.alpha_figures(gain_set(), 30e-6, {1001: 15e-6, 1002: 20e-6}, [1001, 1002, 1003])

    def test_nominal_current_must_be_positive(self):
        with self.assertRaises(model.measure.MeasureError):
            model.alpha_figures(gain_set(), 0.0, {1001: 15e-6, 1002: 20e-6}, [1001, 1002])


class LoopGainMode(unittest.TestCase):
    def test_runs_of_its_own_make_the_figures(self):
        # the gain_set() tables and pump, 30 uA nominal, seed k giving k - 1000 uA
        tables = {band: [(0.27, 400.0 + 100 * band), (0.42, 200.0 + 100 * band)] for band in range(4)}
        points = {0.27: (0.06, 0.0, 8.0, 0.27), 0.345: (0.18, 0.0, 8.0, 0.345), 0.42: (0.30, 0.0, 8.0, 0.42)}
        seeded = lambda corner, vhold, seed, reference: (0.0, (seed - 1000) * 1e-6, 1.0)
        corner = mock.Mock(vdd=0.7)
        corner.name = "tt"
        with mock.patch.object(model, "pump_point", side_effect=lambda corner, volts, seed, tag: points[round(volts, 3)]), \
                mock.patch.object(model.pump, "balance", return_value=(0.0, 30e-6, (8e-12, 8e-12))) as nominal, \
                mock.patch.object(model.pump, "seeded", side_effect=seeded) as seeds, \
                mock.patch.object(model, "line_tables", return_value=tables):
            found = model.loop_gains(corner, workers=2)
        self.assertIsNone(nominal.call_args.args[2])
        self.assertEqual(sorted(call.args[2] for call in seeds.call_args_list), list(range(1001, 1017)))
        self.assertTrue(all(call.args[3] == 30e-6 for call in seeds.call_args_list))
        self.assertEqual((found["pump_current_lowest_seed"], found["pump_current_highest_seed"]), (1001, 1016))
        self.assertAlmostEqual(found["alpha_b0_fast"], 0.2, places=9)
        self.assertAlmostEqual(found["alpha_b0_fast_highest"], 0.2 * 16 / 30, places=9)
        self.assertAlmostEqual(found["alpha_b0_slow_lowest"], 0.16 / 30, places=9)
        self.assertAlmostEqual(found["line_b3_slow_ps"], 700.0)
        # 0.30 V: 0.06 + 0.12 * 0.03 / 0.075 mV/ps, and 30 uA over it
        self.assertAlmostEqual(found["cp_gain_at_pump_vctrl_mv_per_ps"], 0.108, places=9)
        self.assertAlmostEqual(found["loop_capacitance_ff"], 30e-6 / 0.108e9 * 1e15, places=6)


class Parameters(unittest.TestCase):
    def test_written_set_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model.write_parameters(path, {"corner": "tt", "line_b0_n": 2, "cp_gain0": 0.123456789}, "written by a test")
            self.assertEqual(path.read_text().splitlines()[0], "# written by a test")
            from bench import logic
            self.assertEqual(logic.read_parameters(path), ["+corner=tt", "+line_b0_n=2", "+cp_gain0=0.123457"])


if __name__ == "__main__":
    unittest.main()
