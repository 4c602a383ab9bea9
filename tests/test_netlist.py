"""Tests of the hierarchy flattening, threshold offsets and wire loads."""

import statistics
import unittest
from pathlib import Path

from bench.rutil import netlist

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "cells.sp"
KIT = CASES / "kit.sp"
SIGMA = 0.02

PRODUCT_TOP = "vin a 0 0\nxdut a y s vdd vss rutil\n.tran 1p 10p\n"
BLOCK_TOP = "vin a 0 0\nxpath a y vdd vss case_buf\n"
BUFFER_DEVICES = ["xpath.xa.n1", "xpath.xa.n2", "xpath.xb.n1", "xpath.xb.n2"]


def flatten(top, seed=None, sigma=SIGMA, libraries=(CELLS,)):
    return netlist.flatten(top, list(libraries), KIT, seed, sigma)


def transistors(text):
    return {line.split()[0]: line for line in text.split("\n") if line.startswith("n.")}


def offsets(text):
    found = {}
    for name, line in transistors(text).items():
        values = [word.split("=")[1] for word in line.split() if word.startswith("delvtrand=")]
        found[name] = float(values[0]) if values else None
    return found


def loaded(text):
    return {line.split()[1] for line in text.split("\n") if line.startswith("c.wire")}


class Structure(unittest.TestCase):
    def test_device_names_and_fields(self):
        text, count = flatten(PRODUCT_TOP)
        devices = transistors(text)
        self.assertEqual(count, 9)
        self.assertEqual(len(devices), 9)
        self.assertEqual(devices["n.xdut.xpath.xa.n2"], "n.xdut.xpath.xa.n2 xdut.xpath.mid a vdd vdd pmos_lvt l=20n nfin=3")
        self.assertEqual(devices["n.xdut.xpath.xb.n1"], "n.xdut.xpath.xb.n1 y xdut.xpath.mid vss vss nmos_lvt l=20n nfin=2")
        self.assertEqual(devices["n.xdut.n1"], "n.xdut.n1 y xdut.selb vss vss nmos_lvt l=20n nfin=1")
        self.assertEqual(devices["n.xdut.xsel.m0"], "n.xdut.xsel.m0 vss xdut.xsel.n_m0_g xdut.xsel.n_m0_s vss nmos_lvt l=2e-08 nfin=2")

    def test_no_width_or_layout_comment(self):
        text, _ = flatten(PRODUCT_TOP, seed=1)
        for line in transistors(text).values():
            with self.subTest(device=line.split()[0]):
                self.assertFalse(any(word.startswith(("w=", "$")) for word in line.split()))

    def test_bench_lines_and_passives(self):
        text, _ = flatten(PRODUCT_TOP)
        lines = text.split("\n")
        self.assertEqual(lines[0], "vin a 0 0")
        self.assertIn(".tran 1p 10p", lines)
        self.assertIn("c.xdut.xpath.c1 xdut.xpath.mid 0 {0.2f*cfac}", lines)
        self.assertIn("r.xdut.r1 s xdut.probe {1k*rfac}", lines)
        self.assertIn("r.xdut.xsel.x_pm_bufx2_asap7_75t_l%a.r1 s xdut.xsel.n_m0_g 12.5", lines)


class WireLoad(unittest.TestCase):
    def test_own_nets_only(self):
        text, _ = flatten(PRODUCT_TOP)
        self.assertEqual(loaded(text), {"a", "y", "xdut.xpath.mid", "xdut.selb"})

    def test_block_alone(self):
        text, _ = flatten(BLOCK_TOP)
        self.assertEqual(loaded(text), {"a", "y", "xpath.mid"})

    def test_ground_as_supply(self):
        text, _ = flatten("xpath a y vdd 0 case_buf\n")
        self.assertEqual(loaded(text), {"a", "y", "xpath.mid"})

    def test_value_and_ground(self):
        text, _ = netlist.flatten(BLOCK_TOP, [CELLS], KIT, wire="0.3f*kwire")
        lines = sorted(line for line in text.split("\n") if line.startswith("c.wire"))
        self.assertEqual(lines, ["c.wire0 a 0 {0.3f*kwire}", "c.wire1 xpath.mid 0 {0.3f*kwire}",
                                 "c.wire2 y 0 {0.3f*kwire}"])


