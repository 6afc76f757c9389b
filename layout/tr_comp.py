import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import GAP, SPINE, SPINE_W, TRACK, TRACK_W, dummy, finger, fingers, write
from sg13 import (ACTIV, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1,
                  VIA3, VIA4, Drawing)

OUT = "build/gds/tr_comp.gds"

# NETS: the right half is the left half's mirror image with every p and n net exchanged
MIRROR = {"gp": "gn", "dp": "dn", "xp": "xn", "sp_b": "sn_b", "outn": "outp", "nb": "na", "inp": "inn"}
MIRROR.update({n: p for p, n in MIRROR.items()})
PORTS = ["vdd", "vss", "inp", "inn", "clk", "outp", "outn"]
LEFT_SPINES = ["xp", "dp", "sp_b", "outn", "ck_b", "tail", "clk", "vdd", "vss", "gp", "inp"]  # inner first
TRACK_ORDER = ["vss", "vdd", "tail", "tn1", "ck_b", "clk", "dp", "dn", "xp", "xn", "sp_b", "sn_b", "outn", "outp",
               "nb", "na", "gp", "gn"]

TRACK_CLEAR = 1.0  # between the ends of two tracks on one level
EDGE = 1.5  # from the widest row to the first spine


def mirrored(net):
    return MIRROR.get(net, net)


def flipped(f):
    return dict(f, left=f["right"], right=f["left"])


def mirror_finger(f):
    return dict(f, left=mirrored(f["right"]), right=mirrored(f["left"]), gate=mirrored(f["gate"]))


def translate_finger(f):
    return dict(f, left=mirrored(f["left"]), right=mirrored(f["right"]), gate=mirrored(f["gate"]))


# The latch and reset twins keep one orientation: the right twin takes the mirrored place but not the mirrored
# source-drain order, so a tilt of the source and drain implants acts on both twins alike.
TRANSLATED = {"Xm3", "Xm5", "Xs1", "Xs3"}


# FLOORPLAN: rows bottom to top, each as its left half (outer edge first) and the devices on the axis. The right
# half is drawn in the mirrored places, so the regeneration, reset and output devices of the two sides face each
# other across the axis and see the same wiring. A dummy on each side of the clock inverter and the tail
# keeps their drains away from the innermost xp and xn fingers: 0.3 fF more from ck_b to xn than to xp moved
# the trip point by 0.7 mV at tt.
NMOS_ROW = dict(
    left=(
        fingers(1, "nmos", 1.0, 0.13, "vss", "nb", "outp", "Xb4")
        + fingers(1, "nmos", 1.0, 0.13, "nb", "outn", "sp_b", "Xb3")
        + fingers(1, "nmos", 0.15, 4.0, "vss", "sp_b", "xp", "Xin_n")
        + fingers(1, "nmos", 0.15, 0.5, "vss", "dp", "ck_b", "Xs1")
        + fingers(1, "nmos", 0.15, 0.5, "vss", "xp", "ck_b", "Xs3")
        + fingers(4, "nmos", 2.0, 0.5, "vss", "xp", "xn", "Xm5")
    ),
    centre=(
        [dummy("nmos", 2.0, 0.5)]
        + fingers(1, "nmos", 0.5, 0.13, "vss", "ck_b", "clk", "Xci_n")
        + [dummy("nmos", 2.0, 0.5)]
    ),
)
PMOS_ROW = dict(
    left=(
        fingers(1, "pmos", 1.0, 0.13, "vdd", "outn", "outp", "Xb2")
        + fingers(1, "pmos", 1.0, 0.13, "vdd", "outn", "sp_b", "Xb1")
        + fingers(1, "pmos", 0.3, 0.13, "vdd", "sp_b", "xp", "Xin_p")
        + fingers(2, "pmos", 2.0, 0.5, "dp", "xp", "xn", "Xm3")
    ),
    centre=(
        [dummy("pmos", 2.0, 0.5)]
        + fingers(1, "pmos", 0.5, 0.13, "vdd", "tn1", "ck_b", "Xmt")
        + fingers(1, "pmos", 0.3, 4.0, "tn1", "tail", "vss", "Xml")
        + fingers(1, "pmos", 1.0, 0.13, "vdd", "ck_b", "clk", "Xci_p")
        + [dummy("pmos", 2.0, 0.5)]
    ),
)

