"""The logic bench's reading of its parameter sets and of what the Icarus runs print."""

import contextlib
import io
import os
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bench import logic

CASES = Path(__file__).resolve().parent / "cases"

# Cycle figures as the bench prints them at tt. Two searches of four bands take 16 + 1 + 48 cycles a band, or
# 16 + 1 + 48 + 64, after 8 cycles of reset and rdy. A lone DUTY write is loaded 2 cycles later and a queued one 5.
CYCLE_LINES = """search_no_good_cycles = 528
search_worst_cycles = 1040
duty_write_to_load_cycles = 2
duty_write_to_load_input_cycles = 8
duty_queued_write_to_load_cycles = 5
duty_queued_write_to_load_input_cycles = 20
"""

TT_OUTPUT = """note: r7_band3_slow_0.921GHz no band can lock at 0.921GHz inside its window from its preset, so fallback is expected
fail: cold_3.200GHz locked in band 1, band 0 expected
fail: duty_1.600GHz_0_to_6_at_78ps 1 falls not one period after the last
miss: r11_stop_3.200GHz_to_6.400GHz cal_fail not set
failures = 2
checks = 40
listed_misses = 1
""" + CYCLE_LINES

# Each cycle figure above or below tt's, so that a worst taken from one run alone shows
SS_OUTPUT = """note: r10_step locked fell at most 10 clk_div4 cycles after a step
failures = 0
checks = 17
listed_misses = 0
search_no_good_cycles = 530
search_worst_cycles = 1036
duty_write_to_load_cycles = 3
duty_write_to_load_input_cycles = 12
duty_queued_write_to_load_cycles = 4
duty_queued_write_to_load_input_cycles = 16
"""

WORST_CYCLES = {"search_no_good_cycles": 530, "search_worst_cycles": 1040, "duty_write_to_load_cycles": 3,
                "duty_write_to_load_input_cycles": 12, "duty_queued_write_to_load_cycles": 5,
                "duty_queued_write_to_load_input_cycles": 20}


class BenchOutput(unittest.TestCase):
    def test_known_outputs_add_up(self):
        results = [logic.parse_bench(TT_OUTPUT), logic.parse_bench(SS_OUTPUT)]
        self.assertEqual(logic.add_corners(results), {"failures": 2, "checks": 57, "listed_misses": 1})
        self.assertEqual(len(results[0]["misses"]), 1)
        self.assertEqual(len(results[0]["fails"]), 2)
        self.assertEqual(len(results[0]["notes"]), 1)
        self.assertEqual((results[0]["search_worst_cycles"], results[0]["duty_write_to_load_input_cycles"]), (1040, 8))

    def test_worst_cycles_in_both_orders(self):
        results = [logic.parse_bench(TT_OUTPUT), logic.parse_bench(SS_OUTPUT)]
        self.assertEqual(logic.worst_cycles(results), WORST_CYCLES)
        self.assertEqual(logic.worst_cycles(results[::-1]), WORST_CYCLES)

    def test_input_cycles_must_be_four_logic_cycles(self):
        for good, bad in (("duty_write_to_load_input_cycles = 8", "duty_write_to_load_input_cycles = 4"),
                          ("duty_write_to_load_input_cycles = 8", "duty_write_to_load_input_cycles = 16"),
                          ("duty_queued_write_to_load_input_cycles = 20", "duty_queued_write_to_load_input_cycles = 10")):
            with self.subTest(bad=bad), self.assertRaisesRegex(logic.BenchError, "not 4 times"):
                logic.parse_bench(TT_OUTPUT.replace(good, bad))

    def test_worst_search_shorter_than_no_good_fails(self):
        swapped = TT_OUTPUT.replace("search_no_good_cycles = 528", "search_no_good_cycles = 1040") \
                           .replace("search_worst_cycles = 1040", "search_worst_cycles = 528")
        with self.assertRaisesRegex(logic.BenchError, "shorter"):
            logic.parse_bench(swapped)

    def test_missing_or_garbled_cycle_figure_fails(self):
        for line in CYCLE_LINES.splitlines():
            name = line.split(" = ")[0]
            with self.subTest(missing=name), self.assertRaisesRegex(logic.BenchError, "not printed: " + name):
                logic.parse_bench(TT_OUTPUT.replace(line + "\n", ""))
            # -1 is what the bench prints for a case that measured nothing
            for garbled in (f"{name} = -1", f"{name} = 1040.5", f"{name} = "):
                with self.subTest(garbled=garbled), self.assertRaisesRegex(logic.BenchError, "unparsed"):
                    logic.parse_bench(TT_OUTPUT.replace(line, garbled))

    def test_stderr_line_in_stdout_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "unparsed"):
            logic.parse_bench("failures = 0\nchecks = 3\nlisted_misses = 0\nlogic_tb: corner tt\n")

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "unparsed"):
            logic.parse_bench("failures = 0\nchecks = 3\nlisted_misses = 0\nfial: cold_1.600GHz no lock\n")

    def test_number_that_is_no_count_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "unparsed"):
            logic.parse_bench("failures = 0.5\nchecks = 3\nlisted_misses = 0\n")

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "checks"):
            logic.parse_bench("failures = 0\n")

    def test_empty_output_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "failures"):
            logic.parse_bench("")

    def test_duplicated_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "twice"):
            logic.parse_bench("failures = 0\nchecks = 3\nlisted_misses = 0\nchecks = 3\n")

    def test_fail_lines_must_match_the_count(self):
        with self.assertRaisesRegex(logic.BenchError, "fail lines"):
            logic.parse_bench("fail: cold_1.600GHz no lock\nfailures = 2\nchecks = 9\nlisted_misses = 0\n" + CYCLE_LINES)
        with self.assertRaisesRegex(logic.BenchError, "fail lines"):
            logic.parse_bench("fail: cold_1.600GHz no lock\nfailures = 0\nchecks = 9\nlisted_misses = 0\n" + CYCLE_LINES)

    def test_miss_lines_must_match_the_count(self):
        with self.assertRaisesRegex(logic.BenchError, "miss lines"):
            logic.parse_bench("miss: r11_stop no fallback\nfailures = 0\nchecks = 9\nlisted_misses = 0\n" + CYCLE_LINES)
        with self.assertRaisesRegex(logic.BenchError, "listed_misses"):
            logic.parse_bench("failures = 0\nchecks = 9\n" + CYCLE_LINES)

    def test_no_check_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "no check"):
            logic.parse_bench("failures = 0\nchecks = 0\nlisted_misses = 0\n" + CYCLE_LINES)

    def test_icarus_finish_line_is_known(self):
        text = SS_OUTPUT + "bench/logic_tb.sv:1080: $finish called at 90000000 (1fs)\n"
        self.assertEqual(logic.parse_bench(text)["checks"], 17)
        with self.assertRaisesRegex(logic.BenchError, "unparsed"):
            logic.parse_bench(SS_OUTPUT + "bench/logic_tb.sv:1080: $stop called at 90000000 (1fs)\n")


