import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

NETWORK = ROOT / "tests" / "cases" / "model_cap_network.spice"
TOLERANCE = 1e-3

# cap_cmim in the kit: area at cap_carea, which the cap corner scales, and sidewall at
# CJSW = 40 aF/um, which it does not; at 27 C its temperature terms are nil
UNIT_UM = 36.2
AREA_F_PER_UM2 = 1.5e-15
SIDEWALL_F_PER_UM = 40e-18
CAP_CORNERS = {"cap_wcs": 1.1, "cap_bcs": 0.9}


def unit_f(scale):
    return UNIT_UM * UNIT_UM * AREA_F_PER_UM2 * scale + 4 * UNIT_UM * SIDEWALL_F_PER_UM


def expected(scale):
    """Each node's capacitance with the other ports held, vo's with v2 moving along."""
    return {
        "c1": 5 * unit_f(scale) + 1.5e-12 + 0.4e-12,
        "c2": 3 * unit_f(scale) + 0.7e-12 + 0.4e-12 + 0.9e-12,
        "co": 2.2e-12,
    }


def read_network(folder, section="cap_wcs", ports=model_bench.SP_PORTS, edit=None):
    """Run the bench's sp ports and capacitance reading on the known network; returns the
    readings as the bench's own parser takes them."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AssertionError("PDK_ROOT is not set")
    library = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    if not library.is_file():
        raise AssertionError(f"{library} does not exist")
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on PATH")
    reading = model_bench.capacitance_reading(ports, model_bench.CAP_READINGS)
    if edit:
        reading = edit(reading)
    lines = ["model bench capacitance reading on a known network"]
    if section:
        lines.append(f".lib {library} {section}")
    lines += [
        ".temp 27",
        f".include {NETWORK}",
        "vcmsrc vcm 0 0.5",
        "vin insrc vcm dc 0 ac 1",
        "rin insrc vin 10k",
        "xdut " + " ".join(model_bench.FILTER_PINS.values()) + " lowmibq",
        model_bench.sp_ports(ports),
        ".control",
        "set num_threads=1",
        reading,
        ".endc",
        ".end",
    ]
    deck = Path(folder) / "caps.sp"
    deck.write_text("\n".join(lines) + "\n")
    found, _ = model_bench.spice(deck)
    return model_bench.capacitances(found, model_bench.CAP_READINGS, deck.name)


def mismatches(readings, answers):
    return {name: (readings[name], value) for name, value in answers.items()
            if abs(readings[name] / value - 1) > TOLERANCE}


class CapacitanceReading(unittest.TestCase):
    def test_known_answer_wcs(self):
        with tempfile.TemporaryDirectory() as folder:
            readings = read_network(folder, "cap_wcs")
        self.assertEqual(mismatches(readings, expected(CAP_CORNERS["cap_wcs"])), {})

    def test_known_answer_bcs(self):
        with tempfile.TemporaryDirectory() as folder:
            readings = read_network(folder, "cap_bcs")
        self.assertEqual(mismatches(readings, expected(CAP_CORNERS["cap_bcs"])), {})

    def test_corner_scale_is_seen(self):
        # the answers of the two corners differ by far more than the tolerance
        with tempfile.TemporaryDirectory() as folder:
            readings = read_network(folder, "cap_bcs")
        self.assertIn("c1", mismatches(readings, expected(CAP_CORNERS["cap_wcs"])))

    def test_factor_of_two_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            readings = read_network(folder, edit=lambda text: text.replace("2*pi*real", "pi*real"))
        self.assertEqual(set(mismatches(readings, expected(1.1))), {"c1", "c2", "co"})

    def test_swapped_nodes_are_caught(self):
        v1, v2, vo, vin = model_bench.SP_PORTS
        with tempfile.TemporaryDirectory() as folder:
            readings = read_network(folder, ports=(v2, v1, vo, vin))
        self.assertTrue({"c1", "c2"} <= set(mismatches(readings, expected(1.1))))

    def test_vo_without_v2_moving_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            readings = read_network(folder, edit=lambda text: text.replace(" + Y_3_2", ""))
        self.assertIn("co", mismatches(readings, expected(1.1)))

    def test_missing_cap_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_bench.BenchError):
                read_network(folder, section=None)

    def test_missing_reading_fails(self):
        found = model_bench.figures("c1_f = 1e-12\nc1_spread = 0\nc2_f = 1e-12\nc2_spread = 0\n")
        with self.assertRaisesRegex(model_bench.BenchError, "co_f"):
            model_bench.capacitances(found, model_bench.CAP_READINGS, "log")

    def test_garbled_reading_fails(self):
        found = model_bench.figures("c1_f = 1e-12\nc1_spread = 0\nc2_f = 1.2.3e-12\nc2_spread = 0\n"
                                    "co_f = 1e-12\nco_spread = 0\n")
        with self.assertRaisesRegex(model_bench.BenchError, "c2_f"):
            model_bench.capacitances(found, model_bench.CAP_READINGS, "log")

    def test_spread_reading_fails(self):
        found = model_bench.figures("c1_f = 1e-12\nc1_spread = 0.05\nc2_f = 1e-12\nc2_spread = 0\n"
                                    "co_f = 1e-12\nco_spread = 0\n")
        with self.assertRaisesRegex(model_bench.BenchError, "c1 moves"):
            model_bench.capacitances(found, model_bench.CAP_READINGS, "log")


if __name__ == "__main__":
    unittest.main()
