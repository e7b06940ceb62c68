import math
import os
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

TREE_NETS = set("vg vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 vbp3 vbn3 vcn3 vcp3 vbp4 vbn4 vcn4 vcp4".split())


def harmonics(curve, amplitude, phase=0.0, points=4096):
    """Fourier terms 1 to 3 of curve(amplitude sin(theta + phase)), as the block run prints them."""
    text = []
    for harmonic in (1, 2, 3):
        sine = cosine = 0.0
        for k in range(points):
            theta = 2 * math.pi * k / points
            value = curve(amplitude * math.sin(theta + phase))
            sine += 2 * value * math.sin(harmonic * theta) / points
            cosine += 2 * value * math.cos(harmonic * theta) / points
        text.append(f"sine{harmonic} = {sine!r}\ncosine{harmonic} = {cosine!r}")
    return model_bench.figures("\n".join(text))


def schematic_wiring():
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return model_bench.Wiring(model_bench.read_cells(model_bench.WIRING_CELLS))
    finally:
        os.chdir(cwd)


class GmFit(unittest.TestCase):
    def test_parabola_is_recovered(self):
        xs = [math.log(iset / 4) for iset in (1, 2, 4, 8)]
        ys = [-13.6 + 0.72 * x - 0.035 * x * x for x in xs]
        constant, slope, curvature = model_bench.fit_polynomial(xs, ys, 2)
        self.assertAlmostEqual(constant, -13.6, places=9)
        self.assertAlmostEqual(slope, 0.72, places=9)
        self.assertAlmostEqual(curvature, -0.035, places=9)

    def test_model_gm_follows_the_parabola(self):
        parameters = {"GM_REF_S": 1.25e-6, "ISET_REF_A": 4e-6, "GM_EXP_ISET": 0.72, "GM_CURV_ISET": -0.035}
        x = math.log(0.25)
        self.assertAlmostEqual(model_bench.gm_model(parameters, 1e-6) / 1.25e-6,
                               math.exp(0.72 * x - 0.035 * x * x), places=12)
        self.assertEqual(model_bench.gm_model(parameters, 4e-6), 1.25e-6)


    def test_false_operating_point_fails(self):
        model_bench.check_doubling((1, 2, 4, 8), [4.3e-7, 7.5e-7, 1.26e-6, 2.04e-6], "test")
        with self.assertRaisesRegex(model_bench.BenchError, "doubling"):
            model_bench.check_doubling((1, 2, 4, 8), [1.4e-10, 7.2e-7, 1.2e-6, 1.95e-6], "test")
        with self.assertRaisesRegex(model_bench.BenchError, "doubling"):
            model_bench.check_doubling((1, 2, 4, 8), [4.3e-7, 4.2e-7, 1.26e-6, 2.04e-6], "test")


def unit_currents(iu_ua, tc1, tc2):
    """The block deck's figures for Iu(T) = iu_ua (1 + tc1 dT + tc2 dT^2), with dT from 27 C."""
    return {name: iu_ua * (1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2)
            for name, temp in zip(model_bench.IU_FIGURES, model_bench.IU_TEMPS_C)}


