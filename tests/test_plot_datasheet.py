import math
import os
import pathlib
import struct
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
PYTHON = pathlib.Path(os.environ.get("PLOT_PYTHON", ROOT / "build" / "venv-plot" / "bin" / "python"))
TEMPERATURES = {"tt": 27, "slow": 0, "fast": 70}


def png_size(path):
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", data[16:24])


def write_run(base, bench, corner, name, data, temperature=None):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    temp = TEMPERATURES[corner] if temperature is None else temperature
    (folder / "run.sp").write_text(f"* run at {corner}\n.temp {temp}\n.end\n")
    (folder / "cells.spice").write_text("* lowmibq_core\n.subckt lowmibq_core a\n.ends\n")
    file_name, text = data
    (folder / file_name).write_text(text)


def response(corner):
    lines = ["frequency hmag hphase"]
    for index in range(41):
        frequency = 10 * 10 ** (index * math.log10(2000) / 40)
        ratio = frequency / 5000
        magnitude = 1 / math.sqrt((1 - ratio**2) ** 2 + 2 * ratio**2)
        lines.append(f"{frequency:.6g} {magnitude:.6g} {-math.atan2(math.sqrt(2) * ratio, 1 - ratio**2):.6g}")
    return "ac_response.txt", "\n".join(lines) + "\n"


def tuning(corner):
    return "tune_f0.txt", "iset_ua f0_hz\n1 1700\n2 2940\n4 4910\n8 7940\n"


def noise(corner):
    lines = ["frequency onoise_spectrum"] + [f"{10 * 2**index:g} {5e-6 / (1 + 2**index / 500):.6g}" for index in range(10)]
    return "noise_density.txt", "\n".join(lines) + "\n"


class PlotDatasheet(unittest.TestCase):
    def setUp(self):
        if not PYTHON.is_file():
            self.fail(f"no {PYTHON}: make venv-plot builds it")
        self.folder = tempfile.TemporaryDirectory()
        self.base = pathlib.Path(self.folder.name)
        self.runs = self.base / "runs"
        self.out = self.base / "out"
        self.out.mkdir()
        self.csv = self.base / "thd_tt.csv"
        self.csv.write_text("amplitude_mv,thd_pct\n25,0.012\n150,0.43\n50,0.048\n300,1.70\n")
        for corner in TEMPERATURES:
            name = corner if corner == "tt" else f"{corner}_temp_{TEMPERATURES[corner]}"
            write_run(self.runs, "ac", corner, name, response(corner))
            write_run(self.runs, "tune", corner, name, tuning(corner))
            write_run(self.runs, "noise", corner, name, noise(corner))

    def tearDown(self):
        self.folder.cleanup()

    def plot(self, *extra):
        return subprocess.run([str(PYTHON), str(SCRIPT), str(self.runs), "--thd-csv", str(self.csv),
                               "--limits", str(ROOT / "signoff" / "lowmibq.limits.toml"),
                               "--out", str(self.out), *extra], capture_output=True, text=True)

    def test_four_plots(self):
        done = self.plot()
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        for name in ("response", "tuning", "noise", "thd"):
            width, height = png_size(self.out / f"{name}.png")
            self.assertGreaterEqual(width, 800)
            self.assertGreaterEqual(height, 400)
            self.assertIn(f"{name}: wrote", done.stdout)

    def test_garbled_line_fails(self):
        path = self.runs / "spec" / "noise" / "slow_temp_0" / "noise_density.txt"
        path.write_text(path.read_text().replace("\n20 ", "\n20 nan "))
        done = self.plot()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("noise: FAILED", done.stderr)
        self.assertFalse((self.out / "noise.png").exists())

    def test_wrong_header_fails(self):
        path = self.runs / "spec" / "ac" / "tt" / "ac_response.txt"
        path.write_text(path.read_text().replace("frequency hmag hphase", "frequency hphase hmag"))
        done = self.plot()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("response: FAILED", done.stderr)

    def test_missing_file_fails(self):
        (self.runs / "spec" / "tune" / "fast_temp_70" / "tune_f0.txt").unlink()
        done = self.plot()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("tuning: FAILED", done.stderr)

    def test_run_at_another_temperature_is_not_taken(self):
        folder = self.runs / "spec" / "ac" / "slow_temp_0"
        (folder / "run.sp").write_text("* run at slow\n.temp 70\n.end\n")
        done = self.plot()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no ac run at slow, 0 C", done.stderr)

    def test_missing_thd_table_fails(self):
        self.csv.unlink()
        done = self.plot()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("thd: FAILED", done.stderr)

    def test_tuning_steps_are_checked(self):
        path = self.runs / "spec" / "tune" / "tt" / "tune_f0.txt"
        path.write_text("iset_ua f0_hz\n1 1700\n2 2940\n4 4910\n16 7940\n")
        done = self.plot()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not 1, 2, 4, 8 uA", done.stderr)


if __name__ == "__main__":
    unittest.main()
