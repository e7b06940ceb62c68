#!/usr/bin/env python3
"""Measure the latch-up rule LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS."""

import argparse
import math
import pathlib
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"error: the klayout python module cannot be imported ({error})", file=sys.stderr)
    sys.exit(2)

# gds layer, datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0

# figure name, kit rule, layer, line wider than, run above, least space (um)
WIDE_RULES = [
    ("m1_wide", "M1.e", METAL1, 0.3, 1.0, 0.22),
    ("m1_wide10", "M1.f", METAL1, 10.0, 10.0, 0.6),
    ("m2_wide", "M2.e", METAL2, 0.39, 1.0, 0.24),
    ("m2_wide10", "M2.f", METAL2, 10.0, 10.0, 0.6),
    ("m3_wide", "M3.e", METAL3, 0.39, 1.0, 0.24),
    ("m3_wide10", "M3.f", METAL3, 10.0, 10.0, 0.6),
    ("m4_wide", "M4.e", METAL4, 0.39, 1.0, 0.24),
    ("m4_wide10", "M4.f", METAL4, 10.0, 10.0, 0.6),
    ("m5_wide", "M5.e", METAL5, 0.39, 1.0, 0.24),
    ("m5_wide10", "M5.f", METAL5, 10.0, 10.0, 0.6),
    ("tm2_wide", "TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

# spaces up to twice the rule are measured, so a passing layout still shows its margin
SEARCH_FACTOR = 2


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read as a layout ({error})")

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path}: no cell named {top_name}")
        cell = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), so one must be named with --top")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes, so no rule can be judged")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def reach(ties, radius):
    # The edges of the 256-gon lie up to 1.5 nm inside the circle at 20 um, so the worst
    # distance can come out that much high.
    disk = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)
    return ties.minkowski_sum(disk)


def latchup(layout, cell):
    def layer(number):
        return shapes(layout, cell, number)

    # n+ and tie derivation as in the kit deck
    pwell = db.Region(cell.bbox()) - layer(NWELL) - layer(PWELL_BLOCK)
    activ = layer(ACTIV)
    psd = layer(PSD)
    nplus = ((activ - psd - layer(NSD_BLOCK)) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}
    notes = []
    if nplus.is_empty():
        notes.append("LU.b has no N+ Activ outside NWell to judge")
        figures["lu_b_violations"] = 0
        return figures, notes
    if ties.is_empty():
        notes.append("LU.b finds N+ Activ outside NWell but no substrate tie")
        figures["lu_b_worst_um"] = math.inf
        figures["lu_b_violations"] = nplus.count()
        return figures, notes

    # worst distance by bisection on the tie reach, to one database unit
    limit = round(LU_B_UM / layout.dbu)
    uncovered = nplus - reach(ties, limit)
    if uncovered.is_empty():
        low, high = 0, limit
    else:
        extent = (nplus + ties).bbox()
        low, high = limit, math.ceil(1.001 * math.hypot(extent.width(), extent.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    figures["lu_b_worst_um"] = high * layout.dbu
    figures["lu_b_violations"] = nplus.interacting(uncovered).count()
    return figures, notes


def wide_space(layout, cell, rule):
    name, kit_rule, layer, width, run, space = rule
    dbu = layout.dbu
    metal = shapes(layout, cell, layer)

    # the kit leaves inductors out of the TopMetal2 rule
    wide = metal - shapes(layout, cell, IND) if layer == TOPMETAL2 else metal
    half = round(width / 2 / dbu)
    wide = wide.sized(-half).sized(half).merged()

    figures = {f"{name}_lines": wide.count()}
    notes = []
    if wide.is_empty():
        notes.append(f"{kit_rule} has no line wider than {width:g} um to judge")
        figures[f"{name}_violations"] = 0
        return figures, notes

    # Shielding is off, because a line's own edges would hide its wide part from every
    # neighbour. A line behind a nearer one can then be reported as well, which happens
    # only where the nearer one fails too, so the least space is unchanged.
    pairs = metal.separation_check(wide, round(SEARCH_FACTOR * space / dbu), False, db.Metrics.Projection,
                                   None, round(run / dbu) + 1, None, False)
    # The third argument must be given, because with_distance(0, limit) is read as a single
    # distance with the inverse flag set.
    failing = pairs.with_distance(0, round(space / dbu), False)
    if pairs.is_empty():
        notes.append(f"{kit_rule} finds no space below {SEARCH_FACTOR * space:g} um beside a wide line")
    else:
        figures[f"{name}_space_min_um"] = min(pair.distance() for pair in pairs.each()) * dbu

    # a pair of wide lines is found from both sides, so the markers are merged before counting
    figures[f"{name}_violations"] = failing.polygons().merged().count()
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--top", help="cell to check (default: the single top cell)")
    args = parser.parse_args()

    try:
        layout, cell = load(args.gds, args.top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    checks = [("LU.b", latchup(layout, cell))]
    checks += [(rule[1], wide_space(layout, cell, rule)) for rule in WIDE_RULES]

    failed = []
    for kit_rule, (figures, notes) in checks:
        for name, value in figures.items():
            text = f"{value:.3f}" if isinstance(value, float) else str(value)
            print(f"{name} = {text}")
        for note in notes:
            print(f"note: {note}")
        if any(value for name, value in figures.items() if name.endswith("_violations")):
            failed.append(kit_rule)

    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
