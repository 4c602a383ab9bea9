"""Known-answer tests of the hold-edge noise budget and of the jitter bench's own measurements."""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np
from numpy.testing import assert_allclose

from bench import jitter

measure, noise = jitter.measure, jitter.noise

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FIN = 1e9
PERIOD = 1 / FIN
Error = measure.MeasureError

# A fast node whose kicks each move the edge by 20 fs per aC over ten 1 ps kicks: Gamma = 2e4 s/C across a 10 ps
# window, so integral(Gamma) = 2e-7 s^2/C and integral(Gamma^2) = 4e-3 s^3/C^2.
GAMMA = 2e4
KICKS = 10
SPACING = 1e-12
WHITE = 4e-24


def flat(density=WHITE):
    return np.array([1e3, 1e10]), np.array([density, density])


def fast(name="node", density=None, **options):
    frequency, values = density or flat()
    return noise.Source(name, np.full((KICKS, 1), GAMMA), np.full(KICKS, SPACING), frequency, values, **options)


class WhitePart(unittest.TestCase):
    def test_rms_is_half_the_density_times_integral_of_gamma_squared(self):
        # (S_w / 2) integral(Gamma^2) = 2e-24 * 4e-3 = 8e-27 s^2, less the share below 10 kHz
        _, _, variances = noise.budget([fast()], FIN, alpha=0.2)
        assert_allclose(variances["node"], 8e-27 * (1 - 1e4 / (FIN / 2)), rtol=1e-6)

    def test_spectrum_is_flat_at_t_s_w_integral_of_gamma_squared(self):
        spectrum = noise.edge_spectrum(fast(), np.array([1e5, 1e8]), PERIOD, FIN / 2, corner=1e6)
        assert_allclose(spectrum, [1e-9 * WHITE * 4e-3] * 2, rtol=1e-9)


class FlickerPart(unittest.TestCase):
    def test_slow_noise_takes_the_square_of_integral_gamma(self):
        # density 1e-22 at 1 MHz and 4e-24 (white) at fin/2: (2e-7)^2 * (1e-22 - 4e-24) + 1e-9 * 4e-24 * 4e-3
        table = (np.array([1e4, 1e6, 5e8]), np.array([1e-20, 1e-22, WHITE]))
        spectrum = noise.edge_spectrum(fast(density=table), np.array([1e6]), PERIOD, FIN / 2, corner=1e3)
        assert_allclose(spectrum, [4e-14 * 9.6e-23 + 1.6e-35], rtol=1e-9)

    def test_one_over_f_integrates_to_a_logarithm(self):
        # S = S_w + K / f from 10 kHz up: the excess over S(fin/2) integrates to K (ln(5e4) - (1 - 2e-5))
        frequency = np.geomspace(1e4, 5e8, 400)
        constant = 1e-14
        source = fast(density=(frequency, WHITE + constant / frequency))
        _, _, variances = noise.budget([source], FIN, alpha=0.2)
        white = (WHITE + constant / 5e8) / 2 * 4e-3 * (1 - 2e-5)
        slow = 4e-14 * constant * (math.log(5e4) - (1 - 2e-5))
        assert_allclose(variances["node"], white + slow, rtol=2e-3)


