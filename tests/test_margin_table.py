import importlib.util
import tempfile
import unittest
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("margin_table", Path(__file__).resolve().parents[1] / "scripts/margin_table.py")
margin_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(margin_table)

LIMITS = {
    "corner": [{"name": "tt"}, {"name": "ss"}],
    "spec": [
        {"name": "range_high", "figure": "dline.f_high_ghz", "min": 3.2, "unit": "GHz"},
        {"name": "range_high_2w", "figure": "dline.f_high_ghz", "min": 3.2, "unit": "GHz", "at": {"kwire": 2}},
        {"name": "fallback_duty", "figure": "fallback.duty_pct", "min": 47, "max": 53, "unit": "%", "at": {"fin": [1.6]}},
        {"name": "jitter_stretch", "figure": "jitter.hold_rms_ps", "max": 0.25, "stretch": True},
        {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"]},
    ],
}
HEADER = "# dline bench at tt, as printed in signoff run signoff/rutil.toml in .ci/run on a clean clone of commit abc123 (x)\n"


class MarginTest(unittest.TestCase):
    def test_sides(self):
        self.assertAlmostEqual(margin_table.margin({"name": "a", "max": 3}, 1.2), 1.8)
        self.assertAlmostEqual(margin_table.margin({"name": "a", "min": 3.2}, 3.61), 0.41)
        self.assertAlmostEqual(margin_table.margin({"name": "a", "min": 47, "max": 53}, 51.5), 1.5)
        self.assertAlmostEqual(margin_table.margin({"name": "a", "min": 47, "max": 53}, 48.5), 1.5)
        self.assertAlmostEqual(margin_table.margin({"name": "a", "max": 2}, 2.5), -0.5)
        with self.assertRaises(margin_table.TableError):
            margin_table.margin({"name": "a"}, 1.0)

    def write(self, folder, name, text):
        (Path(folder) / name).write_text(text)

    def test_table(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ci-dline-tt.txt", HEADER + "f_high_ghz = 5.42\n")
            self.write(folder, "ci-dline-tt-2w.txt", HEADER + "f_high_ghz = 4.84\n")
            self.write(folder, "ci-dline-ss.txt", HEADER + "f_high_ghz = 3.1\n")
            self.write(folder, "ci-fallback-ss-1p6.txt", HEADER + "duty_pct = 52\n")
            self.write(folder, "ci-logic-tt.txt", HEADER + "failures = 0\n")
            lines = margin_table.entries(LIMITS, Path(folder), ["rutil:spec:fallback_duty"])
        rows = {(line[0], line[1]): line for line in lines}
        self.assertEqual(rows[("range_high", "tt")][3:7], ("5.42", "2.22", "4.84", "1.64"))
        self.assertEqual(rows[("range_high", "ss")][3:7], ("3.1", "-0.1", "not run", ""))
        self.assertEqual(rows[("fallback_duty at 1.6 GHz", "tt")][3], "pending")
        self.assertEqual(rows[("fallback_duty at 1.6 GHz", "ss")][3:5], ("52", "1"))
        self.assertEqual(rows[("logic_bench", "tt")][5], "no wire load")
        self.assertNotIn(("jitter_stretch", "tt"), rows)
        self.assertIn("abc123", rows[("range_high", "tt")][7])
        self.assertEqual(rows[("range_high", "tt")][8], "transistor schematic")
        self.assertEqual(rows[("logic_bench", "tt")][8], "logic bench around the model")

    def test_unknown_bench_fails(self):
        limits = {"corner": [{"name": "tt"}], "spec": [{"name": "gain", "figure": "ac.gain_db", "min": 50}]}
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(margin_table.TableError, "no source"):
                margin_table.entries(limits, Path(folder), [])

    def test_failed_bench_gives_no_margin(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ci-dline-tt.txt", HEADER + "f_high_ghz = 5.42\ndline: a kick was not linear\n")
            lines = margin_table.entries(LIMITS, Path(folder), [])
        row = [line for line in lines if line[:2] == ("range_high", "tt")][0]
        self.assertEqual(row[3:5], ("5.42 (bench failed)", ""))

    def test_flow_timing_line_is_no_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ci-flow-tt.txt", HEADER + "flow: 232 s wall, log in /x/flow.log\nsetup_slack_ns = 0.25\n")
            figures, _ = margin_table.read_record(Path(folder) / "ci-flow-tt.txt")
        self.assertNotIn("failed", figures)

    def test_flow_failure_line_is_a_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ci-flow-tt.txt", HEADER + "flow: 232 s wall, log in /x/flow.log\n"
                       "flow: no report 6_finish.rpt\nsetup_slack_ns = 0.25\n")
            figures, _ = margin_table.read_record(Path(folder) / "ci-flow-tt.txt")
        self.assertEqual(figures["failed"], 1.0)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ci-dline-tt.txt", HEADER + "f_low_ghz = 0.9\n")
            with self.assertRaises(margin_table.TableError):
                margin_table.entries(LIMITS, Path(folder), [])

    def test_record_without_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ci-dline-tt.txt", "f_high_ghz = 5.42\n")
            with self.assertRaises(margin_table.TableError):
                margin_table.entries(LIMITS, Path(folder), [])


if __name__ == "__main__":
    unittest.main()
