#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of a GDS, as the kit's layout rules state them.

Rules from "SG13G2 Layout Rules" (IHP, Rev. 0.4): LU.b in section 7.2.2 (any portion of N+ Activ in PWell within
20 um of a pSD-PWell tie), M1.e and M1.f in section 5.16 (Metal1), Mn.e and Mn.f in section 5.17 (Metal2 to
Metal5), TM2.bR in section 5.25 (TopMetal2). The kit's own deck checks LU.b per polygon and not per portion, so
the distance here is taken over every part of the N+ area.

Prints lub_worst_um, lub_violations and one violation count per spacing rule.
"""
import argparse
import math
import os
import sys

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LUB_MAX_UM = 20.0

# (name, layers, space um, line wider than um, parallel run more than um)
SPACING_RULES = [
    ("m1_wide_space", ["metal1"], 0.22, 0.3, 1.0),
    ("m1_very_wide_space", ["metal1"], 0.60, 10.0, 10.0),
    ("mx_wide_space", ["metal2", "metal3", "metal4", "metal5"], 0.24, 0.39, 1.0),
    ("mx_very_wide_space", ["metal2", "metal3", "metal4", "metal5"], 0.60, 10.0, 10.0),
    ("tm2_wide_space", ["topmetal2"], 5.0, 5.0, 50.0),
]

CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, need one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path} has no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    # vertices on the circle, so the sized region lies inside the true one and a distance is never read short
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def grown(ties, radius):
    return ties.minkowski_sum(circle(radius)) + ties


def tie_distance(layout, top, limit_um=LUB_MAX_UM, resolution_um=0.005):
    """Worst distance from any part of N+ Activ in PWell to a pSD tie, and the N+ polygons beyond the limit."""
    activ = region(layout, top, ACTIV)
    pwell = kdb.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    nplus = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & region(layout, top, PSD)) & pwell
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        raise RuleError("N+ Activ in PWell but no substrate tie anywhere")
    dbu = layout.dbu
    limit = round(limit_um / dbu)
    beyond = nplus - grown(ties, limit)
    violations = nplus.dup().interacting(beyond).count() if not beyond.is_empty() else 0

    # the worst distance by bisection on the grown ties
    low, high = 0, limit
    while not (nplus - grown(ties, high)).is_empty():
        low, high = high, high * 2
        if high * dbu > 1e5:
            raise RuleError("tie distance does not converge")
    step = max(1, round(resolution_um / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violations


def overlap(first, second, direction):
    """Length over which two parallel edges face each other, along direction."""
    a = sorted((first.p1.x * direction[0] + first.p1.y * direction[1],
                first.p2.x * direction[0] + first.p2.y * direction[1]))
    b = sorted((second.p1.x * direction[0] + second.p1.y * direction[1],
                second.p2.x * direction[0] + second.p2.y * direction[1]))
    return min(a[1], b[1]) - max(a[0], b[0])


def wide_space_violations(metal, space_um, width_um, run_um, dbu):
    """Pairs of facing edges closer than space where one side is a line wider than width over a run above run."""
    if metal.is_empty():
        return 0
    space = round(space_um / dbu)
    half = round(width_um / dbu) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    run = round(run_um / dbu)
    pairs = metal.space_check(space, False, kdb.Region.Projection, None, run + 1)
    count = 0
    for pair in pairs.each():
        first, second = pair.first, pair.second
        length = math.hypot(first.dx(), first.dy())
        if length == 0:
            continue
        direction = (first.dx() / length, first.dy() / length)
        judged = False
        for side, other in ((first, second), (second, first)):
            for part in (kdb.Edges([side]) & wide_edges).each():
                if overlap(part, other, direction) > run:
                    judged = True
        if judged:
            count += 1
    return count


def measure(path):
    layout, top = load(path)
    worst, violations = tie_distance(layout, top)
    figures = [("lub_worst_um", f"{worst:.3f}"), ("lub_violations", str(violations))]
    for name, layers, space, width, run in SPACING_RULES:
        count = 0
        for layer in layers:
            count += wide_space_violations(region(layout, top, METALS[layer]), space, width, run, layout.dbu)
        figures.append((name, str(count)))
    return figures


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args(argv[1:])
    try:
        figures = measure(args.gds)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