# The input pair is ABBA over BAAB, one 4 um finger per letter, a dummy at each end; the fingers right of the
# axis are flipped, so both halves of each device also face each other.
PAIR = dict(w=4.0, l=0.75)
pair_a = finger("pmos", PAIR["w"], PAIR["l"], "tail", "dp", "gp", "Xm1")
pair_b = finger("pmos", PAIR["w"], PAIR["l"], "tail", "dn", "gn", "Xm2")
pair_dummy = dummy("pmos", PAIR["w"], PAIR["l"])
PAIR_LOWER = dict(left=[], centre=[pair_dummy, pair_b, pair_a, flipped(pair_a), flipped(pair_b), pair_dummy])
PAIR_UPPER = dict(left=[], centre=[pair_dummy, pair_a, pair_b, flipped(pair_b), flipped(pair_a), pair_dummy])
ROWS = [NMOS_ROW, PMOS_ROW, PAIR_LOWER, PAIR_UPPER]

# PASSIVES (um): the input resistors beside the rows' top, the caps in one line above, decoupling on the axis
RHIGH = dict(w="0.5u", l="12u")
GATE_CAP = 62.5
SUPPLY_CAP = 36.0
CAP_GAP = 3.0

_measure = db.Layout()
_measure.technology_name = "sg13g2"
_measure.dbu = 0.001
_shapes = {}


def shape_of(kind, w, l):
    """Activ extent, gate poly and the two source/drain Metal1 strips of a one-finger kit device."""
    key = (kind, w, l)
    if key not in _shapes:
        cell = _measure.create_cell(kind, "SG13_dev", dict(w=f"{w}u", l=f"{l}u", ng="1"))

        def boxes(layer):
            index = _measure.find_layer(*layer)
            return [s.dbbox() for s in cell.shapes(index).each()] if index is not None else []

        activ = boxes(ACTIV)
        strips = sorted({(b.left, b.bottom, b.right, b.top) for b in boxes(METAL1)})
        poly = boxes(GATPOLY)[0]
        _shapes[key] = dict(
            width=max(b.right for b in activ),
            poly=(poly.left, poly.bottom, poly.right),
            strips=[((b[0] + b[2]) / 2, b[3]) for b in (strips[0], strips[-1])],
        )
    return _shapes[key]


def place_row(row):
    """x of every finger of a row, centred on the axis; returns (finger, x) pairs left to right."""
    centre = row["centre"]
    width = sum(shape_of(f["kind"], f["w"], f["l"])["width"] for f in centre) + GAP * (len(centre) - 1)
    placed, x = [], -width / 2
    for f in centre:
        placed.append((f, x))
        x += shape_of(f["kind"], f["w"], f["l"])["width"] + GAP
    edge = -width / 2
    for f in reversed(row["left"]):
        size = shape_of(f["kind"], f["w"], f["l"])["width"]
        edge -= GAP + size
        placed.insert(0, (f, edge))
        twin = translate_finger(f) if f["name"] in TRANSLATED else mirror_finger(f)
        placed.append((twin, -edge - size))
    return placed


LOCAL = {"tn1", "na", "nb"}  # nets with one track and no spine
LEFT_NETS = ["dp", "xp", "sp_b", "outn", "nb", "gp", "inp"]  # the left net of each pair