class ResetOutput(unittest.TestCase):
    def test_known_output(self):
        text = ("unknown: 1000ps unknown_flags.band 2'bx0\n"
                "unknown: 1000ps unknown_flags.sel 7'bxxxxxxx\n"
                "reset_unknowns = 8\n"
                "bench/logic_reset.sv:210: $finish called at 400000 (1ps)\n")
        self.assertEqual(logic.parse_reset(text), 8)

    def test_missing_duplicated_and_garbled_fail(self):
        for text in ("", "reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns = 0\nunknwn: x\n",
                     "reset_unknowns = x\n"):
            with self.subTest(text=text), self.assertRaises(logic.BenchError):
                logic.parse_reset(text)


class ParameterSets(unittest.TestCase):
    def test_hand_written_set(self):
        arguments = logic.read_parameters(CASES / "model_params_test.txt")
        self.assertEqual(len(arguments), 41)
        self.assertIn("+corner=test", arguments)
        self.assertIn("+line_b3_d1=307.1", arguments)

    def test_missing_set_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "missing"):
            logic.read_parameters(CASES / "nokit.txt")

    def test_garbled_and_empty_sets_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("+t_rdy_ps=50000\nt_ph0_ps=45\n", "+t_rdy_ps 50000\n", "+t_rdy_ps=\n", "# only a comment\n\n"):
                path = Path(folder) / "set.txt"
                path.write_text(text)
                with self.subTest(text=text), self.assertRaises(logic.BenchError):
                    logic.read_parameters(path)


class Figures(unittest.TestCase):
    """main() with the simulators replaced: a figure is printed only when every run behind it went through."""

    def run_main(self, parameter_files, outputs):
        def fake_run(command, timeout, what):
            return subprocess.CompletedProcess(command, 0, outputs.pop(0), "")

        stdout = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), \
                mock.patch.object(logic, "run_reset", return_value=3), \
                mock.patch.object(logic, "compile_bench", return_value=Path(folder) / "logic_tb.vvp"), \
                mock.patch.object(logic, "run", fake_run), \
                mock.patch.object(logic, "log"), \
                mock.patch("sys.argv", ["logic.py", "--params"] + [str(path) for path in parameter_files]), \
                contextlib.redirect_stdout(stdout):
            status = logic.main()
        lines = stdout.getvalue().splitlines()
        # the children's CPU is printed last, whatever the runs gave
        self.assertTrue(lines and lines[-1].startswith("cpu_s = "), lines)
        return status, lines[:-1]

    def test_sums_over_the_sets(self):
        status, lines = self.run_main([CASES / "model_params_test.txt"] * 2, [TT_OUTPUT, SS_OUTPUT])
        self.assertEqual(status, 0)
        self.assertEqual(lines, ["failures = 2", "checks = 57", "listed_misses = 1"]
                         + [f"{name} = {value}" for name, value in WORST_CYCLES.items()] + ["reset_unknowns = 3"])

    def test_missing_set_prints_no_sum(self):
        status, lines = self.run_main([CASES / "model_params_test.txt", CASES / "nokit.txt"], [TT_OUTPUT])
        self.assertEqual(status, 1)
        self.assertEqual(lines, ["reset_unknowns = 3"])

    def test_garbled_run_prints_no_sum(self):
        status, lines = self.run_main([CASES / "model_params_test.txt"] * 2, [TT_OUTPUT, "failures = 0\n"])
        self.assertEqual(status, 1)
        self.assertEqual(lines, ["reset_unknowns = 3"])


