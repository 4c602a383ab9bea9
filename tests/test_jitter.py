"""Known-answer tests of the jitter bench's own measurements: raw files, edges, kick windows, restarts and checks."""

import argparse
import contextlib
import io
import math
import re
import tempfile
import unittest
import unittest.mock
from pathlib import Path

import numpy as np
from numpy.testing import assert_allclose

from bench import jitter

Error = jitter.measure.MeasureError
PS = 1e-12
FS = 1e-15


def raw_file(folder, names, table, flags="real"):
    header = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: " + flags + "\n"
              f"No. Variables: {len(names)}\nNo. Points: {table.shape[0]}\nVariables:\n" +
              "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n"
                      for index, name in enumerate(names)) +
              "Binary:\n")
    path = Path(folder) / "test.raw"
    path.write_bytes(header.encode() + np.asarray(table, "<f8").tobytes())
    return path


def pwl_points(text):
    numbers = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", text)[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


class RawFile(unittest.TestCase):
    def test_voltages_by_name(self):
        table = np.array([[0.0, 0.1, 1.0], [1e-12, 0.2, 2.0], [2e-12, 0.3, 3.0]])
        with tempfile.TemporaryDirectory() as folder:
            waves = jitter.read_raw(raw_file(folder, ["time", "v(xrutil.vcn)", "i(vdd)"], table))
        self.assertEqual(sorted(waves), ["time", "xrutil.vcn"])
        assert_allclose(waves["xrutil.vcn"], [0.1, 0.2, 0.3])

    def test_bad_raw_files_fail(self):
        table = np.array([[0.0, 0.1], [1e-12, 0.2]])
        with tempfile.TemporaryDirectory() as folder:
            path = raw_file(folder, ["time", "v(a)"], table)
            path.write_bytes(path.read_bytes()[:-4])
            with self.assertRaises(Error):
                jitter.read_raw(path)
            with self.assertRaises(Error):
                jitter.read_raw(raw_file(folder, ["time", "v(a)"], table, flags="complex"))
            with self.assertRaises(Error):
                jitter.read_raw(raw_file(folder, ["time", "v(a)"], table[::-1]))
            with self.assertRaises(Error):
                jitter.read_raw(Path(folder) / "none.raw")


class Edges(unittest.TestCase):
    def test_ramp(self):
        # a falling ramp from 0.7 V at 100 ps to 0 V at 114 ps: half supply at 107 ps, 20 to 80 % in 8.4 ps
        time = np.array([0, 100, 114, 300]) * PS
        value = np.array([0.7, 0.7, 0.0, 0.0])
        edge = jitter.edge_before(time, value, 0.7, rising=False, before=200 * PS)
        assert_allclose([edge.crossing / PS, edge.transition / PS], [107, 8.4])

    def test_last_edge_in_the_direction_asked(self):
        time = np.array([0, 10, 20, 110, 120, 300]) * PS
        value = np.array([0, 0, 0.7, 0.7, 0, 0])
        assert_allclose(jitter.edge_before(time, value, 0.7, True, 300 * PS).crossing / PS, 15)
        assert_allclose(jitter.edge_before(time, value, 0.7, False, 300 * PS).crossing / PS, 115)

    def test_no_edge_fails(self):
        with self.assertRaises(Error):
            jitter.edge_before(np.array([0, 1e-12]), np.array([0.0, 0.0]), 0.7, True, 1e-12)

    def test_hold_edges_one_a_cycle(self):
        time = np.arange(0, 1000) * PS
        clk = np.where(np.arange(0, 1000) % 100 < 50, 0.7, 0.0)
        found = jitter.hold_edges(time, clk, 0.7, 50 * PS, 100 * PS, [2, 3])
        assert_allclose(found / PS, [249.5, 349.5])
        with self.assertRaises(Error):
            jitter.hold_edges(time, clk, 0.7, 50 * PS, 100 * PS, [12])
        doubled = clk.copy()
        doubled[270:275] = 0.7
        with self.assertRaises(Error):
            jitter.hold_edges(time, doubled, 0.7, 50 * PS, 100 * PS, [2])


class Windows(unittest.TestCase):
    def test_fast_window(self):
        # crossing 50 ps before the hold edge with 10 ps edges: from 75 ps before it to 4 ps after the next net's
        # crossing at 44 ps before it, one 1 ps step apart where nothing keeps them further apart
        edge = jitter.Edge(-50 * PS, 10 * PS)
        before, spacing = jitter.kick_window(edge, -44 * PS, 1 * PS, apart=0.0)
        assert_allclose([before[0] / PS, before[-1] / PS, spacing / PS, before.size], [75, 40, 1, 36])

    def test_kicks_keep_their_spacing_on_a_fine_step(self):
        # the same window on 1.5625 ps steps, the step at 3.2 GHz: two steps (3.125 ps) keep the kicks 2.5 ps apart
        # at least, from 75 ps (48 steps) to 40.625 ps (26 steps) before the hold edge, 12 kicks, widened by one
        # each side to 14, 78.125 to 37.5 ps; on 2.5 ps steps they go one step apart, 75 to 40 ps, 15 kicks
        edge = jitter.Edge(-50 * PS, 10 * PS)
        before, spacing = jitter.kick_window(edge, -44 * PS, 1.5625 * PS)
        assert_allclose([before[0] / PS, before[-1] / PS, spacing / PS, before.size], [78.125, 37.5, 3.125, 14])
        before, spacing = jitter.kick_window(edge, -44 * PS, 2.5 * PS)
        assert_allclose([before[0] / PS, before[-1] / PS, spacing / PS, before.size], [75, 40, 2.5, 15])

    def test_narrow_window_widens_and_wide_one_spreads(self):
        # 63 to 46 ps before the hold edge is 10 steps of 2 ps, one step apart: widened by 5 steps each side to
        # 20 kicks, 74 to 36 ps, or by two steps each side to the bench's fewest, 14 kicks from 68 to 42 ps
        before, spacing = jitter.kick_window(jitter.Edge(-50 * PS, 2 * PS), -50 * PS, 2 * PS, least=20, apart=0.0)
        assert_allclose([before[0] / PS, before[-1] / PS, spacing / PS, before.size], [74, 36, 2, 20])
        before, spacing = jitter.kick_window(jitter.Edge(-50 * PS, 2 * PS), -50 * PS, 2 * PS, apart=0.0)
        assert_allclose([before[0] / PS, before[-1] / PS, spacing / PS, before.size], [68, 42, 2, 14])
        before, spacing = jitter.kick_window(jitter.Edge(-300 * PS, 100 * PS), 0.0, 1 * PS)
        self.assertLessEqual(before.size, jitter.MOST_KICKS)
        assert_allclose(spacing / PS, 10)

    def test_few_kicks_and_a_lead(self):
        # 30 steps of 2 ps from 104 ps before the hold edge hold 5 kicks 6 steps apart
        before, spacing = jitter.kick_window(jitter.Edge(-50 * PS, 2 * PS), -50 * PS, 2 * PS, lead=40 * PS,
                                             least=5, most=5)
        assert_allclose([before[0] / PS, spacing / PS, before.size], [104, 12, 5])

    def test_whole_cycle(self):
        before, spacing = jitter.cycle_kicks(312.5 * PS)
        assert_allclose(spacing / PS, 15.625)
        assert_allclose(before[[0, -1]] / PS, [7.8125, 304.6875])
        before, spacing = jitter.cycle_kicks(625 * PS, count=5)
        assert_allclose(before / PS, [62.5, 187.5, 312.5, 437.5, 562.5])
        assert_allclose(spacing / PS, 125)

    def test_groups_split_only_where_it_saves_time_points(self):
        # one restart for 1000 ps and 10 ps leads runs 3 times 1022 ps; two restarts run 2 times 1022 ps and 2 times
        # 32 ps, and with 12 points for each start that is fewer time points
        parts = jitter.window_groups(np.array([10, 1000]) * PS, 1 * PS, 1 * PS)
        self.assertEqual(len(parts), 2)
        assert_allclose(np.concatenate(parts) / PS, [1000, 10])
        parts = jitter.window_groups(np.array([9, 10]) * PS, 1 * PS, 1 * PS)
        self.assertEqual(len(parts), 1)
        assert_allclose(parts[0] / PS, [10, 9])

    def test_groups_cover_every_kick_in_order(self):
        before = np.linspace(400, 20, 20) * PS
        parts = jitter.window_groups(before, 20 * PS, 2.5 * PS)
        self.assertGreater(len(parts), 1)
        assert_allclose(np.concatenate(parts), before)


class Restarts(unittest.TestCase):
    PERIOD = 312.5 * PS

    def test_input_from_inside_a_rising_edge(self):
        # 10 ps into the third rising edge (it starts at 100.2 + 2 T): 10 / 37.5 of the supply, high 27.5 ps later,
        # falling from 146.25 ps to 183.75 ps
        moment = jitter.CLOCK_DELAY + 2 * self.PERIOD + 10 * PS
        time, volts = pwl_points(jitter.input_source(moment, 200 * PS, self.PERIOD, 0.6))
        assert_allclose(time / PS, [0, 27.5, 146.25, 183.75], atol=1e-6)
        assert_allclose(volts, [0.16, 0.6, 0.6, 0.0], atol=1e-9)

    def test_input_follows_the_pulse(self):
        moment = 1.2345e-9
        time, volts = pwl_points(jitter.input_source(moment, 700 * PS, self.PERIOD, 0.6))
        for later in np.linspace(0, 700, 71) * PS:
            phase = (moment + later - jitter.CLOCK_DELAY) % self.PERIOD
            expected = np.interp(phase, [0, 37.5 * PS, self.PERIOD / 2, self.PERIOD / 2 + 37.5 * PS, self.PERIOD],
                                 [0, 0.6, 0.6, 0, 0])
            assert_allclose(np.interp(later, time, volts), expected, atol=1e-6)

    def test_restart_point(self):
        time = np.array([0, 1, 2, 3]) * PS
        self.assertEqual(jitter.restart_point(time, 2.5 * PS), 2)
        self.assertEqual(jitter.restart_point(time, 2 * PS), 2)
        with self.assertRaises(Error):
            jitter.restart_point(time, -1 * PS)

    def test_kick_source_and_runs(self):
        node = jitter.Node("a", "xrutil.a", "fast", 2e-16)
        # sigma 0.7 * 2 ps and a height of 2e-16 / (1.4e-12 sqrt(pi)) = 80.6 uA
        self.assertEqual(jitter.window_source(node, 2 * PS).split("\n")[2],
                         "bkick 0 xrutil.a i=8.05985e-05*v(kick_q)*exp(-((time-1e-9*v(kick_t))/1.4e-12)^2)")
        control = jitter.window_control(1.5 * PS, 200 * PS, [(0, 0.0), (2, 123.456 * PS)]).split("\n")
        self.assertEqual(control[6:9],
                         ["alter vkick_q = 2", "alter vkick_t = 0.123456000", "tran 1.5e-12 2e-10 0 1.5e-12"])
        self.assertEqual(control[9], "wrdata kick1.dat v(clk_out)")

    def test_pump_source_is_cut_at_four_sigmas(self):
        # sigma 1.4 ps, cut at 5.6 ps either side of the centre
        node = jitter.Node("vctrl", "xrutil.vctrl", "pump", 2e-16)
        self.assertEqual(jitter.window_source(node, 2 * PS).split("\n")[2],
                         "bkick 0 xrutil.vctrl i=8.05985e-05*v(kick_q)*exp(-((time-1e-9*v(kick_t))/1.4e-12)^2)"
                         "*(abs(time-1e-9*v(kick_t)) < 5.6e-12)")


