import math
import unittest

import standin

# iset1 at 4 uA into 1 kOhm to vss gives 4 mV on the pin once the bias arrives
BIASED_PIN = {"standin_bias_to_vdd": "1e15", "standin_bias_to_vss": "1k"}
TAU_MS = 20e6 * 1.002e-9 * 1e3


def deviation_at_arrival_mv(step_mv):
    """The bias step plus what is left at 100 ms of vo's rise from 0 to vcm (0.5 V) after the supply ramp."""
    return step_mv + 500 * math.exp(-100 / TAU_MS)


class LateBench(unittest.TestCase):
    def test_known_time_constant(self):
        # the bias moves the target 100 mV through 20 MOhm into 1 nF and the bench's 2 pF
        run = standin.run("late", "standin_shaper.spice", BIASED_PIN | {"standin_bias_gain": "25", "standin_r": "20meg", "standin_c": "1n"})
        arrival = deviation_at_arrival_mv(100.25)
        expected = TAU_MS * math.log(arrival / 20) + 0.005
        self.assertAlmostEqual(run.figure("settle_ms"), expected, delta=0.003 * expected)
        self.assertAlmostEqual(run.figure("arrival_dev_mv"), arrival, delta=0.5)

    def test_step_inside_the_band_reads_zero(self):
        run = standin.run("late", "standin_shaper.spice", BIASED_PIN | {"standin_bias_gain": "2.5", "standin_r": "20meg", "standin_c": "1n"})
        self.assertEqual(run.figure("settle_ms"), 0)
        self.assertAlmostEqual(run.figure("peak_dev_mv"), deviation_at_arrival_mv(10.025), delta=0.2)

    def test_still_outside_gives_no_figure(self):
        run = standin.run("late", "standin_shaper.spice", BIASED_PIN | {"standin_bias_gain": "25", "standin_r": "2g", "standin_c": "1n"})
        self.assertNotIn("settle_ms", run.figures())
        self.assertIn("Error: vo has not settled", run.log())


if __name__ == "__main__":
    unittest.main()
