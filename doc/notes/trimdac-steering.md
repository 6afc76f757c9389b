# tr_trimdac without its cascode

The core now holds its input node (the DAC's `iout`) with a regulated common gate, so the DAC's cascode and its bias
stack are gone. The cascode's headroom did not fit at ss, 1.08 V, 85 C once the node stopped falling with the
photocurrent. This note supersedes the sizing and figures of the first cut in `doc/notes/trimdac.md`.

## Circuit

Every unit is a long source device (W 4 um, L 32 um, W/L 1/8, weak to moderate inversion at 125 nA) whose drain
node is steered by two minimum switches on the same bit. The NMOS switch takes the unit's current from `iout` while
the bit is high, and the PMOS switch dumps it to `vdd` while the bit is low. Bit k repeats the unit 2^k times, and
the half cell is a unit with two source devices in series. The reference is four unit devices in parallel as a diode
on `ibdac`, fed 500 nA by the bias block, so ILSB is a quarter of it. The 63 cell instances are typed by
`ip/tr_trimdac_gen.py`.

- L = 32 um is set by output conductance. The kit's NMOS keeps an Early voltage of only 1.5 to 3 V in weak
  inversion, and the code-63 current may move at most 1/4 LSB (0.4 %) for 10 mV at the node. At 0.18 V that took
  0.37 to 0.42 % per 10 mV at L = 16 um and 0.31 to 0.35 % at 32 um (W/L 1/8, the three corners, scratch sweep).
- W/L 1/8 keeps the reference diode's own VDS (its VGS, 0.16 V at ff, 85 C) above its VDsat, so its ratio to cells
  at 0.18 V stays within 2 %. Wider devices sit deeper in weak inversion and their diode falls below VDsat at ff.
- The dump keeps the drain node at `vdd` while a unit is off. Without it the drain collapses to vss, and the
  32 um channels' 47 pF on `vbn` (0.68 pF a unit against 1/gm of 108 kOhm in the reference) turned the kick of a
  code step into a 5 us tail.
- `vdd` is now used (dump sources and the n-well), which keeps every port connected for LVS.

## Results

Block deck outside the project (`build/scratch`, not kept): schematic, ideal 500 nA into `ibdac`, `iout` forced by a
voltage source, `method=gear reltol=1e-4`.

| figure | tt 1.20 V 27 C | ss 1.08 V 0 C | ff 1.32 V 85 C |
|---|---|---|---|
| ILSB at iout 0.18 / 0.36 V | 123.1 / 129.8 nA | 121.5 / 128.5 nA | 123.7 / 130.0 nA |
| code-63 change for +10 mV at 0.16 / 0.18 / 0.36 V | 0.22 / 0.21 / 0.16 LSB | 0.23 / 0.22 / 0.17 LSB | 0.29 / 0.21 / 0.15 LSB |
| source device VDsat (model vdss) and its margin at 0.18 V | 0.130 V, 49 mV | 0.120 V, 59 mV | 0.153 V, 26 mV |
| code 0 current | 0.13 nA | 0.00 nA | 0.25 nA (into the node) |
| noise at 1 kHz, code 32 | 3.16 pA/rtHz | 3.17 pA/rtHz | 3.20 pA/rtHz |
| settling 31 -> 32 / 32 -> 31 to 1/4 LSB | 2 ns / 2 ns | 4 ns / 4 ns | 1 ns / 1 ns |
| supply current at code 32 / code 0 (dump and reference) | 4.71 / 9.51 uA | 4.64 / 9.35 uA | 4.80 / 9.61 uA |

Extracted layout, `signoff run signoff/tr_trimdac.toml` (bench `dac`: the bias block's schematic feeds `ibdac`, the
code comes through kit buffers, `iout` is held at 0.18 or 0.36 V). The current itself follows the bias block's
reference at each corner, so the row is on the gain.

| figure | tt 1.20 V 27 C | ss 1.08 V 0 C | ff 1.32 V 85 C |
|---|---|---|---|
| ILSB at 0.18 / 0.36 V | 121.6 / 128.2 nA | 101.7 / 107.7 nA | 148.0 / 155.2 nA |
| gain (ILSB over a quarter of the reference current) | 0.985 / 1.038 | 0.974 / 1.032 | 0.987 / 1.035 |
| step63_lsb | 0.213 / 0.163 | 0.230 / 0.178 | 0.234 / 0.143 |
| half cell | 0.498 / 0.488 LSB | 0.496 / 0.485 LSB | 0.492 / 0.488 LSB |
| settle_ns, the slower edge | 6.0 / 6.2 | 8.4 / 9.0 | 4.0 / 3.9 |

The major carry (31 -> 32, at 0.27 V) over 10 fixed-seed mismatch samples at tt, extracted, steps by one LSB
within −0.05 to +0.10 LSB (sigma 0.047 LSB).

Whole circuit, schematic, `signoff sim` of the project's benches `dc` and `settle` on the core as it stood with the
regulated common gate:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| dac_droop | at most 0.25 LSB | 0.029 | 0.031 | 0.028 |
| lsb | at most 2.5 mV | 1.58 | 1.36 | 2.01 |
| dark_mid | within 20 LSB | +0.02 | −13.6 | +18.3 |
| slot_settle, codes 0 and 16 | at most 4 us | 1.44 | 1.82 | 1.01 |

At the crossings of the specification's ranges (`bench/crossings.toml`, run once outside CI), the project's `dc`
bench on the schematic and the block's `dac` bench on the extracted layout (0.18 and 0.36 V) gave:

| corner | dac_droop (LSB) | lsb (mV) | dark_mid (LSB) | gain | step63_lsb |
|---|---|---|---|---|---|
| ss_1p08V_85C | 0.041 | 1.71 | +8.96 | 0.992 / 1.044 | 0.228 / 0.157 |
| ff_1p08V_85C | 0.034 | 1.90 | +14.72 | 0.989 / 1.037 | 0.233 / 0.143 |
| ff_1p32V_0C | 0.022 | 1.59 | −1.21 | 0.983 / 1.036 | 0.210 / 0.162 |
| tt_1p08V_27C | 0.031 | 1.53 | −2.72 | 0.985 / 1.038 | 0.213 / 0.162 |
| tt_1p32V_27C | 0.026 | 1.62 | +2.33 | 0.985 / 1.038 | 0.213 / 0.163 |
| ss_1p08V_0C_bcs | 0.028 | 1.60 | −2.51 | 0.971 / 1.024 | 0.213 / 0.162 |
| ff_1p32V_85C_wcs | 0.035 | 1.69 | +10.52 | 0.992 / 1.044 | 0.228 / 0.158 |

Every one meets its row (dac_droop at most 0.25 LSB, lsb at most 2.5 mV, dark_mid within 20 LSB, gain 0.95 to
1.06, step63_lsb at most 0.25 LSB).

The unit current rises with the node level by about 5 % from 0.18 to 0.36 V, because the reference sits at its
own VGS. The level moves with the corner and not with the photocurrent, so this is a corner spread of ILSB and not
a nonlinearity.

## Not met

- VDsat margin at iout = 0.18 V: 26 mV at ff, 85 C and 49 mV at tt against 50 mV. The model's vdss of a saturated
  NMOS in weak inversion does not fall below 4.3 UT (0.133 V at 85 C even at W/L 1), so no single device has 50 mV
  beyond it at 0.18 V and 85 C. The current figure that the margin protects is met (0.21 to 0.24 LSB for 10 mV
  at 0.18 V).
- At the low end of the node range (0.16 V) at ff, 85 C, 10 mV moves the code-63 current by 0.29 LSB.

## Design failures, cause and fix

1. With the cascode simply removed, 1.3 to 1.6 us to settle after 32 -> 31 (tt, ss), and a tail still 0.1 LSB off
   10 us later. Cause: an off unit's drain fell to vss, and the gate charge that moved with it pulled `vbn` down by
   0.74 mV, which the 47 pF of long gates recovered with a 5 us time constant. Fix: the PMOS dump on the same bit, so
   the drain only moves between the node and `vdd` and the kicks of the units turning on and off cancel. The same
   step now settles in nanoseconds.
2. A false settling tail (1.6 us at tt, 9 us at ff to 1/4 LSB) with gate currents that rang, in the first decks,
   which ran with ngspice's default trap integration. Cause: trap integration of the PSP charges of these long
   devices. Fix: `method=gear reltol=1e-4`, the project's option, in every DAC deck.
