"""Known-answer tests of the hold-edge noise budget."""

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


if __name__ == "__main__":
    unittest.main()
