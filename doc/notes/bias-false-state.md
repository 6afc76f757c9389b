# Bias: a beta multiplier that settled in a false state

**Seen.** `biasstart` (tt_1p20V_27C) on the first cut of `ip/tr_bias.spice`: the bias lines came up, but the
branch currents were a small fraction of the design value and did not depend on the resistor.

**Cause.** The drain of the wide device `Xn2` of the beta multiplier was left on a node of its own (a typing slip in
the netlist) instead of on `gp`, the PMOS mirror's input, so the loop that sets the PTAT current was open; the
start-up branch then held the circuit at a current that only leakage and the start-up devices set.

**Fix.** `Xn2`'s drain on `gp`. The bench's own figures of the design review's R6 now tell a dead or half-started
bias: `biasstart.ibias_end_ua` (10.28 uA at tt, limit >= 5.1) and `biasstart.startup_end_na` (71.7 nA at tt, limit
<= 103), from `signoff run signoff/transresistor.toml` on 2026-12-25, schematic (ff: 96.9 nA). The start-up branch's end current is near the limit; a weaker pull-up stack is the next step if a
corner misses.
