# tr_trimdac: first cut (schematic)

This is the cascoded first cut; the DAC as built is in `doc/notes/trimdac-steering.md`.

Unit cell: series switch (0.3u/0.13u), cascode (4u/4u), source device (4u/8u), 125 nA, weak inversion.
Bit k repeats the unit 2^k times; the half cell has two source devices in series. Reference diode: 12 strings
of 3 units (W/L of 4 units) under a 4-unit cascode, fed 500 nA at `ibdac`. Cascode bias: 1 uA into a
self-biased stack (diode-connected cascode replica over a triode device).

## Measured (schematic, ngspice; a block deck outside the project, not kept: ibdac from an ideal 500 nA source,
## iout held by a voltage source)

| figure | tt 1.20 V 27 C | ss 1.08 V 0 C | ff 1.32 V 85 C |
|---|---|---|---|
| ILSB, end-point (iout 0.30 V) | 128.1 nA | 127.9 nA | 135.8 nA |
| code 32 / code 63 | 4.099 / 8.070 uA | 4.094 / 8.059 uA | 4.361 / 8.573 uA |
| code 0 (off leakage) | 0.16 nA | 0.00 nA | 15.4 nA |
| half cell | 0.497 LSB | 0.495 LSB | 0.499 LSB |
| DNL / INL, all 64 codes | < 0.001 / 0.002 LSB | < 0.001 / 0.001 LSB | < 0.001 / 0.007 LSB |
| droop, code 63 + half, iout 0.22 -> 0.40 V | 29.4 nA | 26.6 nA | 51.5 nA |
| noise at 1 kHz, code 32 (100 Hz; 10 kHz) | 3.73 pA/rtHz (7.3; 3.2) | 3.83 | 3.76 |
| settle to 1/4 LSB, 31 -> 32 / 32 -> 31 | 0.44 / 1.18 us | 0.74 / 1.27 us | 0.60 / 1.09 us |
| bias legs from vdd (reference included) | 4.07 uA | 4.05 uA | 4.13 uA |
| source device VDS (m), cells at iout 0.30 V | 0.132 V | 0.135 V | 0.136 V |

DNL/INL are nominal (no mismatch run yet). Noise: `.noise` with iout driven through a noiseless 10 kohm,
output voltage referred back by the resistor; the reference current source is ideal (noiseless), so the
bias block's own 500 nA noise comes on top, multiplied by 8 at code 32. The white floor (3.2 pA/rtHz) is
the reference diode's shot noise mirrored 8x (2q x 32 uA); the 1/f part is set by 36 + 32 unit areas.
Junction areas: left at 0; the operating point shows as = ad = 1.36e-12 m2 on a 4u unit (kit formula).

## Design failures, cause and fix

1. Droop 162 nA (code 63, 0.22 -> 0.40 V) with a 2u/1u cascode. Cause: the sg13_lv NMOS has gm/gds of
   only 15-50 in weak inversion, whatever L (early voltage 0.5-2 V measured at 125 nA), and the cells'
   source VDS (0.09 V) left the source devices at the edge of saturation. Fix: long-L cascode, source W/L
   0.5 (deeper weak inversion), and the triode device of the cascode bias sized to put the source VDS at
   0.13 V, the balance point between source and cascode output conductance.
2. Off leakage 200 nA at ff 85 C (code 0) with 0.5u and 2u long switches. Cause: the kit's reverse
   short-channel effect gives longer NMOS a lower VT. Fix: minimum-length switch: 15 nA.
3. Settling 2.2 us after 31 -> 32 with 8u/8u cascodes and a 500 nA cascode leg. Cause: the units that
   turn on and off couple the cascodes' gate capacitance into vcas (kicked from 0.29 to 0.46 V), and the
   diode stack recharges it slowly. Fix: 4u/4u cascodes (1/4 the gate area) and a 1 uA cascode leg:
   0.44 / 1.18 us.

## Not met yet

- Droop at ff 85 C: 51.5 nA against 31 nA (at 85 C weak inversion needs more VDS than 0.22 V leaves).
- Headroom rule (Architecture: self-trimmed feedback transresistor, section 4: every saturated device >= 50 mV beyond VDsat) at iout = 0.22 V: the
  model's vdss reads ~0.11 V in weak inversion, so source and cascode together would need 0.32 V.
- Falling step (32 -> 31) settles in 1.1-1.3 us, above ~1 us. A current-steering cell (dump to vdd) would
  keep the inner nodes still, at ~4 uA more supply current at code 32.
- ILSB at ff is +6%: the reference cascode has only ~17 mV VDS there (vbn 0.11 V).
