import math
import unittest

import standin


def shift_db(a2):
    # vo = vin + a2 x^2 with x = 20 mV + 100 mV sin: the mean of x^2 is 0.02^2 + 0.1^2/2 with
    # the tone and 0.02^2 without it
    return 20 * math.log10((0.02 + a2 * 0.0054) / (0.02 + a2 * 0.0004))


class ToneBench(unittest.TestCase):
    def test_linear_path_reads_zero(self):
        run = standin.run("tone", "standin_shaper.spice")
        self.assertAlmostEqual(run.figure("dcgain_shift_db"), 0.0, delta=0.01)
        self.assertAlmostEqual(run.figure("drift_uv_per_ms"), 0.0, delta=0.5)

    def test_square_law_rectifies(self):
        run = standin.run("tone", "standin_shaper.spice", {"standin_a2": "1"})
        self.assertAlmostEqual(run.figure("dcgain_shift_db"), shift_db(1), delta=0.02 * shift_db(1))

    def test_negative_square_law_lowers_the_gain(self):
        run = standin.run("tone", "standin_shaper.spice", {"standin_a2": "-1"})
        self.assertAlmostEqual(run.figure("dcgain_shift_db"), shift_db(-1), delta=0.02 * abs(shift_db(-1)))

    def test_slow_drift_is_measured(self):
        # 0.02 V/s is 20 uV/ms, inside the limit of 50
        run = standin.run("tone", "standin_shaper.spice", {"standin_drift": "0.02"})
        self.assertAlmostEqual(run.figure("drift_uv_per_ms"), 20.0, delta=0.5)

    def test_drift_gives_no_figure(self):
        for rate in ("1", "-0.1"):
            with self.subTest(rate=rate):
                run = standin.run("tone", "standin_shaper.spice", {"standin_drift": rate})
                self.assertNotIn("dcgain_shift_db", run.figures())
                self.assertIn("Error: vo still drifts", run.log())

    def test_failed_operating_point_ends_the_run(self):
        # a second source across vcmsrc leaves no operating point
        run = standin.run("tone", "standin_shaper.spice",
                          deck=lambda text: text.replace("\n.control", "\nvclash vcmsrc 0 dc 0.3\n.control", 1))
        self.assertNotIn("dcgain_shift_db", run.figures())
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
