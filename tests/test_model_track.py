import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "model_track_open_code_pin.patch"
SOURCES = ["model/lowmibq.sv", "model/lowmibq_track.sv", "model/tb_lowmibq_track.sv"]
CHECK_LINE = re.compile(r"^(PASS|FAIL)  \S.*$")
SUMMARY_LINE = re.compile(r"^tb_lowmibq_track: (PASS|FAIL \(\d+ of \d+\))$")
CHECKS = [
    "finite outputs, 27 C",
    "finite outputs, 0 C",
    "finite outputs, 70 C",
    "rest at vcm with en low, Iset 0 at every code",
    "Iset at code 2 (word 1), Iu 1 uA",
    "Iset at code 16 (word 15), Iu 1 uA",
    "Iset at code 1 (word 0) is half of Iu",
    "Iset at code 8, 0 C",
    "Iset at code 8, 70 C",
    "Iset steps by Iu/2 from word to word",
    "dc gain after en rises",
    "f0 at code 4, 27 C",
    "f0 at code 8, 27 C",
    "f0 at code 16, 27 C",
    "f0 rises with code",
    "unknown code pin reaches vo as NaN",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on PATH")
    return path


def run_testbench(project):
    """Compile and run the tracked model's testbench in project; returns (exit code, stdout lines, stderr)."""
    image = Path(project) / "tb_lowmibq_track.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", "model", "-o", str(image), *SOURCES],
                              cwd=project, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise AssertionError(f"iverilog exit {compiled.returncode}:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run([tool("vvp"), "-n", str(image)], cwd=project, capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines(), done.stderr


class TrackedModelTestbench(unittest.TestCase):
    def test_model_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(ROOT / "model", Path(folder) / "model")
            code, lines, errors = run_testbench(folder)
        report = "\n".join(lines) + errors
        self.assertEqual(code, 0, report)
        self.assertTrue(lines, report)
        self.assertEqual(lines[-1], "tb_lowmibq_track: PASS", report)
        checks = lines[:-1]
        for line in checks:
            self.assertRegex(line, r"^PASS  \S", report)
        for name in CHECKS:
            self.assertTrue(any(line.startswith(f"PASS  {name}:") for line in checks), f"no check {name}:\n{report}")

    def test_open_code_pin_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(ROOT / "model", Path(folder) / "model")
            subprocess.run([tool("patch"), "-p1", "--batch", "-i", str(FAULT)], cwd=folder,
                           check=True, capture_output=True, text=True)
            code, lines, errors = run_testbench(folder)
        report = "\n".join(lines) + errors
        self.assertNotEqual(code, 0, report)
        summaries = [line for line in lines if SUMMARY_LINE.match(line)]
        self.assertEqual(len(summaries), 1, report)
        self.assertRegex(summaries[0], r"^tb_lowmibq_track: FAIL \(\d+ of \d+\)$")
        failed = [line for line in lines if CHECK_LINE.match(line) and line.startswith("FAIL")]
        for name in CHECKS[:4]:
            self.assertTrue(any(line.startswith(f"FAIL  {name}:") for line in failed), f"{name} passed:\n{report}")


if __name__ == "__main__":
    unittest.main()
