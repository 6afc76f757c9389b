# Noise: 62.7 pA/rtHz in the first cut

**Seen.** `noise` bench (input-referred current noise at 1 kHz, 10 uA, shot noise of the photocurrent excluded),
schematic, tt_1p20V_27C: 62.7 pA/rtHz against the limit of 20.

**Cause.** Three sources, read from ngspice's per-device noise contributions:
1. the triode drain path: noise on `vbd` and in `Mcs` moves the triode's VDS, and the output branch's current
   changes by I/VDS (about 260 uS at 20 uA) per volt, referred straight to the input;
2. small-area bias legs (flicker noise of short, narrow devices in `tr_bias`) on `vbn`, `vbcg` and `vbd`;
3. the trim DAC's reference at code 32 (4 uA of sunk current) with a small-area reference diode.

**Fix.** Areas: long, wide legs in the bias (L 32..40), `cap_cmim` filters on `vbcg` and `vbn`, `Mcs` W 80 / L 6 ng 8,
mirror W 96 / L 6 ng 8, and the DAC's reference diode made of 12 strings (x8 area). After the fix: 17.2 pA/rtHz
at tt (schematic, `signoff sim ... noise`).

The `vbcg` line and its filter have since left the bias: the node regulator drives the input device's gate.