class Router:
    """Metal2 tracks per row and net on mirror-matched levels, joined on Metal3 spines beside the rows."""

    def __init__(self, d, half_width):
        self.d = d
        self.spine_x = {}
        for k, net in enumerate(LEFT_SPINES):
            x = -(half_width + EDGE + SPINE * k)
            self.spine_x.setdefault(net, []).append(x)
            self.spine_x.setdefault(mirrored(net), []).append(-x)
        self.outer = half_width + EDGE + SPINE * len(LEFT_SPINES)
        self.spine_y = {}

    def reach(self, net, y):
        low, high = self.spine_y.get(net, (y, y))
        self.spine_y[net] = (min(low, y), max(high, y))

    def plan(self, wanted, rail, swap=False):
        """Levels of one group of tracks, each a list of (net, low, high); a shield is the rail with no points.

        Every level but those of a crossing pair is its own mirror image. A pair whose tracks overlap takes two
        neighbouring levels between two shields of the rail, so each of its nets has the other and a quiet line
        beside it; swap puts the right net first, so that rows can take turns.
        """
        extent = {}
        for net, points in wanted.items():
            xs = list(points) + ([] if net in LOCAL else self.spine_x[net])
            extent[net] = (min(xs) - 0.3, max(xs) + 0.3)
        for net in list(extent):
            low, high = extent[net]
            partner = mirrored(net)
            if partner in extent and partner != net:
                plow, phigh = extent[partner]
                low, high = min(low, -phigh), max(high, -plow)
            elif partner == net:
                low, high = min(low, -high), max(high, -low)
            extent[net] = (low, high)

        def apart(one, other):
            return one[1] + TRACK_CLEAR <= other[0] or one[0] - TRACK_CLEAR >= other[1]

        levels, crossing = [], []
        for net in sorted(wanted, key=TRACK_ORDER.index):
            partner = mirrored(net)
            if partner != net and partner in extent and not apart(extent[net], extent[partner]):
                if net in LEFT_NETS:
                    crossing.append((partner, net) if swap else (net, partner))
                continue
            for taken in levels:
                if all(apart(extent[net], (low, high)) for _, low, high in taken):
                    taken.append((net, *extent[net]))
                    break
            else:
                levels.append([(net, *extent[net])])
        spines = self.spine_x[rail]
        shield = [(None, min(spines) - 0.3, max(spines) + 0.3)]
        for first, second in crossing:
            levels += [shield, [(first, *extent[first])], [(second, *extent[second])]]
        if crossing:
            levels.append(shield)
        return levels

    def tracks(self, y_first, step, wanted, rail, swap=False):
        """Draw one group of tracks from y_first in steps of step; return each net's track y and the level count."""
        levels = self.plan(wanted, rail, swap)
        track_y = {}
        for index, level in enumerate(levels):
            y = y_first + step * index
            for net, low, high in level:
                self.d.box(METAL2, low, y - TRACK_W / 2, high, y + TRACK_W / 2)
                if net is None:
                    for x in self.spine_x[rail]:
                        self.d.via2(x, y)
                    self.reach(rail, y)
                    continue
                for x in wanted[net]:
                    self.d.via1(x, y)
                if net not in LOCAL:
                    for x in self.spine_x[net]:
                        self.d.via2(x, y)
                    self.reach(net, y)
                track_y[net] = y
        return track_y, len(levels)

    def stub(self, net, x, y):
        # Metal2 from a point to the net's nearest spine
        spine = min(self.spine_x[net], key=lambda s: abs(s - x))
        self.d.box(METAL2, min(x, spine) - 0.15, y - 0.15, max(x, spine) + 0.15, y + 0.15)
        self.d.via1(x, y)
        self.d.via2(spine, y)
        self.reach(net, y)

    def metal4(self, net, x, y):
        # Metal4 from a point to every spine of the net, each through Via3
        spines = self.spine_x[net]
        low, high = min(spines + [x]), max(spines + [x])
        self.d.box(METAL4, low - 0.15, y - 0.15, high + 0.15, y + 0.15)
        for spine in spines:
            self.d.box(VIA3, spine - 0.095, y - 0.095, spine + 0.095, y + 0.095)
            self.d.box(METAL3, spine - 0.15, y - 0.2, spine + 0.15, y + 0.2)
            self.reach(net, y)

    def spines(self):
        for net, (low, high) in self.spine_y.items():
            for x in self.spine_x[net]:
                self.d.box(METAL3, x - SPINE_W / 2, low - 0.2, x + SPINE_W / 2, high + 0.2)


