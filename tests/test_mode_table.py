import importlib.util
import math
import tempfile
import unittest
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("mode_table", Path(__file__).resolve().parents[1] / "scripts/mode_table.py")
mode_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mode_table)

CI = "# {bench} bench at {case}, as printed in signoff run signoff/rutil.toml in .ci/run on a clean clone of commit abc123 (x)\n"
HAND = "# RUTIL_CORNER=tt python3 bench/jitter.py (uncommitted change on top of commit def456), exit status {status}\n"
FALLBACK = ("# RUTIL_CORNER=tt SIGNOFF_FIN=1.6 python3 bench/jitter.py --fallback --workers 2 (uncommitted change "
            "on top of commit 0123abc), exit status {status}\n")

# shares of a normal jitter run at 1.6 GHz, whose fallback path's root sum of squares (0.412 ps) the table no longer
# takes
SHARES = {"inbuf_x": 0.3, "outbuf_x": 0.2, "outbuf_y1": 0.1, "outbuf_y2": 0.1, "outbuf_y3": 0.1, "clk_out": 0.1,
          "replica_mid": 0.5, "tapbuf_mid": 0.4}
FALLBACK_SHARES = {"inbuf_x": 0.12, "fx": 0.1, "reff": 0.2, "outbuf_x": 0.05, "clk_out": 0.04}


def jitter_text(tag, shares=SHARES, total=0.8):
    return f"{tag}: band 2, lock at 0.3085 V\nhold_rms_{tag}_ps = {total}\n" + "".join(
        f"share_{label}_{tag}_ps = {value}\nshare_{label}_{tag}_pct = 1.5\n" for label, value in shares.items())


class Records:
    def __init__(self, folder):
        self.folder = Path(folder)

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def fill(self, corner="tt", tag="1p6", jitter_status=0, fallback_status=0):
        case = f"{corner}-{tag}"
        self.write(f"ci-fallback-{case}.txt", CI.format(bench="fallback", case=case) +
                   "duty_pct = 50.09\npower_mw = 0.04281\nidd_ua = 61.16\nline_edges = 0\ncpu_s = 49.35\n")
        self.write(f"ci-duty-{case}.txt", CI.format(bench="duty", case=case) +
                   f"duty_code4_{tag}_pct = 59.24\nduty_code3_{tag}_pct = 49.81\npower_code3_{tag}_mw = 0.3127\n")
        self.write(f"jitter-{case}.txt", HAND.format(status=jitter_status) + jitter_text(tag))
        self.write(f"jitter-fallback-{case}.txt", FALLBACK.format(status=fallback_status) +
                   jitter_text(tag, FALLBACK_SHARES, 0.2642))


class FallbackJitter(unittest.TestCase):
    def test_path_is_the_fallback_runs(self):
        from bench import jitter
        self.assertEqual(mode_table.FALLBACK_PATH, tuple(node.label for node in jitter.FALLBACK_NODES))

    def test_record_must_be_a_fallback_run(self):
        with tempfile.TemporaryDirectory() as folder:
            records = Records(folder)
            records.fill()
            mode_table.fallback_run(Path(folder) / "jitter-fallback-tt-1p6.txt")
            renamed = FALLBACK.format(status=0).replace("--fallback", "--fallbacks")
            for header, words in ((HAND.format(status=0), "names no --fallback run"),
                                  (renamed, "names no --fallback run"), ("", "no header line")):
                with self.subTest(header=header):
                    records.write("jitter-fallback-tt-1p6.txt", header + jitter_text("1p6", FALLBACK_SHARES))
                    with self.assertRaisesRegex(mode_table.TableError, words):
                        mode_table.entry(Path(folder), "tt", 1.6)


class ReadRecord(unittest.TestCase):
    def test_ci_and_hand_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            records = Records(folder)
            records.fill()
            figures, run, stopped = mode_table.read_record(Path(folder) / "ci-duty-tt-1p6.txt")
            self.assertEqual(figures["power_code3_1p6_mw"], 0.3127)
            self.assertEqual(run, ("CI on abc123", Path(folder) / "ci-duty-tt-1p6.txt"))
            self.assertFalse(stopped)
            figures, run, stopped = mode_table.read_record(Path(folder) / "jitter-tt-1p6.txt")
            self.assertEqual(figures["hold_rms_1p6_ps"], 0.8)
            self.assertEqual(run, ("hand run on def456", Path(folder) / "jitter-tt-1p6.txt"))
            self.assertFalse(stopped)
            figures, run, stopped = mode_table.read_record(Path(folder) / "jitter-fallback-tt-1p6.txt")
            self.assertEqual((figures["hold_rms_1p6_ps"], figures["share_reff_1p6_ps"]), (0.2642, 0.2))
            self.assertEqual(run, ("hand run on 0123abc", Path(folder) / "jitter-fallback-tt-1p6.txt"))
            self.assertFalse(stopped)

    def test_stopped_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            records = Records(folder)
            records.write("ci-jitter-ss-1p6.txt", CI.format(bench="jitter", case="ss-1p6") + jitter_text("1p6") +
                          "jitter: 1p6: vcp: the window's end kicks keep 18 % of the peak sensitivity\n")
            records.write("jitter-ff-1p6.txt", HAND.format(status=1) + jitter_text("1p6"))
            self.assertTrue(mode_table.read_record(Path(folder) / "ci-jitter-ss-1p6.txt")[2])
            self.assertTrue(mode_table.read_record(Path(folder) / "jitter-ff-1p6.txt")[2])

    def test_missing_record_or_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(mode_table.TableError, "no record"):
                mode_table.read_record(Path(folder) / "ci-duty-tt-1p6.txt")
            Records(folder).write("ci-duty-tt-1p6.txt", "duty_code3_1p6_pct = 49.81\n")
            with self.assertRaisesRegex(mode_table.TableError, "header"):
                mode_table.read_record(Path(folder) / "ci-duty-tt-1p6.txt")


