import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL3, NWELL, Drawing

OUT = "build/gds/tr_trimdac.gds"

# TILE: one long source device, and in a unit its switch and dump, in um from the device's origin
PITCH_X = 44.5
PITCH_Y = 5.2
SOURCE = dict(w="4u", l="32u", ng="1")
SWITCH = dict(w="0.3u", l="0.13u", ng="1")
DRAIN_X = 32.45  # left edge of the source device's drain strip
NWELL_X = (34.5, 36.3)

# COLUMN LINES: buses on Metal3, vss and the reference on Metal2
LINES = ["iout", "vdd", "d0", "d1", "d2", "d3", "d4", "d5", "dh"]
LINE_X = {name: 36.8 + 0.6 * k for k, name in enumerate(LINES)}
LINE_W = 0.3
VSS_X = -0.91  # over the tile's substrate tie
VBN_X = 16.0
TRUNKS = ["vss", "ibdac"] + LINES

# ARRAY: 4 x 22 active tiles inside one ring of dummies
COLUMNS = 6
ROWS = 24
ORIGIN = (1.5, 0.8)


def floorplan():
    # Point-symmetric pairs about the centre, so every bit of two or more units is common-centroid. The reference
    # takes the sixteen centre tiles (four rows across the inner columns), and bit 0, the half cell and one dummy
    # sit next to it.
    inner_columns, inner_rows = COLUMNS - 2, ROWS - 2
    plan = {}
    centre_column, centre_row = inner_columns // 2, inner_rows // 2
    for c in range(inner_columns):
        for r in range(centre_row - 2, centre_row + 2):
            plan[(c, r)] = ("ref", None)
    plan[(centre_column - 1, centre_row - 3)] = ("half_bottom", "dh")
    plan[(centre_column, centre_row - 3)] = ("half_top", "dh")
    plan[(centre_column - 1, centre_row + 2)] = ("unit", "d0")
    plan[(centre_column, centre_row + 2)] = ("dummy", None)

    def mirror(position):
        return (inner_columns - 1 - position[0], inner_rows - 1 - position[1])

    def distance(position):
        dx = (position[0] - (inner_columns - 1) / 2) * PITCH_X
        dy = (position[1] - (inner_rows - 1) / 2) * PITCH_Y
        return (math.hypot(dx, dy), math.atan2(dy, dx))

    pairs = []
    for c in range(inner_columns):
        for r in range(inner_rows):
            position = (c, r)
            if position not in plan and position < mirror(position):
                pairs.append(position)
    pairs.sort(key=distance)

    # Each pair goes to the bit furthest behind its share, so every bit is spread from the centre outwards.
    quota = {f"d{bit}": 2 ** (bit - 1) for bit in range(1, 6)}
    given = {bit: 0 for bit in quota}
    total = sum(quota.values())
    for k, position in enumerate(pairs):
        if k >= total:
            bit = None
        else:
            bit = min(quota, key=lambda b: (given[b] + 1) / quota[b] if given[b] < quota[b] else math.inf)
            given[bit] += 1
        kind = "unit" if bit else "dummy"
        plan[position] = (kind, bit)
        plan[mirror(position)] = (kind, bit)
    return {(c + 1, r + 1): tile for (c, r), tile in plan.items()}


def tile_origin(column, row):
    return ORIGIN[0] + column * PITCH_X, ORIGIN[1] + row * PITCH_Y


def draw_source(d, x, y, kind):
    d.device("nmos", x, y, **SOURCE)

    # gate strip below the channel
    d.box(GATPOLY, x + 0.34, y - 0.50, x + 32.34, y - 0.18)
    for k in range(8):
        d.contact(x + 2.0 + 4.0 * k, y - 0.32)
    d.box(METAL1, x + 1.0, y - 0.45, x + 31.7, y - 0.19)

    # substrate ties at both ends, strapped to the vss lines at this column's edge and the next one's
    d.device("ptap1", x - 1.3, y + 1.6)
    d.via1(x + VSS_X, y + 1.99)
    d.device("ptap1", x + 37.0, y + 1.6)
    d.box(METAL1, x + 37.14, y + 1.8, x + PITCH_X + VSS_X + 0.15, y + 2.1)
    if kind != "half_top":
        d.box(METAL1, x - 0.9, y + 1.8, x + 0.23, y + 2.1)

    if kind in ("unit", "ref", "half_top", "half_bottom"):
        d.via1(x + VBN_X, y - 0.32)
    if kind in ("ref", "dummy"):
        d.box(METAL1, x + DRAIN_X, y - 0.45, x + 32.61, y)
        d.box(METAL1, x + 31.7, y - 0.45, x + 32.61, y - 0.19)
    if kind == "dummy":
        d.box(METAL1, x + 0.07, y - 0.45, x + 0.23, y)
        d.box(METAL1, x + 0.07, y - 0.45, x + 1.0, y - 0.19)
    if kind == "half_top":
        d.box(METAL1, x - PITCH_X + DRAIN_X, y + 3.4, x + 0.23, y + 3.6)


