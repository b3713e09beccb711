#!/usr/bin/env python3
"""Two of the SG13G2 layout rules, measured on a GDS with klayout.db.

latchup: every part of an N+ active area outside NWell lies within 20 um of a
substrate tie (P+ active outside NWell), rule LU.b.
spacing: the space beside wide metal lines, rules M1.e, M1.f, Mn.e, Mn.f and
TM2.bR.

Each prints 'name = count'. The exit status is 0 when every count is zero,
1 when a rule is violated and 2 when the layout cannot be measured.
"""

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# rule, layers, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("m1_e", ["metal1"], 0.30, 1.0, 0.22),
    ("m1_f", ["metal1"], 10.0, 10.0, 0.60),
    ("mn_e", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("mn_f", ["metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.60),
    ("tm2_br", ["topmetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def circle(radius, points=128):
    # the polygon lies inside the circle, so the reach is never overstated
    return db.Polygon([db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / points))),
                                int(math.floor(radius * math.sin(2 * math.pi * k / points))))
                       for k in range(points)])


def latchup(layout, cell):
    active = region(layout, cell, ACTIV)
    well = region(layout, cell, NWELL)
    implant = region(layout, cell, PSD)
    nplus = active - implant - well
    ties = (active & implant) - well
    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH_UM))) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return {"lu_b": far}


def wide_spacing(layout, cell):
    found = {}
    for name, layers, width, run, space in WIDE_RULES:
        markers = db.Region()
        half = to_dbu(layout, width / 2)
        for layer in layers:
            metal = region(layout, cell, METALS[layer])
            if metal.is_empty():
                continue
            # shrinking by half the width and growing back keeps only what is wider
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Euclidian,
                                           None, to_dbu(layout, run) + 1, None, False)
            markers += pairs.polygons(1)
        found[name] = markers.merged()
    return found


def describe(layout, markers, most=3):
    boxes = [marker.bbox().to_dtype(layout.dbu) for marker in markers.each()]
    return "; ".join(f"({box.left:.3f}, {box.bottom:.3f})" for box in boxes[:most])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("check", choices=["latchup", "spacing"])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        if arguments.check == "latchup":
            if region(layout, cell, ACTIV).is_empty():
                raise LayoutError(f"{arguments.gds}: no active area in {cell.name}")
            found = latchup(layout, cell)
        else:
            if all(region(layout, cell, layer).is_empty() for layer in METALS.values()):
                raise LayoutError(f"{arguments.gds}: no metal in {cell.name}")
            found = wide_spacing(layout, cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    status = 0
    for name, markers in found.items():
        count = markers.count()
        print(f"{name}_violations = {count}")
        if count:
            print(f"{name}: first at {describe(layout, markers)} um", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
