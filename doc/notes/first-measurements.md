# First measurements the plan asks for

All on the schematic netlists (no block is drawn yet), ngspice 45, the kit's ihp-sg13g2 models.

## VSG of the mirror diode at 25 uA (headroom of the input branch, R2)

A short deck outside CI: `tr_core`'s Mp1 alone (sg13_lv_pmos W 96u L 6u ng 8) as a diode fed 25 uA, operating point
at each corner's process, temperature and supply (`.lib cornerMOSlv.lib mos_ss`, `.temp 0`, 1.08 V, and so on).

| corner | VSG |
|---|---|
| ss, 0 °C, 1.08 V | 0.587 V |
| tt, 27 °C, 1.20 V | 0.533 V |
| ff, 85 °C, 1.32 V | 0.464 V |

At ss this is the top of the plan's estimate (0.5–0.6 V); with the photodiode node at about 0.27 V at 20 uA (tt,
operating point of the loop bench), the common gate Mcg would have about 0.22 V across it at ss if the node sat where it does at tt (not measured at ss).

## V_D(32) − vref at the extreme corners (R3)

`signoff run signoff/transresistor.toml`, 2026-12-25, bench `dc`, own row `dark_mid` (in LSB) and `lsb`:

| corner | dark_mid | LSB | V_D(32) − vref |
|---|---|---|---|
| ss_1p08V_0C | −12.7 LSB | 1.41 mV | −17.9 mV |
| tt_1p20V_27C | +0.04 LSB | 1.66 mV | +0.07 mV |
| ff_1p32V_85C | +17.5 LSB | 2.22 mV | +38.7 mV |

The same run's raw offsets at code 32 (`frontend`, 10 mismatch samples a corner) agree: −18.6 to −16.4 mV at ss,
+37.9 to +40.4 mV at ff. Temperature alone (`signoff sim signoff/transresistor.toml dc --corner tt_1p20V_27C --at
temp=27,85`): V_D(32) 166.1 → 192.7 mV, +13.4 LSB.

## Dark settling after the code steps from 32 (slot length, R7)

Same run, bench `settle` (dark, code steps from 32 at 10 us through the kit buffers; time until vout stays within
0.35 mV, 1/4 of the smallest corner LSB, of its final value):

| corner | code 0 | code 16 |
|---|---|---|
| ss_1p08V_0C | 3.16 us | 3.11 us |
| tt_1p20V_27C | 3.26 us | 3.15 us |
| ff_1p32V_85C | 3.56 us | 3.45 us |

The search gives each bit 4 settling cycles (4 us), so the slot of 5 cycles stands at every corner.

## Wall time (R8)

- One `frontend` run (90 us simulated, whole circuit with `tr_cal` in `d_cosim`): 53 s wall for
  `signoff sim signoff/transresistor.toml frontend --corner tt_1p20V_27C --samples 0` on this machine (8 cores seen
  by the process, the run on one thread).
- The whole `signoff run signoff/transresistor.toml` (33 frontend runs among 200 figures): 439 s.
- The whole CI (`.ci/run` in a clean clone of the project with an empty HOME: build, 110 measurement tests, the
  whole sign-off, the pending list): 424 s wall, against the aim of 30 minutes.