class Loop(unittest.TestCase):
    def test_highpass_corner(self):
        assert_allclose(noise.loop_corner(0.2, FIN), 0.2e9 / (2 * math.pi))
        assert_allclose(noise.loop_highpass(np.array([1e6, 1e8]), 1e6), [0.5, 1e4 / (1e4 + 1)])

    def test_common_white_noise_loses_what_the_loop_corrects(self):
        # T S_w integral(Gamma^2) times the integral of f^2 / (f^2 + fL^2) from 10 kHz to fin/2
        corner = noise.loop_corner(0.2, FIN)
        band = (5e8 - 1e4) - corner * (math.atan(5e8 / corner) - math.atan(1e4 / corner))
        _, _, variances = noise.budget([fast(common=True)], FIN, alpha=0.2)
        assert_allclose(variances["node"], 1e-9 * WHITE * 4e-3 * band, rtol=1e-3)

    def test_a_lasting_shift_is_lowpassed(self):
        # one kick a cycle on a node that keeps its charge: h / (1 - exp(-j w T)) against the loop's high-pass
        plateau = 300.0
        source = noise.Source("vctrl", [[plateau]], [PERIOD], *flat(), common=True, plateau=plateau)
        corner = noise.loop_corner(0.2, FIN)
        frequency = np.array([1e6, 3e7])
        spectrum = noise.edge_spectrum(source, frequency, PERIOD, FIN / 2, corner)
        exact = (PERIOD ** 2 * WHITE * plateau ** 2 / (4 * np.sin(np.pi * frequency * PERIOD) ** 2)
                 * frequency ** 2 / (frequency ** 2 + corner ** 2))
        assert_allclose(spectrum, exact, rtol=1e-9)
        # with a corner far below fin, the band's integral is S_w h^2 / (4 pi^2 fL) (atan(f2 / fL) - atan(f1 / fL))
        _, _, variances = noise.budget([source], FIN, alpha=0.02)
        corner = noise.loop_corner(0.02, FIN)
        lowpass = WHITE * plateau ** 2 / (4 * math.pi ** 2 * corner) * (math.atan(5e8 / corner) - math.atan(1e4 / corner))
        assert_allclose(variances["vctrl"], lowpass, rtol=0.01)

    def test_switched_source_scales_white_by_duty_and_slow_by_its_square(self):
        table = (np.array([1e4, 1e6, 5e8]), np.array([1e-20, 1e-22, WHITE]))
        spectrum = noise.edge_spectrum(fast(density=table, duty=0.1), np.array([1e6]), PERIOD, FIN / 2, corner=1e3)
        assert_allclose(spectrum, [0.01 * 4e-14 * 9.6e-23 + 0.1 * 1.6e-35], rtol=1e-9)

    def test_later_edges_add_coherently(self):
        # the same response split over the kicked edge and the next adds the same slow noise, at low frequency
        table = (np.array([1e4, 5e8]), np.array([1e-18, WHITE]))
        whole = fast(density=table)
        split = noise.Source("node", np.full((KICKS, 2), GAMMA / 2), np.full(KICKS, SPACING), *table)
        where = np.array([2e4])
        assert_allclose(noise.edge_spectrum(split, where, PERIOD, FIN / 2, 1e3),
                        noise.edge_spectrum(whole, where, PERIOD, FIN / 2, 1e3), rtol=1e-3)


class Figures(unittest.TestCase):
    def test_shares(self):
        for variances in ({"a": 4.0, "b": 1.0}, {"b": 1.0, "a": 4.0}):
            parts, total = noise.shares(variances)
            assert_allclose(total, math.sqrt(5))
            assert_allclose(parts["a"], (2.0, 80.0))
            assert_allclose(parts["b"], (1.0, 20.0))

    def test_worst_and_leading_in_both_orders(self):
        self.assertEqual(noise.worst({"1p6": 0.3, "3p2": 0.4}), ("3p2", 0.4))
        self.assertEqual(noise.worst({"3p2": 0.4, "1p6": 0.3}), ("3p2", 0.4))
        self.assertEqual(noise.worst({"1p6": 0.4, "3p2": 0.3}), ("1p6", 0.4))
        self.assertEqual(noise.leading({"x": 1.0, "y": 2.0}), "y")
        self.assertEqual(noise.leading({"y": 2.0, "x": 1.0}), "y")

    def test_phase_noise(self):
        # (2 pi 1 GHz)^2 * 1e-30 / 2 = 1.974e-11, -107.05 dBc/Hz
        assert_allclose(noise.phase_noise(1e-30, FIN), -107.0466, atol=1e-4)

    def test_phase_noise_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "phase_noise.csv"
            noise.write_phase_noise(path, np.array([1e4, 1e5]), {"a": np.array([1e-30, 1e-30]),
                                                                 "b": np.array([1e-30, 3e-30])}, FIN)
            rows = path.read_text().split("\n")
        self.assertEqual(rows[0], "offset_hz,a_dbc_hz,b_dbc_hz,total_dbc_hz")
        self.assertEqual(rows[2], "100000,-107.047,-102.275,-101.026")

    def test_nothing_to_pick_or_share_fails(self):
        with self.assertRaises(Error):
            noise.worst({})
        with self.assertRaises(Error):
            noise.shares({"a": 0.0})


