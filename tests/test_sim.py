"""Waiting on a simulator or build process: its exit status, its CPU, and its time-out; a run's flat deck; runs
shared between benches through the cache."""

import subprocess
import tempfile
import threading
import time
import unittest
from pathlib import Path
from unittest import mock

from bench.rutil import sim


class Wait(unittest.TestCase):
    def test_exit_status_and_cpu(self):
        status, cpu = sim.wait(subprocess.Popen(["sh", "-c", "exit 3"]), 1)
        self.assertEqual(status, 3)
        self.assertGreaterEqual(cpu, 0.0)

    def test_busy_process_counts_its_cpu(self):
        _, cpu = sim.wait(subprocess.Popen(["python3", "-c", "sum(range(30000000))"]), 1)
        self.assertGreater(cpu, 0.1)

    def test_time_out_kills(self):
        process = subprocess.Popen(["sleep", "30"])
        self.assertIsNone(sim.wait(process, 0.01))
        self.assertIsNotNone(process.poll())


class Run(unittest.TestCase):
    def run_with(self, edit):
        corner = mock.Mock()
        corner.name = "tt"
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(sim, "work_folder", return_value=Path(folder)), \
                mock.patch.object(sim, "header", return_value="* header\n"), \
                mock.patch.object(sim, "leaf_library", return_value=None), \
                mock.patch.object(sim.netlist, "flatten", return_value=("r1 a 0 1k\n", 1)), \
                mock.patch.object(sim, "_ngspice", return_value=(0, "x = 1.5\n", 0.25)):
            result = sim.run("name", "body", corner, edit=edit)
            return result, (Path(folder) / "name.sp").read_text()

    def test_deck_as_flattened(self):
        result, deck = self.run_with(None)
        self.assertEqual(deck, "* name at tt\n* header\nr1 a 0 1k\n.end\n")
        self.assertEqual(result.values, {"x": 1.5})

    def test_edit_takes_the_flat_deck(self):
        edit = mock.Mock(return_value="r2 b 0 2k\n")
        _, deck = self.run_with(edit)
        edit.assert_called_once_with("r1 a 0 1k\n")
        self.assertEqual(deck, "* name at tt\n* header\nr2 b 0 2k\n.end\n")