def draw_switch(d, x, y, bit):
    # drain node m from the source device to both switches
    d.box(METAL1, x + DRAIN_X, y + 0.9, x + 35.23, y + 1.1)
    d.device("nmos", x + 33.2, y + 1.5, **SWITCH)
    d.device("pmos", x + 35.0, y + 1.5, **SWITCH)
    d.box(METAL1, x + 33.27, y + 1.1, x + 33.43, y + 1.5)
    d.box(METAL1, x + 35.07, y + 1.1, x + 35.23, y + 1.5)

    # common gate on the bit line
    d.box(GATPOLY, x + 33.54, y + 1.98, x + 33.67, y + 2.45)
    d.box(GATPOLY, x + 35.34, y + 1.98, x + 35.47, y + 2.45)
    d.box(GATPOLY, x + 33.54, y + 2.15, x + 35.47, y + 2.45)
    d.contact(x + 34.40, y + 2.30)
    d.box(METAL1, x + 34.29, y + 2.17, x + 34.51, y + 3.5)
    d.via1(x + 34.40, y + 3.35)
    feed(d, x, y + 3.35, x + 34.3, bit)

    # switch to iout
    d.box(METAL1, x + 33.78, y + 1.8, x + 33.94, y + 2.9)
    d.via1(x + 33.86, y + 2.75)
    feed(d, x, y + 2.75, x + 33.75, "iout")

    # dump to vdd
    d.box(METAL1, x + 35.58, y + 0.2, x + 35.74, y + 1.5)
    d.via1(x + 35.66, y + 0.345)
    feed(d, x, y + 0.345, x + 35.55, "vdd")


def draw_well_tie(d, x, y):
    # one in every tile, since a dump switch must lie within 20 um of its well's tie (LU.a)
    d.device("ntap1", x + 34.9, y + 3.75, w="1u", l="0.78u")
    d.via1(x + 35.4, y + 4.14)
    feed(d, x, y + 4.14, x + 35.3, "vdd")


def feed(d, x, y, start, line):
    # Metal2 from a device to its column line, and a via up to it
    centre = x + LINE_X[line] + LINE_W / 2
    d.box(METAL2, start, y - 0.15, centre + 0.15, y + 0.15)
    d.via2(centre, y)


def main():
    d = Drawing("tr_trimdac")
    plan = floorplan()
    bottom = ORIGIN[1] - 0.7
    top = ORIGIN[1] + ROWS * PITCH_Y
    trunk_y = {name: top + 1.5 + 1.0 * k for k, name in enumerate(TRUNKS)}
    right = ORIGIN[0] + COLUMNS * PITCH_X

    for column in range(COLUMNS + 1):
        x, _ = tile_origin(column, 0)

        # substrate ties and vss at every column edge, the last one closing the array
        d.box(METAL2, x + VSS_X - 0.15, bottom, x + VSS_X + 0.15, top + 0.5)
        d.via2(x + VSS_X, top + 0.35)
        d.box(METAL3, x + VSS_X - 0.15, top + 0.2, x + VSS_X + 0.15, trunk_y["vss"] + 0.15)
        d.via2(x + VSS_X, trunk_y["vss"])
        if column == COLUMNS:
            for row in range(ROWS):
                _, y = tile_origin(column, row)
                d.device("ptap1", x - 1.3, y + 1.6)
                d.via1(x + VSS_X, y + 1.99)
            continue

        active = 0 < column < COLUMNS - 1
        for row in range(ROWS):
            _, y = tile_origin(column, row)
            kind, bit = plan.get((column, row), ("dummy", None))
            draw_source(d, x, y, kind)
            if kind in ("unit", "half_top"):
                draw_switch(d, x, y, bit)
            if active:
                draw_well_tie(d, x, y)
        if not active:
            continue

        # the column's well, reference line and bus lines up to the trunks
        d.box(NWELL, x + NWELL_X[0], bottom, x + NWELL_X[1], top)
        d.box(METAL2, x + VBN_X - 0.15, bottom, x + VBN_X + 0.15, top + 0.5)
        d.via2(x + VBN_X, top + 0.35)
        d.box(METAL3, x + VBN_X - 0.15, top + 0.2, x + VBN_X + 0.15, trunk_y["ibdac"] + 0.15)
        d.via2(x + VBN_X, trunk_y["ibdac"])
        for name in LINES:
            left = x + LINE_X[name]
            d.box(METAL3, left, bottom, left + LINE_W, trunk_y[name] + 0.15)
            d.via2(left + LINE_W / 2, trunk_y[name])

    # TRUNKS AND PORTS
    for name, y in trunk_y.items():
        d.box(METAL2, 0.3, y - 0.15, right, y + 0.15)
        d.via1(0.6, y)
        d.box(METAL1, 0.3, y - 0.15, 0.9, y + 0.15)
        d.label(METAL1_TEXT, 0.6, y, name)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    d.write(OUT)


main()
