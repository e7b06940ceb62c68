import math
import unittest

import standin

# each iset pin takes its source's current plus 1 V across the bench's 100 MOhm
LEAK = 1e-8


class TuneBench(unittest.TestCase):
    def test_gm_proportional_to_iset(self):
        run = standin.run("tune", "standin_biquad.spice")
        self.assertAlmostEqual(run.figure("ratio"), (8e-6 + LEAK) / (1e-6 + LEAK), delta=0.01)
        self.assertEqual(run.figure("monotonic"), 1)

    def test_gm_falling_with_iset(self):
        falling = {"standin_gm_per_amp": "0", "standin_gm_inverse": "4e-12"}
        run = standin.run("tune", "standin_biquad.spice", falling)
        self.assertAlmostEqual(run.figure("ratio"), (1e-6 + LEAK) / (8e-6 + LEAK), delta=0.002)
        self.assertEqual(run.figure("monotonic"), 0)


    def q_error(self, tilt, pivot, iset):
        """Q error of the stand-in with integrator 2's gm tilted, against the passband a decade below f0."""
        q = 0.70711 / math.sqrt(1 + tilt * ((iset + LEAK) / 1e-6 - pivot))
        reference = 1 / math.hypot(1 - 0.01, 0.1 / q)
        return 100 * (q / reference / 0.70711 - 1)

    def test_worst_q_error_keeps_its_end_and_sign(self):
        # the pivot puts the larger error at 8 uA in one case and at 1 uA in the other
        for tilt, pivot, worst in ((0.02, 4, 8e-6), (0.02, 5.5, 1e-6), (-0.02, 5.5, 1e-6)):
            with self.subTest(tilt=tilt, pivot=pivot):
                run = standin.run("tune", "standin_biquad.spice", {"standin_gm2_tilt": str(tilt), "standin_gm2_pivot": str(pivot)})
                low, high = self.q_error(tilt, pivot, 1e-6), self.q_error(tilt, pivot, 8e-6)
                self.assertAlmostEqual(run.figure("q_err_iset1_pct"), low, delta=0.05)
                self.assertAlmostEqual(run.figure("q_err_iset8_pct"), high, delta=0.05)
                self.assertAlmostEqual(run.figure("q_err_pct"), self.q_error(tilt, pivot, worst), delta=0.05)
                self.assertGreater(abs(low - high), 1)

    def test_butterworth_at_both_ends(self):
        run = standin.run("tune", "standin_biquad.spice")
        self.assertAlmostEqual(run.figure("q_err_iset1_pct"), 0, delta=0.05)
        self.assertAlmostEqual(run.figure("q_err_iset8_pct"), 0, delta=0.05)


if __name__ == "__main__":
    unittest.main()
