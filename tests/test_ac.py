import math
import unittest

import standin

GM = 0.25 * (4e-6 + 1e-8)
FIGURES = ("f0_hz", "q_err_pct", "dcgain_err_db", "offset_mv", "flat_db")


def magnitude(f, f0, q):
    x = f / f0
    return 1 / math.hypot(1 - x * x, x / q)


def biquad(c1, c2, weight):
    """f0, Q error, DC gain error and passband flatness of the stand-in: gm-C integrators on C1 and C2
    behind a DC weight."""
    f0 = GM / (2 * math.pi * math.sqrt(c1 * c2))
    q = math.sqrt(c2 / c1)
    h500 = magnitude(500, f0, q)
    # the largest gain from 100 Hz to 2 kHz: the peak where it falls inside, else an end
    peak = f0 * math.sqrt(1 - 1 / (2 * q * q)) if q > 0.70711 else 0
    highest = max(magnitude(f, f0, q) for f in (100, 2000, min(max(peak, 100), 2000)))
    flat = 20 * math.log10(highest / magnitude(100, f0, q))
    return f0, 100 * (q / h500 / 0.70711 - 1), 20 * math.log10(weight / h500), flat


class AcBench(unittest.TestCase):
    def check(self, run, c1, c2, weight, offset_mv):
        f0, q_err, dcgain_err, flat = biquad(c1, c2, weight)
        self.assertAlmostEqual(run.figure("f0_hz"), f0, delta=0.002 * f0)
        self.assertAlmostEqual(run.figure("q_err_pct"), q_err, delta=0.05)
        self.assertAlmostEqual(run.figure("dcgain_err_db"), dcgain_err, delta=0.005)
        self.assertAlmostEqual(run.figure("offset_mv"), offset_mv, delta=0.01)
        self.assertAlmostEqual(run.figure("flat_db"), flat, delta=0.01)

    def test_butterworth(self):
        run = standin.run("ac", "standin_biquad.spice", {"standin_bulk_shift": "12m"})
        self.check(run, 40e-12, 20e-12, 0.9, 7)
        self.assertAlmostEqual(run.figure("bulk_bp1_err_mv"), 12, delta=0.01)
        for bulk in ("bn1", "bp2", "bn2", "bp3", "bn3", "bp4", "bn4"):
            self.assertAlmostEqual(run.figure(f"bulk_{bulk}_err_mv"), 0, delta=0.01)
        for ota in (3, 4):
            self.assertGreater(run.figure(f"margin_ota{ota}_mv"), 50)

    def test_margin_takes_the_worst_device(self):
        # a device in triode, first in OTA3's scan and then last in OTA4's
        for starved, ota in (("standin_starve_first", 3), ("standin_starve_last", 4)):
            with self.subTest(starved=starved):
                run = standin.run("ac", "standin_biquad.spice", {starved: "1"})
                for other in (3, 4):
                    margin = run.figure(f"margin_ota{other}_mv")
                    if other == ota:
                        self.assertLess(margin, 0)
                    else:
                        self.assertGreater(margin, 50)

    def test_high_q_low_gain_negative_offset(self):
        run = standin.run("ac", "standin_biquad.spice", {"standin_c2": "40p", "standin_dc_weight": "0.8", "standin_offset": "-7m"})
        self.check(run, 40e-12, 40e-12, 0.8, -7)
        self.assertGreater(run.figure("flat_db"), 0.5)

    def test_bulk_off_voids_the_run(self):
        for shift in ("50m", "-50m"):
            with self.subTest(shift=shift):
                run = standin.run("ac", "standin_biquad.spice", {"standin_bulk_shift": shift})
                self.assertIn("Error: bulk bp1 sits more than 30 mV from its divider value", run.log())
                self.assertIn("Error: bulk bp1", run.stdout)
                for name in FIGURES:
                    self.assertNotIn(name, run.figures())


if __name__ == "__main__":
    unittest.main()
