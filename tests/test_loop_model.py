"""The loop bench's model step: the block benches it runs and the input timing it takes from the loop's held run;
the line's held run with extra nodes."""

import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from bench import model
from bench.rutil import line

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
PERIOD = 312.5e-12
HELD = {0.42: -133.1, 0.27: 60.7, 0.3076: -30.1, 0.2938: -0.4}


def pump_point(corner, volts, seed, tag):
    # gain in mV/ps, balance point and reset width in ps, vctrl
    return 0.1 + volts / 10, -0.2 if volts > 0.3 else 0.3, 7.0 if volts > 0.3 else 7.5, volts


class LoopParameters(unittest.TestCase):
    def parameters(self, fast_end):
        corner = mock.Mock(vdd=0.7)
        corner.name = "tt"
        with mock.patch.object(model, "pump_point", side_effect=pump_point) as pump, \
                mock.patch.object(model.monitors, "window_edges",
                                  return_value={"window_tau_early_ps": 11.3, "window_tau_late_ps": 9.2}), \
                mock.patch.object(model, "divider_delay", return_value=16.3), \
                mock.patch.object(model.monitors, "vmon", return_value={"vmon_lo_up_mv": 271.3, "vmon_hi_up_mv": 447.8}), \
                mock.patch.object(model.monitors, "clkdet", return_value={"clkdet_timeout_low_ns": 3.34}), \
                mock.patch.object(model, "bias_startup", return_value=101.0), \
                mock.patch.object(model, "input_timing", return_value=(43.4, 42.1, 16.2)) as input_timing, \
                mock.patch.object(model, "output_path", return_value=(20.0, 21.0, 22.0)), \
                mock.patch.object(model, "preset_pull", return_value=(0.39, 4300.0)):
            params = model.loop_parameters(corner, PERIOD, 0, HELD, 0.3076, 1001, fast_end)
        input_timing.assert_called_once_with(corner, 1001, fast_end)
        return params, sorted(call.args[1] for call in pump.call_args_list)

    def test_set_from_the_loops_own_runs(self):
        params, pump_volts = self.parameters(("waves", 2 * PERIOD, PERIOD))
        # the pump at the lock, 0.4 ps of the table's 61.1 ps below 0.2938 V toward 0.27 V, and at the start
        self.assertAlmostEqual(pump_volts[0], 0.2938 - 0.4 / 61.1 * 0.0238, places=9)
        self.assertEqual(pump_volts[1], 0.3076)
        self.assertEqual([params[f"cp_v{index}"] for index in range(2)], pump_volts)
        self.assertAlmostEqual(params["cp_offset_ps"], -0.2)
        self.assertAlmostEqual(params["t_ph0_ps"], 43.4)
        self.assertAlmostEqual(params["div_delay_ps"], 16.2 + 16.3)
        self.assertAlmostEqual(params["hold_delay_ps"], 42.1 + 21.0)
        self.assertEqual([params[f"line_b{band}_n"] for band in range(4)], [4, 0, 0, 0])
        self.assertEqual(params["line_b0_v0"], 0.27)
        self.assertAlmostEqual(params["line_b0_d0"], 312.5 + 60.7)

    def test_without_a_fast_end_the_timing_runs_its_own(self):
        self.parameters(None)


class HeldRunExtraNodes(unittest.TestCase):
    def test_extra_nodes_follow_the_taps(self):
        taps = np.loadtxt(CASES / "line_taps.dat")
        decks = []

        def run(name, body, corner, seed, shared=False):
            decks.append(body)
            np.savetxt(Path(folder) / "line.dat", np.hstack([taps, taps[:, :2]]))
            return mock.Mock(folder=Path(folder))

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(line.sim, "run", run):
            error, _ = line.held_run(mock.Mock(vdd=0.7), 0, 300 * PS, 0.4, None, "held", 200, 0.0, 1.2e-9,
                                     extra=("clk_in",))
        # the line delay is 350 ps against a 300 ps period
        self.assertAlmostEqual(error, 50.0, places=6)
        self.assertIn("v(ph10) v(clk_in)", decks[0].split("wrdata")[1])


if __name__ == "__main__":
    unittest.main()
