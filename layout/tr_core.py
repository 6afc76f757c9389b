import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import TRACK, Router, draw_row, dummy, finger, fingers, stack, tie_line, write
from sg13 import METAL3, METAL4, NWELL, TOPMETAL1, TOPVIA1, VIA3, Drawing

OUT = "build/gds/tr_core.gds"

PORTS = ["vdd", "vss", "iin", "vout", "vbp", "vbd", "y", "g4", "amp", "cgate"]
INNER = ["m", "d4", "fix", "snk"]
NETS = PORTS + INNER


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
    + fingers(1, "pmos", 1.8, 18.0, "vdd", "y", "m", "Xmp3")
)

# The triode pair is a quad across the two lower rows: A B over B A, each half two 4.35 um fingers. The follower's six
# fingers, of the pair's W and L, stand beside the quad, three in each row, so its VT is the pair's own and it serves
# as the quad's right-hand dummy.
PAIR = dict(w=4.35, l=8.0)
pair_a = finger("nmos", PAIR["w"], PAIR["l"], "vss", "d4", "g4", "Xm4a")
pair_b = finger("nmos", PAIR["w"], PAIR["l"], "vss", "d4", "g4", "Xm4b")
follower = fingers(3, "nmos", 4.35, 8.0, "vout", "vdd", "g4", "Xmf")  # the pair's W and L
upper = (
    [dummy("nmos", PAIR["w"], PAIR["l"]), pair_a, pair_b]
    + follower
    + [dummy("nmos", PAIR["w"], PAIR["l"])]
    + fingers(8, "nmos", 10.0, 6.0, "d4", "y", "vbd", "Xmcs")
)
lower = (
    [dummy("nmos", PAIR["w"], PAIR["l"]), pair_b, pair_a]
    + follower
    + [dummy("nmos", PAIR["w"], PAIR["l"])]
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


def main():
    d = Drawing("tr_core")
    x0 = 0.0
    router = Router(d, x0 - 1.0, NETS)
    y = 4.0
    widths = []
    well = None
    for index, row in enumerate(ROWS):
        kind = row[0]["kind"]
        gate_tracks = len({f["gate"] for f in row})
        y_row = y + 1.3 + TRACK * (gate_tracks - 1) + 0.6
        top, bottom, x_right = draw_row(d, router, row, x0, y_row)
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
        router.reach(net, sy)
    router.spines()
    router.ports(PORTS)
    write(d, OUT)


main()
