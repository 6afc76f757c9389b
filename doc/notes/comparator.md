# Comparator (tr_comp)

The comparator is a current-starved PMOS-input StrongARM latch with an SR latch behind it. A long tail device
limits the tail to about 2.5 uA, so the pair integrates in weak inversion and the latch mismatch divides by its
gain. Each gate of the pair sits behind 39 kohm of rhigh with a 6 pF cap_cmim of its own, and the comparator
carries 2 pF of local supply decoupling. The tail is not stopped after the decision, so the winning StrongARM
node rises to `vdd` and the latch draws no current once it has settled.

## Bench

`compos` drives `inp` from a copy of the core's output stage: the follower (W30/L8, ng 6) and its 2 uA sink
(W8/L40) on a private diode line fed from `vbp` of the bias block, with the 2 pF ADC load and 10 fF of wire. The
follower's gate is fed through 50 kohm with 1.3 pF of cap_cmim beside the follower's own gate. This matches the
core's y node in the dark at code 32, taken from an AC current injected at y in the `tr_top` wiring:

| corner | core, at 1 kHz | core, -3 dB | bench copy, at 1 kHz | bench copy, -3 dB |
|---|---|---|---|---|
| tt_1p20V_27C | 50.2 kohm | 1.75 MHz | 50.0 kohm | 1.83 MHz |
| ss_1p08V_0C | 55.8 kohm | 1.59 MHz | 50.0 kohm | 1.74 MHz |
| ff_1p32V_85C | 50.2 kohm | 1.72 MHz | 50.0 kohm | 1.90 MHz |

The bench strobes as `tr_cal` does, 1 us high at the end of each 5 us slot, and finds the trip point by a binary
search of seven decisions. Two operating points set the follower's gate so that `vout` starts at `vref`. After
each decision the gate's source moves by half the last step, down after a high decision, so the input settles
through the same gate network as the core's y node when the DAC steps. The steps at the gate are 5 mV down to
0.16 mV (about 3.9 mV to 0.12 mV at `vout`), so the search reaches about 7.8 mV either side of `vref`. The
decision is sampled from the buffered output 5 ns before the strobe falls, which is where `tr_cal` samples `cmp`.
`meas/post_compos.py` reads the record:

| figure | meaning |
|---|---|
| `offset_mv` | in-circuit trip point: the middle of the last bracket, between the last trial decided low and the last decided high, each trial being `vout - vref` at the pins 1 ns before its strobe |
| `bracket_mv` | width of that bracket (0.12 mV) |
| `tdec_ns` | strobe edge to the winning StrongARM node crossing half the supply |
| `kick_inp_mv`, `kick_inn_mv` | move of each pin from 1 ns before the strobe edge to the decision (StrongARM outputs parted by a tenth of the supply) |
| `kick_pins_mv` | their difference |
| `kick_diff_mv` | the same difference at the pair's gates, behind the isolation, which is what shifts the decision |
| `xwin_v` | the winning StrongARM node 20 ns before the strobe falls |
| `idle_ua` | comparator supply current over the last 4 us, the clock stopped low |

`tdec_ns`, the kicks and `xwin_v` are read at the decision whose trial lies nearest the trip point, the one with
the least overdrive. A trip point beyond the search's reach gives no figure, and neither does a strobe with no
decision. A run takes 40 us.

## Strobing at the logic's cadence

The bench used to ramp the gate through 36 strobes at 1 MHz, high 0.5 us (first 120, then 70 strobes). Behind
39 kohm and 6 pF each gate then had only 0.5 us to recover from the reset kick of the strobe before, so the gates
sat up to 1.7 mV below their pins at the next decision, and `comp_trip` and `comp_offset` carried a part of the
bench's making (the design review of the drawn front end, G3). A ramp at the logic's cadence would have taken
180 us a run. The search takes seven strobes in 40 us: at the decisions the gates lie within 0.3 uV of their pins
(tt, nominal). Both benches with all four blocks extracted, `signoff sim signoff/transresistor.toml compos
--corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C -j 3` (ten fixed-seed samples at each corner):

