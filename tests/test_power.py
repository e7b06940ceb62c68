import unittest

import standin


class PowerBench(unittest.TestCase):
    def test_resistor_reads_its_power(self):
        run = standin.run("power", "standin_shaper.spice", {"standin_supply_load": "10k"})
        self.assertAlmostEqual(run.figure("p_uw"), 100.0, delta=1e-4)

    def test_vcm_load_is_not_counted(self):
        extra = lambda text: text.replace("\n.control", "\nrextra vcm 0 1k\n\n.control", 1)
        run = standin.run("power", "standin_shaper.spice", {"standin_supply_load": "10k"}, deck=extra)
        self.assertIn("rextra vcm 0 1k", run.decks["tt"])
        self.assertAlmostEqual(run.figure("p_uw"), 100.0, delta=1e-4)

    def test_bias_currents_are_counted(self):
        # 4 x 4 uA and 1 uA sunk to vss, plus 1 V across the five 100 MOhm resistors
        sink = {"standin_supply_load": "20k", "standin_bias_to_vdd": "1e15", "standin_bias_to_vss": "1m"}
        run = standin.run("power", "standin_shaper.spice", sink)
        self.assertAlmostEqual(run.figure("p_uw"), 50.0 + 17.0 + 0.05, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
