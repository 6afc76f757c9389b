import os

from sg13 import GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL3, METAL4, METAL5, VIA4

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


def shape(f):
    # Below 0.3 um the PCell widens the ends to hold the contacts and moves the gate out by 30 nm.
    if f["w"] < 0.3:
        return dict(width=f["l"] + 0.74, gate_x=0.37, drain_x=f["l"] + 0.59, gate_low=-0.05)
    return dict(width=f["l"] + 0.68, gate_x=0.34, drain_x=f["l"] + 0.53, gate_low=-0.18)


class Router:
    """Metal2 tracks per row and net, joined on one Metal3 spine per net, in the order of nets."""

    def __init__(self, d, x_left, nets):
        self.d = d
        self.nets = list(nets)
        self.spine_x = {net: x_left - SPINE * (k + 1) for k, net in enumerate(self.nets)}
        self.spine_y = {net: [None, None] for net in self.nets}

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

    def ports(self, names):
        # a Metal1 pad under each port's spine, below every track, labelled
        floor = min(low for low, _ in self.spine_y.values() if low is not None) - 1.5
        for net in names:
            x = self.spine_x[net]
            self.d.box(METAL3, x - 0.15, floor - 0.2, x + 0.15, self.spine_y[net][0])
            self.d.via2(x, floor)
            self.d.via1(x, floor)
            self.d.box(METAL1, x - 0.3, floor - 0.3, x + 0.3, floor + 0.3)
            self.d.box(METAL2, x - 0.3, floor - 0.3, x + 0.3, floor + 0.3)
            self.d.label(METAL1_TEXT, x, floor, net)


def draw_row(d, router, row, x0, y0):
    """Place a row of fingers (and gaps) at y0; return the top of its upper tracks, the bottom of its lower
    tracks and its right end."""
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
    nets_up = [n for n in router.nets if n in strips]
    for k, net in enumerate(nets_up):
        ty = y0 + height + 0.9 + TRACK * k
        for sx, sy in strips[net]:
            d.box(METAL1, sx - 0.08, sy - 0.1, sx + 0.08, ty)
        router.track(net, ty, [sx for sx, _ in strips[net]])
    top = y0 + height + 0.9 + TRACK * len(nets_up)

    # gates down to the tracks below
    nets_down = [n for n in router.nets if n in gates]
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


def stack(d, x, y, big):
    # Metal5 down to Metal4 through Via4, pads on each metal
    h = 0.095
    if big:
        d.box(METAL5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    d.box(VIA4, x - h, y - h, x + h, y + h)
    d.box(METAL4, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def write(d, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    d.write(path)