FLAT = """* test deck
vdd vdd 0 0.7
vss vss 0 0
vcode code 0 0.7
vclk clk_src 0 pwl(0 0.7)
rclk clk_src clk_in 50
n.xrutil.xa.n1 mid clk_in vss vss nmos_lvt l=20n nfin=2
n.xrutil.xa.n2 out mid vss vss nmos_lvt l=20n nfin=2
n.xrutil.xa.n3 mid bias vss vss nmos_lvt l=20n nfin=1
n.xrutil.xb.n1 far out vss vss nmos_lvt l=20n nfin=1
n.xrutil.xb.n2 farther far vss vss nmos_lvt l=20n nfin=1
n.xbuf.n1 bias code vss vss nmos_lvt l=20n nfin=1
c.xrutil.xa.c1 out vss 1f
c.xrutil.xb.c1 farther vss 1f
cload out 0 20f
.ic v(mid)=0.3
.ic v(far)=0.2
.ic v(farther)=0.1
.ic v(code)=0.7
.ic v(bias)=0.4
.options klu
.control
tran 1p 10p
wrdata k.dat v(out)
.endc
"""


class HoldPath(unittest.TestCase):
    PERIOD = 10 * PS

    def waves(self):
        time = np.arange(0, 31) * PS
        return {"time": time, "far": 0.2 + 0.01 * np.sin(2 * np.pi * time / self.PERIOD),
                "bias": np.full(time.size, 0.4), "farther": np.full(time.size, 0.1)}

    def test_elements(self):
        found = jitter.flat_elements(FLAT)
        self.assertEqual([name for _, name, _, _ in found][:6], ["vdd", "vss", "vcode", "vclk", "rclk", "n.xrutil.xa.n1"])
        transistor = next(element for element in found if element[1] == "n.xrutil.xa.n3")
        self.assertEqual(transistor[2:], (["mid", "bias", "vss", "vss"], ("mid", "vss")))
        with self.assertRaises(Error):
            jitter.flat_elements(FLAT.replace("cload out 0 20f", "xload out 0 cell"))

    def test_waveform_from_the_moment_and_on_by_periods(self):
        waves = self.waves()
        # from 25 ps over 30 ps: 25 to 30 ps as run, then 21 to 30 ps again twice, one period later each
        times, volts = jitter.held_waveform(waves["time"], waves["far"], 25 * PS, 30 * PS, self.PERIOD)
        assert_allclose(times[:6] / PS, [0, 1, 2, 3, 4, 5], atol=1e-9)
        assert_allclose(times[6:8] / PS, [6, 7], atol=1e-9)
        self.assertGreaterEqual(times[-1], 30 * PS)
        self.assertTrue(np.all(np.diff(times) > 0))
        for later in times:
            expected = 0.2 + 0.01 * np.sin(2 * np.pi * (25 * PS + later) / self.PERIOD)
            assert_allclose(np.interp(later, times, volts), expected, atol=1e-9)

    def test_kept_cells_their_loads_and_held_nets(self):
        deck = jitter.hold_path_deck(FLAT, ("xrutil.xa.",), self.waves(), 5, 20 * PS, self.PERIOD)
        lines = deck.split("\n")
        # xb's first device loads out, its second does not; the buffer that drives bias goes
        self.assertIn("n.xrutil.xb.n1 far out vss vss nmos_lvt l=20n nfin=1", lines)
        self.assertFalse(any(text.startswith(("n.xrutil.xb.n2", "n.xbuf.n1", "c.xrutil.xb.c1")) for text in lines))
        self.assertIn("c.xrutil.xa.c1 out vss 1f", lines)
        # far moves, so it follows the reference; bias is quiet and held at its level
        held = [text for text in lines if text.startswith(("bheld", "vheld"))]
        self.assertEqual([text.split()[1] for text in held], ["bias", "far"])
        self.assertTrue(held[0].startswith("vheld0 bias 0 0.4"))
        self.assertTrue(held[1].startswith("bheld1 far 0 v=pwl(time, 0,"))
        # held and removed nets lose their .ic, and so does the code source that nothing names any more
        self.assertEqual([text for text in lines if text.startswith(".ic")], [".ic v(mid)=0.3"])
        self.assertFalse(any(text.startswith("vcode") for text in lines))
        self.assertLess(lines.index(held[-1].split("\n")[0]), lines.index(".control"))

    def test_coupling_capacitor_solves_its_far_net(self):
        flat = FLAT.replace("c.xrutil.xa.c1 out vss 1f", "c.xrutil.xa.c1 out far 1f")
        lines = jitter.hold_path_deck(flat, ("xrutil.xa.",), self.waves(), 5, 20 * PS, self.PERIOD).split("\n")
        self.assertIn(".ic v(far)=0.2", lines)
        self.assertTrue(any(text.startswith("n.xrutil.xb.n2") for text in lines))
        self.assertTrue(any(text.startswith("vheld1 farther 0 0.1") for text in lines))

    def test_held_net_missing_from_the_reference_fails(self):
        waves = self.waves()
        del waves["far"]
        with self.assertRaises(Error):
            jitter.hold_path_deck(FLAT, ("xrutil.xa.",), waves, 5, 20 * PS, self.PERIOD)
        with self.assertRaises(Error):
            jitter.hold_path_deck(FLAT, ("xrutil.xnone.",), self.waves(), 5, 20 * PS, self.PERIOD)

    def test_bias_nets_keep_the_bias_cells(self):
        self.assertEqual(jitter.BY_LABEL["cond_x"].cells, jitter.HOLD_PATH)
        for label in ("vcn", "bias_nb", "bias_pb", "vctrl"):
            self.assertEqual(jitter.BY_LABEL[label].cells, jitter.BIAS_PATH)
        self.assertTrue(set(jitter.HOLD_PATH) < set(jitter.BIAS_PATH))


class HoldPathNodes(unittest.TestCase):
    PERIOD = 625 * PS
    LAST = 3300 * PS
    # crossings before the hold edge, each net's a different one, so that a window keyed to the wrong net moves
    CROSSINGS = {"refh": 262, "cond_x": 250, "cond_out": 231, "tapbuf_mid": 200}
    DECK = "vclk clk_src 0 pulse(0 {vdd} 100.2p 37.5p 37.5p 275p 625p)\n.tran 1p 1n\n"

    def setup(self):
        edges = {node.label: jitter.Edge(self.LAST - 150 * PS, 5 * PS) for node in jitter.NODES if node.kind == "fast"}
        edges |= {label: jitter.Edge(self.LAST - before * PS, 6 * PS) for label, before in self.CROSSINGS.items()}
        reference = jitter.Reference({"time": np.arange(0, 3501) * PS}, self.LAST % self.PERIOD, self.LAST, edges, 0.0)
        return jitter.Setup(jitter.sim.Corner("ss", "ss", 0.665, 125.0), "1p6", self.PERIOD, 2, 0.3, None, 2.5 * PS,
                            jitter.plan_kicks(), reference=reference)

    def test_the_conditioner_lies_between_refh_and_the_tap_buffer(self):
        fast = [node for node in jitter.NODES if node.kind == "fast"]
        labels = [node.label for node in fast]
        place = labels.index("refh")
        self.assertEqual(labels[place:place + 4], ["refh", "cond_x", "cond_out", "tapbuf_mid"])
        self.assertEqual([(node.net, node.rising) for node in fast[place + 1:place + 3]],
                         [("xrutil.xline.xcondh.x", False), ("xrutil.xline.ch", True)])
        self.assertFalse([node for node in jitter.NODES if "xch." in node.net or "replica" in node.label])

    def test_every_named_net_is_kicked(self):
        fast = {node.label for node in jitter.NODES if node.kind == "fast"}
        for node in jitter.NODES:
            self.assertLessEqual({node.until} - {""}, fast, node.label)
        self.assertLessEqual(set(jitter.STEP_CHECK_NODES), set(jitter.BY_LABEL))
        self.assertIn("cond_x", jitter.STEP_CHECK_NODES)

    def test_nets_off_the_hold_path_share_restarts_over_the_whole_cycle(self):
        # 4 kicks over 625 ps are 156.25 ps apart, from 78.125 ps before the hold edge; each restart runs on to the
        # next hold edge
        setup = self.setup()
        for label in jitter.OFF_PATH:
            node = jitter.BY_LABEL[label]
            self.assertEqual((node.kind, node.edges, node.cells), ("cycle", 2, jitter.BIAS_PATH))
        plan = jitter.off_path_plan(setup)
        self.assertEqual([node.label for node in plan.nodes], ["vcn", "vcp", "bias_nb", "bias_pb", "ibdl"])
        assert_allclose(plan.before / PS, [78.125, 234.375, 390.625, 546.875])
        assert_allclose(plan.spacing / PS, 156.25)
        self.assertTrue(all(group.edges == 2 for group, _ in plan.groups))
        assert_allclose(np.sort(np.concatenate([leads for _, leads in plan.groups])) / PS, plan.before / PS)
        self.assertEqual((jitter.BY_LABEL["vctrl"].kind, jitter.BY_LABEL["vctrl"].edges),
                         ("pump", 2 + jitter.PLATEAU_LAGS))

    def test_shared_restart_runs(self):
        plan = jitter.OffPath([jitter.BY_LABEL["vcn"], jitter.BY_LABEL["vcp"]], np.array([3, 2, 1]) * PS, PS,
                              [(None, np.array([3, 2]) * PS), (None, np.array([1]) * PS)])
        self.assertEqual(jitter.off_path_runs(plan, 0, plan.groups[0][1]),
                         [(None, 0, 0.0), (0, jitter.FLOOR_MULTIPLE, 3 * PS), (0, 1, 3 * PS), (0, 1, 2 * PS),
                          (1, 1, 3 * PS), (1, 1, 2 * PS)])
        self.assertEqual(jitter.off_path_runs(plan, 1, plan.groups[1][1])[1], (1, jitter.FLOOR_MULTIPLE, PS))
        sources = jitter.off_path_sources(plan.nodes, 2 * PS).split("\n")
        self.assertEqual(sources[:3], ["vkick_t kick_t 0 0", "vkick_q0 kick_q0 0 0",
                                       "bkick0 0 xrutil.vcn i=4.02993e-05*v(kick_q0)*exp(-((time-1e-9*v(kick_t))/"
                                       "1.4e-12)^2)"])
        self.assertTrue(sources[4].startswith("bkick1 0 xrutil.vcp i=6.04489e-06*v(kick_q1)"))
        control = jitter.off_path_control(1.5 * PS, 200 * PS, [(None, 0, 0.0), (1, 2, 123.456 * PS)], 2).split("\n")
        self.assertEqual(control[7:12], ["alter vkick_q0 = 0", "alter vkick_q1 = 2", "alter vkick_t = 0.123456000",
                                         "tran 1.5e-12 2e-10 0 1.5e-12", "wrdata kick1.dat v(clk_out)"])

    def test_restarts_off_the_hold_path_converge_tighter(self):
        # each run's clk_out falls 100 ps into the restart, plus 1 fs for each unit of charge
        setup = self.setup()
        texts = []

        def run(name, text, corner, seed, timeout_minutes, edit):
            texts.append(text)
            folder = Path(self.folder)
            kicks = re.findall(r"alter vkick_q = (\S+)", text)
            for index, multiple in enumerate(kicks):
                fall = 100 * PS + float(multiple) * FS
                time = np.array([0, fall - 10 * PS, fall + 10 * PS, 2 * self.PERIOD])
                np.savetxt(folder / f"kick{index}.dat", np.column_stack([time, [0.665, 0.665, 0.0, 0.0]]))
            return jitter.sim.Result("", {}, folder, 0, 2.0)

        with tempfile.TemporaryDirectory() as self.folder, \
                unittest.mock.patch.object(jitter.sim, "run", run), \
                unittest.mock.patch.object(jitter.sim, "deck_text", return_value=self.DECK):
            for label in ("cond_x", "vcp"):
                node = jitter.BY_LABEL[label]
                group = jitter.Group(node, 10, 100 * PS, 120 * PS, 2.5 * PS)
                edges, cpu = jitter.group_run(setup, group, [(0, 0.0), (1, 50 * PS), (2, 50 * PS)], label)
                assert_allclose((edges[:, 0] - 100 * PS) / FS, [0, 1, 2], atol=1e-6)
                self.assertEqual(cpu, 2.0)
        options = [re.findall(r"(?m)^\.options.*$", text) for text in texts]
        self.assertEqual(options, [[".options klu"], [".options klu " + jitter.FINE_OPTIONS]])
        # the input's corners set breakpoints on the hold path alone, and the behavioural input runs a period on
        self.assertRegex(texts[0], r"(?m)^vclk clk_src 0 pwl\(0 ")
        self.assertNotRegex(texts[1], r"(?m)^vclk")
        source = re.search(r"(?m)^bclk clk_src 0 v=pwl\(time, (.*)\)$", texts[1])
        times = [float(word) for word in source[1].split(", ")[0::2]]
        self.assertGreater(times[-1], 120 * PS)

    def test_first_stage_window_ends_on_the_output(self):
        # from 250 + 9 + 10 ps to 4 ps past cond_out's crossing at 231 ps: 270 to 225 ps on the grid is 19 kicks
        window = jitter.window_plan(self.setup(), jitter.BY_LABEL["cond_x"])
        assert_allclose([window.before[0] / PS, window.before[-1] / PS, window.spacing / PS, window.before.size],
                        [270, 225, 2.5, 19])
        window = jitter.window_plan(self.setup(), jitter.BY_LABEL["cond_out"])
        self.assertAlmostEqual(window.before[-1] / PS, 195)