class UnitCurrentFit(unittest.TestCase):
    def test_quadratic_is_recovered(self):
        for tc1, tc2 in ((1.2e-3, -4e-6), (-1.2e-3, 4e-6), (0.0, 0.0)):
            iu_a, fitted1, fitted2 = model_bench.unit_current_fit(unit_currents(1.05, tc1, tc2), "test")
            self.assertAlmostEqual(iu_a / 1.05e-6, 1, places=12)
            self.assertAlmostEqual(fitted1, tc1, delta=1e-12)
            self.assertAlmostEqual(fitted2, tc2, delta=1e-14)

    def test_known_points(self):
        # 0.9, 1.0 and 1.2 uA at 0, 27 and 70 C: -27 a + 729 b = -0.1 and 43 a + 1849 b = 0.2
        found = {"iu_cold_ua": 0.9, "iu_room_ua": 1.0, "iu_hot_ua": 1.2}
        iu_a, tc1, tc2 = model_bench.unit_current_fit(found, "test")
        self.assertEqual(iu_a, 1e-6)
        self.assertAlmostEqual(tc1, (-0.1 * 1849 - 0.2 * 729) / (-27 * 1849 - 43 * 729), delta=1e-15)
        self.assertAlmostEqual(tc2, (-27 * 0.2 + 43 * 0.1) / (-27 * 1849 - 43 * 729), delta=1e-17)
        self.assertGreater(tc1, 0)
        self.assertGreater(tc2, 0)

    def test_model_iset_follows_the_fit(self):
        parameters = {"IU_A": 1e-6, "IU_TC1_PER_K": 1e-3, "IU_TC2_PER_K2": 1e-5}
        self.assertAlmostEqual(model_bench.tracked_iset(parameters, 7, 27.0), 4e-6, delta=1e-18)
        self.assertAlmostEqual(model_bench.tracked_iset(parameters, 7, 70.0), 4e-6 * 1.06149, delta=1e-18)
        self.assertAlmostEqual(model_bench.tracked_iset(parameters, 7, 0.0), 4e-6 * 0.98029, delta=1e-18)
        self.assertAlmostEqual(model_bench.tracked_iset(parameters, 1, 27.0), 1e-6, delta=1e-18)
        self.assertAlmostEqual(model_bench.tracked_iset(parameters, 15, 27.0), 8e-6, delta=1e-18)

    def test_missing_figure_fails(self):
        for name in model_bench.IU_FIGURES:
            found = unit_currents(1.0, 1e-3, 0.0)
            del found[name]
            with self.assertRaisesRegex(model_bench.BenchError, name):
                model_bench.unit_current_fit(found, "test")

    def test_garbled_figure_fails(self):
        found = model_bench.figures("iu_cold_ua = 0.98\niu_room_ua = 1.0.2\niu_hot_ua = 1.04\n")
        with self.assertRaisesRegex(model_bench.BenchError, "iu_room_ua"):
            model_bench.unit_current_fit(found, "test")

    def test_off_current_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "iu_hot_ua"):
            model_bench.unit_current_fit(dict(unit_currents(1.0, 0.0, 0.0), iu_hot_ua=0.0), "test")


class LinearRange(unittest.TestCase):
    def test_tanh_limit_is_recovered(self):
        for vlin, phase in ((0.5, 0.0), (2.5, 0.0), (0.5, math.radians(4))):
            found = harmonics(lambda v: 1.2e-6 * vlin * math.tanh(v / vlin), 0.15, phase)
            fitted, _ = model_bench.linear_range(found, "test")
            self.assertAlmostEqual(fitted / vlin, 1, delta=0.01, msg=f"VLIN {vlin}, phase {phase}")

    def test_second_order_leaves_the_limit_alone(self):
        found = harmonics(lambda v: 1.2e-6 * (0.5 * math.tanh(v / 0.5) - 0.07 * v * v), 0.15)
        fitted, distortion = model_bench.linear_range(found, "test")
        self.assertAlmostEqual(fitted, 0.5, delta=0.005)
        fundamental = math.hypot(found["sine1"], found["cosine1"])
        self.assertAlmostEqual(distortion["ota_hd2_pct"], 100 * 1.2e-6 * 0.07 * 0.15 ** 2 / 2 / fundamental, delta=1e-6)

    def test_expansive_curve_fails(self):
        found = harmonics(lambda v: 1.2e-6 * (v + 2 * v ** 3), 0.15)
        with self.assertRaisesRegex(model_bench.BenchError, "not compressive"):
            model_bench.linear_range(found, "test")

    def test_missing_harmonic_fails(self):
        found = harmonics(lambda v: math.tanh(v), 0.15)
        del found["cosine3"]
        with self.assertRaisesRegex(model_bench.BenchError, "cosine3"):
            model_bench.linear_range(found, "test")

    def test_garbled_harmonic_fails(self):
        found = model_bench.figures("sine1 = 1e-7\ncosine1 = 0\nsine3 = nan-ish\ncosine3 = 0\n")
        with self.assertRaisesRegex(model_bench.BenchError, "sine3"):
            model_bench.linear_range(found, "test")


