"""Tests of the logic's build for d_cosim and of the readback of its outputs from bridge nodes."""

import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from bench.rutil import cosim, measure

VDD = 0.7
HALF = VDD / 2
PERIOD = 312.5e-12
TIME = np.linspace(0, 40e-9, 40001)
RAMP = 20e-12


def step_wave(changes, start=0):
    """A bridge output: start level, then a 20 ps ramp to the other level at each change time."""
    wave = np.full(TIME.shape, float(start * VDD))
    level = start
    for moment in changes:
        level = 1 - level
        ramp = np.clip((TIME - moment) / RAMP, 0, 1)
        wave = np.where(TIME >= moment, (1 - level) * VDD + (2 * level - 1) * VDD * ramp, wave)
    return wave


def clock_wave(first=0.1e-9, period=PERIOD):
    phase = np.mod(TIME - first, period)
    return np.where((TIME >= first) & (phase < period / 2), VDD, 0.0)


class Levels(unittest.TestCase):
    def test_known_levels(self):
        wave = step_wave([2e-9, 6e-9])
        self.assertEqual(list(cosim.levels(TIME, wave, [1e-9, 3e-9, 7e-9], HALF)), [0, 1, 0])

    def test_mid_swing_fails(self):
        wave = step_wave([2e-9])
        with self.assertRaisesRegex(measure.MeasureError, "mid-swing"):
            cosim.levels(TIME, wave, [2e-9 + RAMP / 2], HALF)

    def test_outside_run_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "outside"):
            cosim.levels(TIME, step_wave([2e-9]), [41e-9], HALF)


class Bus(unittest.TestCase):
    def waves(self, value):
        return [step_wave([1e-9]) if value >> bit & 1 else step_wave([]) for bit in range(3, -1, -1)]

    def test_top_bit_first(self):
        self.assertEqual(list(cosim.bus(TIME, self.waves(0b0011), [0.5e-9, 2e-9], HALF)), [0, 3])
        self.assertEqual(list(cosim.bus(TIME, self.waves(0b1100), [2e-9], HALF)), [12])
        self.assertEqual(list(cosim.bus(TIME, self.waves(0b0110), [2e-9], HALF)), [6])

    def test_state_runs(self):
        moments = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9]
        runs = cosim.state_runs(moments, [0, 0, 6, 6, 2, 3, 4, 4, 5])
        self.assertEqual([name for _, name in runs], ["WAIT_RDY", "HOLD", "RELEASE", "DWELL", "CONFIRM", "LOCKED"])
        self.assertEqual([moment for moment, _ in runs], [0.0, 2e-9, 4e-9, 5e-9, 6e-9, 8e-9])

    def test_unknown_state_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "12"):
            cosim.state_runs([0, 1e-9], [0, 12])


class Release(unittest.TestCase):
    def test_first_ph0_after_en(self):
        ph0 = clock_wave()
        enabled, released = cosim.release_edge(TIME, step_wave([5e-9]), ph0, HALF, after=4e-9)
        self.assertAlmostEqual(enabled, 5e-9 + RAMP / 2, delta=2e-12)
        # ph0 rises at 0.1 ns + k T; the first after 5.01 ns is k = 16, at 5.1 ns
        self.assertAlmostEqual(released, 0.1e-9 + 16 * PERIOD, delta=2e-12)

    def test_en_high_before_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "before"):
            cosim.release_edge(TIME, step_wave([3e-9]), clock_wave(), HALF, after=4e-9)
        with self.assertRaisesRegex(measure.MeasureError, "before"):
            cosim.release_edge(TIME, step_wave([3e-9, 3.5e-9, 5e-9]), clock_wave(), HALF, after=4e-9)

    def test_en_never_rises_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "never"):
            cosim.release_edge(TIME, step_wave([]), clock_wave(), HALF, after=4e-9)


class LockedCycle(unittest.TestCase):
    def test_known_cycle(self):
        release = 5.1e-9
        locked = step_wave([release + 37.5 * PERIOD - RAMP / 2])
        self.assertAlmostEqual(cosim.locked_cycle(TIME, locked, HALF, release, PERIOD), 37.5, delta=0.01)

    def test_never_rises(self):
        self.assertIsNone(cosim.locked_cycle(TIME, step_wave([]), HALF, 5.1e-9, PERIOD))

    def test_high_at_release_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "before"):
            cosim.locked_cycle(TIME, step_wave([2e-9]), HALF, 5.1e-9, PERIOD)


class Margin(unittest.TestCase):
    def test_nearest_pair_either_order(self):
        clock = [1.3e-9, 2.5e-9, 3.75e-9]
        self.assertAlmostEqual(cosim.margin([1.0e-9, 2.0e-9], clock), 0.3e-9, delta=1e-15)
        self.assertAlmostEqual(cosim.margin([2.0e-9, 1.0e-9], clock[::-1]), 0.3e-9, delta=1e-15)
        self.assertAlmostEqual(cosim.margin([2.6e-9, 1.0e-9], clock), 0.1e-9, delta=1e-15)

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            cosim.margin([], [1e-9])
        with self.assertRaises(measure.MeasureError):
            cosim.margin([1e-9], [])


class Log(unittest.TestCase):
    def test_lost_library_fails(self):
        text = "Circuit: loop\nCannot open shared library cosim/rutil_ctrl_cosim.so: no such file\nDone\n"
        with self.assertRaisesRegex(cosim.CosimError, "shared library"):
            cosim.check_log(text, "loop")
        with self.assertRaises(cosim.CosimError):
            cosim.check_log("d_cosim failed to load simulation binary.\n", "loop")

    def test_clean_log_passes(self):
        cosim.check_log("Circuit: loop\nNo. of Data Rows : 12692\n", "loop")


class Build(unittest.TestCase):
    def test_no_top_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(cosim, "RTL", Path(folder)):
            with self.assertRaisesRegex(cosim.CosimError, "rutil_ctrl.sv"):
                cosim.build(Path(folder) / "run")

    def test_garbled_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "rutil_ctrl_cosim.sv"
            broken.write_text("module rutil_ctrl_cosim (input logic [19:0] inputs, output logic [22:0] outputs);\n"
                              "  assign outputs = inputs +;\nendmodule\n")
            with mock.patch.object(cosim, "WRAPPER", broken):
                with self.assertRaisesRegex(cosim.CosimError, "build failed"):
                    cosim.build(Path(folder) / "run")
            self.assertFalse((Path(folder) / "run/cosim" / cosim.LIBRARY).exists())


if __name__ == "__main__":
    unittest.main()
