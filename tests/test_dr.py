import math
import unittest

import standin

# the input's 10k and the vcm source's 1k reach vo as well
NOISE = standin.resistor_noise(1e6 + 11e3, 2e-12 * 1e6 / (1e6 + 11e3))


def dr_db(amplitude):
    return 20 * math.log10(amplitude / math.sqrt(2) / NOISE)


class DrBench(unittest.TestCase):
    def test_cubic_over_resistor_noise(self):
        # a3 x^3 reaches 1% THD where a3 A^2 (1/4 - 3/400) = 1/100
        run = standin.run("dr", "standin_shaper.spice", {"standin_a3": "0.5", "standin_r": "1meg"})
        amplitude = math.sqrt(0.01 / (0.5 * (0.25 - 0.0075)))
        self.assertAlmostEqual(run.figure("dr_db"), dr_db(amplitude), delta=0.02)

    def test_square_law_grows_as_the_amplitude(self):
        # a2 x^2 gives THD = 50 a2 A %, so 1% at A = 0.02/a2, though the first step assumes A^4
        run = standin.run("dr", "standin_shaper.spice", {"standin_a2": "0.08", "standin_r": "1meg"})
        self.assertAlmostEqual(run.figure("dr_db"), dr_db(0.25), delta=0.02)

    def test_linear_path_gives_no_figure(self):
        run = standin.run("dr", "standin_shaper.spice", {"standin_r": "1meg"})
        self.assertNotIn("dr_db", run.figures())
        self.assertIn("Error: no amplitude at 1% THD", run.log())

    def test_missing_noise_gives_no_figure(self):
        run = standin.run("dr", "standin_shaper.spice", {"standin_a3": "0.5", "standin_r": "1meg"},
                          deck=lambda text: text.replace("noise v(vo) vin dec 50 9.9763 5k\n", ""))
        self.assertNotIn("dr_db", run.figures())


if __name__ == "__main__":
    unittest.main()