class Entry(unittest.TestCase):
    def test_known_row(self):
        # the fallback jitter is the fallback run's own hold_rms, not the normal run's shares on the path (0.412)
        with tempfile.TemporaryDirectory() as folder:
            Records(folder).fill()
            row = mode_table.entry(Path(folder), "tt", 1.6)
        self.assertEqual(row[:9], ["tt", "1.6", "50.1", "49.8", "0.264", "0.8", "0.0428", "0.313", "0"])
        self.assertIn("fallback: CI on abc123, ``runs/ci-fallback-tt-1p6.txt``", row[9])
        self.assertIn("normal: CI on abc123, ``runs/ci-duty-tt-1p6.txt``", row[9])
        self.assertIn("; jitter: hand run on def456, ``runs/jitter-tt-1p6.txt``", row[9])
        self.assertIn("fallback jitter: hand run on 0123abc, ``runs/jitter-fallback-tt-1p6.txt``", row[9])

    def test_fallback_jitter_record_by_corner_and_frequency(self):
        for corner in ("tt", "ss", "ff"):
            paths = mode_table.record_paths(Path("runs"), corner, "3p2")
            self.assertEqual(paths["fallback_jitter"].name, f"jitter-fallback-{corner}-3p2.txt")

    def test_ss_takes_the_ci_jitter_record(self):
        paths = mode_table.record_paths(Path("runs"), "ss", "3p2")
        self.assertEqual(paths["jitter"].name, "ci-jitter-ss-3p2.txt")
        self.assertEqual(mode_table.record_paths(Path("runs"), "ff", "3p2")["jitter"].name, "jitter-ff-3p2.txt")

    def test_stopped_jitter_bench_gives_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            Records(folder).fill(jitter_status=1)
            row = mode_table.entry(Path(folder), "tt", 1.6)
        self.assertEqual(row[4:6], ["0.264", "bench stopped"])
        self.assertEqual(row[2], "50.1")
        with tempfile.TemporaryDirectory() as folder:
            Records(folder).fill(fallback_status=1)
            row = mode_table.entry(Path(folder), "tt", 1.6)
        self.assertEqual(row[4:6], ["bench stopped", "0.8"])
        with tempfile.TemporaryDirectory() as folder:
            records = Records(folder)
            records.fill()
            records.write("jitter-fallback-tt-1p6.txt", FALLBACK.format(status=0) + jitter_text("1p6", FALLBACK_SHARES)
                          + "jitter: 1p6: reff: twice the charge gave 2.300 times the shift\n")
            row = mode_table.entry(Path(folder), "tt", 1.6)
        self.assertEqual(row[4], "bench stopped")

    def test_missing_figure_or_record_fails(self):
        for name, drop in (("ci-duty-tt-1p6.txt", "power_code3_1p6_mw"), ("ci-fallback-tt-1p6.txt", "line_edges"),
                           ("ci-fallback-tt-1p6.txt", "power_mw"), ("jitter-tt-1p6.txt", "hold_rms_1p6_ps"),
                           ("jitter-fallback-tt-1p6.txt", "hold_rms_1p6_ps")):
            with self.subTest(drop=drop), tempfile.TemporaryDirectory() as folder:
                records = Records(folder)
                records.fill()
                path = Path(folder) / name
                path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                                        if not line.startswith(drop)))
                with self.assertRaisesRegex(mode_table.TableError, drop):
                    mode_table.entry(Path(folder), "tt", 1.6)
        with tempfile.TemporaryDirectory() as folder:
            records = Records(folder)
            records.fill()
            records.write("jitter-fallback-tt-1p6.txt", FALLBACK.format(status=0) +
                          jitter_text("1p6", FALLBACK_SHARES, "0.26x"))
            with self.assertRaisesRegex(mode_table.TableError, "jitter-fallback-tt-1p6.txt: no figure hold_rms_1p6_ps"):
                mode_table.entry(Path(folder), "tt", 1.6)
        for name in ("jitter-tt-1p6.txt", "jitter-fallback-tt-1p6.txt"):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                Records(folder).fill()
                (Path(folder) / name).unlink()
                with self.assertRaisesRegex(mode_table.TableError, f"no record .*{name}"):
                    mode_table.entry(Path(folder), "tt", 1.6)


class Table(unittest.TestCase):
    def test_generated_line_and_notes(self):
        row = ["tt", "1.6", "50.1", "49.8", "0.264", "0.8", "0.0428", "0.313", "0", "fallback: x"]
        text = mode_table.restructured([row])
        self.assertTrue(text.startswith(".. Generated by scripts/mode_table.py"))
        self.assertIn("     - Fallback jitter (ps rms)\n     - Normal jitter (ps rms)\n", text)
        self.assertIn("     - 0.264\n     - 0.8\n     - 0.0428\n     - 0.313\n     - 0\n", text)
        words = " ".join(text.split())
        self.assertIn("an estimate", words)
        self.assertIn("bench/jitter.py --fallback", words)
        self.assertIn("inbuf_x, fx, reff, outbuf_x, outbuf_y1, outbuf_y2, outbuf_y3, clk_out", words)
        self.assertNotIn("root sum of squares", words)


if __name__ == "__main__":
    unittest.main()
