import os
import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_track.py"
PYTHON = pathlib.Path(os.environ.get("PLOT_PYTHON", ROOT / "build" / "venv-plot" / "bin" / "python"))


def write_run(folder, log):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* lowmibq_core, extracted\n.subckt lowmibq_core a\n.ends\n")
    (folder / "run.log").write_text(log)


def tracked_log(cold, room, hot):
    return f"f0_cold_hz = {cold}\nf0_hz = {room}\nf0_hot_hz = {hot}\ndrift_pct = 1\n"


class PlotTrack(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.base = pathlib.Path(self.temporary.name)
        self.signoff = self.base / "signoff"
        self.sweep = self.base / "sweep"
        write_run(self.signoff / "spec" / "track" / "tt", tracked_log(4950, 4970, 5010))
        write_run(self.sweep / "codes" / "spec" / "track" / "tt_word_1.0", tracked_log(1610, 1616, 1630))
        write_run(self.sweep / "codes" / "spec" / "track" / "tt_word_15.0", tracked_log(7990, 7999, 7950))
        for iset, f0 in ((1, 1700), (4, 4900), (8, 7900)):
            for temp, factor in ((0, 1.04), (27, 1.0), (70, 0.96)):
                write_run(self.sweep / "untracked" / "spec" / "ac" / f"tt_iset_{iset}u_temp_{temp}.0",
                          f"offset_mv = 1\nf0_hz = {f0 * factor}\n")
        self.out = self.base / "track.png"

    def tearDown(self):
        self.temporary.cleanup()

    def run_script(self):
        return subprocess.run([str(PYTHON), str(SCRIPT), str(self.signoff), str(self.sweep), "--out", str(self.out)],
                              capture_output=True, text=True, cwd=ROOT)

    def test_draws_from_complete_runs(self):
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.out.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")

    def test_missing_figure_fails(self):
        (self.sweep / "codes" / "spec" / "track" / "tt_word_15.0" / "run.log").write_text("f0_hz = 7999\n")
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("f0_cold_hz", result.stderr)
        self.assertFalse(self.out.exists())

    def test_garbled_figure_fails(self):
        (self.signoff / "spec" / "track" / "tt" / "run.log").write_text(tracked_log("4.9e3x", 4970, 5010))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot parse", result.stderr)

    def test_missing_untracked_run_fails(self):
        folder = self.sweep / "untracked" / "spec" / "ac" / "tt_iset_8u_temp_70.0"
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("70 C and Iset 8 uA", result.stderr)


if __name__ == "__main__":
    unittest.main()
