import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL3, NWELL, Drawing

OUT = "build/gds/tr_core.gds"

# LAYERS not in the shared module (GDS layer, datatype)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

PORTS = ["vdd", "vss", "iin", "vout", "vbp", "vbd", "y", "g4", "amp", "cgate"]
INNER = ["m", "d4", "fix", "snk"]
NETS = PORTS + INNER

GAP = 0.8  # between the diffusions of neighbouring fingers
TRACK = 0.7  # Metal2 track pitch
TRACK_W = 0.3
SPINE = 1.0  # Metal3 spine pitch, left of the rows
SPINE_W = 0.3


def finger(kind, w, l, left, right, gate, name):
    return dict(kind=kind, w=w, l=l, left=left, right=right, gate=gate, name=name)


def fingers(count, kind, w, l, left, right, gate, name):
    return [finger(kind, w, l, left, right, gate, name) for _ in range(count)]


def dummy(kind, w, l):
    rail = "vdd" if kind == "pmos" else "vss"
    return finger(kind, w, l, rail, rail, rail, "dummy")


def interleave(a, b, pattern):
    # pattern of 'a' and 'b', each taking the next finger of its list
    a, b, out = list(a), list(b), []
    for c in pattern:
        out.append((a if c == "a" else b).pop(0))
    return out


# FLOORPLAN: rows of single-finger devices, bottom to top. Fingers of one device share their nets; the rows are
# wired by Metal2 tracks above (drains, sources) and below (gates), and the tracks meet on Metal3 spines at the left.
MIRROR_W, MIRROR_L = 20.0, 10.0
mirror = (
    [dummy("pmos", MIRROR_W, MIRROR_L)]
    + interleave(
        fingers(8, "pmos", MIRROR_W, MIRROR_L, "vdd", "m", "m", "Xmp1"),
        fingers(8, "pmos", MIRROR_W, MIRROR_L, "vdd", "d4", "m", "Xmp2"),
        "abbaabbaabbaabba",
    )
    + [dummy("pmos", MIRROR_W, MIRROR_L)]
)
loads = (
    fingers(1, "pmos", 12.0, 48.0, "vdd", "y", "vbp", "Xmpb")
    + fingers(2, "pmos", 13.0, 32.0, "vdd", "fix", "vbp", "Xmpf")
    + fingers(2, "pmos", 9.0, 32.0, "vdd", "snk", "vbp", "Xmps")
    + fingers(1, "pmos", 4.0, 32.0, "vdd", "amp", "vbp", "Xmpa")
    + fingers(1, "pmos", 2.4, 18.0, "vdd", "y", "m", "Xmp3")
)

# The triode pair is a quad across the two lower rows: A B over B A, each half two 5 um fingers, dummies outside.
PAIR = dict(w=5.0, l=8.0)
pair_a = finger("nmos", PAIR["w"], PAIR["l"], "vss", "d4", "g4", "Xm4a")
pair_b = finger("nmos", PAIR["w"], PAIR["l"], "vss", "d4", "g4", "Xm4b")
upper = (
    [dummy("nmos", PAIR["w"], PAIR["l"]), pair_a, pair_b, dummy("nmos", PAIR["w"], PAIR["l"])]
    + fingers(8, "nmos", 10.0, 6.0, "d4", "y", "vbd", "Xmcs")
    + fingers(6, "nmos", 5.0, 8.0, "vout", "vdd", "g4", "Xmf")
)
lower = (
    [dummy("nmos", PAIR["w"], PAIR["l"]), pair_b, pair_a, dummy("nmos", PAIR["w"], PAIR["l"])]
    + interleave(
        fingers(4, "nmos", 12.0, 8.0, "vss", "iin", "fix", "Xmfix"),
        fingers(4, "nmos", 12.0, 8.0, "vss", "fix", "fix", "Xmfd"),
        "abbaabba",
    )
    + fingers(1, "nmos", 8.0, 40.0, "vss", "vout", "snk", "Xmfs")
    + fingers(1, "nmos", 8.0, 40.0, "vss", "snk", "snk", "Xmsd")
    + fingers(4, "nmos", 10.0, 1.0, "iin", "m", "cgate", "Xmcg")
    + fingers(1, "nmos", 2.0, 4.0, "vss", "amp", "iin", "Xma")
)
ROWS = [lower, upper, loads, mirror]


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
        low, high = self.spine_y[net]
        self.spine_y[net] = [y if low is None else min(low, y), y if high is None else max(high, y)]

    def spines(self):
        for net, (low, high) in self.spine_y.items():
            if low is None:
                continue
            x = self.spine_x[net]
            self.d.box(METAL3, x - SPINE_W / 2, low - 0.2, x + SPINE_W / 2, high + 0.2)