class SharedRun(unittest.TestCase):
    """shared_run with ngspice replaced by a stand-in that writes out.dat and counts its calls."""

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.root = Path(self.temporary.name)
        self.cache = self.root / "cache"
        self.init = self.root / "init"
        self.init.mkdir()
        (self.init / ".spiceinit").write_text("set num_threads=1\n")
        self.model = self.root / "model.pm"
        self.model.write_text("* models\n")
        self.calls = []
        patches = [mock.patch.object(sim, "spice_environment",
                                     return_value={"SPICE_USERINIT_DIR": str(self.init)}),
                   mock.patch.object(sim, "_ngspice", side_effect=self.ngspice),
                   mock.patch.dict(sim.cached, {"runs": 0, "cpu_seconds": 0.0})]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)
        self.addCleanup(self.temporary.cleanup)

    def ngspice(self, deck, folder, timeout_minutes, name):
        self.calls.append(name)
        time.sleep(0.2)
        (Path(folder) / "out.dat").write_text(f"{len(self.calls)} from {name}\n")
        return 0, "x = 1.5\n", 2.5

    def deck(self, name, body=None):
        folder = self.root / name
        folder.mkdir()
        deck = folder / f"{name}.sp"
        deck.write_text(f"* {name} at tt\n* {name} tt, as signoff's header names the bench\n.include {self.model}\n"
                        f"{body or 'r1 a 0 1k'}\n.end\n")
        return deck

    def test_second_bench_takes_the_first_run(self):
        first = sim.shared_run(self.deck("dline_b0_fast"), 1, "dline_b0_fast", self.cache)
        second = sim.shared_run(self.deck("model_b0_fast"), 1, "model_b0_fast", self.cache)
        self.assertEqual(first, (0, "x = 1.5\n", 2.5))
        self.assertEqual(second, (0, "x = 1.5\n", 0.0))
        self.assertEqual(self.calls, ["dline_b0_fast"])
        self.assertEqual((self.root / "model_b0_fast/out.dat").read_text(), "1 from dline_b0_fast\n")
        self.assertEqual(sim.cached, {"runs": 1, "cpu_seconds": 2.5})

    def test_quoted_osdi_library_is_keyed(self):
        library = self.root / "model.osdi"
        library.write_text("osdi")
        (self.init / ".spiceinit").write_text(f"osdi '{library}'\n")
        sim.shared_run(self.deck("a"), 1, "a", self.cache)
        library.write_text("another osdi")
        sim.shared_run(self.deck("b"), 1, "b", self.cache)
        self.assertEqual(self.calls, ["a", "b"])

    def test_a_parameter_that_nothing_reads_is_left_out(self):
        sim.shared_run(self.deck("dline", "r1 a 0 {rx}\n.param rx=1k"), 1, "dline", self.cache)
        sim.shared_run(self.deck("model", ".param fin=1.6\nr1 a 0 {rx}\n.param rx=1k"), 1, "model", self.cache)
        self.assertEqual(self.calls, ["dline"])
        sim.shared_run(self.deck("other", "r1 a 0 {rx}\n.param rx=2k"), 1, "other", self.cache)
        self.assertEqual(self.calls, ["dline", "other"])

    def test_a_parameter_read_by_an_included_file_counts(self):
        self.model.write_text("* models\n.model nx nmos level={fin}\n")
        sim.shared_run(self.deck("a", ".param fin=1.6"), 1, "a", self.cache)
        sim.shared_run(self.deck("b", ".param fin=3.2"), 1, "b", self.cache)
        self.assertEqual(self.calls, ["a", "b"])

    def test_another_deck_runs(self):
        sim.shared_run(self.deck("a"), 1, "a", self.cache)
        sim.shared_run(self.deck("b", "r1 a 0 2k"), 1, "b", self.cache)
        self.assertEqual(self.calls, ["a", "b"])
        self.assertEqual(sim.cached["runs"], 0)

    def test_a_changed_model_file_runs_again(self):
        sim.shared_run(self.deck("a"), 1, "a", self.cache)
        self.model.write_text("* other models, longer\n")
        sim.shared_run(self.deck("b"), 1, "b", self.cache)
        self.assertEqual(self.calls, ["a", "b"])

    def test_benches_at_once_run_it_once(self):
        decks = [self.deck(f"bench{index}") for index in range(3)]
        found = []
        threads = [threading.Thread(target=lambda deck=deck: found.append(sim.shared_run(deck, 1, deck.stem, self.cache)))
                   for deck in decks]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        self.assertEqual(len(self.calls), 1)
        self.assertEqual(sorted(cpu for _, _, cpu in found), [0.0, 0.0, 2.5])
        for deck in decks:
            self.assertEqual((deck.parent / "out.dat").read_text(), f"1 from {self.calls[0]}\n")

    def test_files_it_cannot_key_fail(self):
        for body in ("a1 [a] [b] cosim\n.model cosim d_cosim simulation=\"./cosim/x.so\"", ".include cells.inc"):
            with self.subTest(body=body), self.assertRaisesRegex(sim.SimulationError, "cannot key"):
                sim.shared_run(self.deck(f"d{len(self.calls)}{len(body)}", body), 1, "d", self.cache)
        self.assertEqual(self.calls, [])

    def test_a_missing_file_has_no_key(self):
        self.model.unlink()
        with self.assertRaisesRegex(sim.SimulationError, "missing"):
            sim.shared_run(self.deck("a"), 1, "a", self.cache)

    def test_a_damaged_entry_fails(self):
        sim.shared_run(self.deck("a"), 1, "a", self.cache)
        entry = next(path for path in self.cache.iterdir() if path.is_dir())
        (entry / "out.dat").unlink()
        with self.assertRaisesRegex(sim.SimulationError, "lacks out.dat"):
            sim.shared_run(self.deck("b"), 1, "b", self.cache)
        (entry / "run.json").write_text("{garbled")
        with self.assertRaisesRegex(sim.SimulationError, "damaged"):
            sim.shared_run(self.deck("c"), 1, "c", self.cache)
        self.assertEqual(self.calls, ["a"])


if __name__ == "__main__":
    unittest.main()
