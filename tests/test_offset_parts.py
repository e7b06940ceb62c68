import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import offset_parts

OTA = """* test ota
.subckt mibd_ota vdd vss out g
xm1 out g vdd vdd sg13_lv_pmos w=20u l=2.5u ng=2
xm2 out g vss vss sg13_lv_nmos w=16u l=12u
.ends mibd_ota
"""


def log_text(**figures):
    return "\n".join(f"{name} = {value:.6e}" for name, value in figures.items()) + "\n"


class Probe(unittest.TestCase):
    def test_each_gate_gets_its_source_and_spread(self):
        text, devices = offset_parts.probe(OTA)
        self.assertEqual(devices, [("xm1", "sg13_lv_pmos"), ("xm2", "sg13_lv_nmos")])
        self.assertIn("vxm1 g_xm1 g dc 0", text)
        self.assertIn("xm2 out g_xm2 vss vss sg13_lv_nmos w=16u l=12u", text)
        self.assertIn(".subckt mibd_ota_probe vdd vss out g", text)
        spreads = offset_parts.sigmas(text)
        self.assertAlmostEqual(spreads["xm1"]["vth"], 0.0022 / math.sqrt(50), delta=1e-9)
        self.assertAlmostEqual(spreads["xm2"]["vth"], 0.0039 / math.sqrt(192), delta=1e-9)
        self.assertAlmostEqual(spreads["xm2"]["beta"], 0.005 / math.sqrt(192), delta=1e-9)

    def test_other_subcircuit_or_garbled_size_fails(self):
        with self.assertRaises(ValueError):
            offset_parts.probe(OTA.replace("mibd_ota", "other"))
        with self.assertRaises(ValueError):
            offset_parts.probe(OTA.replace("w=16u", "w=sixteen"))


class Contributions(unittest.TestCase):
    SPREADS = {"xm1": {"vth": 1e-3, "beta": 0.0}, "xm2": {"vth": 0.0, "beta": 0.01}}

    def test_known_answer(self):
        # xm1: 1 mV at a gate sensitivity of 2 uS over gm_dc 1 uS gives 2 mV; xm2: 1 % of
        # 1 uA over 20 uS is 0.5 mV at the gate, times 4 uS over 1 uS gives 2 mV, of either sign
        log = log_text(gm_dc=1e-6, ids_xm1=2e-6, gm_xm1=40e-6, shift_xm1=2e-6,
                       ids_xm2=1e-6, gm_xm2=20e-6, shift_xm2=-4e-6)
        parts = offset_parts.contributions(log, self.SPREADS)
        self.assertAlmostEqual(parts["xm1"], 2.0, delta=1e-6)
        self.assertAlmostEqual(parts["xm2"], 2.0, delta=1e-6)

    def test_missing_or_bad_figures_fail(self):
        full = dict(gm_dc=1e-6, ids_xm1=2e-6, gm_xm1=40e-6, shift_xm1=2e-6,
                    ids_xm2=1e-6, gm_xm2=20e-6, shift_xm2=-4e-6)
        for drop in ("gm_dc", "shift_xm2"):
            figures = {name: value for name, value in full.items() if name != drop}
            with self.subTest(drop=drop), self.assertRaises(ValueError):
                offset_parts.contributions(log_text(**figures), self.SPREADS)
        with self.assertRaises(ValueError):
            offset_parts.contributions(log_text(**dict(full, gm_dc=-1e-6)), self.SPREADS)

    def test_failed_operating_point_voids_the_run(self):
        full = dict(gm_dc=1e-6, ids_xm1=2e-6, gm_xm1=40e-6, shift_xm1=0.0,
                    ids_xm2=1e-6, gm_xm2=20e-6, shift_xm2=-4e-6)
        log = "Error: The operating point could not be simulated successfully.\n" + log_text(**full)
        with self.assertRaises(ValueError):
            offset_parts.contributions(log, self.SPREADS)

    def test_report_of_the_built_ota_from_a_log(self):
        text, devices = offset_parts.probe((ROOT / "spice" / "mibd_ota.spice").read_text())
        figures = {"gm_dc": 1e-6}
        for name, _ in devices:
            figures.update({f"ids_{name}": 1e-6, f"gm_{name}": 20e-6, f"shift_{name}": 0.0})
        figures["shift_xm5"] = 1e-6
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text(log_text(**figures))
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "offset_parts.py"), "--log", str(log)],
                                  capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(done.returncode, 0, done.stderr)
        first = done.stdout.splitlines()[1].split()
        self.assertEqual(first[0], "sinks")


if __name__ == "__main__":
    unittest.main()
