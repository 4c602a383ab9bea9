"""The cell mismatch budget's arithmetic: groups read from a netlist, each group's sigma and share, and effects."""

import math
import tempfile
import unittest
from pathlib import Path

from bench import cell_budget

measure = cell_budget.measure
CASE = Path(__file__).resolve().parent / "cases" / "budget" / "cell.sp"


class Groups(unittest.TestCase):
    def test_alike_units_group_and_others_stay_apart(self):
        groups = cell_budget.groups_of(CASE, "case_cell", "cell")
        self.assertEqual([group.devices for group in groups], [("N1",), ("N2", "N3"), ("N4",), ("N5",), ("N6",)])
        self.assertEqual(groups[1].name, "cell.N2")

    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(measure.MeasureError):
            cell_budget.groups_of(CASE, "nocell", "cell")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.sp"
            garbled.write_text(".subckt case_cell a b\nN1 a b\n.ends\n")
            with self.assertRaises(measure.MeasureError):
                cell_budget.groups_of(garbled, "case_cell", "cell")


class Arithmetic(unittest.TestCase):
    def test_group_sigma_is_the_effect_over_root_units(self):
        self.assertAlmostEqual(cell_budget.group_sigma(2.0, 4), 1.0)
        self.assertAlmostEqual(cell_budget.group_sigma(-2.0, 4), 1.0)
        self.assertAlmostEqual(cell_budget.group_sigma(0.5, 1), 0.5)

    def test_budget_in_both_orders(self):
        for effects in ({"a": (2.0, 4), "b": (1.0, 1)}, {"b": (1.0, 1), "a": (2.0, 4)}):
            sigma, shares = cell_budget.budget(effects)
            self.assertAlmostEqual(sigma, math.sqrt(2.0))
            self.assertAlmostEqual(shares["a"], 0.5)
            self.assertAlmostEqual(shares["b"], 0.5)
        sigma, shares = cell_budget.budget({"a": (3.0, 1), "b": (1.0, 1)})
        self.assertAlmostEqual(shares["a"], 0.9)

    def test_missing_or_garbled_effect_fails(self):
        with self.assertRaises(measure.MeasureError):
            cell_budget.budget({})
        with self.assertRaises(measure.MeasureError):
            cell_budget.budget({"a": (float("nan"), 2)})
        with self.assertRaises(measure.MeasureError):
            cell_budget.budget({"a": (1.0, 0)})


class Effects(unittest.TestCase):
    NOMINAL = [k * 31.25e-12 for k in range(11)]

    def moved(self, changes):
        return [value + changes.get(k, 0.0) * 1e-12 for k, value in enumerate(self.NOMINAL)]

    def test_cell_group_reads_the_taps_after_it(self):
        # cell 5 slower by 0.4 ps: ph5 on, and the next cell 0.1 ps slower as well
        moved = self.moved({5: 0.4, 6: 0.5, 7: 0.5, 8: 0.5, 9: 0.5, 10: 0.5})
        self.assertAlmostEqual(cell_budget.effect_on("cell", 5, self.NOMINAL, moved), 0.5)

    def test_tap_buffer_group_reads_its_own_tap(self):
        moved = self.moved({5: -0.3})
        self.assertAlmostEqual(cell_budget.effect_on("tapbuf", 5, self.NOMINAL, moved), -0.3)
        self.assertAlmostEqual(cell_budget.effect_on("cell", 5, self.NOMINAL, moved), 0.0)

    def test_offsets_go_to_cells_two_five_and_eight(self):
        groups = cell_budget.groups_of(CASE, "case_cell", "cell")[:2] + \
            [cell_budget.Group("tapbuf", ("N1",), "")]
        given = cell_budget.offsets(groups, 0.02)
        self.assertEqual(given, {"xline.xc2.n1": 0.02, "xline.xc5.n2": 0.02, "xline.xc5.n3": 0.02,
                                 "xline.xt8.n1": 0.02})
