#!/usr/bin/env python3
import math
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype), as the kit's KLayout DRC deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# N+ is Activ not covered by pSD or the nSD block, and a substrate tie is pSD Activ, both where there is
# p-well (no NWell, no PWell block), as in the kit's deck.
LATCHUP_REACH_UM = 20.0
CIRCLE_SIDES = 64  # a multiple of 8, so the reach is exact along both axes and the diagonals

# WIDE-LINE SPACING: rule, metal, wider than (um), parallel run above (um), space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    (rule, metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for rule, width, run, space in (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise LayoutError(f"can't read the layout: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if not tops:
        raise LayoutError("the layout holds no cell")
    return layout, tops


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def box_text(layout, box):
    d = layout.dbu
    return f"({box.left * d:.3f}, {box.bottom * d:.3f}) to ({box.right * d:.3f}, {box.top * d:.3f}) um"


def reach_polygon(layout, radius_um):
    # Vertices are rounded towards the centre so that the polygon lies wholly inside the circle: the reach is never
    # overstated.
    radius = radius_um / layout.dbu
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(layout, top):
    region = lambda layer: flat_region(layout, top, layer)
    activ = region(ACTIV)
    pwell = (db.Region(top.bbox()) - region(NWELL) - region(PWELL_BLOCK)).merged()
    nplus = (activ - region(PSD) - region(NSD_BLOCK)) & pwell
    ties = (activ & region(PSD)) & pwell
    reach = ties.minkowski_sum(reach_polygon(layout, LATCHUP_REACH_UM)).merged() if not ties.is_empty() else db.Region()
    beyond = (nplus - reach).merged()
    return [
        f"LU.b: N+ outside the n-well farther than {LATCHUP_REACH_UM:g} um from a substrate tie, "
        f"{box_text(layout, polygon.bbox())}"
        for polygon in beyond.each()
    ]


def check_wide_spacing(layout, top):
    errors = []
    for rule, metal, width, run, space in WIDE_RULES:
        lines = flat_region(layout, top, METALS[metal])
        if lines.is_empty():
            continue
        half = um(layout, width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Unshielded, because a wide line's own copy in `wide` would otherwise hide every space from it.
        pairs = lines.separation_check(
            wide, um(layout, space), min_projection=um(layout, run) + 1, metrics=db.Metrics.Euclidian, shielded=False
        )
        seen = set()
        for pair in pairs.each():
            if str(pair.bbox()) in seen:
                continue
            seen.add(str(pair.bbox()))
            errors.append(
                f"{rule}: {metal} space {pair.distance() * layout.dbu:.3f} um beside a line wider than {width:g} um "
                f"over a run above {run:g} um (at least {space:g} um), {box_text(layout, pair.bbox())}"
            )
    return errors


def check_file(path):
    layout, tops = read_layout(path)
    errors = []
    for top in tops:
        for error in check_latchup(layout, top) + check_wide_spacing(layout, top):
            errors.append(f"{top.name}: {error}")
    return errors


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            errors = check_file(path)
        except LayoutError as error:
            print(f"rules: FAIL {path}: {error}")
            status = 2
            continue
        for error in errors:
            print(f"rules: {path}: {error}")
        if errors:
            print(f"rules: FAIL {path}: {len(errors)} violation(s)")
            status = max(status, 1)
        else:
            print(f"rules: PASS {path}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
