# Comparator layout (layout/tr_comp.py)

The comparator is drawn as four rows of single-finger kit PCells about a vertical axis, bottom to top: the NMOS
row, the small PMOS row, and the input pair in two rows. Each row is given as its left half and the devices on the
axis, and the right half takes the mirrored places with every p and n net exchanged. The latch side of `xp` (M3, M5,
the reset switches of `dp` and `xp`, the output inverter of `xp` and the NAND that drives `outn`) therefore faces
its `xn` twin across the axis. The regeneration and reset twins (Xm3 and Xm4, Xm5 and Xm6, Xs1 to Xs4) keep one
orientation: the right twin is a translated copy, with its source on the same side as the left one's, so a tilt
of the source and drain implants acts on both alike. The other devices right of the axis are mirrored. The pair is ABBA over BAAB in 4 um fingers with a dummy at each row end, and the
fingers right of the axis are flipped, so both halves of each device face each other too.

Wiring follows the core. Drains and sources rise on Metal1 to Metal2 tracks above their row, gates fall to tracks
below it, and the tracks meet Metal3 spines beside the rows. Every net but the three local ones (`tn1`, `na`,
`nb`) has a spine on each side (a p net's partner takes the mirrored place), and the latch nodes have the
innermost spines. Above the n-well the two rhigh resistors
stand upright outside the spines, mirrored. The two 6 pF gate caps sit in one line with the 2 pF supply cap on the
axis between them. Their Metal5 bottom plates are joined into one `vss` plate, and each top plate reaches its
spines on Metal4 through a TopMetal1 tab and an island below the cap.

## Routing alike

A track's level is chosen so that the two nets of a pair see the same neighbours:

- A pair whose tracks do not overlap (`xp` left, `xn` right) shares one level, and every other level is its own
  mirror image (a centre net spans both spines).
- A pair whose tracks overlap (`dp`/`dn` and `gp`/`gn` in the pair rows, `xp`/`xn` and `outp`/`outn` at the latch
  gates) takes two neighbouring levels between two shields of the row's rail. Each net then has its partner on one
  side and a quiet line on the other. The rows take turns at which net lies nearer the devices.
- A dummy on each side of the clock inverter and the tail devices keeps their drains away from the innermost
  `xp` and `xn` fingers.

The schematic lost its estimated wire loads with this layout. In the extracted netlist `xp` carries 38 fF of wire
and `dp` 29 fF (1 fF was estimated on `xp`), and the two sides of each pair agree within 0.13 fF in total.

![tr_comp layout](../tr_comp_layout.png)

The picture is made by `layout/png.py` from `build/gds/tr_comp.gds`.

## Sign-off of the block

The comparator's own configuration has two rows. `comp_offset_alone` is the offset sigma over ten fixed-seed
mismatch samples at tt (at most 1.7 mV), and `comp_trip_alone` is the trip point with the same source (1 kohm,
2 pF) on both pins and no mismatch, at most 0.5 mV either way, which leaves only what the drawing adds. The `comp`
bench finds the trip in two ramps of 20 and 40 strobes (4 mV, then 0.3 mV a strobe over 12 mV about the first
result), so a drawn asymmetry of tens of mV still gives a figure. The result is the midpoint of the last bracket.
The fine ramp first took 0.2 mV a strobe over 4.8 mV. Sample 4 at tt then tripped below its window and gave no
value, because a sample can trip a strobe after its bracket in the coarse ramp. With the wider window the ten
samples at tt read -0.89 to 1.82 mV, sigma 0.74 mV, and the nominal trip 0.015 mV
(`signoff sim signoff/tr_comp.toml comp --corner tt_1p20V_27C`, extracted). The table below is from the
narrower ramp.

`signoff run signoff/tr_comp.toml` passes: kit DRC clean, LVS match, capacitance extraction, the row on the
extracted netlist, and the planted fault. The drawn area is 26271 um2.

With the twins translated instead of mirrored, the same run gives `comp_offset_alone` 0.70868 mV sigma over the
ten samples at tt and `comp_trip_alone` 0.0122 to 0.0181 mV over the three corners, against 0.70869 mV and 0.0122 to
0.0181 mV with the mirrored twins (both runs on the same commit, extracted). The area is unchanged.

| corner | trip, schematic | trip, extracted | decision, schematic | decision, extracted |
|---|---|---|---|---|
| tt_1p20V_27C | 0.066 mV | 0.066 mV | 43 ns | 90 ns |
| ss_1p08V_0C | 0.063 mV | 0.063 mV | 44 ns | 106 ns |
| ff_1p32V_85C | 0.069 mV | 0.069 mV | 73 ns | 120 ns |

The decision time (`tdec_ns`) is from the strobe edge to `outp` at the least overdrive. The wire on `dp` and `dn`
lengthens the integration, so the decision takes about twice as long but still ends within the 500 ns of the
strobe's high phase.

The planted fault (`comp_shields`) packs the crossing pairs among the other tracks without their shields. LVS
still matches, and the trip point moves to 8.06, 14.27 and 20.27 mV (ss, tt, ff), which fails the row.

## The comparator rows of the front end on this layout

We ran `compos` with the models configuration given the comparator's layout key, in a scratch copy
(`signoff sim ... compos --corner C`, 10 fixed-seed samples, the bias as its schematic), beside the same runs on the
schematic:

| corner | offset sigma, sch / ext | trip mean, sch / ext | kick, worst sample, sch / ext | decision, sch / ext |
|---|---|---|---|---|
| tt_1p20V_27C | 1.33 / 0.94 mV | 0.41 / 0.30 mV | 0.19 / 0.18 mV | 41-45 / 86-94 ns |
| ss_1p08V_0C | 1.20 / 0.89 mV | 0.06 / 0.13 mV | 0.09 / 0.08 mV | 42-48 / 99-116 ns |
| ff_1p32V_85C | 1.43 / 0.88 mV | 1.09 / 0.57 mV | 0.34 / 0.39 mV | 70-76 / 114-120 ns |

Every row holds on the extracted comparator (`comp_offset` at most 1.7 mV, `comp_trip` within 1.7 mV,
`comp_kick` at most 0.5 mV). The offset sigma falls by about a third. Two causes may share in it and were not
separated: the longer integration on the drawn wiring gives the pair more gain ahead of the latch's mismatch,
and the extracted netlist lists its devices (one per finger) in another order, so the ten samples are other
draws of the same statistics, whose sigma is known only to about ±25 % from ten samples. The kick at ff grows by
0.04 mV with the slower decision. A nominal `frontend` run at tt with the
extracted comparator gave the same search and `offset_cal_mv` (-0.569 mV) as the schematic.

## Design failures, cause and fix

1. **Off-grid ties.** The kit's DRC found the ties off the 5 nm grid (rule 3.1, 48 Activ shapes and 288
   contacts). Cause: the pitch of each tie line was the row width divided evenly. Fix: the pitch is rounded to
   10 nm.
2. **Trip point 13.4 mV on the first extracted layout** (tt, with a wider ramp than the bench's). Cause: crossing
   pairs took whatever levels were free, so `xp` ran beside the clock line (7.7 fF against 0.9 fF from `clk` to
   `xn`) and `dp` beside the tail (11.9 fF against 7.1 fF to `dn`). Fix: the shields and mirrored levels above.
   The trip point fell to 0.55-0.78 mV over the three corners.
3. **Trip point 0.55-0.78 mV after the shields.** Cause: the drains of the clock inverter's devices, on the right
   of the axis, faced the innermost `xn` fingers, which put 3.86 fF from `ck_b` to `xn` against 3.54 fF to `xp`.
   Setting both to their mean in the extracted netlist brought the trip point at tt from 0.776 to 0.109 mV, the
   bench's resolution then. Fix: a dummy on each side of the devices on the axis in both small rows. The trip point
   now reads the same as the schematic's at every corner.
