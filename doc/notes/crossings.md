# Crossings

The sign-off corners are tt_1p20V_27C, ss_1p08V_0C and ff_1p32V_85C. The crossings are the other ends of the
specification's ranges: slow and fast at 1.08 V and 85 °C, fast at 1.32 V and 0 °C, typical at both supply ends,
and the MOS corners each with the other extreme of the passives (ss with the passives' `bcs` models, ff with
their `wcs` models). They are defined in `bench/crossings.toml`, which includes the sign-off
configuration, so every row runs with its own `at` sweep on the extracted `tr_core` and `tr_trimdac` and on the
schematics of `tr_bias` and `tr_comp`. Nominal devices (`--samples 0`); the frontend bench (offset_cal,
cal_cycles, strobe_margin, trim_margin) is the whole circuit, not a block's bench, and was not run here.

## Commands

```
X=ss_1p08V_85C,ff_1p08V_85C,ff_1p32V_0C,tt_1p08V_27C,tt_1p32V_27C,ss_1p08V_0C_bcs,ff_1p32V_85C_wcs
signoff sim bench/crossings.toml dc ac loop psrr noise settle step biasstart supply --corner $X --samples 0 -j 7
signoff sim bench/crossings.toml compos --corner $X --samples 0 -j 7
```

Run on 2026-12-25 (16 min on 7 cores for the first line). The first line ran before the comparator's last changes
(latch at twice the area, 39 kohm and 6 pF at its gates, reset switches at L 0.5), which only the `supply` bench
of that line holds; the second line ran on the comparator as it stands (3 min on 7 cores). The comparator's sign-off rows all take mismatch
samples, so the crossings configuration adds two nominal rows on the same figures (`crossing_comp_trip`,
`crossing_comp_kick`).

## Results

