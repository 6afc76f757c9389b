import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import GAP, TRACK, Router, draw_row, finger, shape, stack, tie_line, write
from sg13 import METAL1, METAL3, METAL4, NWELL, TOPMETAL1, TOPVIA1, VIA3, Drawing

OUT = "build/gds/tr_bias.gds"

# DEVICES: kind, total W, L (um), fingers, drain, gate, source, as in the schematic
DEVICES = {
    "Xn1": ("nmos", 10.0, 2.0, 2, "gn", "gn", "vss"),
    "Xn2": ("nmos", 80.0, 2.0, 16, "n2", "gn", "rb"),
    "Xc2": ("nmos", 20.0, 1.0, 2, "gp", "vcn", "n2"),
    "Xp2": ("pmos", 24.0, 16.0, 2, "gp", "gp", "vdd"),
    "Xp1": ("pmos", 24.0, 16.0, 2, "p1", "gp", "vdd"),
    "Xpc1": ("pmos", 12.0, 1.0, 2, "gn", "vcp", "p1"),
    "Xl6": ("pmos", 3.0, 16.0, 1, "vcn", "gp", "vdd"),
    "Xtn": ("nmos", 2.5, 1.0, 1, "vcn", "vcn", "tn"),
    "Xbn2": ("nmos", 5.0, 40.0, 1, "tn", "tn", "vss"),
    "Xsk": ("nmos", 4.0, 12.0, 1, "vcp", "vbd", "vss"),
    "Xtp": ("pmos", 0.6, 1.0, 1, "vcp", "vcp", "tp"),
    "Xbp2": ("pmos", 0.5, 20.0, 1, "tp", "vcp", "vdd"),
    "Xsp1": ("pmos", 0.15, 40.0, 1, "su1", "vss", "vdd"),
    "Xsp2": ("pmos", 0.15, 40.0, 1, "su2", "vss", "su1"),
    "Xsp3": ("pmos", 0.15, 40.0, 1, "su3", "vss", "su2"),
    "Xsp4": ("pmos", 0.15, 40.0, 1, "su", "vss", "su3"),
    "Xss": ("nmos", 0.5, 3.0, 1, "su", "gn", "vsu"),
    "Xsi": ("nmos", 0.5, 1.0, 1, "gp", "su", "vsu"),
    "Xsc": ("nmos", 0.3, 2.0, 1, "vcp", "su", "vsu"),
    "Xpre": ("nmos", 2.0, 0.5, 1, "vdd", "vcn", "vbn"),
    "Xl1": ("pmos", 16.0, 32.0, 2, "vbn", "gp", "vdd"),
    "Xbn": ("nmos", 4.0, 40.0, 1, "vbn", "vbn", "vss"),
    "Xl2": ("nmos", 16.0, 40.0, 4, "vbp", "vbn", "vss"),
    "Xbp": ("pmos", 32.0, 32.0, 4, "vbp", "vbp", "vdd"),
    "Xl3": ("pmos", 31.3, 32.0, 4, "vbd", "gp", "vdd"),
    "Xbd": ("nmos", 32.0, 12.0, 4, "vbd", "vbd", "vss"),
    "Xl5": ("pmos", 37.0, 32.0, 4, "ibdac", "gp", "vdd"),
}