def gate_points(placed):
    points = {}
    for f, x in placed:
        px0, _, px1 = shape_of(f["kind"], f["w"], f["l"])["poly"]
        points.setdefault(f["gate"], []).append(x + (px0 + px1) / 2)
    return points


def draw_row(d, router, placed, y0, swap):
    """Place a row at y0, gate tracks below and source/drain tracks above; return the top of the tracks."""
    height = max(f["w"] for f, _ in placed)
    up = {}
    for f, x in placed:
        shape = shape_of(f["kind"], f["w"], f["l"])
        d.device(f["kind"], x, y0, w=f"{f['w']}u", l=f"{f['l']}u", ng="1")
        for net, (sx, top) in zip((f["left"], f["right"]), shape["strips"]):
            up.setdefault(net, []).append((x + sx, y0 + top))

        # gate: poly below the channel, widened to a contact pad where the channel is shorter than the pad
        px0, py0, px1 = shape["poly"]
        cx = x + (px0 + px1) / 2
        if px1 - px0 >= 0.36:
            d.box(GATPOLY, x + px0, y0 - 0.50, x + px1, y0 + py0 + 0.01)
            count = max(1, int((px1 - px0) // 2.0))
            for k in range(count):
                d.contact(x + px0 + (px1 - px0) * (k + 0.5) / count, y0 - 0.34)
        else:
            d.box(GATPOLY, x + px0, y0 - 0.30, x + px1, y0 + py0 + 0.01)
            d.box(GATPOLY, cx - 0.18, y0 - 0.52, cx + 0.18, y0 - 0.20)
            d.contact(cx, y0 - 0.36)
        d.box(METAL1, x + 0.05, y0 - 0.47, x + shape["width"] - 0.05, y0 - 0.21)

    # sources and drains up to their tracks
    top_first = y0 + height + 0.9
    rail = "vss" if placed[0][0]["kind"] == "nmos" else "vdd"
    wanted = {net: [p[0] for p in points] for net, points in up.items()}
    track_y, count = router.tracks(top_first, TRACK, wanted, rail, swap)
    for net, points in up.items():
        for sx, sy in points:
            d.box(METAL1, sx - 0.08, sy - 0.1, sx + 0.08, track_y[net])

    # gates down to theirs
    gates = gate_points(placed)
    gate_y, _ = router.tracks(y0 - 1.3, -TRACK, gates, rail, swap)
    for net, xs in gates.items():
        for cx in xs:
            d.box(METAL1, cx - 0.1, gate_y[net], cx + 0.1, y0 - 0.3)
    return top_first + TRACK * (count - 1)


def tie_line(d, router, kind, half, y):
    # ptap1 (substrate, vss) or ntap1 (n-well, vdd) about every 8 um across the rows, strapped on Metal1 and
    # taken to the rail's spines at both ends
    net = "vss" if kind == "ptap1" else "vdd"
    params = {} if kind == "ptap1" else dict(w="1u", l="0.78u")
    size = 0.78 if kind == "ptap1" else 1.0
    count = int(2 * half // 8.0) + 2
    pitch = round((2 * half - size) / (count - 1) - 0.005, 2)  # on the 10 nm grid, so every tie lands on it
    for k in range(count):
        d.device(kind, -half + k * pitch, y, **params)
    d.box(METAL1, -half, y + 0.14, half, y + 0.64)
    router.tracks(y + 0.39, TRACK, {net: [-half + 0.4, half - 0.4]}, net)


def cap_top(d, router, net, x, y):
    # top plate: a TopMetal1 tab from the cap down to an island below it, then TopVia1, Metal5, Via4 and
    # Metal4 to the net's spines
    d.box(TOPMETAL1, x - 2.0, y - 1.5, x + 2.0, y + 5.0)
    d.box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    d.box(METAL5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    d.box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    router.metal4(net, x, y)


def main():
    d = Drawing("tr_comp")
    placed = [place_row(row) for row in ROWS]
    half = max(max(x + shape_of(f["kind"], f["w"], f["l"])["width"] for f, x in row) for row in placed)
    router = Router(d, half)

    # ROWS: the NMOS row between two substrate tie lines, the PMOS rows in one n-well with a tie line above each.
    # Rows take turns at which net of a crossing pair lies nearer the devices.
    y = 0.0
    tie_line(d, router, "ptap1", half, y)
    y += 0.78
    well_bottom = None
    for index, row in enumerate(placed):
        kind = row[0][0]["kind"]
        rail = "vss" if kind == "nmos" else "vdd"
        gate_levels = len(router.plan(gate_points(row), rail, index % 2 == 1))
        if kind == "pmos" and well_bottom is None:
            y += 3.0  # clear of the n-well
            well_bottom = y
        y0 = y + 1.3 + TRACK * (gate_levels - 1) + 0.6
        top = draw_row(d, router, row, y0, index % 2 == 1)
        tie_line(d, router, "ptap1" if kind == "nmos" else "ntap1", half, top + 0.6)
        y = top + 0.6 + 1.0
    well_top = y + 1.0
    d.box(NWELL, -half - 0.6, well_bottom, half + 0.6, well_top)

    # INPUT RESISTORS: rhigh upright outside the spines, inp or inn at the foot and the gate net at the head
    band = well_top + 3.0
    for net_in, net_gate, side in (("inp", "gp", -1), ("inn", "gn", 1)):
        x = side * (router.outer + 1.0) - 0.25
        d.device("rhigh", x, band, **RHIGH)
        router.stub(net_in, x + 0.25, band - 0.28)
        router.stub(net_gate, x + 0.25, band + 12.28)

    # CAPS: the two gate caps either side of the supply cap, their Metal5 bottom plates joined into one vss plate
    cap_y = band + 12.6 + 6.0
    half_supply = SUPPLY_CAP / 2
    gate_left = half_supply + CAP_GAP
    d.device("cmim", -half_supply, cap_y, w=f"{SUPPLY_CAP}u", l=f"{SUPPLY_CAP}u")
    d.device("cmim", -gate_left - GATE_CAP, cap_y, w=f"{GATE_CAP}u", l=f"{GATE_CAP}u")
    d.device("cmim", gate_left, cap_y, w=f"{GATE_CAP}u", l=f"{GATE_CAP}u")
    for side in (-1, 1):
        d.box(METAL5, side * (half_supply + 0.6), cap_y - 0.6, side * (gate_left - 0.6), cap_y + SUPPLY_CAP + 0.6)
    cap_top(d, router, "gp", -gate_left - 3.0, cap_y - 2.6)
    cap_top(d, router, "gn", gate_left + 3.0, cap_y - 2.6)
    cap_top(d, router, "vdd", 0.0, cap_y - 4.2)
    for x in router.spine_x["vss"]:
        d.box(VIA4, x - 0.095, cap_y - 0.395, x + 0.095, cap_y - 0.205)
    router.metal4("vss", router.spine_x["vss"][0], cap_y - 0.3)

    # PORTS: a pad under each port's first spine, below every track, labelled
    floor = min(low for low, _ in router.spine_y.values()) - 1.5
    for net in PORTS:
        x = router.spine_x[net][0]
        router.reach(net, floor)
        d.via2(x, floor)
        d.via1(x, floor)
        d.box(METAL1, x - 0.3, floor - 0.3, x + 0.3, floor + 0.3)
        d.box(METAL2, x - 0.3, floor - 0.3, x + 0.3, floor + 0.3)
        d.label(METAL1_TEXT, x, floor, net)
    router.spines()
    write(d, OUT)


main()
