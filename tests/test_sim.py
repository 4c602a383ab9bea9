"""Waiting on a simulator or build process: its exit status, its CPU, and its time-out; a run's flat deck."""

import subprocess
import tempfile
import threading
import time
import unittest
from pathlib import Path
from unittest import mock

from bench.rutil import sim


class Wait(unittest.TestCase):
    def test_exit_status_and_cpu(self):
        status, cpu = sim.wait(subprocess.Popen(["sh", "-c", "exit 3"]), 1)
        self.assertEqual(status, 3)
        self.assertGreaterEqual(cpu, 0.0)

    def test_busy_process_counts_its_cpu(self):
        _, cpu = sim.wait(subprocess.Popen(["python3", "-c", "sum(range(30000000))"]), 1)
        self.assertGreater(cpu, 0.1)

    def test_time_out_kills(self):
        process = subprocess.Popen(["sleep", "30"])
        self.assertIsNone(sim.wait(process, 0.01))
        self.assertIsNotNone(process.poll())


class Run(unittest.TestCase):
    def run_with(self, edit, ngspice=(0, "x = 1.5\n", 0.25), **options):
        corner = mock.Mock()
        corner.name = "tt"
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(sim, "work_folder", return_value=Path(folder)), \
                mock.patch.object(sim, "header", return_value="* header\n"), \
                mock.patch.object(sim, "leaf_library", return_value=None), \
                mock.patch.object(sim.netlist, "flatten", return_value=("r1 a 0 1k\n", 1)), \
                mock.patch.object(sim, "_ngspice", return_value=ngspice):
            result = sim.run("name", "body", corner, edit=edit, **options)
            return result, (Path(folder) / "name.sp").read_text()

    def test_deck_as_flattened(self):
        result, deck = self.run_with(None)
        self.assertEqual(deck, "* name at tt\n* header\nr1 a 0 1k\n.end\n")
        self.assertEqual(result.values, {"x": 1.5})

    def test_edit_takes_the_flat_deck(self):
        edit = mock.Mock(return_value="r2 b 0 2k\n")
        _, deck = self.run_with(edit)
        edit.assert_called_once_with("r1 a 0 1k\n")
        self.assertEqual(deck, "* name at tt\n* header\nr2 b 0 2k\n.end\n")

    def test_nonzero_exit_names_the_first_fatal_line(self):
        output = "Note: Starting source stepping\nWarning: source stepping failed\nError: Transient op failed\n"
        with self.assertRaisesRegex(sim.SimulationError, r"exited with 1 after 'Warning: source stepping failed'"):
            self.run_with(None, (1, output, 0.5))

    def test_recovered_stepping_only_where_asked_and_recovered(self):
        recovered = "Warning: source stepping failed\nNote: Transient op finished successfully\nx = 2\n"
        result, _ = self.run_with(None, (0, recovered, 0.5), recovered_stepping=True)
        self.assertEqual(result.values, {"x": 2.0})
        with self.assertRaisesRegex(sim.SimulationError, "source stepping failed"):
            self.run_with(None, (0, recovered, 0.5))
        with self.assertRaisesRegex(sim.SimulationError, "source stepping failed"):
            self.run_with(None, (0, "Warning: source stepping failed\nx = 2\n", 0.5), recovered_stepping=True)
        with self.assertRaisesRegex(sim.SimulationError, "singular matrix"):
            self.run_with(None, (0, recovered + "Warning: singular matrix: check node a\n", 0.5),
                          recovered_stepping=True)
        with self.assertRaisesRegex(sim.SimulationError, "exited with 1"):
            self.run_with(None, (1, recovered, 0.5), recovered_stepping=True)

    def test_nonzero_exit_without_a_fatal_line(self):
        with self.assertRaisesRegex(sim.SimulationError, r"name: ngspice exited with 2; see "):
            self.run_with(None, (2, "x = 1.5\n", 0.5))


if __name__ == "__main__":
    unittest.main()