def draw_row(d, router, row, x0, y0):
    """Place a row of fingers at y0; return the top of its upper tracks and the bottom of its lower tracks."""
    height = max(f["w"] for f in row)
    top_nets, gate_nets, x = [], [], x0
    strips = {}
    gates = {}
    for f in row:
        d.device(f["kind"], x, y0, w=f"{f['w']}u", l=f"{f['l']}u", ng="1")
        for net, sx in ((f["left"], x + 0.15), (f["right"], x + f["l"] + 0.53)):
            strips.setdefault(net, []).append((sx, y0 + f["w"]))
        gates.setdefault(f["gate"], []).append((x, x + f["l"] + 0.68, x + 0.34, f["l"]))
        x += f["l"] + 0.68 + GAP
    x_right = x - GAP

    # gate contacts: a poly strip under each channel, Metal1 over it, joined between fingers of one net
    for net, spans in gates.items():
        for gx0, gx1, px, l in spans:
            d.box(GATPOLY, px, y0 - 0.50, px + l, y0 - 0.18)
            count = max(1, int(l // 2.0))
            for k in range(count):
                d.contact(px + l * (k + 0.5) / count, y0 - 0.34)
            d.box(METAL1, gx0 + 0.05, y0 - 0.47, gx1 - 0.05, y0 - 0.21)
        spans = sorted(spans)
        for (a0, a1, _, _), (b0, b1, _, _) in zip(spans, spans[1:]):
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
        for gx0, gx1, px, l in gates[net]:
            cx = px + l / 2
            d.box(METAL1, cx - 0.1, ty, cx + 0.1, y0 - 0.3)
            drops.append(cx)
        router.track(net, ty, drops)
    bottom = y0 - 1.3 - TRACK * (len(nets_down) - 1) - 0.5
    return top, bottom, x_right, height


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


def main():
    d = Drawing("tr_core")
    x0 = 0.0
    router = Router(d, x0 - 1.0)
    y = 4.0
    widths = []
    well = None
    for index, row in enumerate(ROWS):
        kind = row[0]["kind"]
        gate_tracks = len({f["gate"] for f in row})
        y_row = y + 1.3 + TRACK * (gate_tracks - 1) + 0.6
        top, bottom, x_right, height = draw_row(d, router, row, x0, y_row)
        widths.append(x_right)
        if kind == "nmos":
            if index == 0:
                tie_line(d, router, "ptap1", x0, x_right, bottom - 1.6)
            tie_line(d, router, "ptap1", x0, x_right, top + 0.6)
            y = top + 2.2
        else:
            tie_line(d, router, "ntap1", x0, x_right, top + 0.6)
            low = bottom - 0.6 if well is None else well[1]
            well = (low, top + 2.0)
            d.box(NWELL, x0 - 0.6, well[0], x_right + 0.6, well[1])
            y = top + 2.4
        if kind == "nmos" and index == 1:
            y += 3.0  # clear of the n-well above

    # COMPENSATION CAPACITOR: 3 pF cap_cmim right of the rows; top plate amp, bottom plate vss, both down to
    # Metal4 lines that reach the spines over the rows
    cx = max(widths) + 6.0
    cy = 4.0
    d.device("cmim", cx, cy, w="44u", l="44u")
    island = (cx + 46.0, cy + 20.0)
    d.box(TOPMETAL1, cx + 20.0, cy + 19.0, island[0] + 2.0, cy + 23.0)
    d.box(TOPVIA1, island[0] + 0.3, cy + 20.79, island[0] + 0.72, cy + 21.21)
    stack(d, island[0] + 0.51, cy + 21.0, big=True)
    stack(d, cx + 22.0, cy - 0.3, big=False)
    for net, (sx, sy) in (("amp", (island[0] + 0.51, cy + 21.0)), ("vss", (cx + 22.0, cy - 0.3))):
        spine = router.spine_x[net]
        d.box(METAL4, spine - 0.15, sy - 0.15, sx + 0.15, sy + 0.15)
        d.box(VIA3, spine - 0.095, sy - 0.095, spine + 0.095, sy + 0.095)
        d.box(METAL3, spine - 0.15, sy - 0.2, spine + 0.15, sy + 0.2)
        low, high = router.spine_y[net]
        router.spine_y[net] = [min(low, sy), max(high, sy)]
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


def stack(d, x, y, big):
    # Metal5 down to Metal3 through Via4 and Via3, pads on each metal
    h = 0.095
    if big:
        d.box(METAL5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    d.box(VIA4, x - h, y - h, x + h, y + h)
    d.box(METAL4, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


main()
