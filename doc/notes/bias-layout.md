# Bias layout (layout/tr_bias.py)

The bias is drawn like the core: rows of single-finger kit PCells, every drain and source strip up on Metal1 to
Metal2 tracks above its row, every gate through a poly strip down to Metal2 tracks below it, and each net's tracks
joined on one Metal3 spine left of the rows. The device sizes and the order of the fingers in each row come from two
tables at the top of the script (`DEVICES`, `ROWS`). The script stops when a device's finger count in `ROWS` differs
from its table entry, so a leg that is resized only needs its table line and, if its finger count changes, its row.
Every row is centred on one vertical axis, and the serpentine below them is centred on it too.

Rows, bottom to top:

| row | content |
|---|---|
| 1 | the 1:8 pair (W 5, L 2 fingers), then Xc2 and its replica Xtn |
| 2, 3 | Xl2's four fingers, two about its diode Xbn and two about Xbn2 |
| 4 | start-up NMOS (Xss, Xsi, Xsc), 8 um gap, Xbd around its leg Xsk (L 12), Xpre |
| 5 | start-up pull-up chain (Xsp4 to Xsp1), 8 um gap, Xpc1, Xtp, Xbp2 |
| 6 | the vbp diode Xbp between two dummies, then Xl6 |
| 7, 9 | the legs on gp (Xl5, Xl3, Xl1), each row Xl5 Xl3 Xl1 Xl3 Xl5 between dummies |
| 8 | the mirror Xp1 Xp2 Xp2 Xp1 between dummies |

The serpentine lies below row 1. The 20 by 20 um `cap_cmim` on `vbn` sits right of row 1, the shortest row, and the
5 by 5 um start-up cap on `su` left of row 4, beside the start-up devices. Both reach their spines on Metal4. The
ports (`vdd`, `vss`, `vsu`, `vbp`, `vbd`, `ibdac`) are Metal1 pads with their labels in one line below the spines.
The block measures 255 by 180 um, and signoff's LVS gives 45943 um^2 (`tr_bias.area_um2`, 59106 before the rows
were centred).

## Matching

- The pair is one row of 18 fingers with a dummy at each end: eight Xn2, the two Xn1, eight Xn2. Both devices
  have their centroid at the middle of the row.
- Every line diode sits among the fingers of the leg it matches, on the axis. Xbn is the middle finger of row 2,
  between two Xl2 fingers, and the other two Xl2 fingers stand at the same places in row 3. Xsk is the middle of
  Xbd's four.
- The gp diode Xp2 and its twin Xp1 are an ABBA row on the axis between the two rows of gp legs, so the diode's
  centroid is the legs' centroid. Each leg row is symmetric about the axis, and Xl1's two fingers are the middle
  ones. Xp2 keeps L 16 against the legs' L 32 (`doc/notes/bias-startup-ends.md`).
- The vbp diode mirrors the core's loads, which are in another block, so it stands as a group of its own with a
  dummy at each end, apart from the gp legs.
- The nine rsil segments (0.5 by 224 um, straight) lie side by side at a 1.2 um pitch with a dummy segment at each
  end. The dummies have both ends on vss, and neighbouring segments are strapped on Metal1 at alternate ends, so rb
  enters at the left end of the first segment and the last one ends on the dummy above it.
- The start-up devices stand at the left ends of rows 4 and 5, an 8 um gap away from the matched devices.

Ties follow the project's layout conventions. A ptap1 line lies above every NMOS row and below row 1, and an ntap1
line (1 um wide) lies above every PMOS row. Row 5 gets a second ntap1 line below it. One n-well covers the PMOS
rows over the block's whole width.

## Results

`signoff run signoff/tr_bias.toml` passes with kit DRC clean, LVS matched, capacitance extraction and the planted
fault `bias_open_strap` caught by LVS. The block bench is `bench/bias.spice`, where the bias drives the schematics of
the core and the trim DAC (code 32 through kit buffers, 10 uA of photocurrent) from VDD through 10 ohm after a 1 us
ramp from all-zero. Figures on the extracted layout, from that run's folders:

| corner | ibias_end_ua | vdd_sens_pct | start_us | startup_end_na |
|---|---|---|---|---|
| tt_1p20V_27C | 13.69 | 0.0716 | 1.52 | 35.9 |
| ss_1p08V_0C | 11.50 | 0.0803 | 5.21 | 24.0 |
| ff_1p32V_85C | 16.70 | 0.0689 | 4.19 | 59.5 |

The start-up of the whole front end at the ends of the ranges is in `doc/notes/bias-startup-ends.md`.

## Design failures

- **LVS refused the schematic.** The 2 fF wire estimate on the start-up node (`Xcsu`, a `cparasitic`) is an ideal
  element. It was removed together with the estimated loads on the output lines, since the extracted netlist
  carries the node's own wiring (30 fF on su).
- **Metal3 minimum area (M3.d, 6 errors).** A spine that serves a single track was 0.3 by 0.4 um (0.12 um^2). Such
  spines are now at least 0.6 um long.
- **Start-up slower on the extracted netlist.** In the first floorplan the pull-up chain had a row of its own at the
  top and the start-up NMOS stood at the far end of the vbd row. The su net then had 76 fF of wiring, and its spine
  ran 150 um beside vcn, vcp and vbn, which all move during start-up. On the block bench the extracted bias took
  7.77, 9.62 and 6.44 us (tt, ss, ff) against 5.35, 6.39 and 5.28 us for the schematic. The start-up devices were
  moved to the left ends of rows 3 and 4, next to the spines and on either side of the well edge, and the vbn row
  moved below the vbd row. su dropped to 30 fF, and the times became 3.34, 6.82 and 7.31 us. At ff the node
  waveforms of one run show the extracted bias releasing about 0.5 us after the schematic, with vcn, vbn and vbp
  following later still. That was not pursued further, because every corner stays below 10 us on the block bench.
  The whole front end was run only at ss.
- **The centred rows, first cut.** With the gp legs in three rows and a state comparator in the start-up (the third
  design failure of `doc/notes/bias-startup-ends.md`), the comparator's node had a track in three rows and a spine
  over the block's height, 163 fF of wiring, and the extracted bias started 2 to 3 us later than its schematic.
  Moving its devices into the two start-up rows still left 120 fF. The comparator was dropped.
- **LU.a (14 errors) after that move.** The narrow pull-up devices sit at the foot of row 4, and the ten drain and
  source tracks above the row put the ntap1 line there more than 20 um away. A second ntap1 line was added below the
  row, inside the widened n-well.

![tr_bias layout](../tr_bias_layout.png)
