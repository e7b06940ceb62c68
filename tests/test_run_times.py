import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "run_times.py"


def make_run(spec, bench, run, start, end, deck="run.sp"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / deck).write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / "run.log", (end, end))


def table(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True)


class RunTimes(unittest.TestCase):
    def test_sums_and_longest_in_both_orders(self):
        for first, second in ((60, 600), (600, 60)):
            with self.subTest(first=first), tempfile.TemporaryDirectory() as folder:
                spec = Path(folder) / "lowmibq" / "spec"
                make_run(spec, "ac", "tt", 1000, 1000 + first)
                make_run(spec, "ac", "slow", 1000, 1000 + second)
                make_run(spec, "model", "tt", 1000, 1120, deck="command.log.cmd")
                done = table(spec)
                self.assertEqual(done.returncode, 0, done.stderr)
                longest = "slow" if second > first else "tt"
                self.assertIn(f"| ac (lowmibq) | 2 | 11.0 | 600 ({longest}) |", done.stdout)
                self.assertIn("| model (lowmibq) | 1 | 2.0 | 120 (tt) |", done.stdout)
                self.assertIn("| all | 3 | 13.0 | |", done.stdout)

    def test_run_without_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder) / "spec"
            (spec / "ac" / "tt").mkdir(parents=True)
            (spec / "ac" / "tt" / "run.log").write_text("log\n")
            done = table(spec)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("holds no run.sp", done.stderr)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = table(Path(folder))
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("holds no bench", done.stderr)


if __name__ == "__main__":
    unittest.main()
