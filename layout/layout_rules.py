#!/usr/bin/env python3
"""Measure the latch-up tie distance and the wide-line spacing of the kit's layout rules on a GDS."""
import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer numbers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0  # um, LU.b
CIRCLE_POINTS = 64

# Wide-line spacing: (rule, layers, width above, run above, spacing), all in um
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.c", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such GDS")
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return int(round(value / layout.dbu))


# LATCH-UP TIES
def untied_nplus(layout, top):
    """N+ active outside any n-well that lies further than the tie distance from a substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return db.Region()
    radius = microns(layout, TIE_DISTANCE)

    # The circle is inscribed, so a point it reaches is truly within the distance
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    return nplus - reach.merged()


# WIDE-LINE SPACING
def wide_spacing(layout, top, layer, width, run, spacing):
    """Edge pairs closer than the spacing where one side is a line wider than width over more than run."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    half = microns(layout, width) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(microns(layout, spacing), metrics=db.Metrics.Projection,
                              min_projection=microns(layout, run) + 1)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & wide_edges).length() > microns(layout, run):
                found.append(pair)
                break
    return found


def check(path):
    layout, top = load(path)
    results = {}
    results["LU.b"] = untied_nplus(layout, top).count()
    for rule, layers, width, run, spacing in WIDE_RULES:
        for name in layers:
            key = f"{rule} {name}"
            results[key] = len(wide_spacing(layout, top, METALS[name], width, run, spacing))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    failed = False
    for path in args.gds:
        try:
            results = check(path)
        except LayoutError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for rule, count in results.items():
            print(f"{path} {rule} violations = {count}")
            failed |= count != 0
    print("layout rules FAIL" if failed else "layout rules PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
