import unittest

import standin


def cubic_thd_pct(amplitude, a2, a3):
    second = a2 * amplitude**2 / 2
    third = a3 * amplitude**3 / 4
    fundamental = amplitude + 3 * a3 * amplitude**3 / 4
    return 100 * (second**2 + third**2) ** 0.5 / fundamental


class ThdBench(unittest.TestCase):
    def test_known_distortion(self):
        run = standin.run("thd", "standin_shaper.spice", {"standin_a2": "0.1", "standin_a3": "0.5"})
        self.assertAlmostEqual(run.figure("thd_pct"), cubic_thd_pct(0.15, 0.1, 0.5), delta=0.002)

    def test_second_harmonic_alone(self):
        run = standin.run("thd", "standin_shaper.spice", {"standin_a2": "0.4"})
        self.assertAlmostEqual(run.figure("thd_pct"), cubic_thd_pct(0.15, 0.4, 0), delta=0.002)

    def test_linear_path_reads_near_zero(self):
        run = standin.run("thd", "standin_shaper.spice")
        self.assertLess(run.figure("thd_pct"), 0.005)
        self.assertAlmostEqual(run.figure("offset_mv"), 0, delta=0.01)

    def test_offset_is_the_mean_under_the_signal(self):
        # a2 x^2 adds a2 A^2 / 2 at dc: 5.625 mV for 0.5 and 150 mV, of the sign of a2
        for a2, expected in (("0.5", 5.625), ("-0.5", -5.625)):
            with self.subTest(a2=a2):
                run = standin.run("thd", "standin_shaper.spice", {"standin_a2": a2})
                self.assertAlmostEqual(run.figure("offset_mv"), expected, delta=0.02)


if __name__ == "__main__":
    unittest.main()