class BadInput(unittest.TestCase):
    def test_missing_noise_table(self):
        with self.assertRaises(Error):
            noise.read_density(CASES / "noise_missing.dat", "x")

    def test_garbled_noise_tables(self):
        for name in ("text.dat", "noise_negative.dat", "noise_backwards.dat", "ragged.dat"):
            with self.subTest(name), self.assertRaises(Error):
                noise.read_density(CASES / name, "x")

    def test_noise_table(self):
        frequency, density = noise.read_density(CASES / "noise_node.dat", "x")
        assert_allclose(frequency, [1e4, 1e6, 1e8, 1e10])
        assert_allclose(density, [1e-20, 1e-22, 4e-24, 4e-24])

    def test_a_table_short_of_fin_over_2_fails(self):
        source = fast(density=(np.array([1e4, 1e8]), np.array([WHITE, WHITE])))
        with self.assertRaises(Error):
            noise.budget([source], FIN, alpha=0.2)

    def test_bad_kick_tables(self):
        with self.assertRaises(Error):
            noise.Source("x", np.ones((3, 1)), np.ones(2), *flat())
        with self.assertRaises(Error):
            noise.Source("x", [[np.nan]], [1e-12], *flat())
        with self.assertRaises(Error):
            noise.Source("x", [[1.0]], [0.0], *flat())


# ---------------------------------------------------------------- the bench's measurements

def raw_file(folder, names, table, flags="real"):
    header = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: " + flags + "\n"
              f"No. Variables: {len(names)}\nNo. Points: {table.shape[0]}\nVariables:\n" +
              "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n" for index, name in enumerate(names)) +
              "Binary:\n")
    path = Path(folder) / "test.raw"
    path.write_bytes(header.encode() + np.asarray(table, "<f8").tobytes())
    return path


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
        # crossing at 44 ps before it, one 1 ps step apart
        edge = jitter.Edge(-50 * PS, 10 * PS)
        before, spacing = jitter.kick_window(edge, -44 * PS, 1 * PS)
        assert_allclose([before[0] / PS, before[-1] / PS, spacing / PS, before.size], [75, 40, 1, 36])

    def test_narrow_window_widens_and_wide_one_spreads(self):
        edge = jitter.Edge(-50 * PS, 2 * PS)
        before, _ = jitter.kick_window(edge, -50 * PS, 2 * PS)
        self.assertEqual(before.size, jitter.LEAST_KICKS)
        before, spacing = jitter.kick_window(jitter.Edge(-300 * PS, 100 * PS), 0.0, 1 * PS)
        self.assertLessEqual(before.size, jitter.MOST_KICKS)
        assert_allclose(spacing / PS, 10)

    def test_whole_cycle(self):
        before, spacing = jitter.cycle_kicks(312.5 * PS, 1.5625 * PS)
        assert_allclose(spacing / PS, 15.625)
        assert_allclose(before[[0, -1]] / PS, [7.8125, 304.6875])
        before, spacing = jitter.cycle_kicks(625 * PS, 2.5 * PS)
        assert_allclose([before.size, spacing / PS, before[-1] / PS], [25, 25, 612.5])


