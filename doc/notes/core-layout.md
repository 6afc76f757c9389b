# Core layout (layout/tr_core.py)

The core is drawn as four rows of single-finger kit PCells, bottom to top: the lower NMOS row, the upper NMOS row,
the PMOS loads and the mirror. Every finger's drain and source strips rise on Metal1 to Metal2 tracks above the
row, every gate falls through a poly strip and contacts to Metal2 tracks below it, and each net's tracks meet on
one Metal3 spine left of the rows. The 3 pF compensation capacitor sits right of the rows; its plates reach the
`amp` and `vss` spines on Metal4. Substrate ties run in lines above and below the NMOS rows, n-well ties above
each PMOS row.

- The triode pair is a quad across the two NMOS rows: A B over B A, two 4.35 um fingers per half. The follower's
  six fingers, of the pair's W and L, stand right of the quad, three in each row, so the follower's VT is taken
  beside the pair's and its fingers are the quad's right-hand neighbours in both rows. A dummy closes each side.
  The mirror is 16 fingers in the order ABBA ABBA ABBA ABBA with a dummy at each end.
- `make gds` writes `build/gds/tr_core.gds` (never committed); `make layout-png` draws `doc/tr_core_layout.png`
  from it.
- `signoff run signoff/tr_core.toml`: kit DRC clean, LVS match, capacitance extraction, and the block's own rows
  on the extracted netlist (bench `bench/core.spice`, the bias as its schematic): SIGNOFF PASS, 31697 um^2 (31053
  with 5 um pair fingers and the follower at the far end of the upper row).

## Design failures

- **Ports iin and cgate shorted, and g4 and fix.** Each port's Metal1 pad sat 1.5 um below the lowest track of its
  own net, which put the pad's via stack on another net's Metal2 track running under the spine. All port pads now
  sit in one row below every track.
- **Metal1 and Metal2 minimum area (M1.d, M2.d).** The port pads were bare via enclosures; they are now 0.6 um
  squares on both metals.
- **Dark level 13 mV higher on the extracted netlist than on the schematic.** The schematic's pair halves were one
  10 um finger each while the layout has two 5 um fingers, and the narrow finger has a higher VT than the
  follower's 8 um fingers. The schematic now gives the pair `ng=2` and the follower the same 5 um finger (W 30,
  `ng=6`), so layout and schematic agree (dark level 155.95 against 155.94 mV at tt before the follower change)
  and the VT cancellation holds; the follower's change also brought `linearity_codes` at ss, code 3, from 1.74 back
  to 1.38 % FS (schematic).
