#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

# LAYERS
LAYERS = {  # name in the kit's layer table: (layer, datatype)
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES, IN UM
LU_B_REACH = 20.0

METAL_N = [("Mn.e", 0.24, 0.39, 1.0), ("Mn.f", 0.6, 10.0, 10.0)]
WIDE_SPACING = {  # layer: (rule, space, wider than, parallel run above)
    "Metal1": [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)],
    "Metal2": METAL_N,
    "Metal3": METAL_N,
    "Metal4": METAL_N,
    "Metal5": METAL_N,
    "TopMetal2": [("TM2.bR", 5.0, 5.0, 50.0)],
}

# The disk is inscribed in the true circle, so a part up to 2 nm inside the reach may be flagged and
# none beyond it is passed.
DISK_POINTS = 256
GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


# READING

def read_layers(path, top_name):
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise RuleError(f"{path} has no cell {top_name} (top cells: {names})")

    # Copy the shapes out, because a region built on the iterator alone goes empty once the layout is freed.
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            regions[name].insert(top.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{top_name} in {path} holds none of the layers {', '.join(LAYERS)}")
    return layout.dbu, regions


# LU.B

def lu_b_markers(regions, dbu):
    wells = regions["NWell"] + regions["PWell.block"]
    n_plus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - wells
    ties = (regions["Activ"] & regions["pSD"]) - wells

    reach = round(LU_B_REACH / dbu)
    disk = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), DISK_POINTS)
    return n_plus - ties.minkowski_sum(disk)


# WIDE-METAL SPACING

def wide_spacing_markers(metal, dbu, space, width, run):
    half = round(width / dbu / 2)
    wide_edges = metal.sized(-half).sized(half).edges()
    longer = round(run / dbu) + 1

    # Check the whole layer and keep the runs along a wide line. A two-layer check of the metal against
    # its wide part is shielded by the coincident edges and misses a gap between two wide lines.
    pairs = metal.space_check(round(space / dbu), False, db.Region.Projection, None, longer, None)
    markers = db.Region()
    for pair in pairs.each():
        along_wide = db.Edges([pair.first, pair.second]) & wide_edges
        if any(edge.length() >= longer for edge in along_wide.each()):
            markers.insert(pair.polygon(0))
    return markers.merged()


# REPORT

def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args()

    try:
        dbu, regions = read_layers(args.gds, args.top)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    lu_b = list(lu_b_markers(regions, dbu).merged().each())
    for marker in lu_b:
        print(f"LU.b N+ active beyond {LU_B_REACH:g} um of a substrate tie at {place(marker.bbox(), dbu)}")

    per_layer = {}
    for layer, rules in WIDE_SPACING.items():
        per_layer[layer] = 0
        for rule, space, width, run in rules:
            markers = list(wide_spacing_markers(regions[layer], dbu, space, width, run).each())
            for marker in markers:
                print(f"{rule} {layer} space under {space:g} um beside a line wider than {width:g} um "
                      f"over a run above {run:g} um at {place(marker.bbox(), dbu)}")
            per_layer[layer] += len(markers)

    print(f"lu_b_violations = {len(lu_b)}")
    for layer, count in per_layer.items():
        print(f"wide_metal_violations_{layer.lower()} = {count}")
    print(f"wide_metal_violations = {sum(per_layer.values())}")
    return 1 if lu_b or any(per_layer.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