class CommonModeSlope(unittest.TestCase):
    @staticmethod
    def ota(slope, vlin=2.5, share=0.5):
        # the block run: the sine on inp, inn at vcm, so vc is half of vd
        return lambda v: 1.27e-6 * (1 + slope * share * v) * vlin * math.tanh(v / vlin)

    def test_slope_is_recovered(self):
        for slope, phase in ((-0.13, 0.0), (0.2, 0.0), (-0.13, math.radians(4))):
            found = harmonics(self.ota(slope), 0.15, phase)
            fitted = model_bench.common_mode_slope(found, "test")
            self.assertAlmostEqual(fitted / slope, 1, delta=0.005, msg=f"slope {slope}, phase {phase}")

    def test_factor_of_two_is_caught(self):
        # vc taken as the whole of vd doubles the second harmonic, and the fit reads twice the slope
        fitted = model_bench.common_mode_slope(harmonics(self.ota(-0.13, share=1.0), 0.15), "test")
        self.assertAlmostEqual(fitted / -0.26, 1, delta=0.005)
        self.assertAlmostEqual(model_bench.common_mode_slope(harmonics(self.ota(0.0), 0.15), "test"), 0,
                               delta=1e-6)

    def test_slope_beyond_the_limit_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "beyond"):
            model_bench.common_mode_slope(harmonics(self.ota(-1.5), 0.15), "test")

    def test_missing_harmonic_fails(self):
        found = harmonics(self.ota(-0.13), 0.15)
        del found["sine2"]
        with self.assertRaisesRegex(model_bench.BenchError, "sine2"):
            model_bench.common_mode_slope(found, "test")

    def test_garbled_harmonic_fails(self):
        found = model_bench.figures("sine1 = 1.9e-7\ncosine1 = 0\nsine2 = 0\ncosine2 = 9.3e-10x\n")
        with self.assertRaisesRegex(model_bench.BenchError, "cosine2"):
            model_bench.common_mode_slope(found, "test")

    def test_no_fundamental_fails(self):
        found = model_bench.figures("sine1 = 0\ncosine1 = 0\nsine2 = 0\ncosine2 = 9.3e-10\n")
        with self.assertRaisesRegex(model_bench.BenchError, "fundamental"):
            model_bench.common_mode_slope(found, "test")


def output_harmonics(gm, go1, go2, go3, amplitude, lag=0.0):
    """The output run's figures for i = gm (go1 u + go2 u^2 + go3 u^3) with u = amplitude sin(theta),
    and a capacitive current of lag times the linear term's size in quadrature."""
    found = harmonics(lambda u: gm * (go1 * u + go2 * u * u + go3 * u ** 3), amplitude)
    found["cosine1"] += lag * gm * go1 * amplitude
    return {f"out_{name}": value for name, value in found.items()}


class OutputCurvature(unittest.TestCase):
    GM = 1.3e-6

    def test_terms_are_recovered(self):
        for go2, go3, lag in ((-0.01, -0.17, 0.0), (0.03, 0.05, 0.3), (0.0, -0.17, 0.0)):
            found = output_harmonics(self.GM, -0.025, go2, go3, model_bench.SINE_V, lag)
            fitted2, fitted3 = model_bench.output_curvature(found, "test", self.GM)
            self.assertAlmostEqual(fitted2, go2, delta=1e-4 * abs(go2) + 1e-12)
            self.assertAlmostEqual(fitted3, go3, delta=1e-4 * abs(go3) + 1e-12)

    def test_factor_of_two_is_caught(self):
        # the terms are relative to the gm passed in: twice the gm reads half of each term
        found = output_harmonics(self.GM, -0.025, -0.01, -0.17, model_bench.SINE_V)
        fitted2, fitted3 = model_bench.output_curvature(found, "test", 2 * self.GM)
        self.assertAlmostEqual(fitted2 / -0.005, 1, delta=1e-4)
        self.assertAlmostEqual(fitted3 / -0.085, 1, delta=1e-4)

    def test_term_beyond_the_limit_fails(self):
        found = output_harmonics(self.GM, -0.025, 0.0, -5.0, model_bench.SINE_V)
        with self.assertRaisesRegex(model_bench.BenchError, "GO3_PER_V2"):
            model_bench.output_curvature(found, "test", self.GM)

    def test_missing_harmonic_fails(self):
        found = output_harmonics(self.GM, -0.025, -0.01, -0.17, model_bench.SINE_V)
        del found["out_sine3"]
        with self.assertRaisesRegex(model_bench.BenchError, "out_sine3"):
            model_bench.output_curvature(found, "test", self.GM)

    def test_garbled_harmonic_fails(self):
        found = output_harmonics(self.GM, -0.025, -0.01, -0.17, model_bench.SINE_V)
        found.update(model_bench.figures("out_cosine2 = 1.47e-10.3\n"))
        with self.assertRaisesRegex(model_bench.BenchError, "out_cosine2"):
            model_bench.output_curvature(found, "test", self.GM)


class QFormula(unittest.TestCase):
    def test_butterworth_reads_zero(self):
        self.assertAlmostEqual(model_bench.q_formula_err(1.25e-6, 1.25e-6, 56e-12, 28e-12), 0, places=9)

    def test_capacitance_ratio(self):
        self.assertAlmostEqual(model_bench.q_formula_err(1e-6, 1e-6, 50e-12, 30.25e-12), 10, places=9)

    def test_gm_ratio_and_swap(self):
        self.assertAlmostEqual(model_bench.q_formula_err(2e-6, 1e-6, 56e-12, 28e-12), 100 * (math.sqrt(2) - 1),
                               places=9)
        self.assertAlmostEqual(model_bench.q_formula_err(1e-6, 1e-6, 28e-12, 56e-12), 100, places=9)

    def test_missing_input_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.q_formula_err(1e-6, 0.0, 56e-12, 28e-12)