class Kicks(unittest.TestCase):
    def test_pulses_of_a_sweep_add_up_flat(self):
        time = np.linspace(40, 60, 201) * PS
        current = sum(1 / (0.7 * PS * math.sqrt(math.pi)) * np.exp(-((time - centre * PS) / (0.7 * PS)) ** 2)
                      for centre in range(30, 71))
        assert_allclose(current * PS, 1.0, rtol=0.02)

    def test_window_response(self):
        node = jitter.Node("a", "xrutil.a", "fast", 1e-17)
        before = np.array([30, 20, 10]) * PS
        found = jitter.window_response(node, before, 10 * PS, np.array([10, -200, 40]) * FS)
        assert_allclose(found.response[:, 0], [1e3, -2e4, 4e3])
        assert_allclose(found.weight, [1e-11] * 3)
        assert_allclose([found.peak / FS, found.ends], [200, 0.2])
        self.assertTrue(np.isnan(found.linearity))
        self.assertEqual(jitter.peak_kick(found), 1)
        with self.assertRaises(Error):
            jitter.window_response(node, before, 10 * PS, np.array([1, 2]) * FS)
        with self.assertRaises(Error):
            jitter.window_response(node, before, 10 * PS, np.zeros(3))

    def test_whole_cycle_response_keeps_the_next_edge(self):
        node = jitter.Node("c", "xrutil.c", "cycle", 1e-17)
        before = np.array([30, 20, 10]) * PS
        found = jitter.window_response(node, before, 10 * PS, np.array([[10, -5], [-20, 8], [40, 0]]) * FS)
        assert_allclose(found.response, [[1e3, -5e2], [-2e3, 8e2], [4e3, 0]])
        assert_allclose([found.peak / FS, found.ends], [40, 0])
        self.assertEqual(node.edges, 2)
        self.assertEqual(jitter.BY_LABEL["rst"].edges, 1)

    def test_peak_in_both_orders(self):
        for values, peak in (([1.0, -3.0, 2.0], 1), ([-3.0, 1.0, 2.0], 0), ([2.0, 1.0, -3.0], 2)):
            found = jitter.Response(np.array(values)[:, None], np.ones(3), 0.0, 2.0, 0.0)
            self.assertEqual(jitter.peak_kick(found), peak)

    def test_sweep_shifts_from_restarts(self):
        node = jitter.Node("a", "xrutil.a", "fast", 1e-17)
        before = np.array([40, 30, 20, 10]) * PS
        window = jitter.Window(node, before, 10 * PS, [(None, before[:2]), (None, before[2:])])
        results = [(np.array([[100.0], [100.5], [101.0]]) * PS, 1.0), (np.array([[50.0], [49.0], [50.25]]) * PS, 1.0)]
        assert_allclose(jitter.sweep_shifts(window, results)[:, 0] / PS, [0.5, 1.0, -1.0, 0.25])
        assert_allclose(np.array(window.zeros) / PS, [100, 50])
        results = [(np.array([[100.0, 400.0], [100.5, 399.0], [101.0, 400.0]]) * PS, 1.0),
                   (np.array([[50.0, 60.0], [49.0, 60.0], [50.25, 60.5]]) * PS, 1.0)]
        assert_allclose(jitter.sweep_shifts(window, results) / PS, [[0.5, -1], [1, 0], [-1, 0], [0.25, 0.5]])

    def test_fast_check_against_its_single_kick(self):
        node = jitter.Node("a", "xrutil.a", "fast", 1e-17)
        before = np.array([40, 30, 20, 10]) * PS
        window = jitter.Window(node, before, 10 * PS, [(None, before[:2]), (None, before[2:])], [100 * PS, 50 * PS])
        found = jitter.window_response(node, before, 10 * PS, np.array([5, 20, 300, 30]) * FS)
        jitter.window_checked(window, found, np.array([[50 * PS + 630 * FS]]))
        assert_allclose(found.linearity, 2.1)
        self.assertEqual(jitter.check_kicks({"a": found}), [])

    def test_pump_plateau(self):
        # the kick's edges settle 240 fs late, the twice-charge kick's 480 fs; the first edge after the kick does
        # not count, and the one ahead of it moved 0.003 fs in the twice-charge run
        node = jitter.Node("vctrl", "xrutil.vctrl", "pump", 1e-15)
        zero = np.array([0, 100, 200, 300, 400]) * PS
        edges = np.vstack([zero, zero + np.array([0, -200, -240, -230, -250]) * FS,
                           zero + np.array([0.003, -100, -480, -470, -490]) * FS])
        found = jitter.pump_response(node, edges, 312.5 * PS)
        assert_allclose(found.plateau, -240.0)
        assert_allclose(found.linearity, 2.0)
        assert_allclose(found.response, [[-200, -240, -230, -250]])
        assert_allclose([found.weight[0] / PS, found.peak / FS, found.ahead / FS], [312.5, 250, 0.003])
        found = jitter.pump_response(node, edges[[0, 2, 1]], 312.5 * PS)
        assert_allclose([found.plateau, found.linearity, found.ahead / FS], [-480.0, 0.5, 0.003])
        found = jitter.pump_response(node, edges[[1, 0, 2]], 312.5 * PS)
        assert_allclose(found.ahead / FS, 0.003)
        for bad in (edges[:2], edges[:, :2], edges[0], np.vstack([zero, zero, zero])):
            with self.assertRaises(Error):
                jitter.pump_response(node, bad, 312.5 * PS)

    def test_pump_runs_from_just_after_a_hold_edge(self):
        setup = HoldPathNodes().setup()
        self.assertEqual(jitter.pump_call(setup, jitter.BY_LABEL["vctrl"], "pump"),
                         (jitter.pump_run, setup, jitter.BY_LABEL["vctrl"], "pump"))
        group, kicks = jitter.pump_plan(setup, jitter.BY_LABEL["vctrl"])
        self.assertEqual(group.edges, 2 + jitter.PLATEAU_LAGS)
        # sigma 0.7 * 31.25 ps, so the cut pulse starts 10 ps after the edge ahead and is centred 97.5 ps after it
        assert_allclose([lead / PS for _, lead in kicks], [0, -97.5, -97.5])
        self.assertEqual([multiple for multiple, _ in kicks], [0, 1, 2])
        reference = setup.reference
        assert_allclose((reference.waves["time"][group.index] + group.hold) / PS, (reference.last_edge - 625 * PS) / PS)
        self.assertGreaterEqual(group.hold, jitter.PUMP_LEAD)
        self.assertLess(group.hold, jitter.PUMP_LEAD + 2 * PS)
        assert_allclose(group.stop - group.hold, (1 + jitter.PLATEAU_LAGS) * 625 * PS + jitter.END_MARGIN)
        later, kicks = jitter.pump_plan(setup, jitter.BY_LABEL["vctrl"], 2)
        self.assertGreaterEqual(later.hold, jitter.PUMP_LEAD + 2 * setup.step)
        self.assertLess(later.hold, jitter.PUMP_LEAD + 2 * setup.step + 2 * PS)
        assert_allclose((reference.waves["time"][later.index] + later.hold) / PS, (reference.last_edge - 625 * PS) / PS)
        assert_allclose(later.stop - later.hold, group.stop - group.hold)
        assert_allclose([lead / PS for _, lead in kicks], [0, -97.5, -97.5])

    def test_same_time_grid(self):
        grid = np.arange(100) * 2.5 * PS
        self.assertTrue(jitter.same_grid([grid, grid.copy(), grid + 1e-18], 2.5 * PS))
        cut = grid.copy()
        cut[40:] -= 0.3125 * PS
        self.assertFalse(jitter.same_grid([grid, grid, cut], 2.5 * PS))
        self.assertFalse(jitter.same_grid([cut, grid, grid], 2.5 * PS))
        self.assertFalse(jitter.same_grid([grid, np.append(grid, 250 * PS)], 2.5 * PS))

    def test_pump_runs_again_on_a_split_grid(self):
        # the first try's twice-charge run cut a step, the second's runs agree
        setup = HoldPathNodes().setup()
        node = jitter.BY_LABEL["vctrl"]
        grid = np.arange(10) * setup.step
        cut = grid - 0.3125 * PS * (grid > 5 * setup.step)
        tries = []

        def run(setup, group, kicks, name, step=None, times=None):
            tries.append((name, group.hold))
            times += [grid, grid, cut if len(tries) == 1 else grid]
            return np.full((3, group.edges), len(tries) * 1.0), 10.0

        with unittest.mock.patch.object(jitter, "group_run", run), unittest.mock.patch.object(jitter, "log"):
            edges, cpu, count = jitter.pump_run(setup, node, "pump")
        self.assertEqual((edges[0, 0], cpu, count), (2.0, 20.0, 2))
        self.assertEqual([name for name, _ in tries], ["pump", "pump_1"])
        self.assertGreaterEqual(tries[1][1] - tries[0][1], setup.step - PS)

        def split(setup, group, kicks, name, step=None, times=None):
            times += [grid, cut, grid]
            return np.zeros((3, group.edges)), 10.0

        with unittest.mock.patch.object(jitter, "group_run", split), unittest.mock.patch.object(jitter, "log"), \
                self.assertRaisesRegex(Error, "in each of 4 tries"):
            jitter.pump_run(setup, node, "pump")

        def short(setup, group, kicks, name, step=None, times=None):
            times += [grid, grid]
            return np.zeros((3, group.edges)), 10.0

        with unittest.mock.patch.object(jitter, "group_run", short), \
                self.assertRaisesRegex(Error, "2 time grids for 3 runs"):
            jitter.pump_run(setup, node, "pump")

    def test_the_edge_ahead_of_the_pump_kick_must_stay(self):
        def found(ahead):
            return jitter.Response(np.ones((1, 4)), np.ones(1), 1.0, 2.0, 0.0, ahead=ahead)

        self.assertEqual(jitter.ahead_reasons({"vctrl": found(0.0)}, 0.0), [])
        self.assertEqual(jitter.ahead_reasons({"vctrl": found(0.01 * FS)}, 0.02 * FS), [])
        reasons = jitter.ahead_reasons({"vctrl": found(0.03 * FS)}, 0.02 * FS)
        self.assertEqual(reasons, ["vctrl: the hold edge ahead of the kick moved by 0.03 fs, over the 0.02 fs floor"])
        self.assertEqual(len(jitter.ahead_reasons({"a": found(0.03 * FS), "b": found(0.01 * FS)}, 0.02 * FS)), 1)
        self.assertEqual(len(jitter.ahead_reasons({"a": found(0.01 * FS), "b": found(0.03 * FS)}, 0.02 * FS)), 1)
        self.assertEqual(len(jitter.ahead_reasons({"vctrl": found(np.nan)}, 0.02 * FS)), 1)
        for floor in (np.nan, None, -1.0):
            with self.assertRaisesRegex(Error, "no resolution floor"):
                jitter.ahead_reasons({"vctrl": found(0.0)}, floor)

    def test_integrals_over_kicks_and_edges(self):
        found = jitter.Response(np.array([[1e4, 2e3], [3e4, 0.0]]), np.array([1e-12, 2e-12]), 0.0, 2.0, 0.0)
        assert_allclose(jitter.integrals(found), (1.2e-8 + 6e-8, 1.04e-4 + 1.8e-3))


