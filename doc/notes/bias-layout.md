# Bias layout (layout/tr_bias.py)

The bias is drawn like the core: rows of single-finger kit PCells, every drain and source strip up on Metal1 to
Metal2 tracks above its row, every gate through a poly strip down to Metal2 tracks below it, and each net's tracks
joined on one Metal3 spine left of the rows. The device sizes and the order of the fingers in each row come from two
tables at the top of the script (`DEVICES`, `ROWS`). The script stops when a device's finger count in `ROWS` differs
from its table entry, so a leg that is resized only needs its table line and, if its finger count changes, its row.

Rows, bottom to top:

| row | content |
|---|---|
| 1 | the 1:8 pair (W 5, L 2 fingers), then Xc2 and its replica Xtn |
| 2 | Xl2 and its diode Xbn (L 40), then Xbn2 |
| 3 | start-up NMOS (Xss, Xsi, Xsc), 8 um gap, Xbd around its leg Xsk (L 12), Xpre |
| 4 | start-up pull-up chain (Xsp4 to Xsp1), 8 um gap, the PMOS mirror, Xpc1, Xtp, Xbp2 |
| 5, 6 | the legs on gp (Xl1, Xl3, Xl5, Xl6) with the vbp diode Xbp (L 32) |

The serpentine lies below row 1 and the 20 by 20 um `cap_cmim` sits left of the spines, beside the `vbn` spine. The
ports (`vdd`, `vss`, `vsu`, `vbp`, `vbd`, `ibdac`) are Metal1 pads with their labels in one line below the spines.
The block measures 417 by 142 um, and signoff's LVS gives 59106 um^2 (`tr_bias.area_um2`).

## Matching

- The pair is one row of 18 fingers with a dummy at each end: eight Xn2, the two Xn1, eight Xn2. Both devices
  have their centroid at the middle of the row.
- The mirror is Xp1 Xp2 Xp2 Xp1 between two dummies.
- Every line diode sits among the fingers of the leg it matches. Xbn is the middle finger of Xl2's four. Xsk is
  the middle of Xbd's four. The four Xbp fingers share rows 5 and 6 with the legs on gp in the orders
  Xl5 Xl3 Xbp Xl1 Xl6 Xl1 Xbp Xl3 Xl5 and Xl5 Xl3 Xbp Xbp Xl3 Xl5, so every device is symmetric about the rows'
  centre.
- The eight rsil segments (0.5 by 252 um, straight) lie side by side at a 1.2 um pitch with a dummy segment at each
  end. The dummies have both ends on vss, and neighbouring segments are strapped on Metal1 at alternate ends, so rb
  enters at the left end of the first segment and the last one ends on the dummy above it.
- The start-up devices stand at the left ends of rows 3 and 4, an 8 um gap away from the matched devices.

Ties follow the project's layout conventions. A ptap1 line lies above every NMOS row and below row 1, and an ntap1
line (1 um wide) lies above every PMOS row. Row 4 gets a second ntap1 line below it.

## Results

`signoff run signoff/tr_bias.toml` passes with kit DRC clean, LVS matched (36 devices, 6 ports), capacitance
extraction (2346 fF of wiring) and the planted fault `bias_open_strap` caught by LVS. The block bench is
`bench/bias.spice`, where the bias drives the schematics of the core and the trim DAC (code 32 through kit buffers,
10 uA of photocurrent) from VDD through 10 ohm after a 1 us ramp from all-zero. Figures on the extracted layout:

| corner | ibias_end_ua | vdd_sens_pct | start_us | startup_end_na |
|---|---|---|---|---|
| tt_1p20V_27C | 13.65 | 0.0709 | 3.34 | 35.9 |
| ss_1p08V_0C | 11.47 | 0.0797 | 6.82 | 24.0 |
| ff_1p32V_85C | 16.63 | 0.0682 | 7.31 | 59.5 |

The same bench on the schematic (`signoff sim signoff/tr_bias.toml bias --schematic`) gives the same end currents
and sensitivities within 0.1%, with start-up times of 5.35, 6.39 and 5.28 us.

In the whole front end, the models configuration with the bias's layout key added, `biasstart` at ss_1p08V_0C
reads the following (the biasstart deck and fixture before the strobe was held high, `tr_core`, `tr_trimdac` and `tr_bias` extracted,
the comparator a schematic):

| figure | bias extracted | bias schematic |
|---|---|---|
| bias_startup, 1 us ramp | 6.90 us | 6.50 us |
| bias_startup, 100 us ramp | 0 us | 0 us |
| ibias_end | 11.465 uA | 11.465 uA |
| startup_end | 23.99 nA | 23.99 nA |
| bias_supply_sens | 0.07968 %/% | 0.07970 %/% |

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
- **LU.a (14 errors) after that move.** The narrow pull-up devices sit at the foot of row 4, and the ten drain and
  source tracks above the row put the ntap1 line there more than 20 um away. A second ntap1 line was added below the
  row, inside the widened n-well.

![tr_bias layout](../tr_bias_layout.png)