class Wiring(unittest.TestCase):
    def test_ota3_as_the_schematic_wires_it(self):
        wiring = schematic_wiring()
        otas = wiring.otas(model_bench.VO)
        self.assertGreaterEqual(len(otas), 1)
        lines, bulks = model_bench.stage_lines(wiring, model_bench.VO, TREE_NETS)
        for path, _, ports, _ in otas:
            line = next(line for line in lines if line.split()[0] == path.split(".")[-1]).split()
            signal = sum(ports[f"inp{n}"] == model_bench.V2 for n in (1, 2, 3))
            self.assertGreaterEqual(signal, 1)
            self.assertEqual(line[4:7].count("inp"), signal)
            self.assertEqual(line[7:10], ["vcm", "vcm", "vcm"])
            self.assertEqual(line[10], "out")
        self.assertEqual(len(bulks), 2)

    def test_bulk_expectations_follow_the_inputs(self):
        wiring = schematic_wiring()
        expected = wiring.bulk_expectations()
        otas = wiring.otas(model_bench.VO)
        ports = otas[0][2]
        signal = sum(ports[f"inp{n}"] == model_bench.V2 for n in (1, 2, 3))
        self.assertIn(f"{signal}*v({model_bench.V2})", expected[ports["bp"]])
        self.assertIn(f"{4 - signal}*v(vcm)", expected[ports["bp"]])

    def test_tracked_filter_sits_under_xfilter(self):
        cwd = os.getcwd()
        os.chdir(ROOT)
        try:
            cells = model_bench.read_cells(model_bench.WIRING_CELLS + ("lowmibq_track",))
            wiring = model_bench.Wiring(cells, "lowmibq_track", model_bench.TRACK_PINS)
        finally:
            os.chdir(cwd)
        direct = schematic_wiring().bulk_expectations()
        tracked = wiring.bulk_expectations()
        self.assertEqual(len(tracked), len(direct))
        for bulk, formula in direct.items():
            moved = bulk.replace("xdut.", "xdut.xfilter.", 1)
            self.assertEqual(tracked[moved], formula.replace("v(xdut.", "v(xdut.xfilter."))
        self.assertIn("v(vin)", " ".join(tracked.values()))

    def synthetic(self, ota3_inputs):
        cells = {
            "lowmibq": {"ports": list(model_bench.FILTER_PINS), "instances": [
                ("xota3", ["vdd", "vss", "vcm", *ota3_inputs, "vo", "vcm", "vcm", "vo", "bp3", "bn3", "vg",
                           "vbp3", "vbn3", "vcn3", "vcp3"], "mibd_ota", []),
                ("xj5", ["bp3", "vss"], "nwell_junction", ["area=1"]),
                ("xj6", ["bn3", "vss"], "nwell_junction", ["area=1"]),
            ]},
            "mibd_ota": {"ports": "vdd vss vcm inp1 inp2 inp3 inn1 inn2 inn3 out bp bn vg vbp vbn vcn vcp".split(),
                         "instances": []},
            "nwell_junction": {"ports": ["well", "sub"], "instances": []},
        }
        return model_bench.Wiring(cells)

    def test_one_input(self):
        lines, _ = model_bench.stage_lines(self.synthetic(["v2", "vcm", "vcm"]), "vo", TREE_NETS)
        self.assertEqual(lines[0].split()[4:11], ["inp", "vcm", "vcm", "vcm", "vcm", "vcm", "out"])

    def test_two_signal_nets_fail(self):
        with self.assertRaisesRegex(model_bench.BenchError, "signal nets"):
            model_bench.stage_lines(self.synthetic(["v2", "vin", "vcm"]), "vo", TREE_NETS)

    def test_missing_junction_fails(self):
        wiring = self.synthetic(["v2", "v2", "v2"])
        wiring.leaves = [leaf for leaf in wiring.leaves if not leaf[0].endswith("xj6")]
        with self.assertRaisesRegex(model_bench.BenchError, "well junctions"):
            model_bench.stage_lines(wiring, "vo", TREE_NETS)

    def test_unknown_bias_line_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "does not hold"):
            model_bench.stage_lines(self.synthetic(["v2", "v2", "v2"]), "vo", TREE_NETS - {"vcp3"})


if __name__ == "__main__":
    unittest.main()
