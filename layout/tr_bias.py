import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL3, NWELL, Drawing

OUT = "build/gds/tr_bias.gds"

# LAYERS not in the shared module (GDS layer, datatype)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# DEVICES: kind, total W, L (um), fingers, drain, gate, source, as in the schematic
DEVICES = {
    "Xn1": ("nmos", 10.0, 2.0, 2, "gn", "gn", "vss"),
    "Xn2": ("nmos", 80.0, 2.0, 16, "n2", "gn", "rb"),
    "Xc2": ("nmos", 20.0, 1.0, 2, "gp", "vcn", "n2"),
    "Xp2": ("pmos", 24.0, 16.0, 2, "gp", "gp", "vdd"),
    "Xp1": ("pmos", 24.0, 16.0, 2, "p1", "gp", "vdd"),
    "Xpc1": ("pmos", 12.0, 1.0, 2, "gn", "vcp", "p1"),
    "Xl6": ("pmos", 6.0, 32.0, 1, "vcn", "gp", "vdd"),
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

# FLOORPLAN: rows of single fingers, bottom to top, each entry a device (one finger of it), a dummy of the given
# W and L, or a gap. Every finger of every device must be placed exactly once.
ROWS = [
    # the 1:8 pair common-centroid about the two unit fingers, then the NMOS cascode and its replica
    ["dummy 5 2"] + ["Xn2"] * 8 + ["Xn1"] * 2 + ["Xn2"] * 8 + ["dummy 5 2", "Xc2", "Xc2", "Xtn"],
    # vbn diode between the halves of its leg Xl2, then the cascode-bias diode
    ["dummy 4 40", "Xl2", "Xl2", "Xbn", "Xl2", "Xl2", "dummy 4 40", "Xbn2"],
    # start-up NMOS set apart, then the vbd diode around its leg Xsk and the precharge
    ["Xss", "Xsi", "Xsc", "gap 8", "dummy 8 12", "Xbd", "Xbd", "Xsk", "Xbd", "Xbd", "dummy 8 12", "Xpre"],
    # start-up pull-up chain set apart, PMOS mirror ABBA, its cascode and the cascode-bias replica
    ["Xsp4", "Xsp3", "Xsp2", "Xsp1", "gap 8", "dummy 12 16", "Xp1", "Xp2", "Xp2", "Xp1", "dummy 12 16", "Xpc1",
     "Xpc1", "Xtp", "Xbp2"],
    # legs on gp interdigitated with the vbp diode over two rows
    ["dummy 8 32", "Xl5", "Xl3", "Xbp", "Xl1", "Xl6", "Xl1", "Xbp", "Xl3", "Xl5", "dummy 8 32"],
    ["dummy 8 32", "Xl5", "Xl3", "Xbp", "Xbp", "Xl3", "Xl5", "dummy 8 32"],
]

PORTS = ["vdd", "vss", "vsu", "vbp", "vbd", "ibdac"]
INNER = ["gn", "n2", "rb", "gp", "p1", "vcp", "vcn", "tn", "tp", "su", "su1", "su2", "su3", "vbn"]
NETS = PORTS + INNER

GAP = 0.8  # between the diffusions of neighbouring fingers
TRACK = 0.7  # Metal2 track pitch
TRACK_W = 0.3
SPINE = 1.0  # Metal3 spine pitch, left of the rows
SPINE_W = 0.3

# RESISTOR: eight rsil segments and a dummy at each end, horizontal, strapped alternately at the two ends
SEGMENT = dict(w="0.5u", l="252u")
SEGMENT_L = 252.0
SEGMENTS = 8
SEGMENT_PITCH = 1.2
SEGMENT_X = 1.0

DECAP = dict(w="20u", l="20u")  # vbn to vss, top plate on vbn


def finger(kind, w, l, left, right, gate, name):
    return dict(kind=kind, w=w, l=l, left=left, right=right, gate=gate, name=name)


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


def check_plan():
    placed = {}
    for row in ROWS:
        for entry in row:
            if entry in DEVICES:
                placed[entry] = placed.get(entry, 0) + 1
    for name, device in DEVICES.items():
        if placed.get(name, 0) != device[3]:
            raise RuntimeError(f"{name}: {placed.get(name, 0)} fingers placed, {device[3]} in the table")


def shape(f):
    # Below 0.3 um the PCell widens the ends to hold the contacts and moves the gate out by 30 nm.
    if f["w"] < 0.3:
        return dict(width=f["l"] + 0.74, gate_x=0.37, drain_x=f["l"] + 0.59, gate_low=-0.05)
    return dict(width=f["l"] + 0.68, gate_x=0.34, drain_x=f["l"] + 0.53, gate_low=-0.18)


class Router:
    """Metal2 tracks per row and net, joined on one Metal3 spine per net."""

    def __init__(self, d, x_left):
        self.d = d
        self.spine_x = {net: x_left - SPINE * (k + 1) for k, net in enumerate(NETS)}
        self.spine_y = {net: [None, None] for net in NETS}

    def track(self, net, y, x_points):
        x0 = self.spine_x[net] - SPINE_W / 2
        x1 = max(x_points) + 0.15
        self.d.box(METAL2, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        self.d.via2(self.spine_x[net], y)
        for x in x_points:
            self.d.via1(x, y)
        self.reach(net, y)

    def reach(self, net, y):
        low, high = self.spine_y[net]
        self.spine_y[net] = [y if low is None else min(low, y), y if high is None else max(high, y)]

    def spines(self):
        for net, (low, high) in self.spine_y.items():
            if low is None:
                continue
            # a spine that serves one track only is kept 0.6 um long for Metal3's minimum area
            x = self.spine_x[net]
            self.d.box(METAL3, x - SPINE_W / 2, low - 0.2, x + SPINE_W / 2, max(high + 0.2, low + 0.4))


def draw_row(d, router, row, x0, y0):
    """Place a row of fingers at y0; return the top of its upper tracks and the bottom of its lower tracks."""
    height = max(f["w"] for f in row if "gap" not in f)
    x = x0
    strips = {}
    gates = {}
    for f in row:
        if "gap" in f:
            x += f["gap"]
            continue
        s = shape(f)
        d.device(f["kind"], x, y0, w=f"{f['w']}u", l=f"{f['l']}u", ng="1")
        for net, sx in ((f["left"], x + 0.15), (f["right"], x + s["drain_x"])):
            strips.setdefault(net, []).append((sx, y0 + f["w"]))
        gates.setdefault(f["gate"], []).append((x, x + s["width"], x + s["gate_x"], f["l"], s["gate_low"]))
        x += s["width"] + GAP
    x_right = x - GAP

    # gate contacts: a poly strip under each channel, Metal1 over it, joined between fingers of one net
    for net, spans in gates.items():
        for gx0, gx1, px, l, low in spans:
            d.box(GATPOLY, px, y0 - 0.50, px + l, y0 + low)
            count = max(1, int(l // 2.0))
            for k in range(count):
                d.contact(px + l * (k + 0.5) / count, y0 - 0.34)
            d.box(METAL1, gx0 + 0.05, y0 - 0.47, gx1 - 0.05, y0 - 0.21)
        spans = sorted(spans)
        for (a0, a1, *_), (b0, b1, *_) in zip(spans, spans[1:]):
            if abs(b0 - a1 - GAP) < 1e-6:
                d.box(METAL1, a1 - 0.1, y0 - 0.47, b0 + 0.1, y0 - 0.21)

    # drains and sources up to the tracks above
    nets_up = [n for n in NETS if n in strips]
    for k, net in enumerate(nets_up):
        ty = y0 + height + 0.9 + TRACK * k
        for sx, sy in strips[net]:
            d.box(METAL1, sx - 0.08, sy - 0.1, sx + 0.08, ty)
        router.track(net, ty, [sx for sx, _ in strips[net]])
    top = y0 + height + 0.9 + TRACK * len(nets_up)

    # gates down to the tracks below
    nets_down = [n for n in NETS if n in gates]
    for k, net in enumerate(nets_down):
        ty = y0 - 1.3 - TRACK * k
        drops = []
        for gx0, gx1, px, l, low in gates[net]:
            cx = px + l / 2
            d.box(METAL1, cx - 0.1, ty, cx + 0.1, y0 - 0.3)
            drops.append(cx)
        router.track(net, ty, drops)
    bottom = y0 - 1.3 - TRACK * (len(nets_down) - 1) - 0.5
    return top, bottom, x_right


def tie_line(d, router, kind, x0, x1, y):
    # ptap1 (substrate, vss) or ntap1 (n-well, vdd) every 8 um, strapped on Metal1, one via to the rail's track
    net = "vss" if kind == "ptap1" else "vdd"
    params = {} if kind == "ptap1" else dict(w="1u", l="0.78u")
    x = x0
    while x < x1 - 1.0:
        d.device(kind, x, y, **params)
        x += 8.0
    d.box(METAL1, x0, y + 0.14, x - 8.0 + 0.8, y + 0.64)
    router.track(net, y + 0.39, [x0 + 0.4])


def draw_resistor(d, router, y_top):
    # Segment 0 and the last are dummies on vss. Segment k (1..8) runs from r(k-1) to r(k), rb to vss overall, so
    # odd segments enter at the left end and even ones at the right.
    count = SEGMENTS + 2
    variant = d.layout.create_cell("rsil", "SG13_dev", SEGMENT)
    left, right = SEGMENT_X - 0.2, SEGMENT_X + SEGMENT_L + 0.2
    ys = [y_top - SEGMENT_PITCH * (count - 1 - k) for k in range(count)]
    for y in ys:
        # turned so that the body runs along x from SEGMENT_X, between y and y + 0.5
        d.top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DTrans.R270, SEGMENT_X, y + 0.5)))

    for k in range(1, count - 1):
        x0 = SEGMENT_X - 0.33 if k % 2 == 0 else SEGMENT_X + SEGMENT_L + 0.07
        d.box(METAL1, x0, ys[k] + 0.02, x0 + 0.26, ys[k + 1] + 0.48)
    router.track("rb", ys[1] + 0.25, [left])
    router.track("vss", ys[0] + 0.25, [left, right])
    router.track("vss", ys[-1] + 0.25, [left, right])
    return ys[0]


def draw_decap(d, router, cx, cy):
    # cap_cmim left of the spines: the top plate (vbn) leaves on TopMetal1 to a Metal5 island, the bottom plate
    # (vss) is taken through Via4 at its lower edge, and both reach their spines on Metal4
    d.device("cmim", cx, cy, **DECAP)
    island = (cx + 23.0, cy + 10.0)
    d.box(TOPMETAL1, cx + 10.0, cy + 8.0, island[0] + 2.0, cy + 12.0)
    d.box(TOPVIA1, island[0] - 0.21, island[1] - 0.21, island[0] + 0.21, island[1] + 0.21)
    stack(d, island[0], island[1], big=True)
    stack(d, cx + 10.0, cy - 0.3, big=False)
    for net, (sx, sy) in (("vbn", island), ("vss", (cx + 10.0, cy - 0.3))):
        spine = router.spine_x[net]
        d.box(METAL4, sx - 0.15, sy - 0.15, spine + 0.15, sy + 0.15)
        d.box(VIA3, spine - 0.095, sy - 0.095, spine + 0.095, sy + 0.095)
        d.box(METAL3, spine - 0.15, sy - 0.2, spine + 0.15, sy + 0.2)
        router.reach(net, sy)


def stack(d, x, y, big):
    # Metal5 down to Metal4 through Via4, pads on each metal
    h = 0.095
    if big:
        d.box(METAL5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    d.box(VIA4, x - h, y - h, x + h, y + h)
    d.box(METAL4, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def main():
    check_plan()
    d = Drawing("tr_bias")
    x0 = 0.0
    router = Router(d, x0 - 1.0)
    y = 4.0
    well = None
    vbn_y = None
    for index, entries in enumerate(ROWS):
        row = expand(entries)
        kind = next(f["kind"] for f in row if "gap" not in f)
        gate_tracks = len({f["gate"] for f in row if "gap" not in f})
        y_row = y + 1.3 + TRACK * (gate_tracks - 1) + 0.6
        top, bottom, x_right = draw_row(d, router, row, x0, y_row)
        if "Xbn" in entries:
            vbn_y = y_row
        if kind == "nmos":
            if index == 0:
                tie_y = bottom - 1.6
                tie_line(d, router, "ptap1", x0, max(x_right, SEGMENT_X + SEGMENT_L + 1.0), tie_y)
            tie_line(d, router, "ptap1", x0, x_right, top + 0.6)
            y = top + 2.2
            if index + 1 < len(ROWS) and DEVICES[ROWS[index + 1][-1]][0] == "pmos":
                y += 4.5  # clear of the n-well above
        else:
            if well is None:
                # a second line below the first PMOS row, whose drain and source tracks put its ties above too far
                tie_line(d, router, "ntap1", x0, x_right, bottom - 1.6)
            tie_line(d, router, "ntap1", x0, x_right, top + 0.6)
            low = bottom - 2.2 if well is None else well[0]
            well = (low, top + 2.0)
            d.box(NWELL, x0 - 0.6, well[0], x_right + 0.6, well[1])
            y = top + 2.4

    # SERPENTINE below the first tie line
    draw_resistor(d, router, tie_y - 2.0)

    # DECOUPLING beside the vbn spine
    cx = min(router.spine_x.values()) - 27.0
    draw_decap(d, router, cx, vbn_y - 10.0)
    router.spines()

    # PORTS: a Metal1 pad under each spine, below every track, labelled
    floor = min(low for low, _ in router.spine_y.values() if low is not None) - 1.5
    for net in PORTS:
        x = router.spine_x[net]
        d.box(METAL3, x - 0.15, floor - 0.2, x + 0.15, router.spine_y[net][0])
        d.via2(x, floor)
        d.via1(x, floor)
        d.box(METAL1, x - 0.3, floor - 0.3, x + 0.3, floor + 0.3)
        d.box(METAL2, x - 0.3, floor - 0.3, x + 0.3, floor + 0.3)
        d.label(METAL1_TEXT, x, floor, net)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    d.write(OUT)


main()
