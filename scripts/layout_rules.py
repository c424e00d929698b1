"""Measures the latch-up tie distances and the wide-metal spacings that the kit's DRC deck leaves out."""

import argparse
import math
import sys

import klayout.db as db

TIE_REACH_UM = 20.0

# Layer: (width above which a line is wide, spacing to it, parallel run above which the spacing holds)
WIDE_RULES = {
    "Metal1": (8, [(0.3, 0.22, 1.0), (10.0, 0.6, 10.0)]),
    "Metal2": (10, [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal3": (30, [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal4": (50, [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal5": (67, [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "TopMetal2": (134, [(5.0, 5.0, 50.0)]),
}


def merged(layout, cell, number):
    region = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
    region.merge()
    return region


def segment_distance(edge, point):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(ax + t * dx - point.x, ay + t * dy - point.y)


def farthest_from_ties(targets, ties):
    """The largest distance from a corner of any target polygon to its nearest tie, in dbu."""
    tie_polygons = list(ties.each())
    worst, where = 0.0, None
    for polygon in targets.each():
        for point in polygon.each_point_hull():
            nearest = min(0.0 if tie.inside(point) else min(segment_distance(edge, point) for edge in tie.each_edge())
                          for tie in tie_polygons)
            if nearest > worst:
                worst, where = nearest, point
    return worst, where


def check_latch_up(layout, cell):
    """LU.b: N+ active outside NWell within reach of a P+ tie in PWell. LU.a: P+ active in each
    NWell within reach of an N+ tie in the same well."""
    active, p_select, well = merged(layout, cell, 1), merged(layout, cell, 14), merged(layout, cell, 31)
    p_active, n_active = active & p_select, active - p_select
    failures = []
    n_plus, substrate_ties = n_active - well, p_active - well
    if not n_plus.is_empty():
        if substrate_ties.is_empty():
            failures.append("LU.b: N+ active but no substrate tie")
        else:
            worst, where = farthest_from_ties(n_plus, substrate_ties)
            print(f"LU.b: farthest N+ corner {worst * layout.dbu:.2f} um from a substrate tie")
            if worst * layout.dbu > TIE_REACH_UM:
                failures.append(f"LU.b: {worst * layout.dbu:.2f} um at {where}")
    for index, piece in enumerate(well.each()):
        region = db.Region(piece)
        p_plus, well_ties = p_active & region, n_active & region
        if p_plus.is_empty():
            continue
        box = piece.bbox()
        name = f"well at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})"
        if well_ties.is_empty():
            failures.append(f"LU.a: {name} has P+ active and no tie")
            continue
        worst, where = farthest_from_ties(p_plus, well_ties)
        print(f"LU.a: {name}, farthest P+ corner {worst * layout.dbu:.2f} um from its tie")
        if worst * layout.dbu > TIE_REACH_UM:
            failures.append(f"LU.a: {name}, {worst * layout.dbu:.2f} um at {where}")
    return failures


def check_wide_metal(layout, cell):
    failures = []
    to_dbu = lambda um: int(round(um / layout.dbu))
    for name, (number, rules) in WIDE_RULES.items():
        metal = merged(layout, cell, number)
        for width, space, run in rules:
            half = to_dbu(width / 2) + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            wide_edges = wide.edges()
            pairs = metal.space_check(to_dbu(space), False, db.Metrics.Projection, None, to_dbu(run))
            found = [pair for pair in pairs.each()
                     if not (db.Edges(pair.first) & wide_edges).is_empty()
                     or not (db.Edges(pair.second) & wide_edges).is_empty()]
            print(f"{name}: lines over {width} um wide, {len(found)} spacings under {space} um on runs over {run} um")
            failures += [f"{name}: {space} um spacing to a line over {width} um at {pair.first.p1}" for pair in found]
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", default="match_core")
    args = parser.parse_args()
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.top)
    if cell is None:
        sys.exit(f"layout_rules: no cell {args.top} in {args.gds}")
    failures = check_latch_up(layout, cell) + check_wide_metal(layout, cell)
    for failure in failures:
        print("FAIL", failure)
    print("layout rules:", "FAIL" if failures else "PASS")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