# FLOORPLAN: rows of single fingers, bottom to top, each centred on the block's axis. An entry is a device (one
# finger of it), a dummy of the given W and L, or a gap. Every finger of every device must be placed exactly once.
ROWS = [
    # the 1:8 pair common-centroid about the two unit fingers, then the NMOS cascode and its replica
    ["dummy 5 2"] + ["Xn2"] * 8 + ["Xn1", "Xn1"] + ["Xn2"] * 8 + ["dummy 5 2", "Xc2", "Xc2", "Xtn"],
    # vbn diode between two fingers of its leg Xl2; the other two fingers in the next row, about Xbn2
    ["dummy 4 40", "Xl2", "Xbn", "Xl2", "dummy 4 40"],
    ["dummy 4 40", "Xl2", "Xbn2", "Xl2", "dummy 4 40"],
    # start-up NMOS set apart, then the vbd diode around its leg Xsk and the precharge
    ["Xss", "Xsi", "Xsc", "gap 8", "dummy 8 12", "Xbd", "Xbd", "Xsk", "Xbd", "Xbd", "dummy 8 12", "Xpre"],
    # start-up pull-up chain set apart, then the PMOS cascode and its bias replica
    ["Xsp4", "Xsp3", "Xsp2", "Xsp1", "gap 8", "Xpc1", "Xpc1", "Xtp", "Xbp2"],
    # the vbp diode as a group of its own, then the cascode leg Xl6
    ["dummy 8 32", "Xbp", "Xbp", "Xbp", "Xbp", "dummy 8 32", "Xl6"],
    # the legs on gp in two rows, with the mirror's diode Xp2 and its twin Xp1 between them, all centred on the axis
    ["dummy 8 32", "Xl5", "Xl3", "Xl1", "Xl3", "Xl5", "dummy 8 32"],
    ["dummy 12 16", "Xp1", "Xp2", "Xp2", "Xp1", "dummy 12 16"],
    ["dummy 8 32", "Xl5", "Xl3", "Xl1", "Xl3", "Xl5", "dummy 8 32"],
]

PORTS = ["vdd", "vss", "vsu", "vbp", "vbd", "ibdac"]
INNER = ["gn", "n2", "rb", "gp", "p1", "vcp", "vcn", "tn", "tp", "su", "su1", "su2", "su3", "vbn"]
NETS = PORTS + INNER

# RESISTOR: nine rsil segments and a dummy at each end, horizontal, strapped alternately at the two ends
SEGMENT = dict(w="0.5u", l="224u")
SEGMENT_L = 224.0
SEGMENTS = 9
SEGMENT_PITCH = 1.2

DECAP = 20.0  # vbn to vss, top plate on vbn
KICK = 5.0  # vdd to su, top plate on su


def expand(row):
    kind = next(DEVICES[entry][0] for entry in row if entry in DEVICES)
    out = []
    for entry in row:
        words = entry.split()
        if words[0] == "gap":
            out.append(dict(gap=float(words[1])))
        elif words[0] == "dummy":
            rail = "vdd" if kind == "pmos" else "vss"
            out.append(finger(kind, float(words[1]), float(words[2]), rail, rail, rail, "dummy"))
        else:
            _, w, l, count, drain, gate, source = DEVICES[entry]
            out.append(finger(kind, round(w / count, 4), l, source, drain, gate, entry))
    return out


def row_width(row):
    return sum(f["gap"] if "gap" in f else shape(f)["width"] + GAP for f in row) - GAP


def check_plan():
    placed = {}
    for row in ROWS:
        for entry in row:
            if entry in DEVICES:
                placed[entry] = placed.get(entry, 0) + 1
    for name, device in DEVICES.items():
        if placed.get(name, 0) != device[3]:
            raise RuntimeError(f"{name}: {placed.get(name, 0)} fingers placed, {device[3]} in the table")


def draw_resistor(d, router, x0, y_top):
    # Segment 0 and the last are dummies on vss. Segment k (1..9) runs from r(k-1) to r(k), rb to vss overall, so
    # odd segments enter at the left end and even ones at the right.
    count = SEGMENTS + 2
    variant = d.layout.create_cell("rsil", "SG13_dev", SEGMENT)
    left, right = x0 - 0.2, x0 + SEGMENT_L + 0.2
    ys = [y_top - SEGMENT_PITCH * (count - 1 - k) for k in range(count)]
    for y in ys:
        # turned so that the body runs along x from x0, between y and y + 0.5
        d.top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DTrans.R270, x0, y + 0.5)))

    for k in range(1, count - 1):
        xs = x0 - 0.33 if k % 2 == 0 else x0 + SEGMENT_L + 0.07
        d.box(METAL1, xs, ys[k] + 0.02, xs + 0.26, ys[k + 1] + 0.48)
    router.track("rb", ys[1] + 0.25, [left])
    router.track("vss", ys[0] + 0.25, [left, right])
    router.track("vss", ys[-1] + 0.25, [left, right])
    return ys[0]