| row | corner | ramp, 1 us cadence | search, 5 us slots |
|---|---|---|---|
| `comp_trip` (mean) | tt_1p20V_27C | 0.618 mV | 0.559 mV |
| | ss_1p08V_0C | 0.375 mV | 0.424 mV |
| | ff_1p32V_85C | 1.063 mV | 0.601 mV |
| `comp_offset` (sigma) | tt_1p20V_27C | 0.705 mV | 0.548 mV |
| | ss_1p08V_0C | 0.776 mV | 0.707 mV |
| | ff_1p32V_85C | 0.915 mV | 0.837 mV |
| `comp_kick` (worst sample) | tt_1p20V_27C | 0.186 mV | 0.141 mV |
| | ss_1p08V_0C | 0.102 mV | 0.083 mV |
| | ff_1p32V_85C | 0.434 mV (sample 4) | 0.238 mV (sample 4) |
| CPU seconds, 30 runs | | 2267 | 668 |

The ramp's figures are those of the CI run of c8d2bee to the last digit, so the design had not moved since. The
largest change is the mean at ff, where the decision is slowest and the old cadence left the most charge on the
gates. The kick falls because the gates no longer drift back from the last strobe while the pair integrates.

## Input isolation against the new figures

We ran the search on the schematics (`--schematic`, every block) with the comparator as drawn, without the
isolation (each gate tied to its pin, the two rhigh and two cap_cmim instances kept with both ends on `vss`, so
every other device draws the same mismatch) and with the caps at half their area (3 pF). Scratch copies of
`ip/tr_comp.spice`, not kept; ten samples at each sign-off corner:

| comparator | comp_trip (mean), tt / ss / ff | comp_offset (sigma), tt / ss / ff | comp_kick, worst |
|---|---|---|---|
| 39 kohm, 6 pF (as drawn) | 0.169 / 0.094 / 0.421 mV | 1.31 / 1.21 / 1.50 mV | 0.253 mV (ff) |
| 39 kohm, 3 pF | 0.169 / 0.095 / 0.421 mV | 1.31 / 1.21 / 1.50 mV | 0.506 mV (ff, 2 samples over 0.5) |
| no isolation | -0.619 / -0.784 / -0.201 mV | 1.29 / 1.19 / 1.53 mV | 4.81 mV (ss; 2.67 to 4.81 over all 30) |

Without the isolation the kick at the gates is that at the pins, 2.7 to 4.8 mV, ten times the row's limit, and
the trip point moves by 0.6 to 0.9 mV. Half the capacitance doubles the kick to the limit, and leaves every
sample's trip point in the same 0.12 mV bracket. The 39 kohm and 6 pF
are therefore still needed at the logic's cadence, with about half of the kick row's limit left at ff. What the
longer low phase allows is a longer time constant (4 us against 240 ns), which the present values do not use.
The schematic's offset sigmas (1.2 to 1.5 mV) stay above the extracted comparator's (0.55 to 0.84 mV) as before.

## Failing cases and causes

The figures here come from `compos` (`signoff sim signoff/transresistor.toml compos`, schematic) at the corner
named, on the design of that moment, unless another run is named.

**Kick on the follower.** With the follower on `inp`, the first cut kicked `vout` by about 4 mV at the decision and
`vref` by 0.25 mV (tt, no mismatch), and its trip point sat at -1.33 mV against -0.05 mV with 1 kohm on both pins.
The pair moves the charge while it integrates. The tail jumps from its floating level (0.40 V) to 0.60 V at the
edge, and the drains rise from 0 to the tail level, where the pair ends in triode with about 40 fF from drain to
gate. The reference pin sheds that charge in 2 ns, but the follower (about 24 kohm with 2 pF) holds it for some
50 ns, past the decision, so the common-mode kick became a differential one.

