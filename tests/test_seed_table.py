import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seed_table  # noqa: E402
from cpu_table import TableError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def record(extra=""):
    text = ["# make duty-seeds CORNER=tt (bench/duty.py --seeds 1001-1003), exit status 1",
            "failed_3p2_seed1003: no rising edge between 1 and 2 ns"]
    for seed, low, high in ((1001, 1.5, 2.5), (1002, 2.25, 0.75), (1003, 0.5, None)):
        text.append(f"seed{seed}_1p6: err_max_pct = {low}, code = 0, bad_periods = 0")
        if high is not None:
            text.append(f"seed{seed}_3p2: err_max_pct = {high}, code = 6, bad_periods = 0")
    for tag, worst, seed in (("1p6", 2.25, 1002), ("3p2", 2.5, 1001)):
        text += [f"err_max_pct_{tag} = {worst}", f"err_max_seed_{tag} = {seed}", f"err_mean_pct_{tag} = 1.5",
                 f"err_sigma_pct_{tag} = 0.25", f"err_mean_3sigma_pct_{tag} = 2.25"]
    return "\n".join(text) + "\n" + extra


class SeedTable(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder) / "duty-seeds-tt.txt"
        path.write_text(text)
        return path

    def test_rows_count_seeds_over_the_limit_and_the_ones_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            found = seed_table.read_record(self.write(folder, record()))
        self.assertEqual(found["1p6"]["errors"], [1.5, 2.25, 0.5])
        self.assertEqual(found["3p2"]["failed"], [1003])
        lines = seed_table.markdown({"tt": found})
        self.assertEqual(lines[2], "| tt | 1.6 | 2.25 (1002) | 1.50 | 0.25 | 2.25 | 1 of 3 | none |")
        self.assertEqual(lines[3], "| tt | 3.2 | 2.50 (1001) | 1.50 | 0.25 | 2.25 | 1 of 2 | 1003 |")

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in (record().replace("err_mean_3sigma_pct_3p2 = 2.25\n", ""),
                         record().replace("err_sigma_pct_1p6 = 0.25", "err_sigma_pct_1p6 = n/a"),
                         record().replace("# make duty-seeds", "# make duty"),
                         "\n".join(line for line in record().split("\n") if not line.startswith("seed")) + "\n"):
                with self.assertRaises(TableError):
                    seed_table.read_record(self.write(folder, text))
            with self.assertRaises(OSError):
                seed_table.read_record(Path(folder) / "duty-seeds-ss.txt")


if __name__ == "__main__":
    unittest.main()