def draw_cap(d, router, cx, cy, size, top, bottom):
    # cap_cmim: the top plate leaves on TopMetal1 to a Metal5 island right of the cap, the bottom plate is taken
    # through Via4 at its lower edge, and both reach their spines on Metal4 over the rows
    d.device("cmim", cx, cy, w=f"{size}u", l=f"{size}u")
    half = size / 2
    island = (cx + size + 3.0, cy + half)
    d.box(TOPMETAL1, cx + half, cy + half - 2.0, island[0] + 2.0, cy + half + 2.0)
    d.box(TOPVIA1, island[0] - 0.21, island[1] - 0.21, island[0] + 0.21, island[1] + 0.21)
    stack(d, island[0], island[1], big=True)
    stack(d, cx + half, cy - 0.3, big=False)
    for net, (sx, sy) in ((top, island), (bottom, (cx + half, cy - 0.3))):
        spine = router.spine_x[net]
        d.box(METAL4, spine - 0.15, sy - 0.15, sx + 0.15, sy + 0.15)
        d.box(VIA3, spine - 0.095, sy - 0.095, spine + 0.095, sy + 0.095)
        d.box(METAL3, spine - 0.15, sy - 0.2, spine + 0.15, sy + 0.2)
        router.reach(net, sy)


def main():
    check_plan()
    d = Drawing("tr_bias")
    rows = [expand(entries) for entries in ROWS]
    width = max(max(row_width(row) for row in rows), SEGMENT_L + 0.4)
    router = Router(d, -1.0, NETS)
    y = 4.0
    well = None
    nmos_rows = []
    for index, row in enumerate(rows):
        kind = next(f["kind"] for f in row if "gap" not in f)
        x0 = round((width - row_width(row)) / 2, 2)
        gate_tracks = len({f["gate"] for f in row if "gap" not in f})
        y_row = y + 1.3 + TRACK * (gate_tracks - 1) + 0.6
        top, bottom, x_right = draw_row(d, router, row, x0, y_row)
        if kind == "nmos":
            nmos_rows.append((x0, x_right, y_row, top))
            if index == 0:
                tie_y = bottom - 1.6
                tie_line(d, router, "ptap1", 0.0, width, tie_y)
            tie_line(d, router, "ptap1", x0, x_right, top + 0.6)
            y = top + 2.2
            if index + 1 < len(rows) and rows[index + 1][-1]["kind"] == "pmos":
                y += 4.5  # clear of the n-well above
        else:
            if well is None:
                # a second line below the first PMOS row, whose drain and source tracks put its ties above too far
                tie_line(d, router, "ntap1", x0, x_right, bottom - 1.6)
            tie_line(d, router, "ntap1", x0, x_right, top + 0.6)
            well = (bottom - 2.2 if well is None else well[0], top + 2.0)
            y = top + 2.4
    d.box(NWELL, -0.6, well[0], width + 0.6, well[1])

    # SERPENTINE below the first tie line, centred
    draw_resistor(d, router, round((width - SEGMENT_L) / 2, 2), tie_y - 2.0)

    # DECOUPLING right of the pair's row, the shortest NMOS row; the start-up's cap left of the start-up row
    x0, x_right, y_row, top = nmos_rows[0]
    draw_cap(d, router, width - DECAP - 6.0, y_row, DECAP, "vbn", "vss")
    x0, x_right, y_row, top = nmos_rows[-1]
    draw_cap(d, router, x0 - KICK - 12.0, y_row, KICK, "su", "vdd")
    router.spines()
    router.ports(PORTS)
    write(d, OUT)


main()