class Checks(unittest.TestCase):
    def test_each_failure(self):
        good = dict(response=np.ones((20, 1)), weight=np.ones(20), plateau=0.0, linearity=2.0, peak=1e-12)
        self.assertEqual(jitter.check_kicks({"a": jitter.Response(**good)}), [])
        for change, words in (({"linearity": 2.21}, "2.210 times"), ({"linearity": np.nan}, "nan times"),
                              ({"peak": 1.6e-12}, "1.60 ps"), ({"ends": 0.16}, "16 %")):
            reasons = jitter.check_kicks({"a": jitter.Response(**(good | change))})
            self.assertEqual(len(reasons), 1, change)
            self.assertIn(words, reasons[0])
        self.assertEqual(jitter.check_kicks({"a": jitter.Response(**(good | {"linearity": 1.81}))}), [])


class OffPathMeasures(unittest.TestCase):
    def plan(self):
        nodes = [jitter.Node("a", "xrutil.a", "cycle", 1e-16), jitter.Node("b", "xrutil.b", "cycle", 2e-16)]
        return jitter.OffPath(nodes, np.array([30, 20, 10]) * PS, 10 * PS,
                              [(None, np.array([30, 20]) * PS), (None, np.array([10]) * PS)])

    def results(self):
        # restart 0 at 100 ps: zero, floor kick on a at 30 ps, a at 30 and 20, b at 30 and 20 (edges 0 and 1);
        # restart 1 at 50 ps: zero, floor kick on b at 10 ps, a at 10, b at 10
        zero = np.array([100.0, 400.0])
        first = zero + np.array([[0, 0], [0.003, -0.001], [1, 0.5], [2, 1], [-4, -2], [3, 0]])
        zero = np.array([50.0, 350.0])
        second = zero + np.array([[0, 0], [0.002, 0.0], [0.5, 0.25], [-5, 0.1]])
        return [(first * FS, 1.0), (second * FS, 1.0)]

    def test_shifts_and_floor(self):
        plan = self.plan()
        shifts, floor = jitter.off_path_shifts(plan, self.results())
        assert_allclose(shifts["a"] / FS, [[1, 0.5], [2, 1], [0.5, 0.25]])
        assert_allclose(shifts["b"] / FS, [[-4, -2], [3, 0], [-5, 0.1]])
        # |0.003 - 0.001| at restart 0 and |0.002 + 0.005| at restart 1; the larger is the floor
        assert_allclose(floor / FS, 0.007)
        assert_allclose(np.array(plan.zeros) / FS, [100, 50])
        results = self.results()
        results[0][0][1] += np.array([0.01, 0.0]) * FS
        assert_allclose(jitter.off_path_shifts(plan, results)[1] / FS, 0.012)

    def test_missing_or_short_results_fail(self):
        with self.assertRaises(Error):
            jitter.off_path_shifts(self.plan(), self.results()[:1])
        with self.assertRaises(Error):
            jitter.off_path_shifts(self.plan(), [])
        results = self.results()
        results[1] = (results[1][0][:3], 1.0)
        with self.assertRaises(Error):
            jitter.off_path_shifts(self.plan(), results)

    def test_check_at_each_peak(self):
        plan = self.plan()
        shifts, _ = jitter.off_path_shifts(plan, self.results())
        responses = {node.label: jitter.window_response(node, plan.before, plan.spacing, shifts[node.label])
                     for node in plan.nodes}
        setup = HoldPathNodes().setup()
        calls, order = jitter.off_path_check_calls(setup, plan, responses, "check")
        # a peaks at 20 ps (restart 0), b at 10 ps (restart 1); each check repeats its restart's zero-charge run and
        # adds twice the charge at the peak
        self.assertEqual(order, [("a", 0), ("b", 1)])
        self.assertEqual([call[0] for call in calls], [jitter.check_run] * 2)
        self.assertEqual([(call[3], call[4]) for call in calls], [(0, [(0, 20 * PS)]), (1, [(1, 10 * PS)])])
        # where the check repeated the sweep's restart, the sweep's single kicks stand: a moved edge 0 by 2 fs at
        # 20 ps and b by -5 fs at 10 ps
        jitter.off_path_checked(plan, responses, order, [(np.array([[100.0], [104.2]]) * FS, 1.0, None),
                                                         (np.array([[50.0], [40.0]]) * FS, 1.0, None)])
        assert_allclose([responses["a"].linearity, responses["b"].linearity], [2.1, 2.0])
        # a check with its own single kicks reads them, against its own zero-charge run
        jitter.off_path_checked(plan, responses, order, [(np.array([[100.0], [102.0], [104.2]]) * FS, 1.0, True),
                                                         (np.array([[50.0], [30.0]]) * FS, 1.0, None)])
        assert_allclose([responses["a"].linearity, responses["b"].linearity], [2.1, 4.0])
        # the single and double swapped read half
        jitter.off_path_checked(plan, responses, order, [(np.array([[100.0], [104.2], [102.0]]) * FS, 1.0, True),
                                                         (np.array([[50.0], [40.0]]) * FS, 1.0, None)])
        assert_allclose(responses["a"].linearity, 2.0 / 4.2)
        with self.assertRaises(Error):
            jitter.off_path_checked(plan, responses, order, [(np.array([[104.2]]) * FS, 1.0, None)])
        with self.assertRaises(Error):
            jitter.off_path_checked(plan, responses, order, [(np.array([[100.0], [104.2]]) * FS, 1.0, True),
                                                             (np.array([[50.0], [40.0]]) * FS, 1.0, None)])
        with self.assertRaises(Error):
            jitter.off_path_checked(plan, responses, order, [(np.array([[100.0], [102.0], [104.2]]) * FS, 1.0, None),
                                                             (np.array([[50.0], [40.0]]) * FS, 1.0, None)])

    def test_check_repeats_the_sweeps_restart_or_runs_its_own(self):
        setup = HoldPathNodes().setup()
        plan = self.plan()
        jitter.off_path_shifts(plan, self.results())
        grid = np.arange(10) * setup.step
        plan.grids = [grid, grid]
        calls = []

        def run(setup, group, nodes, runs, name, times=None, zero=(100.0, 400.0), grids=(grid,)):
            # the deviation given lies in the check's first call alone
            calls.append((name, runs))
            grids, zero = (grids, zero) if name == "c" else ((grid,), (100.0, 400.0))
            times += [grids[index % len(grids)] for index in range(len(runs))]
            return np.array([zero] + [[104.0, 401.0]] * (len(runs) - 1)) * FS, 5.0

        with unittest.mock.patch.object(jitter, "off_path_run", run), unittest.mock.patch.object(jitter, "log"):
            edges, cpu, own = jitter.check_run(setup, plan, 0, [(0, 20 * PS)], "c")
        self.assertEqual((own, cpu, calls), (None, 5.0, [("c", [(None, 0, 0.0), (0, 2, 20 * PS)])]))
        # a zero-charge edge 0.01 fs off, or a twice-charge run on other time points, runs the single kicks again
        for moved in ({"zero": (100.01, 400.0)}, {"grids": (grid, grid + 0.5 * PS)}):
            calls.clear()
            with unittest.mock.patch.object(jitter, "off_path_run", lambda *args, **kwargs: run(*args, **moved)), \
                    unittest.mock.patch.object(jitter, "log"):
                edges, cpu, own = jitter.check_run(setup, plan, 0, [(0, 20 * PS)], "c")
            self.assertTrue(own)
            self.assertEqual([name for name, _ in calls], ["c", "c_own"])
            self.assertEqual(calls[1][1], [(None, 0, 0.0), (0, 1, 20 * PS), (0, 2, 20 * PS)])
            self.assertEqual(edges.shape, (3, 2))
        # without the sweep's time points the check runs its own
        plan.grids = [None, None]
        calls.clear()
        with unittest.mock.patch.object(jitter, "off_path_run", run), unittest.mock.patch.object(jitter, "log"):
            self.assertTrue(jitter.check_run(setup, plan, 0, [(0, 20 * PS)], "c")[2])

    def test_shared_restarts_run_again_on_a_split_grid(self):
        setup = HoldPathNodes().setup()
        plan = self.plan()
        group = jitter.make_group(setup, plan.nodes[0], 30 * PS, plan.spacing, 2)
        grid = np.arange(10) * setup.step
        cut = grid - 0.3125 * PS * (grid > 5 * setup.step)
        tries = []

        def run(setup, group, nodes, runs, name, times=None):
            tries.append((name, group))
            times += [grid] * (len(runs) - 1) + [cut if len(tries) < 3 else grid]
            return np.full((len(runs), 2), float(len(tries))), 5.0

        with unittest.mock.patch.object(jitter, "off_path_run", run), unittest.mock.patch.object(jitter, "log"):
            edges, cpu, used, count, first = jitter.agreeing_run(setup, group, plan.nodes, [(None, 0, 0.0), (0, 1, PS)],
                                                                 "x")
        self.assertEqual((edges[0, 0], cpu, count), (3.0, 15.0, 3))
        assert_allclose(first, grid)
        self.assertEqual([name for name, _ in tries], ["x", "x_1", "x_2"])
        self.assertIs(tries[0][1], group)
        time = setup.reference.waves["time"]
        assert_allclose((time[group.index] - time[used.index]) / setup.step, 2, atol=0.5)
        assert_allclose([(used.hold - group.hold) / PS, (used.stop - group.stop) / PS],
                        [(time[group.index] - time[used.index]) / PS] * 2)
        self.assertEqual(used.edges, group.edges)
        # the restart that agreed goes into the plan
        shifts_plan = self.plan()
        results = [(result[0], result[1], used, 3) for result in self.results()]
        jitter.off_path_shifts(shifts_plan, results)
        self.assertIs(shifts_plan.groups[0][0], used)

        def split(setup, group, nodes, runs, name, times=None):
            times += [grid, cut]
            return np.zeros((2, 2)), 5.0

        with unittest.mock.patch.object(jitter, "off_path_run", split), unittest.mock.patch.object(jitter, "log"), \
                self.assertRaisesRegex(Error, "in each of 4 tries"):
            jitter.agreeing_run(setup, group, plan.nodes, [(None, 0, 0.0), (0, 1, PS)], "x")

    def test_resolution_floor(self):
        self.assertEqual(jitter.RESOLVED_FLOORS, 16)
        self.assertTrue(jitter.resolved(1.6 * FS, 0.1 * FS))
        self.assertTrue(jitter.resolved(-1.6 * FS, 0.1 * FS))
        self.assertFalse(jitter.resolved(1.5 * FS, 0.1 * FS))
        self.assertTrue(jitter.resolved(1e-21, 0.0))
        for floor in (None, np.nan, -1e-18, "0.1"):
            with self.assertRaisesRegex(Error, "no resolution floor"):
                jitter.resolved(1 * FS, floor)

    def test_a_net_at_the_floor_is_bounded_not_dropped(self):
        # a kick of 1e-16 C moved the edge by 0.5 fs at most, under 16 floors of 0.1 fs: it enters at 1.6 fs a kick
        # on both edges over the whole cycle, and its ratio of 0.3 is not a failure
        node = jitter.Node("a", "xrutil.a", "cycle", 1e-16)
        found = jitter.window_response(node, np.array([30, 20, 10]) * PS, 10 * PS,
                                       np.array([[0.2, 0.1], [-0.5, 0.3], [0.1, 0.0]]) * FS)
        found.linearity = 0.3
        bound = jitter.cycle_bound(node, found, 0.1 * FS, 625 * PS)
        self.assertFalse(bound.resolved)
        assert_allclose(bound.response, np.full((jitter.OFF_PATH_KICKS, 1), 2 * 1.6 * FS / 1e-16))
        assert_allclose(bound.weight, np.full(jitter.OFF_PATH_KICKS, 625 * PS / jitter.OFF_PATH_KICKS))
        self.assertEqual(jitter.check_kicks({"a": bound}), [])

    def test_a_net_above_the_floor_keeps_its_check(self):
        # 20 fs on the second edge is the largest sensitivity, against 16 fs on the first
        node = jitter.Node("a", "xrutil.a", "cycle", 1e-16)
        found = jitter.window_response(node, np.array([30, 20, 10]) * PS, 10 * PS,
                                       np.array([[4, 20], [-16, 3], [1, 0]]) * FS)
        found.linearity = 2.3
        bound = jitter.cycle_bound(node, found, 0.1 * FS, 625 * PS)
        self.assertTrue(bound.resolved)
        assert_allclose(bound.response[:, 0], 2 * 20 * FS / 1e-16)
        self.assertIn("2.300 times", jitter.check_kicks({"a": bound})[0])
        found.linearity = 2.1
        self.assertEqual(jitter.check_kicks({"a": jitter.cycle_bound(node, found, 0.1 * FS, 625 * PS)}), [])
        with self.assertRaisesRegex(Error, "no resolution floor"):
            jitter.cycle_bound(node, found, np.nan, 625 * PS)

    def test_pump_at_and_above_the_floor(self):
        # lasting shift 2.5 fs: resolved over 0.1 fs floors, not over 0.2 fs ones, where it enters at 3.2 fs
        node = jitter.Node("vctrl", "xrutil.vctrl", "pump", 1e-16)
        measured = jitter.Response(np.array([[2.0, 3.0, 2.5]]) * FS / 1e-16, np.array([625 * PS]),
                                   2.5 * FS / 1e-16, 2.4, 3 * FS)
        self.assertIs(jitter.pump_bound(node, measured, 0.1 * FS), measured)
        self.assertIn("2.400 times", jitter.check_kicks({"vctrl": measured})[0])
        low = jitter.pump_bound(node, measured, 0.2 * FS)
        self.assertFalse(low.resolved)
        assert_allclose(np.array([low.plateau, *low.response[0]]) * 1e-16 / FS, [3.2] * 4)
        self.assertEqual(jitter.check_kicks({"vctrl": low}), [])

    def test_bounded_nets_stay_under_one_percent(self):
        shares = {"a": 0.99, "b": 1.0, "c": 3.0}
        self.assertEqual(jitter.bounded_net_reasons(shares, ["a"]), [])
        reasons = jitter.bounded_net_reasons(shares, ["b", "a"])
        self.assertEqual(len(reasons), 1)
        self.assertTrue(reasons[0].startswith("b: 1.00 % of the variance at its bound"))
        self.assertEqual([reason[0] for reason in jitter.bounded_net_reasons(shares, ["c", "b"])], ["c", "b"])
        self.assertEqual(jitter.bounded_net_reasons(shares, []), [])

    def test_a_missing_share_fails(self):
        for shares in ({"a": 0.2}, {"a": 0.2, "b": np.nan}, {"a": 0.2, "b": None}, {"a": 0.2, "b": "0.3"}):
            with self.assertRaisesRegex(Error, "for b$"):
                jitter.bounded_net_reasons(shares, ["b"])

    def test_kicked_and_bounded_nets(self):
        self.assertEqual(len(jitter.KICKED), len(jitter.NODES) - 1)
        self.assertNotIn("vctrl", jitter.KICKED)
        self.assertEqual(jitter.OFF_PATH, ["vcn", "vcp", "bias_nb", "bias_pb", "ibdl"])
        self.assertEqual(jitter.BOUNDED, jitter.OFF_PATH + ["vctrl"])

    def test_notes_name_the_nets_under_the_floor(self):
        responses = {label: jitter.Response(np.ones((1, 1)), np.ones(1), 0.0, 2.0, 0.0, resolved=label != "vcp")
                     for label in jitter.BOUNDED}
        notes = jitter.off_path_notes("1p6", 0.0123 * FS, responses)
        self.assertEqual(len(notes), 2)
        self.assertIn("floor read 0.0123 fs", notes[0])
        self.assertTrue(notes[1].startswith("1p6: vcp moved the hold edge by less than 16 floors"))
        responses["vcp"].resolved = True
        self.assertEqual(len(jitter.off_path_notes("1p6", 0.0, responses)), 1)