class Offsets(unittest.TestCase):
    def test_same_path_same_offset(self):
        product = offsets(flatten(PRODUCT_TOP, seed=7)[0])
        block = offsets(flatten(BLOCK_TOP, seed=7)[0])
        for device in BUFFER_DEVICES:
            with self.subTest(device=device):
                self.assertEqual(product["n.xdut." + device], block["n." + device])

    def test_other_instance_name(self):
        block = offsets(flatten(BLOCK_TOP, seed=7)[0])
        renamed = offsets(flatten(BLOCK_TOP.replace("xpath", "xroute"), seed=7)[0])
        for device in BUFFER_DEVICES:
            with self.subTest(device=device):
                self.assertNotEqual(renamed["n." + device.replace("xpath", "xroute")], block["n." + device])

    def test_nonzero_and_distinct(self):
        values = offsets(flatten(PRODUCT_TOP, seed=7)[0])
        self.assertEqual(len(values), 9)
        self.assertTrue(all(values.values()))
        self.assertEqual(len(set(values.values())), 9)

    def test_scales_with_sigma(self):
        single = offsets(flatten(PRODUCT_TOP, seed=7, sigma=0.01)[0])
        double = offsets(flatten(PRODUCT_TOP, seed=7, sigma=0.02)[0])
        for device, value in single.items():
            with self.subTest(device=device):
                self.assertAlmostEqual(double[device] / value, 2.0, delta=1e-5)

    def test_seed_changes_offsets(self):
        first = offsets(flatten(PRODUCT_TOP, seed=7)[0])
        second = offsets(flatten(PRODUCT_TOP, seed=8)[0])
        self.assertTrue(all(first[device] != second[device] for device in first))

    def test_seed_zero_draws(self):
        self.assertTrue(all(offsets(flatten(PRODUCT_TOP, seed=0)[0]).values()))

    def test_given_offsets_by_path(self):
        # the key is the path below the product's top, as for drawn offsets, in either case
        values = offsets(flatten(BLOCK_TOP, seed={"xpath.xa.n2": 0.02, "XPATH.XB.N1": -0.01})[0])
        self.assertEqual(values["n.xpath.xa.n2"], 0.02)
        self.assertEqual(values["n.xpath.xb.n1"], -0.01)
        self.assertEqual(values["n.xpath.xa.n1"], 0.0)
        self.assertEqual(values["n.xpath.xb.n2"], 0.0)

    def test_empty_offsets_zero_everywhere(self):
        values = offsets(flatten(BLOCK_TOP, seed={})[0])
        self.assertEqual(set(values.values()), {0.0})

    def test_no_seed_no_offset(self):
        text, _ = flatten(PRODUCT_TOP, seed=None, sigma=SIGMA)
        self.assertNotIn("delvtrand", text)

    def test_spread(self):
        draws = [netlist.offset(3, f"xline.xc{index}.n1", SIGMA) for index in range(4000)]
        self.assertLess(abs(statistics.fmean(draws)), 0.06 * SIGMA)
        self.assertAlmostEqual(statistics.pstdev(draws) / SIGMA, 1.0, delta=0.05)
        self.assertEqual(netlist.offset(3, "xline.xc0.n1", SIGMA), draws[0])


class KitFingers(unittest.TestCase):
    def test_lumped_fingers_split_at_four(self):
        text, count = flatten("xinv a y vdd vss invx3_asap7_75t_l\n", seed=3)
        devices = transistors(text)
        self.assertEqual(count, 4)
        fins = {name: [word for word in line.split() if word.startswith("nfin=")] for name, line in devices.items()}
        self.assertEqual(fins, {"n.xinv.mm0_0": ["nfin=3"], "n.xinv.mm0_1": ["nfin=3"],
                                "n.xinv.mm1_0": ["nfin=4"], "n.xinv.mm1_1": ["nfin=3"]})
        self.assertEqual(len(set(offsets(text).values())), 4)
        self.assertNotIn("y", loaded(text))


