import math
import tempfile
import unittest
from pathlib import Path

from scripts import duty_budget

ZERO = {"cell": 0.0, "tapbuf": 0.0, "static": 0.0, "stages": 0.0, "pair": 0.0}


class Variance(unittest.TestCase):
    def test_cells_bridge(self):
        # code 3 is tap 5: 5 * 5 / 10 = 2.5 cell variances
        parts = duty_budget.variance(3, dict(ZERO, cell=2.0))
        self.assertAlmostEqual(parts["cells"], 10.0)
        self.assertEqual(sum(parts.values()), parts["cells"])

    def test_loop_terms_scale_with_tap(self):
        # code 0 is tap 8: 0.8 of the static error, two loop buffers at 0.8 each
        parts = duty_budget.variance(0, dict(ZERO, static=1.0, tapbuf=1.0))
        self.assertAlmostEqual(parts["static"], 0.64)
        self.assertAlmostEqual(parts["loop_buffers"], 1.28)
        parts = duty_budget.variance(6, dict(ZERO, static=1.0))
        self.assertAlmostEqual(parts["static"], 0.04)

    def test_full_terms(self):
        parts = duty_budget.variance(2, dict(ZERO, stages=0.5, pair=0.3))
        self.assertAlmostEqual(parts["stages"], 0.25)
        self.assertAlmostEqual(parts["pair"], 0.09)


class Budget(unittest.TestCase):
    def test_aim_known_answer(self):
        # 312.5 ps: limit 6.25 ps, no mean, cells alone; code 3 (tap 5) binds at sigma * sqrt(2.5) = 6.25 / 3
        means = {code: 0.0 for code in duty_budget.CODES}
        _, aim = duty_budget.budget(dict(ZERO, cell=1.0), means, 312.5)
        self.assertAlmostEqual(aim, 6.25 / 3 / math.sqrt(2.5), places=6)

    def test_mean_binds_in_either_order(self):
        terms = dict(ZERO, cell=1.0)
        for big in (0, 6):
            means = {code: 0.0 for code in duty_budget.CODES}
            means[big] = 4.0
            rows, aim = duty_budget.budget(terms, means, 312.5)
            k = duty_budget.tap_of(big)
            self.assertAlmostEqual(aim, (6.25 - 4.0) / 3 / math.sqrt(k * (10 - k) / 10), places=6)
            self.assertAlmostEqual(rows[big][2], 4.0 + 3 * math.sqrt(k * (10 - k) / 10), places=6)

    def test_no_room(self):
        means = {code: 0.0 for code in duty_budget.CODES}
        _, aim = duty_budget.budget(dict(ZERO, stages=3.0), means, 312.5)
        self.assertEqual(aim, 0.0)


class Records(unittest.TestCase):
    def write(self, folder, name, text):
        path = Path(folder) / name
        path.write_text(text)
        return path

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(duty_budget.BudgetError):
                duty_budget.read_record(Path(folder) / "line-seeds-tt.txt")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "x.txt", "# header\nnode_cell_sigma_3p2_ps = 1.0\nsomething odd\n")
            with self.assertRaises(duty_budget.BudgetError):
                duty_budget.read_record(path)

    def test_static_sigma_from_seeds(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "d.txt", "seed1001_3p2: err_max_pct = 1, phase_err_ps = 1.0\n"
                                               "seed1002_3p2: err_max_pct = 1, phase_err_ps = -1.0\n"
                                               "seed1001_1p6: err_max_pct = 1, phase_err_ps = 5.0\n"
                                               "failed_3p2_seed1003: no rising edge between 1 and 2 ns\n"
                                               "seed1003_3p2: err_max_pct = 1, phase_err_ps = 9.0\n"
                                               "changes_3p2_nominal: 42 changes, failed = 0\n")
            _, seeds = duty_budget.read_record(path)
            self.assertAlmostEqual(duty_budget.static_sigma(seeds, "3p2", path), math.sqrt(2))
            with self.assertRaises(duty_budget.BudgetError):
                duty_budget.static_sigma(seeds, "1p6", path)

    def test_missing_figure_fails(self):
        with self.assertRaises(duty_budget.BudgetError):
            duty_budget.need({"a": 1.0}, "b", "x")
        with self.assertRaises(duty_budget.BudgetError):
            duty_budget.need({"b": float("nan")}, "b", "x")


if __name__ == "__main__":
    unittest.main()