class BoundedRun(unittest.TestCase):
    """frequency_run on made-up runs: each kick moves the hold edge and every later one by a smooth function of its
    lead, the small kick of each shared restart moves it by a set floor, the nets off the hold path are quiet, and
    bias_nb's noise is scaled to land its bounded share on either side of one percent."""
    PERIOD = 625 * PS
    LAST = 3300 * PS

    def reference_run(self, setup, name):
        fast = [node for node in jitter.NODES if node.kind == "fast"]
        edges = {node.label: jitter.Edge(self.LAST - 300 * PS + index * 15 * PS, 10 * PS)
                 for index, node in enumerate(fast)}
        return jitter.Reference({"time": np.linspace(0, 3500 * PS, 3501)}, self.LAST % self.PERIOD, self.LAST,
                                edges, 3.0)

    def device_noise(self, corner, reference, period, tag):
        frequency = np.geomspace(1e3, 1e10, 50)
        scale = {label: 1e-9 for label in jitter.OFF_PATH} | {"bias_nb": self.scale}
        return {node.label: (frequency, np.full(50, 1e-24 * scale.get(node.label, 1.0))) for node in jitter.NODES}, 10.0

    @staticmethod
    def shift(node, multiple, lead):
        return multiple * node.charge * 3e3 * (0.2 + np.exp(-((lead - 100 * PS) / (100 * PS)) ** 2))

    def group_run(self, setup, group, kicks, name, step=None, times=None):
        if times is not None:
            times += [np.arange(10) * setup.step] * len(kicks)
        # vctrl's first edge lies ahead of its kick
        first = 1 if group.node.kind == "pump" else 0
        return np.array([[group.hold + self.shift(group.node, multiple, lead) * (edge >= first) + edge * setup.period
                          for edge in range(group.edges)] for multiple, lead in kicks]), 1.0

    def off_path_run(self, setup, group, nodes, runs, name, times=None):
        if times is not None:
            times += [np.arange(10) * setup.step] * len(runs)
        def shift(which, multiple, lead):
            if which is None:
                return 0.0
            scale = 1.0 if nodes[which].label != "bias_pb" else self.pb
            return scale * self.shift(nodes[which], multiple, lead) + self.floor * (multiple == jitter.FLOOR_MULTIPLE)
        return np.array([[group.hold + shift(*run) + edge * setup.period for edge in range(group.edges)]
                         for run in runs]), 2.0

    def run_with(self, scale, floor=0.01 * FS, pb=1.0):
        self.scale, self.floor, self.pb = scale, floor, pb
        corner = jitter.sim.Corner("ss", "ss", 0.665, 125.0)
        with unittest.mock.patch.object(jitter.duty, "bias_table", return_value=(None, 5.0)), \
                unittest.mock.patch.object(jitter.duty, "lock_point", return_value=(2, 0.3085, 0.1, [], 50.0)), \
                unittest.mock.patch.object(jitter, "reference_run", self.reference_run), \
                unittest.mock.patch.object(jitter, "device_noise", self.device_noise), \
                unittest.mock.patch.object(jitter, "group_run", self.group_run), \
                unittest.mock.patch.object(jitter, "off_path_run", self.off_path_run), \
                unittest.mock.patch.object(jitter.noise, "write_phase_noise"), \
                unittest.mock.patch.object(jitter, "log"):
            return jitter.frequency_run(corner, 1.6, False)

    def test_a_quiet_net_passes_at_its_bound(self):
        figures, _, reasons, notes = self.run_with(1e-9)
        self.assertEqual(figures["kicks_bias_nb_1p6"], jitter.OFF_PATH_KICKS)
        self.assertEqual(figures["kicks_vcn_1p6"], jitter.OFF_PATH_KICKS)
        self.assertLess(figures["share_bias_nb_1p6_pct"], jitter.MINOR_SHARE_PCT)
        assert_allclose(figures["floor_1p6_fs"], 0.01, rtol=1e-3)
        assert_allclose([figures["linearity_vctrl_1p6"], figures["linearity_vcn_1p6"]], [2.0, 2.0])
        self.assertEqual(figures["resolved_vcn_1p6"], 1)
        self.assertFalse([reason for reason in reasons if "needs its full sweep" in reason])
        self.assertEqual(len(notes), 1)

    def test_a_loud_net_at_its_bound_fails(self):
        figures, _, reasons, _ = self.run_with(1e3)
        self.assertGreater(figures["share_bias_nb_1p6_pct"], jitter.MINOR_SHARE_PCT)
        self.assertEqual([reason for reason in reasons if "needs its full sweep" in reason][0][:8], "bias_nb:")

    def test_a_net_in_the_floor_enters_at_the_floor(self):
        # bias_pb's kicks scaled far under the floor: its ratio is noise, so it is not checked, and its share comes
        # from 16 floors
        quiet, _, reasons, notes = self.run_with(1e-9, floor=1 * FS, pb=1e-6)
        self.assertEqual(quiet["resolved_bias_pb_1p6"], 0)
        self.assertFalse([reason for reason in reasons if reason.startswith("bias_pb")])
        self.assertIn("bias_pb", notes[1])
        louder, _, _, _ = self.run_with(1e-9, floor=2 * FS, pb=1e-6)
        assert_allclose(louder["share_bias_pb_1p6_ps"] / quiet["share_bias_pb_1p6_ps"], 2, rtol=0.02)


