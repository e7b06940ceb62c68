import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "model_nan_output.patch"
SOURCES = ["model/lowmibq.sv", "model/tb_lowmibq.sv"]
CHECK_LINE = re.compile(r"^(PASS|FAIL)  \S.*$")
SUMMARY_LINE = re.compile(r"^tb_lowmibq: (PASS|FAIL \(\d+ of \d+\))$")
CHECKS = [
    "finite outputs, 20 ns step",
    "finite outputs, 200 ns step, 27 C",
    "finite outputs, 200 ns step, 0 C",
    "finite outputs, 200 ns step, 70 C",
    "rest at vcm below VDD_MIN_V",
    "dc gain",
    "f0 at 4 uA, 27 C",
    "Q at 4 uA, 27 C",
    "f0 at 8 uA, 27 C",
    "f0 at 4 uA, 0 C",
    "f0 at 4 uA, 70 C",
    "f0 rises when every iset doubles",
    "f0 moves with temperature",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on PATH")
    return path


def run_testbench(project):
    """Compile and run the model's testbench in project; returns (exit code, stdout lines, stderr)."""
    image = Path(project) / "tb_lowmibq.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *SOURCES],
                              cwd=project, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise AssertionError(f"iverilog exit {compiled.returncode}:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run([tool("vvp"), "-n", str(image)], cwd=project, capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines(), done.stderr


class ModelTestbench(unittest.TestCase):
    def test_model_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(ROOT / "model", Path(folder) / "model")
            code, lines, errors = run_testbench(folder)
        report = "\n".join(lines) + errors
        self.assertEqual(code, 0, report)
        self.assertTrue(lines, report)
        self.assertEqual(lines[-1], "tb_lowmibq: PASS", report)
        checks = lines[:-1]
        for line in checks:
            self.assertRegex(line, r"^PASS  \S", report)
        for name in CHECKS:
            self.assertTrue(any(line.startswith(f"PASS  {name}") for line in checks), f"no check {name}:\n{report}")

    def test_nan_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(ROOT / "model", Path(folder) / "model")
            subprocess.run([tool("patch"), "-p1", "--batch", "-i", str(FAULT)], cwd=folder,
                           check=True, capture_output=True, text=True)
            code, lines, errors = run_testbench(folder)
        report = "\n".join(lines) + errors
        self.assertNotEqual(code, 0, report)
        summaries = [line for line in lines if SUMMARY_LINE.match(line)]
        self.assertEqual(len(summaries), 1, report)
        self.assertRegex(summaries[0], r"^tb_lowmibq: FAIL \(\d+ of \d+\)$")
        checks = [line for line in lines if CHECK_LINE.match(line)]
        failed = [line for line in checks if line.startswith("FAIL")]
        self.assertEqual(len(failed), 4, report)
        for line in failed:
            self.assertTrue(line.startswith("FAIL  finite outputs"), report)


if __name__ == "__main__":
    unittest.main()
