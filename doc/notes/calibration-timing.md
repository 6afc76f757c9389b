# Calibration timing: the trim DAC's gate line at the first strobe

The search holds code 32 for 26 cycles after reset and takes its first decision (the MSB) at the strobe near
32 us. That decision is only right if the dark level it compares with `vref` is the settled one, so the trim
DAC's current must be within 1/4 LSB of its end value by then, and the raw offset, read over the ripple period
before the strobe, must be read on a settled DAC as well.

## What was wrong

The DAC's gate line `ibdac` carries about 50 pF of long unit gates. It was fed 0.49 uA by the bias block and
closed through four reference diodes, so after its slew it settled with a time constant of about 3.3 us. The
rows that were meant to time the first strobe watched other nodes: `strobe_margin` times the multiplier's `rb`
node and `bias_startup` the bias leg's current, both settled within 4 to 7 us.

We held the search in reset (code 32, `rst_n` low) from the frontend's power-up (1 us ramp, 20 mV square ripple)
in a scratch copy of the frontend deck run to 120 us, and compared the dark `vout` over one ripple period
centred on 32 us with its mean over 110 to 120 us (`signoff sim` at ss_1p08V_0C with `--at temp=85`, core and
DAC extracted, bias and comparator schematic):

| design | lag at 32 us | lag over 17 to 27 us |
|---|---|---|
| 4 reference units at 0.49 uA | 2.79 mV (1.4 LSB) | 12.0 mV |
| 16 reference units at 1.96 uA | 0.0003 mV | -0.010 mV |

## The row

The frontend bench now saves the gate line and a thermal-voltage node, and `meas/post_frontend.py` forms
one-period means of the line centred on a 20 ns grid. A MOS's gm/ID never exceeds 1/UT, so a line within
UT·ln(1 + 1/128) of its end value (0.20 mV at 27 °C) holds every unit's current within 1/128 of its end value,
which is 1/4 LSB of the DAC's current at code 32. The settling time is the last exit of the centred mean from
that band, and the bench prints

| figure | meaning | row |
|---|---|---|
| `dac_margin_cycles` | first strobe less the settling time, whole cycles | `dac_settle` (at least 1), `dac_settle_hot` |
| `raw_margin_cycles` | start of the raw-offset window less the settling time | `raw_settle` (at least 0), `raw_settle_hot` |
| `dac_lag_lsb` | bound on the DAC's current error at the first strobe, LSB at code 32 | printed |

The bound is conservative by the slope factor n (1.3 to 1.5 here), which is why the old design reads 2.9 LSB
below where the output showed 1.4 LSB.

On the design as it was (4 reference units at 0.49 uA), with this bench and post script copied into a checkout of
that design, `signoff sim signoff/transresistor.toml frontend --corner ss_1p08V_0C --at temp=85 --samples 0`
printed `dac_margin_cycles = -15`, `raw_margin_cycles = -25` and `dac_lag_lsb = 2.90` (core and DAC extracted,
bias and comparator schematic): the row fails there, and the raw offset was read 4.5 to 12 mV low. With the fix
the same command, in the same views, prints 14, 4 and 0.091, and the raw offset rises from 12.4 to 18.2 mV
because it is no longer read on a creeping line. In the CI run of c8d2bee, all four blocks extracted, the row
reads 14 cycles there and 13 to 16 at the sign-off corners.

## The fix

Sixteen unit diodes take 1.96 uA from a leg of four times the width (Xl5, W37/L32 in four fingers). That is four
times the gm on the line for about a fifth more gate capacitance, and at high codes it halves the reference's
noise gain. ILSB stays at 122 nA. The sixteen units sit in the middle four rows of the DAC's array.

The larger leg adds about a third to the gate area on the multiplier's PMOS line `gp`, which slowed the bias
start-up before (`doc/notes/bias-startup-margin.md`). With the bias still a schematic, `biasstart` at
ss_1p08V_0C read 6.50 us on the 1 us ramp (5.73 us in the CI run of 23ed8eb) with `ibias_end` 11.47 uA and
`startup_end` 24.0 nA. In the CI run of c8d2bee, the bias drawn and extracted, it reads 3.22, 6.90 and 7.25 us at
tt, ss and ff, and 9.50 us at the ff_1p08V_85C crossing (`doc/notes/crossings.md`).

## Rows the change bears on

Worst value over the sign-off corners in the CI run of 23ed8eb (four reference diodes, core and DAC extracted)
and in the CI run of c8d2bee (sixteen, all four blocks extracted):

| row | limit | 23ed8eb | c8d2bee |
|---|---|---|---|
| `linearity_codes` | at most 1.5 % FS | 1.377 (ss, code 3) | 1.377 (ss, code 3) |
| `noise_codes` | at most 20 pA/rtHz | 18.68 (ff, code 60) | 17.08 (ff, code 60) |
| `dac_step` | at most 0.25 LSB | 0.234 (ff, 0.18 V) | 0.234 (ff, 0.18 V) |
| `dac_gain` | 0.95 to 1.06 | 0.974 to 1.038 | 0.974 to 1.039 |
| `bias_startup` | at most 10 us | 5.73 (ss, 1 us ramp) | 7.25 (ff, 1 us ramp) |
| `ibias_end` | at least 5.1 uA | 10.22 (ss) | 11.47 (ss) |
| `supply_current` | at most 100 uA | 59.0 | 60.5 |
| `offset_raw` (reported) | none | -18.9 to 32.8 mV | -16.3 to 35.1 mV, read on a settled DAC |

The reference's share of the noise at code 60 falls with the gain of 60/16 in place of 60/4, which is what moved
`noise_codes`. The rows that do not depend on the reference's size stayed within their last digit.
