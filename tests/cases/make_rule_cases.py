#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def tie(x, y, w=0.3, h=30.0):
    # substrate tie: pSD over Activ outside the n-well
    return [(ACTIV, x, y, w, h), (PSD, x - 0.1, y - 0.1, w + 0.2, h + 0.2)]


def nplus(x, y, w, h):
    return [(ACTIV, x, y, w, h)]


def pair(layer, wide, narrow, space, run_wide, run_narrow, offset=0.0):
    # a line of width `wide` at x < 0 and one of width `narrow` at x >= space; offset moves the second up
    return [(layer, -wide, 0.0, wide, run_wide), (layer, space, offset, narrow, run_narrow)]


# LATCH-UP: the tie's right edge is at x = 0.3 um; its reach is 20 um to x = 20.3 um
LATCHUP = {
    "lub_clean": tie(0, 0) + nplus(2.0, 10.0, 4.0, 2.0),
    "lub_inside": tie(0, 0) + nplus(10.3, 10.0, 10.0, 2.0),
    "lub_outside": tie(0, 0) + nplus(10.3, 10.0, 10.05, 2.0),
    "lub_touching": tie(0, 0) + nplus(19.0, 10.0, 30.0, 2.0),
    "lub_no_tie": nplus(0.0, 0.0, 2.0, 2.0),
    "lub_in_nwell": tie(0, 0) + nplus(60.0, 10.0, 2.0, 2.0) + [(NWELL, 58.0, 8.0, 6.0, 6.0)],
    # corner of a tie at (0.3, 30): an N+ square whose far corner lies 19.9 or 20.2 um away on the diagonal
    "lub_diagonal_inside": tie(0, 0) + nplus(0.3 + 13.971, 30.0 + 13.971, 0.1, 0.1),
    "lub_diagonal_outside": tie(0, 0) + nplus(0.3 + 14.184, 30.0 + 14.184, 0.1, 0.1),
}

# WIDE-LINE SPACING
WIDE = {
    "m1_clean": pair(METAL1, 0.5, 0.16, 0.22, 5.0, 5.0),
    "m1_space_outside": pair(METAL1, 0.5, 0.16, 0.21, 5.0, 5.0),
    "m1_width_at_limit": pair(METAL1, 0.30, 0.16, 0.21, 5.0, 5.0),
    "m1_width_outside": pair(METAL1, 0.31, 0.16, 0.21, 5.0, 5.0),
    "m1_run_at_limit": pair(METAL1, 0.5, 0.16, 0.21, 5.0, 1.0, offset=2.0),
    "m1_run_outside": pair(METAL1, 0.5, 0.16, 0.21, 5.0, 1.01, offset=2.0),
    "m1_overlap_at_limit": pair(METAL1, 0.5, 0.16, 0.21, 5.0, 3.0, offset=4.0),
    "m1_overlap_outside": pair(METAL1, 0.5, 0.16, 0.21, 5.0, 3.0, offset=3.99),
    "m1_huge_clean": pair(METAL1, 10.5, 10.5, 0.60, 20.0, 20.0),
    "m1_huge_space_outside": pair(METAL1, 10.5, 10.5, 0.59, 20.0, 20.0),
    "m1_huge_narrow_outside": pair(METAL1, 10.5, 2.0, 0.59, 20.0, 20.0),
    "m1_huge_run_at_limit": pair(METAL1, 10.5, 10.5, 0.59, 20.0, 10.0, offset=5.0),
    "m1_huge_width_at_limit": pair(METAL1, 10.0, 2.0, 0.59, 20.0, 20.0),
    "m1_huge_width_outside": pair(METAL1, 10.01, 2.0, 0.59, 20.0, 20.0),
    "tm2_clean": pair(TOPMETAL2, 5.5, 2.0, 5.0, 60.0, 60.0),
    "tm2_space_outside": pair(TOPMETAL2, 5.5, 2.0, 4.99, 60.0, 60.0),
    "tm2_width_at_limit": pair(TOPMETAL2, 5.0, 2.0, 4.99, 60.0, 60.0),
    "tm2_width_outside": pair(TOPMETAL2, 5.01, 2.0, 4.99, 60.0, 60.0),
    "tm2_run_at_limit": pair(TOPMETAL2, 5.5, 2.0, 4.99, 60.0, 50.0, offset=5.0),
}
for name, layer in (("m2", METAL2), ("m3", METAL3), ("m4", METAL4), ("m5", METAL5)):
    WIDE.update({
        f"{name}_clean": pair(layer, 0.5, 0.2, 0.24, 5.0, 5.0),
        f"{name}_space_outside": pair(layer, 0.5, 0.2, 0.23, 5.0, 5.0),
        f"{name}_width_at_limit": pair(layer, 0.39, 0.2, 0.23, 5.0, 5.0),
        f"{name}_run_at_limit": pair(layer, 0.5, 0.2, 0.23, 5.0, 1.0, offset=2.0),
        f"{name}_huge_space_outside": pair(layer, 10.5, 10.5, 0.59, 20.0, 20.0),
    })

CASES = {**LATCHUP, **WIDE}


def write(path, shapes, mirror):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    sign = -1 if mirror else 1
    for (layer, datatype), x, y, w, h in shapes:
        x0, x1 = sorted((sign * x, sign * (x + w)))
        box = db.DBox(x0, y, x1, y + h)
        top.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(str(path))


def main(folder):
    # Every case is also written mirrored in x, so each wide and narrow or long and short pair comes in both orders.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder / f"{name}.gds", shapes, mirror=False)
        write(folder / f"{name}_mirror.gds", shapes, mirror=True)


if __name__ == "__main__":
    main(sys.argv[1])
