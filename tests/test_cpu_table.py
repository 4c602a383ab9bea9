import importlib.util
import tempfile
import unittest
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("cpu_table", Path(__file__).resolve().parents[1] / "scripts/cpu_table.py")
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)


def header(commit="abc123"):
    return f"# bench, as printed in signoff run signoff/rutil.toml in .ci/run on a clean clone of commit {commit} (x)\n"


class CpuTableTest(unittest.TestCase):
    def write(self, folder, name, text):
        path = Path(folder) / name
        path.write_text(text)
        return path

    def test_names(self):
        self.assertEqual(cpu_table.split_name("ci-duty-ss-1p6-2w.txt"), ("", "duty", "ss", "1.6 GHz, kwire 2"))
        self.assertEqual(cpu_table.split_name("ci-loop-ff.txt"), ("", "loop", "ff", ""))
        self.assertEqual(cpu_table.split_name("ci-fault-cell_load-dline-tt.txt"), ("cell_load", "dline", "tt", ""))
        for bad in ("ci-duty-hot-1p6.txt", "ci-duty-tt-5p0.txt", "run-duty-tt.txt", "ci-fault-x-tt.txt"):
            with self.assertRaises(cpu_table.TableError):
                cpu_table.split_name(bad)

    def test_sums(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = [self.write(folder, "ci-dline-tt.txt", header() + "f_high_ghz = 5.4\ncpu_s = 210.4\n"),
                     self.write(folder, "ci-dline-ss.txt", header() + "cpu_s = 320\n"),
                     self.write(folder, "ci-model-tt-1p6.txt", header() + "cpu_s = 533\n"),
                     self.write(folder, "ci-model-ss-1p6.txt", header() + "cpu_s = 610\n"),
                     self.write(folder, "ci-fault-cell_load-dline-tt.txt", header() + "cpu_s = 100\n")]
            table, commit = cpu_table.collect(paths)
            lines, sums = cpu_table.markdown(table, commit, {"user_s": 900, "wall_s": 300})
        self.assertEqual(commit, "abc123")
        self.assertAlmostEqual(sums["rows"], 1673.4)
        self.assertAlmostEqual(sums["faults"], 100)
        text = "\n".join(lines)
        # the ss run is over its 300 s, the tt run is not; the fault has no budget of its own
        self.assertIn("| dline |  | 210 | 320 (over) |  | 300 s |", text)
        # the model's budget is 600 s: 533 at tt is within it, 610 at ss is over
        self.assertIn("| model | 1.6 GHz | 533 | 610 (over) |  | 600 s |", text)
        self.assertIn("| dline under the fault cell_load |  | 100 |  |  |  |", text)
        self.assertIn("| Rows and faults | 1773 |", text)
        self.assertNotIn("cache", text)
        self.assertIn("| `.ci/run` user time | 900 |", text)

    def test_bad_records(self):
        with tempfile.TemporaryDirectory() as folder:
            no_cpu = self.write(folder, "ci-dline-tt.txt", header() + "f_high_ghz = 5.4\n")
            with self.assertRaises(cpu_table.TableError):
                cpu_table.collect([no_cpu])
            no_header = self.write(folder, "ci-dline-ss.txt", "cpu_s = 3\n")
            with self.assertRaises(cpu_table.TableError):
                cpu_table.collect([no_header])
            mixed = [self.write(folder, "ci-loop-tt.txt", header("abc123") + "cpu_s = 3\n"),
                     self.write(folder, "ci-loop-ss.txt", header("def456") + "cpu_s = 3\n")]
            with self.assertRaises(cpu_table.TableError):
                cpu_table.collect(mixed)
            with self.assertRaises(cpu_table.TableError):
                cpu_table.collect([])
            timing = self.write(folder, "ci-time.txt", "# x\nuser_s = 12\n")
            with self.assertRaises(cpu_table.TableError):
                cpu_table.read_timing(timing)

    def test_restructured(self):
        text = cpu_table.restructured(["| Bench | tt |", "|---|---|", "| duty | 295 |", "| jitter |  |", "",
                                       "CI run on commit abc, records `runs/ci-*.txt`."])
        self.assertIn(".. list-table::\n   :header-rows: 1\n\n   * - Bench\n     - tt\n   * - duty\n     - 295\n"
                      "   * - jitter\n     -\n", text)
        self.assertTrue(text.endswith("CI run on commit abc, records ``runs/ci-*.txt``.\n"))
        self.assertNotIn("---", text)

    def test_insert(self):
        text = f"a\n{cpu_table.BEGIN}\nold\n{cpu_table.END}\nb\n"
        self.assertEqual(cpu_table.insert(text, ["new"]), f"a\n{cpu_table.BEGIN}\nnew\n{cpu_table.END}\nb\n")
        with self.assertRaises(cpu_table.TableError):
            cpu_table.insert("no markers\n", ["new"])


if __name__ == "__main__":
    unittest.main()