**Supply-coupled reset charge.** The first cut hung its reset on long NMOS devices with their gates at `vdd`, and
their channel charge (about 17 fC each) was released into the integrating nodes as those rose. That charge follows
the supply, so with mismatch the trip point moved with what the supply did at the edge (ss sample 3 went from
-1.05 mV to +3.45 mV with a trial 0.6 pF on the bench's vdd).

**'timestep too small' in compos.** With the isolation in place, tt samples 1 and 3, ss samples 4 to 8 and 10 and
ff sample 1 stopped 14-35 ns after a strobe edge. In the last time points of ss sample 4 and tt sample 1 the
step sat at its 2 ns limit while the StrongARM outputs were already parting (xp 0.19 to 0.28 V in one step), and
after the stop every node voltage and every capacitor current in the circuit read NaN. The node named in the
message is only the first in netlist order, and no single device is to blame. The same samples still stopped with
an ideal resistor in place of the rhigh (3 of 5 ss samples) and with the tail stop disabled (3 of 5), and any small
change to a deck only moved the stop to another strobe. The cause is the time-step control. The latch's own
nodes hold a few fC, below the default charge tolerance of 10 fC, so their truncation error never limits the
step. The simulator steps
across the start of the regeneration, a Newton iterate overflows to NaN and the run cannot recover from it.

**Differential kick at ff.** With 2 pF at each gate and the new follower copy on `inp`, the kick at the gates
reached 0.44-0.64 mV at ff_1p32V_85C (8 of 10 samples above 0.5 mV), where the decision takes about 60 ns. The
pair's charge raises both gates by about 6.5 mV before the decision, and in 60 ns a part of it leaks back through
the two unequal pin sources (49 kohm plus 17-25 kohm of follower against 49 kohm plus 1 kohm), which makes the
common-mode kick a differential one.

**Thin output margin.** A stop (`done`, a NAND of the set inputs) used to turn the tail off once a set input fell.
That feedback parks the winning node where the stop just turns off, which is the output inverter's own threshold
(0.65-0.70 V against about 0.7 V), and the SR latch then sees a set input at mid-rail.

## Fixes

- The input isolation gives the pair like sources on both sides. The series resistance dominates both source
  impedances and the local cap takes the charge, so both gates see nearly the same kick with nearly the same decay.
  The caps went from 2 to 4 pF (ff sample 7 from 0.64 to 0.40 mV) and then to 6 pF with 39 kohm (below), which
  keeps the time constant at 240 ns, short against the 1 us strobe period and the 5 us slot.
- The reset uses small NMOS switches on the inverted clock (W 0.15, L 0.5 since attempt 4 below), so little
  channel charge is left to follow the supply.
- Local decoupling (2 pF) holds the comparator's rail through the strobe edges.
- `compos` sets `chgtol=1e-16` and `trtol=1` in the deck, so the truncation error of the latch's nodes limits
  the step through the regeneration. `trtol=1` alone still stopped 2 of 10 ss samples (5 and 9), and `chgtol`
  at 1e-16 or 1e-17 ran every sample tried. A sample now takes about 3 minutes against 1-1.5 minutes before.
- The stop is removed. After the decision the winning node rises to `vdd` through the tail and the losing node is
  held at `vss`, with no path left between the rails. The larger common-mode charge that the fully turned-on pair
  moves after the decision lands on the isolation caps and has decayed before the next strobe, as the trip points
  below show.

## Offset at ff and the latch's share

With the follower on `inp`, `comp_offset` read 1.45 mV at tt, 1.28 at ss and 1.83 mV at ff_1p32V_85C (sigma of
the ten fixed-seed samples, against 1.7), while the pair alone gives 0.9 mV (2.2 mV um over the root of 12 um^2,
times the root of 2). Each sample's threshold shifts were read from the expanded netlist (`listing expand` on the
sample's own deck, a scratch copy), and the ten trip points at ff fitted by least squares against the shifts of
the pair, the latch halves and the reset switches (attempt 0 below):

| device pair | coefficient, mV per mV of VT difference | sigma of the VT difference | share |
|---|---|---|---|
| pair Xm1/Xm2 | 0.84 | 0.9 mV | 0.75 mV |
| latch PMOS Xm3/Xm4, 1 um^2 | 0.31 | 3.1 mV | 0.96 mV |
| latch NMOS Xm5/Xm6, 2 um^2 | 0.23 | 3.9 mV | 0.90 mV |
| reset switches Xs1/Xs2 (dp, dn), 0.02 um^2 | 0.011 | 40 mV | 0.44 mV |

The latch's coefficients say that the pair's gain to the latch is only 3-4 at ff. In the transient of ff sample 5
(the sample's deck rerun with the inner nodes saved and a shorter end time, which moved vout by about 1 mV at that
strobe) the drains dp and dn were at 0.34-0.36 V 6 ns after the edge, and xp and xn were rising by 10 ns: the
integration ends within a few ns. The ten residuals fell from 1.15 mV (pair alone) to 0.10 mV with
all four terms.

Attempts, each at ff_1p32V_85C with the same ten samples (`signoff sim signoff/transresistor.toml compos
--corner ff_1p32V_85C --samples 10`; 0 to 3 on the 120-strobe ramp, the rest on the 70-strobe ramp):

| attempt | change | comp_offset (sigma) | comp_kick (largest) | tdec_ns | kept |
|---|---|---|---|---|---|
| 0 | as above (latch W2/L0.5 and W4/L0.5, 49 kohm, 4 pF) | 1.83 mV | 0.44 mV | 59-66 | no |
| 1 | latch at four times the area (W and L doubled) | 1.75 mV | 0.60 mV | 95-107 | no: the latch's fitted coefficients rose to 0.40 and 0.58 and the decision slowed |
| 2 | latch at twice the area, W only | 1.674 mV | 0.57 mV | 71-77 | latch kept; the slower decision let more kick leak |
| 3 | 2, with 39 kohm and 6 pF at each gate | 1.677 mV | 0.36 mV | 71-76 | yes |
| - | 3 on the 70-strobe ramp (the bench, not the design) | 1.710 mV | 0.37 mV | 71-76 | the bench kept |
| 4 | 3, reset switches at L 0.5 (four times the area) | 1.465 mV | 0.35 mV | 71-77 | yes |
| - | 3, NMOS latch back at W4 (tried beside 4) | 1.755 mV | 0.32 mV | 63-66 | no |

Attempt 3 met the row with 0.02 mV to spare, and the shorter ramp alone read it 0.01 mV over: the design sat on
the limit. Attempt 4 aims at the reset switches' share (fourth line of the fit) and leaves the row a margin of
0.23 mV; its shares were not fitted again.

## Results on the ramp

Schematic, the design of attempt 4 on the 36-strobe ramp, in the whole sign-off of `.ci/run` on a clean clone of
commit 23ed8eb. Every sample gave a value at every corner.

| corner | samples with a value | trip point, range | mean | sigma | kick_diff_mv | kick_pins_mv | tdec_ns | xwin_v | idle_ua |
|---|---|---|---|---|---|---|---|---|---|
| ss_1p08V_0C | 10 of 10 | -1.87 to 1.76 mV | 0.06 mV | 1.20 mV | 0.04-0.10 | 0.23-0.32 | 42-50 | 1.078-1.078 | 0.000-0.000 |
| tt_1p20V_27C | 10 of 10 | -1.81 to 2.41 mV | 0.41 mV | 1.33 mV | 0.13-0.18 | 0.21-0.28 | 41-46 | 1.197-1.198 | 0.001-0.001 |
| ff_1p32V_85C | 10 of 10 | -1.35 to 3.59 mV | 1.05 mV | 1.46 mV | 0.29-0.37 | 0.23-0.34 | 71-77 | 1.292-1.294 | 0.021-0.025 |

On the 70-strobe ramp (CI run of b780a85) the sigmas were 1.15, 1.24 and 1.47 mV and the means -0.02, 0.34 and
1.02 mV, in the same order.

Rows: `comp_offset` (sigma at most 1.7 mV), `comp_trip` (mean within ±1.7 mV) and `comp_kick` (every sample at
most 0.5 mV) are met at all three corners. The crossings are in `doc/notes/crossings.md`.

## Drawn

The comparator is now drawn (`doc/notes/comp-layout.md`) and the models configuration simulates its extracted
layout, so the rows above now run on it; the figures of the whole sign-off on the drawn block are in the README.
Its estimated wire loads left the schematic. The drawn wiring puts 38 fF on `xp` and 29 fF on `dp`, so the
decision takes about twice as long (86 to 120 ns in `compos` on the extracted comparator, scratch configuration,
`doc/notes/comp-layout.md`), still well inside the strobe's high phase. In the CI run of c8d2bee the offset sigma
is 0.71 to 0.92 mV, the mean trip point at most 1.06 mV and the differential kick at most 0.434 mV (limit 0.5).
With the search the decision reads 63 to 97 ns (`tdec_ns` to the winning StrongARM node, no longer to `outp`), and
the rows are those of the table in "Strobing at the logic's cadence".

## Open

- The frontend bench runs the comparator with the configuration's own options (gear, reltol 1e-4) and not with
  `trtol=1`, so it can meet the same stop; none of its 43 runs in the CI run named in the README did.
- The bench copy's source resistance is the tt value (50 kohm). The core's y node is 56 kohm at ss.

## The comparator alone

`comp` (the block alone, 1 kohm and 2 pF on both pins, `signoff/tr_comp.toml`) searches the same way, strobed
as the logic does, with ten decisions over ±40 mV of `vref`, so its last bracket is 0.078 mV wide against the
0.3 mV strobe steps of its former fine ramp. The isolation sits inside the block, so the logic's cadence matters
here as well. A run takes 56 us (12 s) against 73 us (53 s). `signoff sim signoff/tr_comp.toml comp --corner
tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C --samples 0`, extracted:

| corner | ramp: trip point, tdec_ns | search: trip point, tdec_ns |
|---|---|---|
| tt_1p20V_27C | 0.0152 mV, 91 | 0.039 mV (bracket 0 to 0.078), 69 |
| ss_1p08V_0C | 0.0122 mV, 109 | 0.039 mV (bracket 0 to 0.078), 88 |
| ff_1p32V_85C | 0.0181 mV, 121 | 0.039 mV (bracket 0 to 0.078), 71 |

The drawn asymmetry lies within the first bracket at every corner. `comp_shields` is still caught
(`signoff run signoff/tr_comp.toml --only faults`): 8.40 to 20.43 mV against ±0.5.

`comp_offset_alone` reads 1.017 mV over its ten samples at tt in the CI run of fec7c9f, against 0.739 mV with the
ramp in the CI run of c8d2bee and 0.709 mV with the ramp on the comparator as drawn now (a scratch copy of
fec7c9f with the former `bench/comp.spice`, `signoff sim signoff/tr_comp.toml comp --corner tt_1p20V_27C`). The
two decks draw other samples from the same seeds, because the search deck instantiates the input pin's
cap_cmim after the comparator and the ramp deck before it, so the trip points do not follow each other sample by
sample (0.352, -0.820, 0.039 ... mV against 0.615, 0.313, 0.916 ... mV). Ten samples give a sigma to about
±25 %, and two sets of ten from one spread differ by a ratio of 1.4 or more about three times in ten
(a draw of 200,000 pairs of normal sets). The in-circuit `comp_offset` reads 0.51 to 0.57 mV in the same CI run.
