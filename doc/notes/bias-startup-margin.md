# Bias start-up: little margin at ss against more gate area on the bias lines

This note is about the first bias; the bias as built is in `doc/notes/bias-supply.md`.

**Seen.** In the noise attempts (`doc/notes/noise-codes.md`), `biasstart` at ss_1p08V_0C took 39 us (1 us ramp)
and 45 us (100 us ramp) to come within 5% of its end current, against the limit of 10 us, when either
- the PMOS leg Xl3 on the line gp went from W8/L32 to W16/L64 (with Xl5 and Xbd larger too), or
- the beta multiplier's NMOS pair Xn1/Xn2 went from L 2 to L 3 at the same W/L (Xl3 as designed).
With the design as it stands the same bench reads 4.1 us (1 us ramp) and 5.0 us (100 us ramp) at ss
(`signoff sim signoff/transresistor.toml biasstart --corner ss_1p08V_0C`), and tt and ff stay near 1–5 us in
every variant. The end currents (`ibias_end`) and the start-up branch's end current (`startup_end`) did not move.

**Cause (as far as read).** The start-up branch injects current into gp only until the sense device Xss sees gn
rise; with more capacitance on gp or on gn the multiplier is released short of its operating point and climbs the
rest of the way slowly at ss, where its loop gain near the low-current state is smallest. The node waveforms of the
slow case were not examined further.

**Fix.** None needed for the design as it stands (bias_startup met: 5.0 us worst). Any later change that adds gate
area on gp, gn or the multiplier's devices must rerun `biasstart` at ss; the start-up's injection time is the part
to strengthen if such a change is wanted.

**With the larger DAC leg and the drawn bias.** The DAC's reference leg Xl5 grew from W9.25/L32 to W37/L32 (four
fingers) for the calibration timing (`doc/notes/calibration-timing.md`), about a third more gate area on gp, and
the bias is now drawn and extracted. `biasstart` on the 1 us ramp reads 6.90 us at ss_1p08V_0C (5.73 us in the last
CI run) and 9.50 us at the ff_1p08V_85C crossing (6.94 us before), 8.41 us there with the bias as its schematic.
The row holds at every corner and crossing, with 0.5 us to spare at that crossing; the start-up's injection is
still the part to strengthen before any more gate area goes on gp.
