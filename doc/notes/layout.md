# Drawn blocks and the trim DAC's layout

Each drawn block is a short klayout.db script in `layout/` that places the kit's PCells (library `SG13_dev`, one
variant per parameter set, parameters as strings such as `"4u"`) and wires them with plain boxes. `layout/sg13.py`
holds what the scripts share: the layer numbers, a `Drawing` with `box`, `label`, `device`, `contact`, `via1` and
`via2`, all in um. `layout/rows.py` holds the row style of the core and the bias: single-finger devices in rows,
drains and sources up to Metal2 tracks above a row and gates down to tracks below it, one Metal3 spine per net
left of the rows, tie lines, and a labelled Metal1 pad under each port's spine. Scripts run from the project's root
and write `build/gds/CELL.gds`, which is never committed:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tr_trimdac.py

`make gds` draws every block (`layout/tr_*.py`), `make rules` runs the project's rule script on them, and `make
build` does both, so CI draws every layout from source and checks it before sign-off. Every KLayout run gets a
temporary folder of its own (`doc/notes/klayout-tmp.md`).

## Conventions

- Metal1 and poly wire inside a device group, Metal2 runs one way within a column (here vertical supply and bias
  lines, and horizontal stubs from the devices), Metal3 the other way (column buses), and Metal2 again for the
  trunks above the array.
- Every port is a Metal2 trunk ending in a Metal1 pad of at least 0.09 um2 with its name on Metal1's text layer
  (8/25), in the top cell.
- A substrate tie (`ptap1`) is strapped to vss within 20 um of every part of every N+ area, and every n-well has an
  `ntap1` (1 um wide) within 20 um of each PMOS.
- Dummies are drawn with drain, gate and source on vss, which LVS drops.

## tr_trimdac

The array holds 6 by 20 tiles of 44.5 by 5.2 um (270 by 117 um with the trunks). A tile is one long source device,
with its gate contacted along a poly strip below the channel, a tie at each end, and in a unit tile the NMOS switch
and PMOS dump side by side on one poly gate. The four inner columns carry the n-well strip of the dumps and the nine
column buses (`iout`, `vdd`, `d0` to `d5`, `dh`) on Metal3. The outer columns and the top and bottom rows are
dummies.

Inside the 4 by 18 inner tiles, every bit from d1 to d5 takes point-symmetric pairs about the array's centre, handed
out from the centre outwards to the bit furthest behind its share, so each of these bits is common-centroid and
spread over the whole radius. The reference takes the four centre tiles. Bit 0, the half cell (two tiles side by
side, the lower device's drain strapped to the upper one's source in Metal1) and one dummy sit around them, so these
three lie near the centre but cannot be symmetric.

The schematic (`ip/tr_trimdac.spice`) carries no estimated wire loads, so it loses nothing when the models
configuration takes this layout. The estimate on the `ibdac` net in `tr_top` (`xw5`, 10 fF) models the wire between
the bias block and the DAC and stays.

![tr_trimdac layout](../tr_trimdac_layout.png)

The picture is made by `make layout-png` from `build/gds/tr_trimdac.gds`.

## Design failures, cause and fix

1. LU.b violations (120, from the rule script) in the first layout. Cause: one tie per tile at the source end left
   the part of each 32 um device from 19.5 to 23.2 um more than 20 um from a tie, the next column's tie being 44 um
   away. The kit's own LU.b passed it, as such an area touches the zone. Fix: a second tie at the drain end, under the
   column buses, strapped to the next column's vss line.
2. LU.a violations (42) from the kit's deck. Cause: the dumps' n-well strips had ties only in the dummy rows. Fix: an
   `ntap1` in every tile of the strip.
3. M1.d (11) from the kit's deck. Cause: the port pads were only the via's own enclosure (0.06 um2). Fix: 0.6 by
   0.3 um pads.
