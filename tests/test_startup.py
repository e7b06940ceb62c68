import math
import unittest

import standin


class StartupBench(unittest.TestCase):
    def test_known_time_constant(self):
        # 20 MOhm into 1 nF and the bench's 2 pF, from 0 to vcm: 0.5 V to 20 mV takes tau ln 25
        run = standin.run("startup", "standin_shaper.spice", {"standin_r": "20meg", "standin_c": "1n"})
        expected = 1e3 * 20e6 * 1.002e-9 * math.log(25) + 0.005
        self.assertAlmostEqual(run.figure("settle_ms"), expected, delta=0.003 * expected)

    def test_still_outside_gives_no_figure(self):
        run = standin.run("startup", "standin_shaper.spice", {"standin_r": "2g", "standin_c": "1n"})
        self.assertNotIn("settle_ms", run.figures())
        self.assertIn("Error: vo or a bulk has not settled", run.log())

    def test_drifting_inside_the_band_gives_no_figure(self):
        # settled within 10 ms, then 50 mV/s: 15 mV off at 300 ms, 2.5 mV in the last 50 ms
        run = standin.run("startup", "standin_shaper.spice", {"standin_r": "1meg", "standin_c": "1n", "standin_drift": "0.05"})
        self.assertNotIn("settle_ms", run.figures())
        self.assertIn("Error: vo or a bulk has not settled", run.log())

    def test_bulk_outside_its_band_gives_no_figure(self):
        # vo settles, but bp1 charges from zero through 1 GOhm into 1 nF, 0.5 V off at 300 ms
        run = standin.run("startup", "standin_shaper.spice", {"standin_r": "20meg", "standin_c": "1n",
                                                             "standin_bulk_r": "1g", "standin_bulk_c": "1n"})
        self.assertNotIn("settle_ms", run.figures())
        self.assertGreater(run.figure("bulk_final_mv"), 30)
        self.assertLess(run.figure("bp1_final_mv"), -30)
        self.assertGreater(run.figure("pair_final_mv"), 5)
        self.assertIn("Error: vo or a bulk has not settled", run.log())

    def test_pair_apart_by_more_than_its_band_gives_no_figure(self):
        # bp1 charges to vcm from zero with a 75 ms time constant: 0.5 V e^-4, about 9 mV
        # behind bn1 at 300 ms, within 30 mV of its operating point but outside the pair's 5 mV
        run = standin.run("startup", "standin_shaper.spice", {"standin_r": "20meg", "standin_c": "1n",
                                                             "standin_bulk_r": "75meg", "standin_bulk_c": "1n"})
        self.assertNotIn("settle_ms", run.figures())
        self.assertLess(run.figure("bulk_final_mv"), 30)
        self.assertGreater(run.figure("pair_final_mv"), 5)

    def test_settled_bulks_read_near_zero(self):
        run = standin.run("startup", "standin_shaper.spice", {"standin_r": "20meg", "standin_c": "1n"})
        self.assertLess(run.figure("bulk_final_mv"), 0.5)
        self.assertLess(run.figure("pair_final_mv"), 0.5)


if __name__ == "__main__":
    unittest.main()
