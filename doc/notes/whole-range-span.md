# Span at fast process and 0 °C

The triode pair's Rt is lowest where mobility is highest, at fast process and 0 °C. There the span over 0 to
20 uA fell to 198.0 mV at 1.08 V and 200.0 mV at 1.32 V, under the function row's 200 mV, and mismatch moves it by
about 1.7 mV sigma. We raised Rt by 12 % with narrower pair fingers, so the span keeps at least 5 % above 200 mV
there over ten mismatch samples.

## Change

- The pair's four fingers went from 5 um to 4.35 um at the same L 8 (W/L 2.5 to 2.17), and the follower's six
  fingers with them (W 30 to 26.1), so the follower still has the pair's type, L and finger width. The follower
  now stands beside the quad in both rows of the core's layout.
- The feed-forward device Mp3 went from W 2.4 to W 1.8 (I_in/160 into y). With the larger span, Mp3 at its old size
  over-compensated Mcs's drain-induced drift and the transfer bowed up at 20 uA (0.49 % FS at tt).
- `vref` moved from 0.1455 to 0.159 V. It now sits midway, in LSB, between the dark levels at code 32 at
  ss/1.08 V/0 °C and ff/1.32 V/85 °C, the lowest and highest over the ranges, so `dark_mid` spans -13.9 to +14.5 LSB.

## Results

All figures are from the extracted core, DAC, bias and comparator, `signoff sim bench/crossings.toml dc --corner
<the eight ends> --samples 0 -j 3`, on the design before the change (commit 1000eb6) and after it.

| end | span before | span after |
|---|---|---|
| ss/1.08 V/0 °C | 247.89 mV | 272.84 mV |
| ss/1.08 V/85 °C | 310.38 mV | 341.66 mV |
| ss/1.32 V/0 °C | 250.71 mV | 276.25 mV |
| ss/1.32 V/85 °C | 314.06 mV | 346.77 mV |
| ff/1.08 V/0 °C | 198.01 mV | 220.28 mV |
| ff/1.08 V/85 °C | 253.36 mV | 282.08 mV |
| ff/1.32 V/0 °C | 199.99 mV | 222.68 mV |
| ff/1.32 V/85 °C | 255.84 mV | 285.24 mV |

Over ten mismatch samples (`signoff sim signoff/transresistor.toml dc -j 3`, rows `span_fast_cold` and
`span_fast_cold_high`) the span reads 217.27 to 222.35 mV at ff/1.08 V/0 °C and 219.61 to 224.78 mV at
ff/1.32 V/0 °C, sigma 1.7 mV.

| end | figure | before | after |
|---|---|---|---|
| ss/1.08 V/85 °C | lsb | 1.745 mV | 1.911 mV |
| | dark_mid | 10.45 LSB | 7.16 LSB |
| | linearity | 0.284 % FS | 0.196 % FS |
| | dac_droop | 0.0297 LSB | 0.0297 LSB |
| ff/1.08 V/85 °C | lsb | 1.914 mV | 2.112 mV |
| | dark_mid | 15.50 LSB | 12.61 LSB |
| | linearity | 0.391 % FS | 0.382 % FS |
| | dac_droop | 0.0245 LSB | 0.0245 LSB |
| ff/1.08 V/0 °C | lsb | 1.513 mV | 1.668 mV |
| | dark_mid | -4.98 LSB | -7.65 LSB |
| | linearity | 0.272 % FS | 0.328 % FS |
| | dac_droop | 0.0171 LSB | 0.0171 LSB |

Over the eight ends, typical at its four ends and the two passives' crossings, the largest LSB is 2.14 mV
(ff/1.32 V/85 °C), linearity at most 0.458 % FS (ff/1.32 V/85 °C, 0.428 before), `linearity_codes` at most
1.259 % FS (ss/1.08 V/0 °C, code 3, 1.377 before) and `dac_droop` at most 0.032 LSB.

At ss/1.08 V/85 °C, code 63 and 20 uA (schematic operating point, a scratch deck) Mpb keeps 251 mV from its drain
y to vdd (302 mV before), and vout reaches 570 mV.

Small-signal figures after the change, `signoff sim signoff/transresistor.toml loop ac noise psrr --corner
tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C --samples 0`, and `signoff sim bench/crossings.toml ac psrr` at the slow ends,
all extracted. The figures before are the last CI run's and the crossings note's.

| row | worst after | worst before |
|---|---|---|
| phase_margin | 77.94 deg (ff/1.32 V/85 °C, 1 uA) | 77.73 deg |
| bandwidth | 288.2 kHz (ss/1.08 V/0 °C, 20 uA) | 295.9 kHz |
| bandwidth, ss/1.08 V/85 °C | 238.3 kHz (20 uA) | 249.8 kHz |
| noise | 13.27 pA/rtHz (ss/1.08 V/0 °C) | 13.09 pA/rtHz |
| noise_codes | 17.57 pA/rtHz (ff/1.32 V/85 °C, code 60) | 17.08 pA/rtHz |
| psrr | 33.52 dB (ss/1.08 V/0 °C) | 34.71 dB |
| psrr, ss/1.08 V/0 °C with bcs passives | 32.40 dB | 34.08 dB |

The rejection is the supply ripple over the output ripple, and the output ripple grows with Rt, so 12 % more Rt
costs about 1 dB. `psrr` keeps 9.5 dB above its 24 dB, but the stretch row `psrr_stretch` (34 dB, which gates
nothing) now reads 33.52 dB at ss/1.08 V/0 °C, where it had 0.7 dB to spare. We left it there: the span needs the
Rt.

## Design failures

- **L 9.2 instead of narrower fingers.** The first cut raised Rt with a longer pair and follower (L 8 to 9.2 at
  5 um fingers). The span was the same, but the gate area on g4 grew by 15 % while the pair's transconductance fell
  by 13 %, and the -3 dB bandwidth at ss/1.08 V/85 °C, 20 uA fell from 250 to 204 kHz (extracted, limit 200). Rt
  was raised through the finger width instead, which keeps the pair's gm over its gate area, and the bandwidth
  there reads 253 kHz (schematic).
- **Linearity at tt with Mp3 unchanged.** 0.49 % FS against 0.29 before, an upturn of 1.2 mV at 20 uA. Mp3's
  feed-forward is sized for the old span; at W 1.8 it reads 0.32 % FS at tt.
