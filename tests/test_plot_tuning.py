"""Reading the tuning bench's records for the tuning picture."""

import importlib.util
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_tuning", ROOT / "scripts/plot_tuning.py")
plot_tuning = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_tuning)

# tuning_record.txt: twelve points a band from 0.21 to 0.45 V, band b's delay (200 + 100 b) ps * 0.42 V / vctrl,
# band 0 lost at 0.21 and 0.225 V
RECORD = ROOT / "tests/cases/tuning_record.txt"


class ReadRecord(unittest.TestCase):
    def variant(self, old, new):
        text = RECORD.read_text()
        self.assertIn(old, text)
        folder = Path(tempfile.mkdtemp())
        path = folder / "tuning-tt.txt"
        self.addCleanup(shutil.rmtree, folder)
        path.write_text(text.replace(old, new, 1))
        return path

    def test_known_record(self):
        record = plot_tuning.read_record(RECORD)
        self.assertEqual(record["corner"], "tt")
        self.assertEqual(record["title"], "tt: tt, 0.7 V, 25 °C")
        self.assertEqual(record["trips"], {"vmon_lo_up_mv": 271.3, "vmon_lo_down_mv": 261.0,
                                           "vmon_hi_up_mv": 447.8, "vmon_hi_down_mv": 438.5})
        band0 = record["points"][0]
        self.assertEqual(len(band0), 12)
        self.assertEqual(band0[:2], [(0.21, None), (0.225, None)])
        self.assertEqual(band0[2], (0.24, 350.0))
        band3 = dict(record["points"][3])
        self.assertAlmostEqual(band3[0.42], 500.0)
        self.assertAlmostEqual(band3[0.21], 1000.0)

    def test_failed_run_fails(self):
        with self.assertRaises(plot_tuning.RecordError):
            plot_tuning.read_record(self.variant("exit status 0", "exit status 1"))

    def test_missing_record_fails(self):
        with self.assertRaises(plot_tuning.RecordError):
            plot_tuning.read_record(ROOT / "tests/cases/no_such_record.txt")

    def test_garbled_rows_fail(self):
        cases = [("   350.00         2.8571", "   350.00         2.8571x"),
                 ("   350.00         2.8571", "   350.00         5.7142"),
                 ("   350.00         2.8571      0.010       2   15.0  passed",
                  "   350.00         2.8571      0.010       2   15.0  input edge 1 of 3 lost"),
                 ("point     0   0.2400", "point     7   0.2400"),
                 ("point     0   0.2400", "point     0   0.2250"),
                 ("point     1   0.2100", "# point     1   0.2100"),
                 ("vmon_hi_down_mv = 438.5", "vmon_hi_down_mv = nan"),
                 ("vmon_lo_up_mv = 271.3", ""),
                 ("corner tt: tt, 0.7 V, 25 C", "corner tt"),
                 ("cpu_s = 900", "error: tuning_b0_210mv: ngspice exited with 1")]
        for old, new in cases:
            with self.subTest(new=new), self.assertRaises(plot_tuning.RecordError):
                plot_tuning.read_record(self.variant(old, new))


if __name__ == "__main__":
    unittest.main()