class Figures(unittest.TestCase):
    def test_numbers_and_labels_printed(self):
        with unittest.mock.patch("builtins.print") as printed:
            jitter.print_figures({"hold_rms_1p6_ps": 0.65349, "band_1p6": 2, "leading_source_1p6": "cond_x",
                                  "cpu_lock_1p6_s": np.float64(212.04)})
        self.assertEqual([call.args[0] for call in printed.call_args_list],
                         ["hold_rms_1p6_ps = 0.6535", "band_1p6 = 2", "leading_source_1p6 = cond_x",
                          "cpu_lock_1p6_s = 212"])

    def test_anything_else_fails(self):
        for value in ((1e-13, 3.5), None, [1.0], True):
            with self.assertRaises(Error):
                jitter.print_figures({"cpu_hold_1p6_s": value})


class NoiseDecks(unittest.TestCase):
    FLAT = ("n.xc.n1 mid in sn1 vss nmos_lvt l=20n nfin=2\n"
            "n.xc.n3 sn1 vcn rn1 vss nmos_lvt l=40n nfin=1\n"
            "r.xc.rn1 rn1 vss 2k\n"
            "n.xc.n19 out mid vss vss nmos_lvt l=20n nfin=1\n"
            "n.xt.n1 tmid out vss vss nmos_lvt l=20n nfin=1\n"
            "c.wire0 mid 0 0.15f\n")

    def test_stage_stops_at_gates(self):
        circuit = jitter.Circuit(self.FLAT)
        self.assertEqual(circuit.stage("mid"), {"mid", "sn1", "rn1"})
        self.assertEqual(circuit.stage("out"), {"out"})
        self.assertEqual(circuit.gates, {"in", "vcn", "mid", "out"})
        with self.assertRaises(Error):
            circuit.stage("nokit")

    def test_probe_moves_and_holds_replace_the_decks_own(self):
        text = jitter.probe_text(jitter.BIAS_NOISE, {"vprobe": 0.4}, "xbias.nb", {"vcn": 0.39, "vcp": 0.29})
        lines = text.split("\n")
        self.assertIn("itest 0 xbias.nb dc 0 ac 1", lines)
        self.assertIn("lfeed feed xbias.nb 1meg", lines)
        self.assertIn(".noise v(xbias.nb) itest dec 10 10k 2g", lines)
        self.assertFalse([line for line in lines if line.lower().startswith("vhold_")])
        self.assertLess(lines.index("vheld_1 vcp 0 0.29"), lines.index("vfeed feed 0 {vprobe}"))

    def test_every_kicked_net_is_a_net_of_its_noise_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            circuits = {deck: jitter.noise_circuit(deck, folder) for deck in (jitter.PATH_NOISE, jitter.BIAS_NOISE)}
        for node in jitter.NODES:
            deck, probe = jitter.noise_probe(node)
            self.assertIn(probe, circuits[deck].nets, node.label)
        self.assertEqual(jitter.noise_probe(jitter.BY_LABEL["cond_x"]), (jitter.PATH_NOISE, "xline.xcondh.x"))
        self.assertEqual(jitter.noise_probe(jitter.BY_LABEL["vcn"]), (jitter.BIAS_NOISE, "vcn"))
        path = circuits[jitter.PATH_NOISE]
        self.assertEqual(path.stage("xline.xcondh.x"), {"xline.xcondh.x", "xline.xcondh.xs"})
        self.assertEqual(path.stage("xline.ch"), {"xline.ch"})

    def test_path_deck_probes_the_first_stage_by_default(self):
        text = jitter.sim.deck_text(jitter.PATH_NOISE)
        self.assertRegex(text, r"(?m)^itest 0 xline\.xcondh\.x dc 0 ac 1$")
        lines = jitter.probe_text(jitter.PATH_NOISE, {"vprobe": 0.35}, "xline.ch", {"refh": 0.7}).split("\n")
        for line in ("lfeed feed xline.ch 1meg", "itest 0 xline.ch dc 0 ac 1", ".noise v(xline.ch) itest dec 10 10k 2g",
                     "vheld_0 refh 0 0.7"):
            self.assertIn(line, lines)
        self.assertFalse([line for line in lines if "xcondh.x" in line])

    def test_deck_without_a_test_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "probe.sp"
            deck.write_text("* probe\n.include ../build/bench/corner.inc\n.param vprobe=0.3\n"
                            ".noise v(a) itest dec 10 10k 2g\n.end\n")
            with self.assertRaisesRegex(Error, "no test source"):
                jitter.probe_text(deck, {}, "b", {})

    def test_each_stage_held_at_its_own_crossing(self):
        # refh rises and x falls over the run; the first stage is probed where x crosses half supply, 250 ps before
        # the hold edge, and the second where ch does, 231 ps before it
        last, period = 3300 * PS, 625 * PS
        time = np.arange(0, 3501) * PS
        calls = {}

        def noise_run(corner, deck, parameters, probe, held, name):
            calls[probe] = (deck, parameters, held)
            return np.array([1e3, 1e10]), np.array([1e-24, 1e-24]), 1.0

        with tempfile.TemporaryDirectory() as folder:
            circuits = [jitter.noise_circuit(deck, folder) for deck in (jitter.PATH_NOISE, jitter.BIAS_NOISE)]
            waves = {jitter.transient_name(net): np.full(time.size, 0.2)
                     for circuit in circuits for net in circuit.nets}
            ramp = 0.7 * time / time[-1]
            waves |= {"time": time, "xrutil.refh": ramp, "xrutil.xline.xcondh.x": 0.7 - ramp}
            edges = {node.label: jitter.Edge(last - 100 * PS, 5 * PS) for node in jitter.NODES if node.kind == "fast"}
            edges |= {"cond_x": jitter.Edge(last - 250 * PS, 6 * PS), "cond_out": jitter.Edge(last - 231 * PS, 6 * PS)}
            reference = jitter.Reference(waves, last % period, last, edges, 0.0)
            with unittest.mock.patch.object(jitter, "noise_run", noise_run), \
                    unittest.mock.patch.object(jitter.sim, "work_folder", return_value=Path(folder)):
                found, cpu = jitter.device_noise(jitter.sim.Corner("ss", "ss", 0.665, 125.0), reference, period, "1p6")
        self.assertEqual(set(found), set(jitter.BY_LABEL))
        self.assertEqual(cpu, len(jitter.NODES))
        deck, parameters, held = calls["xline.xcondh.x"]
        self.assertEqual(deck, jitter.PATH_NOISE)
        self.assertAlmostEqual(parameters["vprobe"], 0.3325)
        self.assertAlmostEqual(held["refh"], 0.7 * 3050 / 3500)
        self.assertNotIn("xline.xcondh.x", held)
        self.assertNotIn("xline.xcondh.xs", held)
        self.assertAlmostEqual(held["xline.xcondh.pdnb"], 0.2)
        _, _, held = calls["xline.ch"]
        self.assertAlmostEqual(held["xline.xcondh.x"], 0.7 - 0.7 * 3069 / 3500)
        self.assertAlmostEqual(held["refh"], 0.7 * 3069 / 3500)
        self.assertNotIn("xline.ch", held)

    def test_transient_names(self):
        self.assertEqual(jitter.transient_name("xline.xcondh.x"), "xrutil.xline.xcondh.x")
        self.assertEqual(jitter.transient_name("pdn"), "pdn")
        self.assertEqual(jitter.transient_name("clk_out"), "clk_out")



class NoiseRetry(unittest.TestCase):
    """noise_run reruns a probe with other ways to the operating point only where the run found none."""

    DECK = "* probe\n.option gminsteps=0\n.noise v(x) itest dec 10 1e4 1e9\n"

    def run_with(self, failures, deck=DECK):
        calls = []

        def fake_run(name, text, corner, seed, timeout_minutes, recovered_stepping):
            self.assertTrue(recovered_stepping)
            calls.append((name, text))
            if failures:
                raise jitter.sim.SimulationError(failures.pop(0))
            return jitter.sim.Result("", {}, Path("."), 0, 7.0)

        with unittest.mock.patch.object(jitter, "probe_text", return_value=deck), \
                unittest.mock.patch.object(jitter.sim, "run", fake_run), \
                unittest.mock.patch.object(jitter.noise, "read_density", return_value=([1.0], [2.0])), \
                unittest.mock.patch.object(jitter, "log"):
            found = jitter.noise_run(None, "deck", {}, "x", {}, "probe")
        return found, calls

    def test_first_way_alone_when_it_works(self):
        found, calls = self.run_with([])
        self.assertEqual(found, ([1.0], [2.0], 7.0))
        self.assertEqual(calls, [("probe", self.DECK)])

    def test_stepping_failure_runs_again(self):
        found, calls = self.run_with(["probe: Warning: source stepping failed; see probe.log"])
        self.assertEqual(found, ([1.0], [2.0], 7.0))
        self.assertEqual([name for name, _ in calls], ["probe", "probe_newton"])
        self.assertIn(".option gminsteps=0 srcsteps=0\n", calls[1][1])
        self.assertNotIn("noopiter", calls[1][1])

    def test_nonzero_exit_then_singular_matrix_runs_the_third_way(self):
        found, calls = self.run_with(["probe: ngspice exited with 1 after 'Warning: source stepping failed'",
                                      "probe_newton: ngspice exited with 1 after 'Warning: singular matrix:  check "
                                      "nodes n.xcomb.n46#di and vheld_77#branch'"])
        self.assertEqual(found, ([1.0], [2.0], 7.0))
        self.assertEqual([name for name, _ in calls], ["probe", "probe_newton", "probe_optran"])
        self.assertIn(".option gminsteps=0 srcsteps=0 noopiter\n", calls[2][1])

    def test_time_out_runs_the_next_way(self):
        found, calls = self.run_with(["probe: ngspice ran over 4 minutes"])
        self.assertEqual([name for name, _ in calls], ["probe", "probe_newton"])

    def test_other_failure_is_not_retried(self):
        with self.assertRaisesRegex(jitter.sim.SimulationError, "measure"):
            self.run_with(["probe: measure x failed; see probe.log"])

    def test_last_failure_fails(self):
        with self.assertRaisesRegex(jitter.sim.SimulationError, "probe_optran"):
            self.run_with(["probe: source stepping failed", "probe_newton: source stepping failed",
                           "probe_optran: ngspice ran over 4 minutes"])

    def test_deck_without_its_option_line_fails(self):
        with self.assertRaisesRegex(jitter.measure.MeasureError, "gminsteps"):
            self.run_with([], deck="* probe\n.noise v(x) itest dec 10 1e4 1e9\n")


FALLBACK_LABELS = ["inbuf_x", "fx", "reff", "outbuf_x", "outbuf_y1", "outbuf_y2", "outbuf_y3", "clk_out"]


def input_pulse(time, period, vdd):
    """The deck's input pulse: rising from CLOCK_DELAY, high for half a period, 37.5 ps edges."""
    phase = (time - jitter.CLOCK_DELAY) % period
    return vdd * np.interp(phase, [0, jitter.CLOCK_EDGE, period / 2, period / 2 + jitter.CLOCK_EDGE, period],
                           [0, 1, 1, 0, 0])