class Kicks(unittest.TestCase):
    def test_pulses_carry_the_charge(self):
        slots = [jitter.Slot("reference"), jitter.Slot("kick", "vcn", 100 * PS, 2e-16, 2 * PS, "sweep")]
        text = jitter.kick_sources(slots, 40 * PS, 500 * PS)
        # the kick lands in cycle 4 (settling cycles come first): 40 + 4 * 500 - 100 = 1940 ps; sigma 1.4 ps and
        # a height of 2e-16 / (1.4e-12 sqrt(pi)) = 80.6 uA
        self.assertEqual(text, "bkick_vcn 0 xrutil.vcn i=8.05985e-05*exp(-((time-1.94e-09)/1.4e-12)^2)\n")

    def test_pulses_of_a_sweep_add_up_flat(self):
        time = np.linspace(40, 60, 201) * PS
        current = sum(1 / (0.7 * PS * math.sqrt(math.pi)) * np.exp(-((time - centre * PS) / (0.7 * PS)) ** 2)
                      for centre in range(30, 71))
        assert_allclose(current * PS, 1.0, rtol=0.02)

    def test_runs_split_evenly_and_the_pump_comes_last(self):
        plans = [("fast", [jitter.Slot("kick", "a")] * 30), ("fast", [jitter.Slot("kick", "b")] * 20),
                 ("pump", [jitter.Slot("kick", "vctrl")] * 5), ("common", [jitter.Slot("kick", "c")] * 12)]
        runs = jitter.split(plans)
        self.assertEqual(sorted(len(run) for run in runs), [33, 36])
        self.assertEqual([slot.kind for run in runs for slot in run].count("reference"), 2)
        pumped = next(run for run in runs if any(slot.node == "vctrl" for slot in run))
        self.assertEqual({slot.node for slot in pumped[-5:]}, {"vctrl"})

    def test_shifts_take_out_a_drift(self):
        # references drift by 1 fs a cycle; the kicked cycle lies 300 fs late on top of it
        slots = [jitter.Slot("reference"), jitter.Slot("kick", "a"), jitter.Slot("reference")]
        cycles = np.arange(3) + jitter.SETTLE_CYCLES
        edges = 10 * PS + cycles * 100 * PS + np.array([0, 1, 2]) * 1e-15 + np.array([0, 300e-15, 0])
        found, spread = jitter.shifts(edges, slots, 10 * PS, 100 * PS)
        assert_allclose(found / 1e-15, [0, 300, 0], atol=1e-6)
        assert_allclose(spread / 1e-15, 2, atol=1e-6)

    def test_fast_response(self):
        node = jitter.Node("a", "xrutil.a", "fast", 1e-17)
        before = np.arange(20) * PS
        slots = jitter.fast_slots(node, before, 1 * PS, before[5])
        shift = np.array([0.0 if slot.kind == "reference" else slot.charge * (1e4 + 1e2 * slot.before / PS)
                          for slot in slots])
        shift[-1] *= 1.2
        found = jitter.node_response(node, slots, shift, 100 * PS)
        assert_allclose(found.response[:, 0], 1e4 + 1e2 * np.arange(20))
        assert_allclose(found.weight, np.full(20, PS))
        assert_allclose(found.linearity, 2.4)
        assert_allclose(found.ends, 1.19e4 / 1.19e4)
        self.assertTrue(any("twice the charge" in reason for reason in jitter.check_kicks({"a": found})))

    def test_large_shift_and_cut_window_fail(self):
        found = jitter.Response(np.ones((20, 1)), np.ones(20), 0.0, 2.0, 2e-12, 0.5)
        reasons = jitter.check_kicks({"a": found})
        self.assertEqual(len(reasons), 2)
        self.assertTrue(any("2.00 ps" in reason for reason in reasons))
        self.assertTrue(any("50 %" in reason for reason in reasons))

    def test_integrals_over_kicks_and_edges(self):
        found = jitter.Response(np.array([[1e4, 2e3], [3e4, 0.0]]), np.array([1e-12, 2e-12]), 0.0, 2.0, 0.0)
        assert_allclose(jitter.integrals(found), (1.2e-8 + 6e-8, 1.04e-4 + 1.8e-3))

    def test_common_response_keeps_the_last_kicks_tail(self):
        node = jitter.Node("b", "xrutil.b", "common", 1e-16)
        before = np.arange(20) * 5 * PS
        slots = jitter.common_slots(node, before, 5 * PS, before[10])
        shift = []
        for slot in slots:
            if slot.kind == "kick":
                shift.append(slot.charge * -3e3)
            elif slot.kind == "tail" and slot.group == "sweep":
                shift.append(1e-16 * 50.0)
            else:
                shift.append(0.0)
        found = jitter.node_response(node, slots, np.array(shift), 100 * PS)
        self.assertEqual(found.response.shape, (20, 1 + jitter.TAIL_CYCLES))
        assert_allclose(found.response[:, 0], -3e3)
        assert_allclose(found.response[-1, 1:], 50.0)
        assert_allclose(found.response[:-1, 1:], 0.0)
        assert_allclose(found.linearity, 2.0)
        self.assertEqual(jitter.check_kicks({"b": found}), [])

    def test_pump_plateau(self):
        node = jitter.Node("vctrl", "xrutil.vctrl", "pump", 1e-15)
        slots = jitter.pump_slots(node, 300 * PS, 15 * PS)
        values = {"single": [-200e-15, -240e-15, -240e-15, -240e-15],
                  "double": [-600e-15, -720e-15, -720e-15, -720e-15]}
        counters = {"single": 0, "double": 0}
        shift = []
        for slot in slots:
            if slot.group in values:
                shift.append(values[slot.group][counters[slot.group]])
                counters[slot.group] += 1
            else:
                shift.append(0.0)
        found = jitter.node_response(node, slots, np.array(shift), 312.5 * PS)
        assert_allclose(found.plateau, -240.0)
        assert_allclose(found.linearity, 2.0)
        assert_allclose(found.weight, [312.5 * PS])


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

    def test_transient_names(self):
        self.assertEqual(jitter.transient_name("xline.xch.mid"), "xrutil.xline.xch.mid")
        self.assertEqual(jitter.transient_name("clk_out"), "clk_out")


if __name__ == "__main__":
    unittest.main()