class ModelRuns(unittest.TestCase):
    """The model top on the hand-written set: its parameter reading and two known answers of its loop."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.compiled = Path(cls.folder.name) / "model.vvp"
        sources = sorted((logic.ROOT / "rtl").glob("*.sv")) + sorted((logic.ROOT / "model").glob("*.sv"))
        subprocess.run(["iverilog", "-g2012", "-s", "rutil_model_top", "-o", str(cls.compiled)] + [str(path) for path in sources],
                       check=True, capture_output=True, text=True, timeout=300)
        cls.parameters = logic.read_parameters(CASES / "model_params_test.txt")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, parameters, arguments):
        done = subprocess.run(["vvp", "-n", str(self.compiled)] + parameters + arguments, capture_output=True, text=True,
                              timeout=120, cwd=self.folder.name)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        return done.returncode, figures, done.stdout + done.stderr

    def test_cold_start_takes_the_band_the_tables_give(self):
        # 3.2 GHz sits inside band 0's window (lock at 0.300 V), 1.6 GHz below bands 0 and 1 (0.241 and 0.266 V)
        status, figures, _ = self.run_model(self.parameters, ["+mode=cold", "+fin_ghz=3.2"])
        self.assertEqual((status, figures["locked"], figures["band"], figures["failed_bands"]), (0, "1", "0", "0"))
        status, figures, _ = self.run_model(self.parameters, ["+mode=cold", "+fin_ghz=1.6"])
        self.assertEqual((status, figures["band"], figures["failed_bands"]), (0, "2", "2"))
        self.assertLess(float(figures["cold_start_us"]), 2.0)

    def test_step_decays_by_the_loop_gain(self):
        # Band 0 at 3.2 GHz: gain 0.0599 mV/ps times 2.657 ps/mV gives alpha 0.159. The pump acts about 7 ps after
        # ph0, when the edge has left cell 0 and entered cell 1 at the old vctrl, so nine cells of ten of the next
        # edge see the correction: e1 = e0 (1 - 0.9 alpha) = -25.3 ps, and the decay follows
        # z^2 - (1 - 0.9 alpha) z + 0.1 alpha, whose larger root is 0.838. The gain also falls with vctrl through
        # the first pulse, which takes about 0.5 ps off that first step.
        out = Path(self.folder.name) / "step.txt"
        status, figures, _ = self.run_model(self.parameters, ["+mode=step", "+fin_ghz=3.2", "+band=0", "+start_err_ps=-30",
                                                              "+cycles=40", f"+out={out}"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(figures["start_vctrl_v"]), 0.312086, places=5)
        errors = [float(line.split()[1]) + 0.5 for line in out.read_text().splitlines()]
        self.assertEqual(len(errors), 40)
        self.assertAlmostEqual(errors[0], -29.5, places=2)
        self.assertGreater(errors[1], -26.5)
        self.assertLess(errors[1], -24.5)
        ratio = (errors[20] / errors[10]) ** 0.1
        self.assertGreater(ratio, 0.82)
        self.assertLess(ratio, 0.86)
        self.assertLess(abs(errors[-1]), 0.05)

    def test_missing_parameter_fails(self):
        parameters = [text for text in self.parameters if not text.startswith("+cp_tpre_ps=")]
        status, figures, output = self.run_model(parameters, ["+mode=cold", "+fin_ghz=1.6"])
        self.assertNotEqual(status, 0)
        self.assertIn("cp_tpre_ps missing", output)
        self.assertNotIn("locked", figures)

    def test_garbled_parameter_fails(self):
        for garbled in ("+t_ph0_ps=4x5", "+line_b2_n=2.5"):
            name = garbled.split("=")[0]
            parameters = [text for text in self.parameters if not text.startswith(name + "=")] + [garbled]
            with self.subTest(garbled=garbled):
                status, figures, output = self.run_model(parameters, ["+mode=cold", "+fin_ghz=1.6"])
                self.assertNotEqual(status, 0)
                self.assertIn("not a", output)
                self.assertNotIn("locked", figures)


if __name__ == "__main__":
    unittest.main()
