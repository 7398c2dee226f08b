#!/usr/bin/env python3
"""Measure the latch-up tie distance (LU.b) and the wide-line spaces of SG13G2 on a GDS.

Every figure is a margin in um (measured minus required, or allowed minus measured), so a
negative one is a violation.
"""

import argparse
import math
import sys

import klayout.db as db

# GDS layer and datatype, as in the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# layer, figure, line wider than (um), parallel run above (um), space (um)
WIDE_SPACE = [
    ("Metal1", "m1_e", 0.3, 1.0, 0.22),
    ("Metal1", "m1_f", 10.0, 10.0, 0.6),
    ("Metal2", "m2_e", 0.39, 1.0, 0.24),
    ("Metal2", "m2_f", 10.0, 10.0, 0.6),
    ("Metal3", "m3_e", 0.39, 1.0, 0.24),
    ("Metal3", "m3_f", 10.0, 10.0, 0.6),
    ("Metal4", "m4_e", 0.39, 1.0, 0.24),
    ("Metal4", "m4_f", 10.0, 10.0, 0.6),
    ("Metal5", "m5_e", 0.39, 1.0, 0.24),
    ("Metal5", "m5_f", 10.0, 10.0, 0.6),
    ("TopMetal2", "tm2_br", 5.0, 50.0, 5.0),
]

# spaces are searched this far beyond the rule, so a clean layout still gets a figure
WINDOW = 2.0

CIRCLE_SIDES = 720


class LayoutError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: cannot read: {error}".strip())
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(sources, radius):
    # The polygon is drawn around the circle, so its reach errs by under 0.2 nm outward.
    scale = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = [db.Point(round(scale * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(scale * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return sources.minkowski_sum(db.Polygon(points)).merged()


def farthest(targets, sources):
    """Largest distance, in database units, from a point of targets to the nearest source."""
    if (targets - sources).is_empty():
        return 0
    box = targets.bbox() + sources.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - grown(sources, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def tie_margin(layout, cell):
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).not_interacting(region(layout, cell, "GatPoly"))
    ties = ties.interacting(region(layout, cell, "Cont"))
    if nplus.is_empty():
        return None, "no N+ Activ outside NWell"
    if ties.is_empty():
        raise LayoutError("N+ Activ outside NWell but no substrate tie")
    return TIE_REACH - farthest(nplus, ties) * layout.dbu, None


def space_margin(layout, cell, name, wider, run, space):
    metal = region(layout, cell, name)
    half = round((wider / 2) / layout.dbu) + 1
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, f"no {name} wider than {wider} um"
    # Spaces with a long enough run are kept where one side of the run lies on a wide part.
    reach = round((space + WINDOW) / layout.dbu)
    least = round(run / layout.dbu) + 1
    boundary = wide.edges()
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, least, None)
    distances = [pair.distance() for pair in pairs.each()
                 if any((db.Edges([edge]) & boundary).length() >= least for edge in (pair.first, pair.second))]
    if not distances:
        return None, f"no {name} within {space + WINDOW} um of a wide line over {run} um"
    return min(distances) * layout.dbu - space, None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    options = parser.parse_args()

    try:
        layout, cell = load(options.gds, options.top)
        figures = []
        margin, note = tie_margin(layout, cell)
        figures.append(("lu_b", margin, note))
        for name, figure, wider, run, space in WIDE_SPACE:
            margin, note = space_margin(layout, cell, name, wider, run, space)
            figures.append((figure, margin, note))
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    for figure, margin, note in figures:
        if margin is None:
            print(f"note: {figure}: {note}", file=sys.stderr)
            continue
        print(f"{figure}_um = {margin:.3f}")
        failed |= margin < 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
