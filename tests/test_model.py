import cmath
import math
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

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
    "f0 at 1 uA, 27 C",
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
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", "model", "-o", str(image), *SOURCES],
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


# a filter near the fitted tt parameters, with VLIN far out so that the tanh adds nothing
THD_PARAMETERS = {"C1_F": 56.65e-12, "C2_F": 28.97e-12, "CO_F": 5.79e-12, "GM_REF_S": 1.27e-6, "GM3_RATIO": 6.0,
                  "VLIN_V": 1e3, "GAIN": 0.9776, "VOS_V": 0.0, "STEP_NS": 100.0, "AMP_V": 0.15, "FREQ_HZ": 1e3}


def expected_harmonic(p, slope=0.0, go2=0.0, go3=0.0):
    """The harmonic over the fundamental at vo for gm (1 + slope vc) vd in each of the three OTAs
    and gm (go2 u^2 + go3 u^3) in OTA1 and OTA2, from the linear filter's phasors at f and its
    response to those currents at 2f, or at 3f when only go3 is given."""
    gm1 = gm2 = p["GM_REF_S"]
    gm3 = p["GM3_RATIO"] * p["GM_REF_S"]
    s = 2j * math.pi * p["FREQ_HZ"]
    vin = p["AMP_V"]
    vo = p["GAIN"] * vin / (1 + s * p["C1_F"] / gm1 + s * s * p["C1_F"] * p["C2_F"] / (gm1 * gm2)
                           * (1 + s * p["CO_F"] / gm3))
    v2 = vo * (1 + s * p["CO_F"] / gm3)
    v1 = vo + s * p["C2_F"] * v2 / gm2
    if go3 and not (slope or go2):
        # a tone a at f carries a^3 / 4 at 3f
        order = 3
        currents = [gm1 * go3 * v1 ** 3 / 4, gm2 * go3 * v2 ** 3 / 4, 0]
    else:
        # a product of two tones a and b at f carries a b / 2 at 2f
        order = 2
        pairs = ((p["GAIN"] * vin - vo, (p["GAIN"] * vin + vo) / 2), (v1 - vo, (v1 + vo) / 2),
                 (v2 - vo, (v2 + vo) / 2))
        currents = [gm * slope * vd * vc / 2 for gm, (vd, vc) in zip((gm1, gm2, gm3), pairs)]
        currents[0] += gm1 * go2 * v1 * v1 / 2
        currents[1] += gm2 * go2 * v2 * v2 / 2
    sk = order * s
    # unknowns v1, v2, vo at the harmonic
    matrix = [[sk * p["C1_F"], 0, gm1], [-gm2, sk * p["C2_F"], gm2], [0, -gm3, sk * p["CO_F"] + gm3]]
    harmonic = model_bench.solve(matrix, currents)[2]
    return abs(harmonic) / abs(vo)


def model_thd(folder, overrides):
    image = Path(folder) / "tb_model_thd.vvp"
    command = [tool("iverilog"), "-g2012", "-I", "model", "-o", str(image)]
    command += [f"-Ptb_model_thd.{name}={value!r}" for name, value in overrides.items()]
    compiled = subprocess.run(command + ["model/lowmibq.sv", "model/tb_model_thd.sv"], cwd=ROOT,
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise AssertionError(f"iverilog exit {compiled.returncode}:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"vvp exit {done.returncode}:\n{done.stdout}{done.stderr}")
    found = model_bench.figures(done.stdout)
    return model_bench.need(found, "thd_pct", "tb_model_thd") / 100


class ModelHarmonics(unittest.TestCase):
    def test_thd_follows_each_term(self):
        cases = ({"slope": -0.13}, {"slope": 0.26}, {"go2": -0.02}, {"go3": -0.17}, {"slope": -0.13, "go2": 0.02})
        with tempfile.TemporaryDirectory() as folder:
            for case in cases:
                thd = model_thd(folder, dict(THD_PARAMETERS, GM_CM_PER_V=case.get("slope", 0.0),
                                             GO2_PER_V=case.get("go2", 0.0), GO3_PER_V2=case.get("go3", 0.0)))
                expected = expected_harmonic(THD_PARAMETERS, **case)
                self.assertAlmostEqual(thd / expected, 1, delta=0.01, msg=f"{case}: {thd} against {expected}")
            thd = model_thd(folder, dict(THD_PARAMETERS, GM_CM_PER_V=0.0, GO2_PER_V=0.0, GO3_PER_V2=0.0))
            self.assertLess(thd, 1e-5)


if __name__ == "__main__":
    unittest.main()
