import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "rules.py"

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
METAL1 = (8, 0)

# figure name, layer, line wider than, run above, least space, neighbour width (um)
WIDE_RULES = [
    ("m1_wide", (8, 0), 0.3, 1.0, 0.22, 0.2),
    ("m2_wide", (10, 0), 0.39, 1.0, 0.24, 0.2),
    ("m3_wide", (30, 0), 0.39, 1.0, 0.24, 0.2),
    ("m4_wide", (50, 0), 0.39, 1.0, 0.24, 0.2),
    ("m5_wide", (67, 0), 0.39, 1.0, 0.24, 0.2),
]
WIDE10_RULES = [
    ("m1_wide10", (8, 0), 10.0, 10.0, 0.6, 0.2),
    ("m2_wide10", (10, 0), 10.0, 10.0, 0.6, 0.2),
    ("m3_wide10", (30, 0), 10.0, 10.0, 0.6, 0.2),
    ("m4_wide10", (50, 0), 10.0, 10.0, 0.6, 0.2),
    ("m5_wide10", (67, 0), 10.0, 10.0, 0.6, 0.2),
    ("tm2_wide", (134, 0), 5.0, 50.0, 5.0, 2.0),
]
STEP = 0.01


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lowmibq_core")

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        self.box(SUBSTRATE, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def write(self, folder, name):
        path = pathlib.Path(folder) / name
        self.layout.write(str(path))
        return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if not line.startswith("note: "):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


class Latchup(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def check(self, drawing, worst, violations):
        result, figures = run(drawing.write(self.folder.name, "lu.gds"))
        self.assertAlmostEqual(figures["lu_b_worst_um"], worst, delta=0.003)
        self.assertEqual(figures["lu_b_violations"], violations)
        self.assertEqual(result.returncode, 1 if violations else 0, result.stderr)
        return figures

    def test_nplus_at_19_um_passes(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box(ACTIV, 19.5, 0, 20, 1)
        figures = self.check(drawing, 19.0, 0)
        self.assertEqual(figures["lu_b_nplus_areas"], 1)
        self.assertEqual(figures["lu_b_ties"], 1)

    def test_nplus_at_21_um_fails(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box(ACTIV, 21.5, 0, 22, 1)
        self.check(drawing, 21.0, 1)

    def test_long_strip_fails_at_its_far_end(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box(ACTIV, 1.5, 0, 25, 1)

        # drawn nSD leaves N+ as it is
        drawing.box(NSD, 1.3, -0.2, 25.2, 1.2)
        self.check(drawing, 24.0, 1)

    def test_slanted_distance_is_euclidean(self):
        for angle in (45, 30):
            for distance in (19.9, 20.1):
                with self.subTest(angle=angle, distance=distance):
                    drawing = Drawing()
                    drawing.tie(0, 0, 1, 1)
                    right = 1 + round(distance * math.cos(math.radians(angle)), 3)
                    top = 1 + round(distance * math.sin(math.radians(angle)), 3)
                    drawing.box(ACTIV, right - 0.5, top - 0.5, right, top)
                    self.check(drawing, math.hypot(right - 1, top - 1), 1 if distance > 20 else 0)

    def test_worst_of_two_areas_in_either_order(self):
        for order in (1, -1):
            with self.subTest(order=order):
                drawing = Drawing()
                drawing.tie(0, 0, 1, 1)
                for right in (22.0, 24.5)[::order]:
                    drawing.box(ACTIV, right - 0.5, 0, right, 1)
                figures = self.check(drawing, 23.5, 2)
                self.assertEqual(figures["lu_b_nplus_areas"], 2)

    def test_nplus_inside_nwell_is_ignored(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box(ACTIV, 19.5, 0, 20, 1)
        drawing.box(NWELL, 28, -2, 40, 3)
        drawing.box(ACTIV, 30, 0, 38, 1)
        figures = self.check(drawing, 19.0, 0)
        self.assertEqual(figures["lu_b_nplus_areas"], 1)

    def test_pplus_inside_nwell_is_no_tie(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box(ACTIV, 25.5, 0, 26, 1)
        drawing.box(NWELL, 27, -2, 33, 3)
        drawing.tie(29, 0, 30, 1)
        figures = self.check(drawing, 25.0, 1)
        self.assertEqual(figures["lu_b_ties"], 1)

    def test_nsd_block_activ_is_no_nplus(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box(ACTIV, 19.5, 0, 20, 1)
        drawing.box(ACTIV, 40, 0, 41, 1)
        drawing.box(NSD_BLOCK, 39.5, -0.5, 41.5, 1.5)
        figures = self.check(drawing, 19.0, 0)
        self.assertEqual(figures["lu_b_nplus_areas"], 1)

    def test_no_nplus_is_reported(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        result, figures = run(drawing.write(self.folder.name, "lu.gds"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["lu_b_nplus_areas"], 0)
        self.assertEqual(figures["lu_b_violations"], 0)
        self.assertNotIn("lu_b_worst_um", figures)
        self.assertIn("note: LU.b has no N+", result.stdout)

    def test_nplus_without_tie_fails(self):
        drawing = Drawing()
        drawing.box(ACTIV, 0, 0, 1, 1)
        result, figures = run(drawing.write(self.folder.name, "lu.gds"))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(figures["lu_b_ties"], 0)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertEqual(figures["lu_b_worst_um"], math.inf)


class WideSpace(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def draw(self, rules, width, neighbours, run_length):
        # each neighbour is (side, steps), and a layer's gap grows with its place in the list,
        # so a swapped layer shows
        drawing = Drawing()
        for index, (name, layer, wide, run_above, space, neighbour) in enumerate(rules):
            line = wide + width
            length = run_above + run_length

            # the wide line overhangs its neighbours, so it stays wide along the whole run
            drawing.box(layer, -wide - 1, 0, length + wide + 1, line)
            for side, steps in neighbours:
                gap = space + steps * STEP * (index + 1)
                if side > 0:
                    drawing.box(layer, 0, line + gap, length, line + gap + neighbour)
                else:
                    drawing.box(layer, 0, -gap - neighbour, length, -gap)
        return run(drawing.write(self.folder.name, "wide.gds"))

    def test_space_below_rule_fails(self):
        for rules in (WIDE_RULES, WIDE10_RULES):
            result, figures = self.draw(rules, STEP, [(1, -1)], STEP)
            self.assertEqual(result.returncode, 1)
            for index, (name, layer, wide, run_above, space, neighbour) in enumerate(rules):
                with self.subTest(rule=name):
                    self.assertEqual(figures[f"{name}_lines"], 1)
                    self.assertAlmostEqual(figures[f"{name}_space_min_um"], space - STEP * (index + 1), places=3)
                    self.assertEqual(figures[f"{name}_violations"], 1)

    def test_space_at_or_above_rule_passes(self):
        for rules in (WIDE_RULES, WIDE10_RULES):
            # the first layer is drawn at the rule exactly, the others above it
            result, figures = self.draw(rules, STEP, [(1, 0)], STEP)
            self.assertEqual(result.returncode, 0, result.stdout)
            result, figures = self.draw(rules, STEP, [(1, 1)], STEP)
            self.assertEqual(result.returncode, 0, result.stdout)
            for index, (name, layer, wide, run_above, space, neighbour) in enumerate(rules):
                with self.subTest(rule=name):
                    self.assertAlmostEqual(figures[f"{name}_space_min_um"], space + STEP * (index + 1), places=3)
                    self.assertEqual(figures[f"{name}_violations"], 0)

    def test_line_at_width_threshold_is_not_wide(self):
        for rules in (WIDE_RULES, WIDE10_RULES):
            result, figures = self.draw(rules, 0, [(1, -1)], STEP)
            self.assertEqual(result.returncode, 0, result.stdout)
            for name, layer, wide, run_above, space, neighbour in rules:
                with self.subTest(rule=name):
                    self.assertEqual(figures[f"{name}_lines"], 0)
                    self.assertEqual(figures[f"{name}_violations"], 0)
                    self.assertNotIn(f"{name}_space_min_um", figures)
            self.assertIn("no line wider than", result.stdout)

    def test_run_at_threshold_passes(self):
        for rules in (WIDE_RULES, WIDE10_RULES):
            result, figures = self.draw(rules, STEP, [(1, -1)], 0)
            self.assertEqual(result.returncode, 0, result.stdout)
            for name, layer, wide, run_above, space, neighbour in rules:
                with self.subTest(rule=name):
                    self.assertEqual(figures[f"{name}_lines"], 1)
                    self.assertEqual(figures[f"{name}_violations"], 0)
                    self.assertNotIn(f"{name}_space_min_um", figures)

    def test_worst_of_two_in_either_order(self):
        for rules in (WIDE_RULES, WIDE10_RULES):
            for neighbours in ([(1, -2), (-1, -1)], [(1, -1), (-1, -2)]):
                result, figures = self.draw(rules, STEP, neighbours, STEP)
                self.assertEqual(result.returncode, 1)
                for index, (name, layer, wide, run_above, space, neighbour) in enumerate(rules):
                    with self.subTest(rule=name, neighbours=neighbours):
                        self.assertAlmostEqual(figures[f"{name}_space_min_um"], space - 2 * STEP * (index + 1), places=3)
                        self.assertEqual(figures[f"{name}_violations"], 2)

    def test_two_wide_lines_count_once(self):
        drawing = Drawing()
        drawing.box(METAL1, 0, 0, 5, 0.31)
        drawing.box(METAL1, 0, 0.51, 5, 0.82)
        result, figures = run(drawing.write(self.folder.name, "wide.gds"))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(figures["m1_wide_lines"], 2)
        self.assertAlmostEqual(figures["m1_wide_space_min_um"], 0.2, places=3)
        self.assertEqual(figures["m1_wide_violations"], 1)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_missing_gds_fails(self):
        result, figures = run(pathlib.Path(self.folder.name) / "absent.gds")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stderr)
        self.assertEqual(figures, {})

    def test_garbled_gds_fails(self):
        path = pathlib.Path(self.folder.name) / "garbled.gds"
        path.write_bytes(bytes(range(256)) * 8)
        result, figures = run(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot be read", result.stderr)

    def test_truncated_gds_fails(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        path = drawing.write(self.folder.name, "whole.gds")
        path.write_bytes(path.read_bytes()[:60])
        result, figures = run(path)
        self.assertNotEqual(result.returncode, 0)

    def test_empty_top_cell_fails(self):
        result, figures = run(Drawing().write(self.folder.name, "empty.gds"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("holds no shapes", result.stderr)

    def test_top_cell_choice(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        other = drawing.layout.create_cell("spare")
        other.shapes(drawing.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
        path = drawing.write(self.folder.name, "two.gds")

        result, figures = run(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("2 top cells", result.stderr)

        result, figures = run(path, "--top", "absent_cell")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no cell named absent_cell", result.stderr)

        result, figures = run(path, "--top", "lowmibq_core")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["lu_b_nplus_areas"], 0)

        result, figures = run(path, "--top", "spare")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(figures["lu_b_violations"], 1)


if __name__ == "__main__":
    unittest.main()
