"""Waiting on a simulator or build process: its exit status, its CPU, and its time-out."""

import subprocess
import unittest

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


if __name__ == "__main__":
    unittest.main()