class XspiceLines(unittest.TestCase):
    def test_bridges_and_models_pass(self):
        top = ("xpath a y vdd vss case_buf\n"
               "ain [y clk]\n+ [d_y d_clk] to_logic\n"
               "actrl [d_y d_clk] [d_en] null ctrl\n"
               ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p\n"
               ".model ctrl d_cosim simulation=\"cosim/rutil_ctrl_cosim.so\" delay=1p\n")
        text, count = flatten(top, seed=1)
        lines = text.split("\n")
        self.assertEqual(count, 4)
        self.assertIn("ain [y clk]  [d_y d_clk] to_logic", lines)
        self.assertIn("actrl [d_y d_clk] [d_en] null ctrl", lines)
        self.assertIn(".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p", lines)
        self.assertIn('.model ctrl d_cosim simulation="cosim/rutil_ctrl_cosim.so" delay=1p', lines)
        self.assertNotIn("d_y", loaded(text))


    def test_inside_a_subcircuit(self):
        text, count = flatten("xtop a y vdd vss case_logic\n", seed=1, libraries=(CELLS, CASES / "xspice.sp"))
        lines = text.split("\n")
        self.assertEqual(count, 4)
        self.assertIn("a.xtop.ain [xtop.mid a] [xtop.d_mid xtop.d_a] xtop_to_logic", lines)
        self.assertIn("a.xtop.actrl [xtop.d_mid xtop.d_a] [xtop.d_y] null xtop_ctrl", lines)
        self.assertIn("a.xtop.aout [xtop.d_y] [y] xtop_from_logic", lines)
        self.assertIn('.model xtop_ctrl d_cosim simulation="cosim/rutil_ctrl_cosim.so" delay=1p', lines)
        self.assertIn(".model xtop_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p", lines)
        self.assertNotIn("xtop.d_mid", loaded(text))

    def test_instance_without_model_refused(self):
        with self.assertRaisesRegex(netlist.NetlistError, "connections and a model"):
            netlist.Flattener({}).xspice("aout xtop_model", "xtop.", lambda net: net)


class Refusals(unittest.TestCase):
    def assert_refused(self, top, libraries=(CELLS, CASES / "faulty.sp"), pattern=""):
        with self.assertRaisesRegex(netlist.NetlistError, pattern):
            flatten(top, seed=1, libraries=libraries)

    def test_multiplier_on_transistor(self):
        self.assert_refused("x1 a y vdd vss case_multiplied\n", pattern="m=")

    def test_multiplier_on_instance(self):
        self.assert_refused("xpath a y vdd vss case_buf m=2\n", pattern="m=")

    def test_instance_parameter(self):
        self.assert_refused("xpath a y vdd vss case_buf fins=2\n")

    def test_five_fins(self):
        self.assert_refused("x1 a y vdd vss case_five_fins\n", pattern="nfin")

    def test_zero_fins(self):
        self.assert_refused("x1 a y vdd vss case_no_fins\n", pattern="nfin")

    def test_fractional_fins(self):
        self.assert_refused("x1 a y vdd vss case_half_fins\n", pattern="nfin")

    def test_transistor_outside_blocks(self):
        self.assert_refused("n1 y a vss vss nmos_lvt l=20n nfin=1\n", pattern="outside every block")

    def test_written_offset(self):
        self.assert_refused("x1 a y vdd vss case_fixed_offset\n", pattern="delvtrand")

    def test_unknown_subcircuit(self):
        self.assert_refused("xpath a y vdd vss case_missing\n", pattern="case_missing")
        self.assert_refused("x1 a y vdd vss case_shell\n", pattern="case_missing")

    def test_port_count(self):
        self.assert_refused("xpath a y vdd case_buf\n", pattern="ports")
        self.assert_refused("xpath a y z vdd vss case_buf\n", pattern="ports")

    def test_subcircuit_parameters(self):
        self.assert_refused(BLOCK_TOP, libraries=(CELLS, CASES / "parameters.sp"), pattern="parameters")

    def test_defined_twice(self):
        self.assert_refused(BLOCK_TOP, libraries=(CELLS, CELLS))


if __name__ == "__main__":
    unittest.main()
