"""The monitor benches' readings that the model takes, on stand-in runs."""

import unittest
from unittest import mock

import numpy as np

from bench import monitors

measure = monitors.measure
PS = 1e-12
NS = 1e-9


class Bracket(unittest.TestCase):
    sweep = np.array([-4.0, -2.0, 0.0, 2.0, 4.0])

    def test_known_brackets(self):
        self.assertEqual(monitors.bracket(self.sweep, np.array([1, 1, 1, 0, 0]), rising=False), (0.0, 2.0))
        self.assertEqual(monitors.bracket(self.sweep, np.array([0, 1, 1, 1, 1]), rising=True), (-4.0, -2.0))

    def test_wrong_direction_fails(self):
        with self.assertRaises(measure.MeasureError):
            monitors.bracket(self.sweep, np.array([1, 1, 1, 0, 0]), rising=True)

    def test_chatter_or_no_change_fails(self):
        with self.assertRaises(measure.MeasureError):
            monitors.bracket(self.sweep, np.array([1, 0, 1, 0, 0]), rising=False)
        with self.assertRaises(measure.MeasureError):
            monitors.bracket(self.sweep, np.zeros(5, int), rising=False)


class WindowEdges(unittest.TestCase):
    def stand_in(self, early_ps, late_ps, skew_ps=0.13):
        """window_run of a sampler whose flags open at early_ps before and late_ps after ph0, the tap buffers
        adding skew_ps to every offset; the offsets of each run it was given are kept."""
        runs = []

        def window_run(corner, name, period, offsets, ph3_phases):
            offsets = np.asarray(offsets) + skew_ps * PS
            runs.append(offsets)
            levels = {"early": (offsets < -early_ps * PS).astype(int), "late": (offsets > late_ps * PS).astype(int),
                      "harm": np.zeros(offsets.size, int)}
            return offsets, levels, np.zeros(offsets.size)

        return runs, window_run

    def test_same_edges_as_the_whole_sweep(self):
        runs, window_run = self.stand_in(11.3, 9.2)
        corner = mock.Mock(name="tt")
        with mock.patch.object(monitors, "window_run", window_run):
            whole = monitors.window(corner)
            found = monitors.window_edges(corner)
        self.assertAlmostEqual(found["window_tau_early_ps"], whole["window_tau_early_ps"], places=9)
        self.assertAlmostEqual(found["window_tau_late_ps"], whole["window_tau_late_ps"], places=9)
        self.assertAlmostEqual(found["window_tau_early_ps"], 11.12, places=6)
        self.assertAlmostEqual(found["window_tau_late_ps"], 9.38, places=6)
        # the two sweeps together hold far fewer cycles than the whole one
        self.assertLess(runs[1].size + runs[2].size, runs[0].size / 2)

    def test_edge_outside_the_sweep_fails(self):
        _, window_run = self.stand_in(45.0, 9.2)
        with mock.patch.object(monitors, "window_run", window_run):
            with self.assertRaises(measure.MeasureError):
                monitors.window_edges(mock.Mock(name="tt"))


def run_on(waves):
    """monitors' sim.run and waves replaced by a stand-in whose waves come from waves(body)."""
    given = {}

    def run(name, body, corner):
        given["body"] = body
        return mock.Mock()

    return mock.patch.object(monitors.sim, "run", run), \
        mock.patch.object(monitors, "waves", lambda result, names: waves(given["body"]))


def ramp(body):
    """Time and vctrl of the vctrl source's PWL in body, on a 10 ps grid."""
    line = next(text for text in body.splitlines() if text.startswith("vctrl"))
    points = np.array(line.split("pwl(")[1].rstrip(")").split(), float).reshape(-1, 2)
    time = np.arange(0, points[-1, 0] + 1e-12, 10 * PS)
    return time, np.interp(time, points[:, 0], points[:, 1])


class VctrlMonitor(unittest.TestCase):
    def monitor(self, body):
        """Trips at 0.27 V and 0.45 V going up, 10 mV lower going down."""
        time, vctrl = ramp(body)
        rising = np.concatenate([[True], np.diff(vctrl) >= 0])
        low = np.where(rising, 0.27, 0.26)
        high = np.where(rising, 0.45, 0.44)
        return {"time": time, "vctrl": vctrl, "vlo": np.where(vctrl < low, 0.7, 0.0),
                "vhi": np.where(vctrl > high, 0.7, 0.0), "i(vmeter)": 1e-6 * vctrl}

    def test_up_only_known_trips(self):
        patches = run_on(self.monitor)
        with patches[0], patches[1]:
            found = monitors.vmon(mock.Mock(vdd=0.7, name="tt"), down=False)
        self.assertAlmostEqual(found["vmon_lo_up_mv"], 270.0, delta=0.1)
        self.assertAlmostEqual(found["vmon_hi_up_mv"], 450.0, delta=0.1)
        self.assertNotIn("vmon_lo_down_mv", found)

    def test_up_and_down_known_trips(self):
        patches = run_on(self.monitor)
        with patches[0], patches[1]:
            found = monitors.vmon(mock.Mock(vdd=0.7, name="tt"))
        self.assertAlmostEqual(found["vmon_lo_down_mv"], 260.0, delta=0.1)
        self.assertAlmostEqual(found["vmon_hi_down_mv"], 440.0, delta=0.1)
        self.assertAlmostEqual(found["vmon_hi_up_mv"], 450.0, delta=0.1)


class ClockDetector(unittest.TestCase):
    def detector(self, timeout, recovery):
        """refd from the clock source's PWL in the deck; clk_ok falls timeout after the last edge before a pause and
        rises recovery after the clock resumes."""
        def waves(body):
            line = next(text for text in body.splitlines() if text.startswith("vclk"))
            values = line.split("pwl(")[1].rstrip(")").split()
            toggles = np.array([float(moment) for moment in values[2::4]])
            time = np.arange(0, toggles[-1] + 1 * NS, 1 * PS)
            refd = 0.7 * (np.searchsorted(toggles, time) % 2)
            ok = np.ones_like(time)
            gaps = np.nonzero(np.diff(toggles) > 4 * NS)[0]
            for gap in gaps:
                ok[(time > toggles[gap] + timeout) & (time < toggles[gap + 1] + recovery)] = 0
            return {"time": time, "refd": refd, "clk_ok": 0.7 * ok}
        return waves

    def test_one_pause_known_timeout(self):
        patches = run_on(self.detector(3.3 * NS, 0.15 * NS))
        with patches[0], patches[1]:
            found = monitors.clkdet(mock.Mock(vdd=0.7, name="tt"), pauses=1)
        self.assertEqual(sorted(found), ["clkdet_recovery_low_cycles", "clkdet_timeout_low_ns"])
        self.assertAlmostEqual(found["clkdet_timeout_low_ns"], 3.3, delta=0.01)
        self.assertAlmostEqual(found["clkdet_recovery_low_cycles"], 0.15e-9 * 3.2e9, delta=0.02)

    def test_both_pauses_as_before(self):
        patches = run_on(self.detector(3.3 * NS, 0.15 * NS))
        with patches[0], patches[1]:
            found = monitors.clkdet(mock.Mock(vdd=0.7, name="tt"))
        self.assertAlmostEqual(found["clkdet_timeout_high_ns"], 3.3, delta=0.01)

    def test_detector_that_never_times_out_fails(self):
        patches = run_on(self.detector(20 * NS, 0.15 * NS))
        with patches[0], patches[1]:
            with self.assertRaises(measure.MeasureError):
                monitors.clkdet(mock.Mock(vdd=0.7, name="tt"), pauses=1)


if __name__ == "__main__":
    unittest.main()
