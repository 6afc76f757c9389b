# Bias: current that followed VDD, and a start-up figure read at the ripple edge

## Seen

- The beta multiplier's current moved about 0.5% per 1% of VDD (0.46 %/% at tt from an operating point at
  1.14 and 1.26 V), and the calibrated dark level moved 33 mV per volt at tt with the regulated-common-gate core
  (`dc --at vdd=1.14,1.26`: dark32 142.40 to 146.37 mV).
- On the 100 us ramp `bias_startup` read 5.00 us at every corner. That is the ripple edge at 95 us, not the
  start-up.
- The start-up branch's end current reached 97 nA at ff_1p32V_85C and was above 103 nA at fast and cold.

## Cause

- Xn2's drain sat on gp and Xp1's drain on vdd less gn, so both moved one to one with VDD. With this kit's short
  NMOS (early voltage near 1.6 V at L 2) the effective K of the multiplier rose with VDD. The legs at L 32 added
  under 0.01 %/% of their own.
- The supply ammeter also carries the charging current of every gate on the PMOS lines at each 5 ns ripple edge.
  One sample at the edge left the 5% band, so the settle time was the last edge before the band was held.
- The pull-up of the start-up sense node was two W 0.15 / L 40 devices with VSG = VDD, whose current grows with
  supply and falls with temperature.

## Fix

- Xn2 is cascoded (Xc2, gate vcn) and Xp1 is cascoded (Xpc1, gate vcp). Both cascode gates come from replica
  stacks of their own (Xl6, Xtn, Xbn2 and Xsk, Xtp, Xbp2), so Xn2 and Xp1 see a fixed drain voltage.
- The PMOS mirror and legs are four times wider at the same L (W/L 1.5 for Xp2), so VSG falls from 0.76 V to
  0.58 V at ss and the NMOS cascode fits under gp at 1.08 V. The leg widths were trimmed to keep every line's
  current within 2% of the first cut at tt.
- The start-up pull-up is four devices in series (24 nA at ss, 64 nA worst over the crossings). A second injector
  (Xsc) pulls vcp down with gp, because vcp's own sink is gated by vbd and would otherwise hold Xp1 off. A
  follower from vcn precharges vbn, which its 0.9 uA leg alone slewed for several microseconds.
- The bench takes the bias current at the block's ground and DAC-reference pins, and the post script reads the
  settling on a 0.5 us running median, which removes the edge spikes and leaves the start-up in place. The supply
  sensitivity comes from a DC sweep of the source in the same deck, on the supply pin's current.

A first start-up with a latch (sense node z and an inverter, no static current) powered up in the released state,
because z rose with VDD through the sense leg's drain junction and nothing pulled it down. It was dropped for the
bounded pull-up above.

## Results (schematic)

Runs: `signoff sim build/scratch/bias/bias.toml biasstart --corner C --out build/signoff/bias -j 2`, and
`signoff sim bench/crossings.toml biasstart --corner C --out build/signoff/bias -j 2` for the crossings.
`start_us` is the 1 us ramp; the 100 us ramp reads 0 at every corner, because the bias is within its band
before VDD reaches 90% (at about 0.85 V of supply at ss).

| corner | start_us | ibias_end_ua | startup_end_na | vdd_sens_pct |
|---|---|---|---|---|
| tt_1p20V_27C | 5.00 | 10.45 | 36.0 | 0.054 |
| ss_1p08V_0C | 5.70 | 8.79 | 24.0 | 0.061 |
| ff_1p32V_85C | 3.23 | 12.74 | 59.5 | 0.054 |
| ss_1p08V_85C | 3.61 | 8.92 | 19.3 | 0.057 |
| ff_1p08V_85C | 6.48 | 12.62 | 39.0 | 0.054 |
| ff_1p32V_0C | 4.60 | 12.57 | 56.7 | 0.051 |
| tt_1p08V_27C | 2.26 | 10.40 | 27.0 | 0.054 |
| tt_1p32V_27C | 5.71 | 10.49 | 46.0 | 0.054 |
| ss_1p08V_0C_bcs | 2.34 | 12.29 | 24.0 | 0.058 |
| ff_1p32V_85C_wcs | 4.73 | 9.20 | 64.0 | 0.067 |

Limits: `bias_startup` at most 10 us, `ibias_end` at least 5.1 uA, `startup_end` at most 103 nA, supply
sensitivity at most 0.1 %/%.

With this bias the dark level at code 32 moves from 142.26 to 144.05 mV between 1.14 and 1.26 V at tt
(`signoff sim build/scratch/bias/bias.toml dc --corner tt_1p20V_27C --at vdd=1.14,1.26`), 15 mV per volt, and
ILSB moves 0.3%. What is left comes mostly from the vbp line: Xl2's drain is vbp itself, so the line's current
moves 0.15 %/%, and at ss vbp sits at 0.42 V, too low for a cascode with 50 mV of margin on both devices.

## Margins at ss_1p08V_0C

In the operating point at 1.08 V, Xp1 keeps 55 mV beyond its VDsat and Xc2 77 mV, the two tightest devices of
the multiplier. Every other saturated device of the block keeps more.