class FallbackPath(unittest.TestCase):
    PERIOD = 625 * PS
    # the input's sixth rise crosses half supply at 100.2 + 5 T + 18.75 ps, and the hold edge lies 40 ps later
    LAST = jitter.CLOCK_DELAY + 5 * PERIOD + jitter.CLOCK_EDGE / 2 + 40 * PS
    # each net's crossing before the hold edge
    BEFORE = {"inbuf_x": 75, "fx": 65, "reff": 55, "outbuf_x": 50, "outbuf_y1": 40, "outbuf_y2": 30, "outbuf_y3": 20,
              "clk_out": 0}

    def setup(self, fallback=True):
        edges = {label: jitter.Edge(self.LAST - before * PS, 5 * PS) for label, before in self.BEFORE.items()}
        reference = jitter.Reference({"time": np.arange(0, 4001) * PS}, self.LAST % self.PERIOD, self.LAST, edges, 0.0)
        return jitter.Setup(jitter.sim.Corner("ss", "ss", 0.665, 125.0), "1p6", self.PERIOD, jitter.FALLBACK_BAND,
                            jitter.FALLBACK_VCTRL, None, 2.5 * PS, jitter.plan_kicks(jitter.FALLBACK_NODES),
                            reference=reference, fallback=fallback)

    def test_the_edge_from_the_receiver_to_the_output(self):
        # the input rises: x falls, fx rises, reff and the select's x fall, y1 rises, y2 falls, y3 rises, clk_out falls
        nodes = jitter.FALLBACK_NODES
        self.assertEqual([node.label for node in nodes], FALLBACK_LABELS)
        self.assertEqual([node.net for node in nodes],
                         ["xrutil.xinbuf.x", "xrutil.xinbuf.fx", "xrutil.reff", "xrutil.xoutbuf.x", "xrutil.xoutbuf.y1",
                          "xrutil.xoutbuf.y2", "xrutil.xoutbuf.y3", "clk_out"])
        self.assertEqual([node.rising for node in nodes], [False, True, False, False, True, False, True, False])
        for node in nodes:
            self.assertEqual((node.kind, node.cells, node.edges), ("fast", jitter.FALLBACK_PATH, 1), node.label)
            self.assertGreater(node.charge, 0)
        self.assertEqual(jitter.FALLBACK_PATH, ("xrutil.xinbuf.", "xrutil.xoutbuf."))

    def test_normal_nets_keep_the_hold_path(self):
        for label in ("inbuf_x", "outbuf_x", "clk_out"):
            self.assertEqual(jitter.BY_LABEL[label].cells, jitter.HOLD_PATH)
        self.assertEqual(jitter.BY_LABEL["vcn"].cells, jitter.BIAS_PATH)
        self.assertIs(self.setup(fallback=False).nodes, jitter.NODES)
        self.assertIs(self.setup().nodes, jitter.FALLBACK_NODES)
        self.assertEqual(jitter.plan_kicks(jitter.FALLBACK_NODES),
                         {label: jitter.FAST_KICKS for label in FALLBACK_LABELS})
        self.assertEqual(jitter.plan_kicks(), jitter.plan_kicks(jitter.NODES))

    def test_windows_end_on_the_next_fallback_net(self):
        # inbuf_x: from 75 + 7.5 + 10 ps to 4 ps past fx's crossing at 65 ps, so 92.5 to 60 ps on 2.5 ps steps, 14
        # kicks; reff runs on past the select's x to 4 ps past y1's crossing at 40 ps, 72.5 to 35 ps
        setup = self.setup()
        window = jitter.window_plan(setup, jitter.FALLBACK_NODES[0])
        assert_allclose([window.before[0] / PS, window.before[-1] / PS, window.before.size], [92.5, 60, 14])
        window = jitter.window_plan(setup, jitter.FALLBACK_NODES[2])
        assert_allclose([window.before[0] / PS, window.before[-1] / PS, window.before.size], [72.5, 35, 16])
        # clk_out keeps its 50 ps lead, and its window ends 4 ps past its own crossing
        window = jitter.window_plan(setup, jitter.FALLBACK_NODES[-1])
        assert_allclose([window.before[0] / PS, window.before[-1] / PS], [67.5, -5])

    def test_every_fallback_net_is_a_net_of_the_path_noise_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            circuit = jitter.noise_circuit(jitter.PATH_NOISE, folder)
        for node in jitter.FALLBACK_NODES:
            deck, probe = jitter.noise_probe(node)
            self.assertEqual(deck, jitter.PATH_NOISE)
            self.assertIn(probe, circuit.nets, node.label)
        self.assertEqual(circuit.stage("xinbuf.fx"), {"xinbuf.fx"})
        self.assertEqual(circuit.stage("reff"), {"reff"})
        self.assertEqual(jitter.noise_probe(jitter.FALLBACK_NODES[2]), (jitter.PATH_NOISE, "reff"))


class FallbackDeck(unittest.TestCase):
    def test_parameters(self):
        normal = FallbackPath().setup(fallback=False)
        normal.band, normal.vlock = 2, 0.3085
        self.assertEqual(jitter.deck_parameters(normal, 2.5 * PS, 1e-9), {"period": 625 * PS, "band0": 0, "band1": 1,
                                                                          "vlock": 0.3085, "tstep": 2.5 * PS,
                                                                          "tstop": 1e-9})
        found = jitter.deck_parameters(FallbackPath().setup(), 2.5 * PS, 1e-9)
        self.assertEqual({key: found[key] for key in ("band0", "band1", "vlock", "fb", "pdn")},
                         {"band0": 0, "band1": 0, "vlock": 0.31, "fb": 1, "pdn": 1})

    def test_plain_deck_defaults_to_normal_mode(self):
        lines = jitter.sim.deck_text(jitter.DECK).split("\n")
        self.assertIn(".param period=312.5p band0=0 band1=0 vlock=0.31 fb=0 pdn=0", lines)
        self.assertIn("vfb_code fb_code 0 {fb*vdd}", lines)
        self.assertIn("vpdn_code pdn_code 0 {pdn*vdd}", lines)
        self.assertIn(".ic v(xrutil.xcomb.ltb)={fb*vdd} v(xrutil.xoutbuf.mb)={fb*vdd}", lines)

    def test_fallback_deck_has_no_bias_table(self):
        setup = FallbackPath().setup()
        text = jitter.deck_text(setup, jitter.reference_cycles(setup))
        self.assertIn(".param period=6.25e-10 band0=0 band1=0 vlock=0.31 fb=1 pdn=1", text.split("\n"))
        self.assertRegex(text, r"(?m)^\.param tstep=2\.5e-12 tstop=4\.0625e-09$")
        self.assertNotIn("xrutil.vcn", text)

    def test_reference_settles_in_fallback(self):
        # 2.5 ns is 4 periods at 1.6 GHz and 8 at 3.2 GHz, then two more; normal mode keeps its 5
        setup = FallbackPath().setup()
        self.assertEqual(jitter.reference_cycles(setup), 6)
        setup.period = 312.5 * PS
        self.assertEqual(jitter.reference_cycles(setup), 10)
        setup.fallback = False
        self.assertEqual(jitter.reference_cycles(setup), jitter.SETTLE_CYCLES + 2)

    def test_restart_keeps_fallback(self):
        setup = FallbackPath().setup()
        setup.reference.waves = {"time": np.arange(0, 4001) * PS, "xrutil.reff": np.full(4001, 0.3),
                                 "xrutil.xinbuf.n1#d": np.zeros(4001)}
        text = jitter.restart_text(setup, 3000, 100 * PS, "", ".control\n.endc\n")
        lines = text.split("\n")
        self.assertIn(".param period=6.25e-10 band0=0 band1=0 vlock=0.31 fb=1 pdn=1", lines)
        self.assertEqual([line for line in lines if line.startswith(".ic")], [".ic v(xrutil.reff)=0.3"])
        self.assertTrue(any(line.startswith("vclk clk_src 0 pwl(0 ") for line in lines))

    def test_whole_top_restart_is_not_cut(self):
        setup = FallbackPath().setup()
        edits = []

        def run(name, text, corner, seed, timeout_minutes, edit):
            edits.append(edit)
            np.savetxt(Path(self.folder) / "kick0.dat", np.column_stack([[0, 90 * PS, 110 * PS, 200 * PS],
                                                                         [0.665, 0.665, 0, 0]]))
            return jitter.sim.Result("", {}, Path(self.folder), 0, 1.0)

        group = jitter.Group(jitter.FALLBACK_NODES[2], 10, 100 * PS, 120 * PS, 2.5 * PS)
        with tempfile.TemporaryDirectory() as self.folder, \
                unittest.mock.patch.object(jitter.sim, "run", run), \
                unittest.mock.patch.object(jitter.sim, "deck_text", return_value=HoldPathNodes.DECK):
            jitter.group_run(setup, group, [(0, 0.0)], "cut")
            jitter.group_run(setup, group, [(0, 0.0)], "whole", whole=True)
        self.assertTrue(callable(edits[0]))
        self.assertIsNone(edits[1])


class FallbackEdge(unittest.TestCase):
    PERIOD = 625 * PS
    VDD = 0.665

    def waves(self, delay=40 * PS, inverted=True, select=VDD):
        time = np.arange(0, 4001) * PS
        clk_in = input_pulse(time, self.PERIOD, self.VDD)
        later = input_pulse(time - delay, self.PERIOD, self.VDD)
        return {"time": time, "clk_in": clk_in, "clk_out": self.VDD - later if inverted else later,
                "xrutil.xoutbuf.m": np.full(time.size, select)}

    def last_fall(self, waves):
        return jitter.measure.crossings(waves["time"], waves["clk_out"], self.VDD / 2, rising=False)[-1]

    def test_hold_edge_follows_the_input_rise(self):
        waves = self.waves()
        delay = jitter.fallback_edge(waves, self.last_fall(waves), self.PERIOD, self.VDD)
        assert_allclose(delay / PS, 40, atol=0.01)
        waves = self.waves(delay=95 * PS)
        assert_allclose(jitter.fallback_edge(waves, self.last_fall(waves), self.PERIOD, self.VDD) / PS, 95, atol=0.01)

    def test_output_in_phase_with_the_input_fails(self):
        waves = self.waves(inverted=False)
        with self.assertRaisesRegex(Error, "follows the input's fall"):
            jitter.fallback_edge(waves, self.last_fall(waves), self.PERIOD, self.VDD)

    def test_select_not_in_fallback_fails(self):
        waves = self.waves(select=0.0)
        with self.assertRaisesRegex(Error, "not in fallback"):
            jitter.fallback_edge(waves, self.last_fall(waves), self.PERIOD, self.VDD)
        waves = self.waves()
        waves["xrutil.xoutbuf.m"][3500:3510] = 0.1
        with self.assertRaisesRegex(Error, "not in fallback"):
            jitter.fallback_edge(waves, self.last_fall(waves), self.PERIOD, self.VDD)

    def test_missing_or_early_nodes_fail(self):
        waves = self.waves()
        last = self.last_fall(waves)
        for net in ("clk_in", "xrutil.xoutbuf.m"):
            with self.subTest(net=net), self.assertRaisesRegex(Error, net):
                jitter.fallback_edge({key: value for key, value in waves.items() if key != net}, last, self.PERIOD,
                                     self.VDD)
        with self.assertRaisesRegex(Error, "no input rise"):
            jitter.fallback_edge(waves, 50 * PS, self.PERIOD, self.VDD)