Worst crossing of each row, with the range over the seven crossings (the rows' own `at` sweeps included).

| row | figure | worst crossing | value | range over the crossings | limit | verdict |
|---|---|---|---|---|---|---|
| linearity | `dc.lin_pct_fs` | ff_1p08V_85C | 0.3925 % FS | 0.2085 to 0.3925 (7 runs) | at most 1.5 | met |
| psrr | `psrr.psrr_db` | ss_1p08V_0C_bcs | 34.06 dB | 34.06 to 36.89 (7 runs) | at least 24 | met |
| bandwidth | `ac.bw_khz` | ss_1p08V_85C iin_ua=20 | 276 kHz | 276 to 699.1 (14 runs) | at least 200 | met |
| noise | `noise.in_pa_rthz` | ss_1p08V_0C_bcs | 14.62 pA/rtHz | 12.32 to 14.62 (7 runs) | at most 20 | met |
| supply_current | `supply.idd_ua` | ff_1p32V_0C | 67.07 uA | 53.12 to 67.07 (7 runs) | at most 100 | met |
| phase_margin | `loop.pm_deg` | ff_1p08V_85C iin_ua=1 | 77.12 deg | 77.12 to 89.21 (14 runs) | at least 50 | met |
| bias_startup | `biasstart.start_us` | ff_1p08V_85C ramp_us=1 | 6.94 us | 0 to 6.94 (14 runs) | at most 10 | met |
| linearity_stretch | `dc.lin_pct_fs` | ff_1p08V_85C | 0.3925 % FS | 0.2085 to 0.3925 (7 runs) | at most 0.5 | met |
| psrr_stretch | `psrr.psrr_db` | ss_1p08V_0C_bcs | 34.06 dB | 34.06 to 36.89 (7 runs) | at least 34 | met |
| pd_follow | `psrr.pd_follow` | ss_1p08V_85C | 0.01756 | 0.006841 to 0.01757 (7 runs) | at most 0.15 | met |
| dac_droop | `dc.dac_droop_lsb` | ff_1p32V_85C_wcs | 0.03211 LSB | 0.01626 to 0.03211 (7 runs) | at most 0.25 | met |
| dark_mid | `dc.dark_mid_lsb` | ff_1p08V_85C | 15.49 LSB | -2.729 to 15.49 (7 runs) | at least -20, at most 20 | met |
| lsb | `dc.lsb_mv` | ff_1p08V_85C | 1.91 mV | 1.53 to 1.91 (7 runs) | at most 2.5 | met |
| ibias_end | `biasstart.ibias_end_ua` | ss_1p08V_85C ramp_us=100 | 10.36 uA | 10.36 to 14.68 (14 runs) | at least 5.1 | met |
| bias_supply_sens | `biasstart.vdd_sens_pct` | ff_1p32V_85C_wcs ramp_us=1 | 0.0858 %/% | 0.07175 to 0.0858 (7 runs) | at most 0.1 | met |
| startup_end | `biasstart.startup_end_na` | ff_1p32V_85C_wcs ramp_us=1 | 64 nA | 19.32 to 64 (14 runs) | at most 103 | met |
| bandwidth_dark | `ac.bw_khz` | ss_1p08V_85C code=0 iin_ua=0 | 366.9 kHz | 366.9 to 695.5 (14 runs) | at least 200 | met |
| phase_margin_dark | `loop.pm_deg` | ff_1p32V_0C code=0 iin_ua=0 | 70.03 deg | 70.03 to 81.5 (14 runs) | at least 50 | met |
| step_overshoot | `step.overshoot_pct` | ss_1p08V_85C code=0 | 0.7548 % | 0.01556 to 0.7548 (14 runs) | at most 10 | met |
| step_settle | `step.settle_us` | ss_1p08V_85C code=0 | 1.587 us | 0.9021 to 1.587 (14 runs) | at most 4 | met |
| slot_settle | `settle.settle_us` | ss_1p08V_85C code=0 | 1.884 us | 1.167 to 1.884 (14 runs) | at most 4 | met |
| slot_settle_hot | `settle.settle_us` | ss_1p08V_85C code=0 temp=85 | 1.884 us | 1.311 to 1.884 (14 runs) | at most 4 | met |
| rin | `ac.rin_ohm` | ff_1p32V_85C_wcs iin_ua=1 | 179.9 Ohm | 34.35 to 179.9 (25 runs) | at most 500 | met |
| node_margin | `loop.pm_deg` | ff_1p32V_0C iin_ua=1 probe=1 | 84.03 deg | 84.03 to 89.31 (14 runs) | at least 50 | met |
| node_margin_dark | `loop.pm_deg` | ff_1p32V_0C code=0 iin_ua=0 probe=1 | 76.32 deg | 76.32 to 87.11 (14 runs) | at least 50 | met |
| node_margin_codes | `loop.pm_deg` | ff_1p32V_0C code=60 iin_ua=20 probe=1 | 87.98 deg | 87.98 to 89.44 (7 runs) | at least 50 | met |
| linearity_codes | `dc.lin_pct_fs` | ff_1p32V_85C_wcs code=3 | 1.274 % FS | 0.4715 to 1.274 (14 runs) | at most 1.5 | met |
| psrr_codes | `psrr.psrr_db` | ss_1p08V_0C_bcs code=60 | 33.4 dB | 33.4 to 38.27 (14 runs) | at least 24 | met |
| noise_codes | `noise.in_pa_rthz` | ss_1p08V_0C_bcs code=60 | 20.01 pA/rtHz | 10.19 to 20.01 (14 runs) | at most 20 | missed |
| phase_margin_codes | `loop.pm_deg` | ff_1p32V_0C code=3 iin_ua=20 | 84.31 deg | 84.31 to 92.03 (14 runs) | at least 50 | met |

Comparator, `compos` on nominal devices (`signoff sim bench/crossings.toml compos`, second command):

| crossing | trip point, mV (±1.7) | kick_diff_mv (0.5) | tdec_ns | xwin_v |
|---|---|---|---|---|
| ss_1p08V_85C | -0.01 | 0.089 | 55 | 1.073 |
| ff_1p08V_85C | 0.42 | 0.259 | 73 | 1.053 |
| ff_1p32V_0C | 0.56 | 0.254 | 45 | 1.316 |
| tt_1p08V_27C | 0.08 | 0.143 | 46 | 1.077 |
| tt_1p32V_27C | 0.32 | 0.177 | 45 | 1.317 |
| ss_1p08V_0C_bcs | 0.35 | 0.162 | 44 | 1.078 |
| ff_1p32V_85C_wcs | -0.13 | 0.194 | 75 | 1.294 |

## Misses

- **noise_codes at ss_1p08V_0C_bcs, code 60: 20.008 pA/rtHz against 20.** 0.04% over, at the slow corner with the
  passives at their `bcs` end; the same corner with `wcs` passives (ss_1p08V_0C, sign-off) reads less, and
  which passive moves it was not analysed. The row has its three recorded attempts (`doc/notes/noise-codes.md`) and is
  met at the sign-off corners; no fourth attempt was made here. The case is listed in `signoff/pending`
  (`noise_codes_crossing`), because `at` cannot set the passives' corner of a row.
- `psrr_stretch` (a goal, at least 34 dB) holds with 0.06 dB to spare at the same crossing.

## Mended on the way

Nothing stopped working at a crossing. The start-up branch turns off at every crossing (`startup_end` at most
64 nA, the four-device pull-up's own current) and the bias's supply sensitivity stays at most 0.086 %/%.