class FallbackBudget(unittest.TestCase):
    FIN = 1.6e9

    def responses(self, labels=FALLBACK_LABELS):
        return {label: jitter.Response(np.array([[1e3]]), np.array([2 * PS]), 0.0, 2.0, 1e-13) for label in labels}

    def densities(self, labels=FALLBACK_LABELS, level=4e-24):
        frequency = np.geomspace(1e3, 1e10, 50)
        return {label: (frequency, np.full(50, level)) for label in labels}

    def test_white_source_known_answer(self):
        # one kick of 1 fs per aC standing for 2 ps, white 4e-24 A^2/Hz: T S w r^2 over 10 kHz to fin/2
        sources = jitter.fallback_sources(self.responses(), self.densities())
        self.assertFalse([source for source in sources if source.common])
        self.assertEqual([source.name for source in sources], FALLBACK_LABELS)
        _, _, variances = jitter.noise.budget(sources, self.FIN, jitter.NO_LOOP)
        expected = 625 * PS * 4e-24 * 2 * PS * 1e6 * (self.FIN / 2 - 1e4)
        assert_allclose(variances["reff"], expected, rtol=1e-9)
        _, total = jitter.noise.shares(variances)
        assert_allclose(total, math.sqrt(8 * expected), rtol=1e-9)

    def test_no_loop_filters_any_source(self):
        # a 1/f source, which the loop's high-pass would cut, comes out the same at any loop gain
        frequency = np.geomspace(1e3, 1e10, 50)
        densities = {label: (frequency, 1e-24 * (1 + 1e8 / frequency)) for label in FALLBACK_LABELS}
        sources = jitter.fallback_sources(self.responses(), densities)
        _, _, open_loop = jitter.noise.budget(sources, self.FIN, jitter.NO_LOOP)
        _, _, loop = jitter.noise.budget(sources, self.FIN, 0.3)
        self.assertEqual(open_loop, loop)
        common = [jitter.noise.Source(source.name, source.response, source.weight, source.frequency, source.density,
                                      common=True) for source in sources]
        _, _, filtered = jitter.noise.budget(common, self.FIN, 0.3)
        self.assertLess(filtered["reff"], 0.9 * open_loop["reff"])

    def test_missing_net_fails(self):
        with self.assertRaisesRegex(Error, "reff"):
            jitter.fallback_sources(self.responses([label for label in FALLBACK_LABELS if label != "reff"]),
                                    self.densities())
        with self.assertRaisesRegex(Error, "clk_out"):
            jitter.fallback_sources(self.responses(), self.densities(FALLBACK_LABELS[:-1]))

    def test_whole_top_comparison(self):
        # the cut restarts read 1 fs high on the 200 fs kick: 0.5 % of the peak
        cut, whole = np.array([10, 201, 50]) * FS, np.array([10, 200, 50]) * FS
        found = jitter.whole_top_figures("reff", "1p6", cut, whole)
        assert_allclose([found["whole_top_reff_1p6_max_fs"], found["whole_top_reff_1p6_max_pct"]], [1, 0.5])
        assert_allclose(found["whole_top_reff_1p6_square_pct"], 100 * ((100 + 201 ** 2 + 2500) / 42600 - 1))
        found = jitter.whole_top_figures("reff", "1p6", whole, cut)
        assert_allclose(found["whole_top_reff_1p6_max_pct"], 100 / 201)
        for bad in ((cut[:2], whole), (cut, np.zeros(3)), (cut, np.array([1, np.nan, 2]) * FS)):
            with self.assertRaises(Error):
                jitter.whole_top_figures("reff", "1p6", *bad)


class FallbackRun(unittest.TestCase):
    """fallback_run on made-up runs: each net's kick moves the hold edge by a Gaussian of its lead, centred 5 ps ahead
    of its crossing and twice as high on reff, and the whole top reads a set factor of the cut restarts' shift."""

    def reference_run(self, setup, name):
        self.assertTrue(setup.fallback)
        self.assertEqual(setup.table, None)
        time = np.arange(0, 4001) * PS
        path = FallbackPath()
        waves = {"time": time, "clk_in": input_pulse(time, path.PERIOD, 0.665),
                 "xrutil.xoutbuf.m": np.full(time.size, 0.665), "xrutil.vctrl": np.full(time.size, 0.305)}
        edges = {label: jitter.Edge(path.LAST - before * PS, 5 * PS) for label, before in path.BEFORE.items()}
        return jitter.Reference(waves, path.LAST % path.PERIOD, path.LAST, edges, 3.0)

    def device_noise(self, corner, reference, period, tag, nodes, name):
        self.assertEqual((nodes, name), (jitter.FALLBACK_NODES, "jitter_fallback"))
        frequency = np.geomspace(1e3, 1e10, 50)
        return {node.label: (frequency, np.full(50, 1e-24)) for node in nodes}, 10.0

    def group_run(self, setup, group, kicks, name, step=None, times=None, whole=False):
        centre = FallbackPath.BEFORE[group.node.label] * PS + 5 * PS

        def shift(multiple, lead):
            bend = self.bend if multiple == 2 and group.node.label == "reff" else 1.0
            scale = (self.whole if whole else 1.0) * (2.0 if group.node.label == "reff" else 1.0)
            return bend * scale * multiple * group.node.charge * 1e3 * np.exp(-((lead - centre) / (5 * PS)) ** 2)

        return np.array([[group.hold + shift(multiple, lead)] for multiple, lead in kicks]), 1.0

    def run_with(self, bend=1.0, whole=1.0, compared=(), step_check=False):
        self.bend, self.whole = bend, whole
        corner = jitter.sim.Corner("ss", "ss", 0.665, 125.0)
        searched = AssertionError("no lock search in fallback")
        with unittest.mock.patch.object(jitter.duty, "bias_table", side_effect=searched), \
                unittest.mock.patch.object(jitter.duty, "lock_point", side_effect=searched), \
                unittest.mock.patch.object(jitter, "reference_run", self.reference_run), \
                unittest.mock.patch.object(jitter, "device_noise", self.device_noise), \
                unittest.mock.patch.object(jitter, "group_run", self.group_run), \
                unittest.mock.patch.object(jitter.noise, "write_phase_noise"), \
                unittest.mock.patch.object(jitter, "log"):
            return jitter.fallback_run(corner, 1.6, step_check, 1, compared)

    def test_figures_of_a_clean_run(self):
        figures, total, reasons, notes = self.run_with()
        self.assertEqual(reasons, [])
        self.assertEqual((figures["band_1p6"], figures["vctrl_1p6_mv"]), (0, 310))
        assert_allclose([figures["vctrl_end_1p6_mv"], figures["hold_delay_1p6_ps"]], [305, 40], atol=0.01)
        shares = [figures[f"share_{label}_1p6_ps"] for label in FALLBACK_LABELS]
        assert_allclose(total, math.sqrt(sum(share ** 2 for share in shares)), rtol=1e-9)
        assert_allclose(figures["hold_rms_1p6_ps"], total)
        # every net has the same noise, and reff twice the others' sensitivity
        self.assertEqual(figures["leading_source_1p6"], "reff")
        self.assertGreater(figures["share_reff_1p6_pct"], 30)
        self.assertNotIn("share_refh_1p6_ps", figures)
        self.assertNotIn("share_vctrl_1p6_ps", figures)
        for label in FALLBACK_LABELS:
            assert_allclose(figures[f"linearity_{label}_1p6"], 2.0)
            self.assertLess(figures[f"window_end_{label}_1p6_pct"], jitter.WINDOW_END_SHARE * 100)
        self.assertEqual(figures["cpu_s_1p6"], figures["cpu_reference_noise_1p6_s"] + figures["cpu_fallback_path_1p6_s"]
                         + figures["cpu_checks_1p6_s"])
        self.assertIn("40.0 ps after the input's rising edge", notes[0])
        # the line's 2.5 ps step at 1.6 GHz gives way to the fallback path's own
        self.assertEqual(figures["step_1p6_ps"], 1.25)

    def test_a_bent_kick_is_a_miss(self):
        _, _, reasons, _ = self.run_with(bend=1.25)
        self.assertEqual(len(reasons), 1)
        self.assertTrue(reasons[0].startswith("reff: twice the charge gave 2.500 times"))

    def test_whole_top_within_and_beyond_its_tolerance(self):
        figures, _, reasons, _ = self.run_with(whole=1 / 1.002, compared=("reff", "outbuf_y2"))
        assert_allclose([figures["whole_top_reff_1p6_max_pct"], figures["whole_top_outbuf_y2_1p6_max_pct"]],
                        [0.2, 0.2], rtol=1e-6)
        self.assertEqual(reasons, [])
        self.assertGreater(figures["cpu_whole_top_1p6_s"], 0)
        _, _, reasons, _ = self.run_with(whole=1.05, compared=("reff",))
        self.assertEqual(len(reasons), 1)
        self.assertTrue(reasons[0].startswith("reff: a kick's shift on the cut restarts lies"))

    def test_half_step_on_its_nets(self):
        figures, _, reasons, _ = self.run_with(step_check=True)
        for label in jitter.FALLBACK_STEP_CHECK:
            assert_allclose(figures[f"half_step_{label}_1p6_square_pct"], 0, atol=1e-9)
        self.assertEqual(reasons, [])


class RunFrequencies(unittest.TestCase):
    def run_all(self, rms, reasons=()):
        options = argparse.Namespace(step_check=True)
        calls = []

        def run(frequency_ghz, check):
            calls.append((frequency_ghz, check))
            tag = jitter.tag_of(frequency_ghz)
            return {f"cpu_s_{tag}": 10.0}, rms[tag], list(reasons), []

        output = io.StringIO()
        with unittest.mock.patch.dict(jitter.os.environ, {}, clear=False), contextlib.redirect_stdout(output):
            jitter.os.environ.pop("SIGNOFF_FIN", None)
            jitter.run_frequencies(run, options, "fallback ")
        return calls, output.getvalue()

    def test_worst_frequency_in_either_order_and_the_check_at_the_highest(self):
        for rms, tag in (({"1p6": 0.3, "3p2": 0.2}, "1p6"), ({"1p6": 0.2, "3p2": 0.3}, "3p2")):
            calls, text = self.run_all(rms)
            self.assertEqual(calls, [(1.6, False), (3.2, True)])
            self.assertIn("hold_rms_ps = 0.3\n", text)
            self.assertIn(f"hold_rms_worst_frequency = {tag}\n", text)
            self.assertIn("cpu_s = 20\n", text)
            self.assertIn("every share are fallback estimates", text)

    def test_a_run_with_reasons_fails(self):
        with self.assertRaisesRegex(Error, "1p6: a reason; 3p2: a reason"):
            self.run_all({"1p6": 0.3, "3p2": 0.2}, ["a reason"])


class FallbackOptions(unittest.TestCase):
    def parse(self, *words):
        """The runner and options that main hands to run_frequencies, and the fallback and normal runs it calls."""
        with unittest.mock.patch.object(jitter.sys, "argv", ["jitter.py", *words]), \
                unittest.mock.patch.object(jitter, "run_frequencies") as frequencies, \
                unittest.mock.patch.object(jitter, "fallback_run") as fallback, \
                unittest.mock.patch.object(jitter, "frequency_run") as normal, \
                unittest.mock.patch.object(jitter.sim, "current_corner", return_value="corner"), \
                unittest.mock.patch("sys.stderr"):
            jitter.main()
            run, options = frequencies.call_args.args[:2]
            run(1.6, False)
        return options, fallback, normal

    def test_fallback_runs_its_own_run(self):
        options, fallback, normal = self.parse("--fallback", "--whole-top", "reff", "--whole-top", "outbuf_y1")
        self.assertEqual(options.whole_top, ["reff", "outbuf_y1"])
        self.assertEqual(fallback.call_args.args, ("corner", 1.6, False, jitter.WORKERS, ["reff", "outbuf_y1"]))
        normal.assert_not_called()
        options, fallback, normal = self.parse()
        fallback.assert_not_called()
        self.assertEqual(normal.call_args.args, ("corner", 1.6, False, jitter.WORKERS))

    def test_whole_top_needs_fallback_and_a_fallback_net(self):
        for words in (("--whole-top", "reff"), ("--fallback", "--whole-top", "refh")):
            with self.subTest(words=words), self.assertRaises(SystemExit):
                self.parse(*words)


if __name__ == "__main__":
    unittest.main()
