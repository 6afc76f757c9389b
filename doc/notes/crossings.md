# Crossings

The sign-off corners are tt_1p20V_27C, ss_1p08V_0C and ff_1p32V_85C. The crossings are the other ends of the
specification's ranges, defined in `bench/crossings.toml`: the eight process ends (ss and ff at 1.08 and 1.32 V
and at 0 and 85 °C, two of them sign-off corners), typical at both supply ends and both temperature ends, and the
MOS corners each with the passives' other extreme (ss with `bcs` passives, ff with `wcs`). The configuration
includes the sign-off one, so every row comes with its own `at` sweep.

## The run

`make crossings` runs every bench that has corners (`dc ac loop noise psrr supply biasstart settle step frontend
compos model`, read from the configurations) nominal at the fourteen corners of `bench/crossings.toml` other than
tt_1p20V_27C, with all four blocks extracted, into `build/crossings`. Its `spec/table.md` and `spec/values.csv`
hold every row's worst end and every run's value. make exits non-zero when a row misses at an end, and the tables
are written all the same.

`--corner` replaces each row's own corners, so the whole circuit runs once a crossing. What the run leaves out:

- Rows that take mismatch samples (`offset_cal`, `offset_raw`, `trim_margin`, `comp_offset`, `comp_trip`,
  `comp_kick`, `offset_cal_ripple`, `offset_cal_edge`, `offset_cal_hot`), because `--samples 0` drops them. Ten
  samples at fourteen ends would cost ten times the frontend and compos runs. The crossings configuration reads
  the offset, the trim margin, the trip point and the kick from the same nominal runs (`crossing_offset_cal`,
  `crossing_trim_margin`, `crossing_comp_trip`, `crossing_comp_kick`). `comp_offset`, a sigma, has no nominal
  stand-in, and the two ripple phases are not run at the ends.
- Rows held at one end by their own corners and `at` (`slot_settle_hot`, `dac_settle_hot`, `raw_settle_hot`,
  `offset_cal_hot`, `model_track_hot`, at ss_1p08V_0C with temp 85). With `--corner` they would repeat at every
  crossing, each time at 85 °C. They read the benches `settle_end`, `frontend_end` and `model_end`, which the
  target leaves out, and their end is the ss_1p08V_85C crossing, where `slot_settle`, `dac_settle`,
  `raw_settle` and `model_track` run. Rows added at an end later
  must read an `_end` bench as well (a `dc_end` or `biasstart_end` where needed). The own rows at fast and cold
  (`span_fast_cold`, `span_fast_cold_high`) and at fast, 1.08 V and 85 °C (`bias_startup_fast_hot`) take mismatch
  samples, so `--samples 0` leaves them out too.
- The logic and flow benches, which have no corners.

Cost of the first run: 654 runs, 7,680 CPU s, 43 minutes on `-j 3` with other work on the machine.

| bench | runs | CPU s | longest run |
|---|---|---|---|
| psrr | 56 | 1016 | 47 s |
| dc | 56 | 1002 | 27 s |
| biasstart | 42 | 865 | 43 s |
| supply | 28 | 828 | 221 s (ff_1p08V_85C) |
| loop | 168 | 711 | 10 s |
| model | 14 | 696 | 58 s |
| frontend | 14 | 685 | 52 s |
| step | 42 | 654 | 38 s |
| settle | 28 | 520 | 24 s |
| compos | 14 | 296 | 23 s |
| ac | 70 | 231 | 9 s |
| noise | 56 | 180 | 12 s |

## After the change of Rt, vref and the bias's start-up

`make crossings CROSS_JOBS=8` at commit 5013b5f, the design with the triode pair on 4.35 um fingers (Rt up 12 %),
vref at 0.159 V and the start-up cap on the bias (16 min 25 s on 8 cores, 7,700 CPU s), all four blocks extracted.
The model's rows come from the model bench rerun after its fall slew was added (`signoff sim bench/crossings.toml
model --corner <the fourteen ends and tt_1p20V_27C> --samples 0 -j 3`, commit b39ccf4), which replaces the model
rows of the first run; the tables are made by `meas/crossings_table.py` from the two runs' `spec/values.csv`:

```
build/venv/bin/python -m meas.crossings_table bench/crossings.toml build/crossings/spec/values.csv MODEL_RUN/values.csv \
  --ends <the fourteen ends> --figures function,bias_startup,lsb,dark_mid,slot_settle,crossing_offset_cal,noise_codes,model_track
```

| row | limit | worst value | worst end | margin | range | |
|---|---|---|---|---|---|---|
| function_typical | at least 200 | 220.7 mV | ff_1p08V_0C | 10.4 % | 220.7 to 346.7 (14 runs) |  |
| function | at least 200 | 220.7 mV | ff_1p08V_0C | 10.4 % | 220.7 to 346.7 (14 runs) |  |
| linearity | at most 1.5 | 0.4582 % FS | ff_1p32V_85C | 69.5 % | 0.1962 to 0.4582 (14 runs) |  |
| psrr | at least 24 | 32.4 dB | ss_1p08V_0C_bcs | 35.0 % | 32.4 to 35.82 (14 runs) |  |
| bandwidth | at least 200 | 238.3 kHz | ss_1p08V_85C iin_ua=20 | 19.1 % | 238.3 to 614.7 (28 runs) |  |
| noise | at most 20 | 14.32 pA/rtHz | ss_1p08V_0C_bcs | 28.4 % | 12.02 to 14.32 (14 runs) |  |
| cal_cycles | at most 64 | 59 cycles | ss_1p08V_0C | 7.8 % | 59 to 59 (14 runs) |  |
| supply_current | at most 100 | 69.47 uA | ff_1p32V_85C | 30.5 % | 54.01 to 69.47 (14 runs) |  |
| phase_margin | at least 50 | 77.85 deg | ff_1p08V_0C iin_ua=1 | 55.7 % | 77.85 to 91.27 (28 runs) |  |
| bias_startup | at most 10 | 6.971 us | ff_1p08V_85C ramp_us=1 | 30.3 % | 0 to 6.971 (28 runs) |  |
| model_gain | at most 3 | 0.01874 % | ff_1p32V_85C_wcs | 99.4 % | 0.006376 to 0.01874 (15 runs) |  |
| linearity_stretch | at most 0.5 | 0.4582 % FS | ff_1p32V_85C | 8.4 % | 0.1962 to 0.4582 (14 runs) |  |
| psrr_stretch | at least 34 | 32.4 dB | ss_1p08V_0C_bcs | -4.7 % | 32.4 to 35.82 (14 runs) | missed (stretch) |
| pd_follow | at most 0.15 | 0.01881  | ss_1p08V_85C | 87.5 % | 0.008631 to 0.01881 (14 runs) |  |
| dac_droop | at most 0.25 | 0.03193 LSB | ff_1p32V_85C_wcs | 87.2 % | 0.01548 to 0.03193 (14 runs) |  |
| dark_mid | at least -20, at most 20 | 14.45 LSB | ff_1p32V_85C | 27.7 % | -13.93 to 14.45 (14 runs) |  |
| lsb | at most 2.5 | 2.14 mV | ff_1p32V_85C | 14.4 % | 1.53 to 2.14 (14 runs) |  |
| strobe_margin | at least 1 | 26 cycles | ss_1p32V_0C | 2500.0 % | 26 to 29 (14 runs) |  |
| ibias_end | at least 5.1 | 11.5 uA | ss_1p08V_0C ramp_us=100 | 125.4 % | 11.5 to 16.7 (28 runs) |  |
| bias_supply_sens | at most 0.1 | 0.08173 %/% | ff_1p32V_85C_wcs ramp_us=1 | 18.3 % | 0.06754 to 0.08173 (14 runs) |  |
| startup_end | at most 103 | 64 nA | ff_1p32V_85C_wcs ramp_us=100 | 37.9 % | 19.32 to 64 (28 runs) |  |
| bandwidth_dark | at least 200 | 321.5 kHz | ss_1p08V_85C code=0 iin_ua=0 | 60.8 % | 321.5 to 612.5 (28 runs) |  |
| phase_margin_dark | at least 50 | 70.71 deg | ff_1p08V_0C code=0 iin_ua=0 | 41.4 % | 70.71 to 82.32 (28 runs) |  |
| step_overshoot | at most 10 | 0.09727 % | ss_1p08V_85C code=0 | 99.0 % | 0 to 0.09727 (28 runs) |  |
| step_settle | at most 4 | 1.914 us | ss_1p08V_85C code=0 | 52.1 % | 1.066 to 1.914 (28 runs) |  |
| slot_settle | at most 4 | 3.152 us | ss_1p32V_85C code=0 | 21.2 % | 1.665 to 3.152 (28 runs) |  |
| dac_settle | at least 1 | 14 cycles | ss_1p32V_85C | 1300.0 % | 14 to 19 (14 runs) |  |
| raw_settle | at least 0 | 4 cycles | ss_1p32V_85C | - | 4 to 9 (14 runs) |  |
| rin | at most 500 | 179.3 Ohm | ff_1p32V_85C_wcs iin_ua=1 | 64.1 % | 34.32 to 179.3 (53 runs) |  |
| node_margin | at least 50 | 84.02 deg | ff_1p32V_0C iin_ua=1 probe=1 | 68.0 % | 84.02 to 89.29 (28 runs) |  |
| node_margin_dark | at least 50 | 76.32 deg | ff_1p08V_0C code=0 iin_ua=0 probe=1 | 52.6 % | 76.32 to 87.07 (28 runs) |  |
| node_margin_codes | at least 50 | 87.95 deg | ff_1p32V_0C code=60 iin_ua=20 probe=1 | 75.9 % | 87.95 to 89.46 (14 runs) |  |
| linearity_codes | at most 1.5 | 1.259 % FS | ss_1p08V_0C code=3 | 16.1 % | 0.1883 to 1.259 (28 runs) |  |
| psrr_codes | at least 24 | 30.91 dB | ss_1p08V_0C_bcs code=60 | 28.8 % | 30.91 to 37.23 (28 runs) |  |
| noise_codes | at most 20 | 19.03 pA/rtHz | ss_1p08V_0C_bcs code=60 | 4.9 % | 10.22 to 19.03 (28 runs) | under 5 % |
| phase_margin_codes | at least 50 | 84.51 deg | ff_1p08V_0C code=3 iin_ua=20 | 69.0 % | 84.51 to 101.5 (28 runs) |  |
| model_track | at most 3 | 2.424 % | ss_1p08V_85C | 19.2 % | 1.46 to 2.424 (15 runs) |  |
| state_ac | at most 1 | 6.357e-05 mV | ss_1p08V_0C code=63 iin_ua=0 state_check=1 | 100.0 % | 8.558e-06 to 6.357e-05 (14 runs) |  |
| state_loop | at most 1 | 5.329e-05 mV | ss_1p32V_85C code=63 iin_ua=0 state_check=1 | 100.0 % | 5.095e-06 to 5.329e-05 (14 runs) |  |
| state_step | at most 1 | 6.364e-05 mV | ss_1p08V_0C code=63 state_check=1 | 100.0 % | 8.68e-06 to 6.364e-05 (14 runs) |  |
| state_dc | at most 1 | 6.383e-05 mV | tt_1p32V_27C code=63 state_check=1 | 100.0 % | 2.454e-06 to 6.383e-05 (14 runs) |  |
| state_noise | at most 1 | 0.01756 mV | ff_1p08V_85C code=60 state_check=1 | 98.2 % | 5.151e-06 to 0.01756 (14 runs) |  |
| state_psrr | at most 1 | 0.01756 mV | ff_1p08V_85C code=60 state_check=1 | 98.2 % | 5.151e-06 to 0.01756 (14 runs) |  |
| state_supply | at most 1 | 7.975e-05 mV | ss_1p32V_0C state_check=1 | 100.0 % | 1.442e-06 to 7.975e-05 (14 runs) |  |
| state_biasstart | at most 1 | 7.726e-05 mV | ss_1p32V_0C state_check=1 | 100.0 % | 1.152e-05 to 7.726e-05 (14 runs) |  |
| state_model | at most 1 | 7.975e-05 mV | ss_1p32V_0C | 100.0 % | 1.442e-06 to 7.975e-05 (15 runs) |  |
| crossing_comp_trip | at least -1.7, at most 1.7 | 0.417 mV | ss_1p08V_0C | 75.5 % | 0.008448 to 0.417 (14 runs) |  |
| crossing_comp_kick | at most 0.5 | 0.1645 mV | ff_1p32V_85C | 67.1 % | 0.01591 to 0.1645 (14 runs) |  |
| crossing_offset_cal | at least -10, at most 10 | 0.977 mV | ff_1p32V_85C_wcs | 90.2 % | -0.5299 to 0.977 (14 runs) |  |
| crossing_trim_margin | at least 3 | 17 LSB | ss_1p08V_0C | 466.7 % | 17 to 30 (14 runs) |  |

Figures at each end, the `at` points of a row joined by a slash (bias_startup: 1 us / 100 us ramp; slot_settle:
code 0 / 16; noise_codes: code 3 / 60):

| end | function | bias_startup | lsb | dark_mid | slot_settle | crossing_offset_cal | noise_codes | model_track |
|---|---|---|---|---|---|---|---|---|
| ss_1p08V_0C | 273.1 | 5.323 / 0 | 1.53 | -13.93 | 3.028 / 2.649 | 0.205 | 11.52 / 16.43 | 2.19 |
| ss_1p08V_85C | 341.9 | 4.257 / 0 | 1.911 | 7.158 | 3.079 / 2.754 | -0.4883 | 10.91 / 15.77 | 2.424 |
| ss_1p32V_0C | 276.6 | 6.571 / 0 | 1.554 | -11.2 | 3.015 / 2.676 | -0.007929 | 11.6 / 16.57 | 2.175 |
| ss_1p32V_85C | 346.7 | 6.283 / 0 | 1.94 | 9.364 | 3.152 / 2.898 | -0.08929 | 11 / 15.96 | 2.346 |
| ff_1p08V_0C | 220.7 | 4.455 / 0 | 1.668 | -7.649 | 1.919 / 1.665 | -0.5299 | 10.67 / 17.96 | 1.463 |
| ff_1p08V_85C | 281.5 | 6.971 / 0 | 2.112 | 12.61 | 2.064 / 1.806 | 0.4535 | 10.28 / 17.39 | 1.697 |
| ff_1p32V_0C | 223 | 3.138 / 0 | 1.691 | -5.37 | 1.91 / 1.686 | 0.03627 | 10.78 / 18.17 | 1.46 |
| ff_1p32V_85C | 284.3 | 3.845 / 0 | 2.14 | 14.45 | 2.06 / 1.824 | 0.1193 | 10.37 / 17.57 | 1.662 |
| tt_1p08V_27C | 265.2 | 3.466 / 0 | 1.703 | -4.114 | 2.45 / 2.154 | 0.4811 | 10.83 / 16.72 | 1.843 |
| tt_1p32V_27C | 268.2 | 5.15 / 0 | 1.728 | -1.777 | 2.497 / 2.273 | -0.5297 | 10.92 / 16.92 | 1.852 |
| tt_1p20V_0C | 246.7 | 4.282 / 0 | 1.595 | -10.02 | 2.413 / 2.13 | 0.3486 | 11.04 / 17.02 | 1.758 |
| tt_1p20V_85C | 313.1 | 3.346 / 0 | 2.014 | 10.63 | 2.518 / 2.257 | 0.4597 | 10.56 / 16.45 | 2.022 |
| ss_1p08V_0C_bcs | 247.7 | 3.632 / 0 | 1.857 | -1.25 | 1.95 / 1.718 | 0.4007 | 11.49 / 19.03 | 1.763 |
| ff_1p32V_85C_wcs | 310.4 | 4.89 / 0 | 1.753 | 4.99 | 3.112 / 2.852 | 0.977 | 10.22 / 15.07 | 2.114 |


- Every binding and own row is met at every end. The span keeps 220.7 mV at ff_1p08V_0C (10.4 %), the bias
  starts within 6.97 us at worst (ff_1p08V_85C), and `model_track` keeps 19 % at its worst end, ss_1p08V_85C,
  where it missed (3.04 %) before the model's fall slew.
- **noise_codes at ss_1p08V_0C_bcs, code 60: 19.03 pA/rtHz, 4.9 % of margin** (18.50 before the Rt change). The
  passives' corner is a corner's own, which `at` on a sign-off corner cannot reach, so this end is held by a
  configuration of its own, `signoff/ends.toml` (row `noise_codes_bcs`, at most 20), which CI runs with the others.
- **psrr_stretch**, a stretch row, misses at 7 of the 14 ends (32.40 dB at worst, ss_1p08V_0C_bcs); it was
  33.44 dB there before the Rt change, and the output ripple scales with Rt. It is listed in `signoff/pending`.
- `model_track` was missed at ss_1p08V_85C (3.04 %) and is held there by the own row `model_track_hot`
  (`doc/notes/model.md`); `function` at fast and cold and `bias_startup` at ff_1p08V_85C are held by the own rows
  with samples named above. Every other row keeps at least 7.8 % of its limit at every end (`cal_cycles`, set by
  the logic's timing; `linearity_stretch` 8.4 %, a stretch row).

## First run (before the change of Rt, vref and the bias's start-up)

`make crossings` at commit a270c91: the design of 1000eb6, with the state checks, `compos` by a binary search
and `slot_settle` at the comparator's gates. Every row's worst end over the
fourteen corners, with its margin as a share of the limit (a limit of 0 has none):

| row | figure | limit | worst value | worst end | margin | range | |
|---|---|---|---|---|---|---|---|
| function_typical | `frontend.span_mv` | at least 200 | 198.2 mV | ff_1p08V_0C | -0.9 % | 198.2 to 314.3 (14 runs) | missed |
| function | `frontend.span_mv` | at least 200 | 198.2 mV | ff_1p08V_0C | -0.9 % | 198.2 to 314.3 (14 runs) | missed |
| linearity | `dc.lin_pct_fs` | at most 1.5 | 0.4283 % FS | ff_1p32V_85C | 71.4 % | 0.21 to 0.4283 (14 runs) |  |
| psrr | `psrr.psrr_db` | at least 24 | 33.44 dB | ss_1p08V_0C_bcs | 39.3 % | 33.44 to 36.96 (14 runs) |  |
| bandwidth | `ac.bw_khz` | at least 200 | 248 kHz | ss_1p08V_85C iin_ua=20 | 24.0 % | 248 to 618.7 (28 runs) |  |
| noise | `noise.in_pa_rthz` | at most 20 | 14.04 pA/rtHz | ss_1p08V_0C_bcs | 29.8 % | 11.81 to 14.04 (14 runs) |  |
| cal_cycles | `frontend.cal_cycles` | at most 64 | 59 cycles | ss_1p08V_0C | 7.8 % | 59 to 59 (14 runs) |  |
| supply_current | `supply.idd_ua` | at most 100 | 69.32 uA | ff_1p32V_85C | 30.7 % | 53.96 to 69.32 (14 runs) |  |
| phase_margin | `loop.pm_deg` | at least 50 | 77.65 deg | ff_1p08V_0C iin_ua=1 | 55.3 % | 77.65 to 89.02 (28 runs) |  |
| bias_startup | `biasstart.start_us` | at most 10 | 9.498 us | ff_1p08V_85C ramp_us=1 | 5.0 % | 0 to 9.498 (28 runs) | 5 % |
| model_gain | `model.gain_err_pct` | at most 3 | 2.005 % | ss_1p08V_85C | 33.2 % | 0.6356 to 2.005 (14 runs) |  |
| linearity_stretch (stretch) | `dc.lin_pct_fs` | at most 0.5 | 0.4283 % FS | ff_1p32V_85C | 14.3 % | 0.21 to 0.4283 (14 runs) |  |
| psrr_stretch (stretch) | `psrr.psrr_db` | at least 34 | 33.44 dB | ss_1p08V_0C_bcs | -1.7 % | 33.44 to 36.96 (14 runs) | missed |
| pd_follow | `psrr.pd_follow` | at most 0.15 | 0.01824  | ss_1p08V_85C | 87.8 % | 0.008257 to 0.01824 (14 runs) |  |
| dac_droop | `dc.dac_droop_lsb` | at most 0.25 | 0.03214 LSB | ff_1p32V_85C_wcs | 87.1 % | 0.01546 to 0.03214 (14 runs) |  |
| dark_mid | `dc.dark_mid_lsb` | at least -20, at most 20 | 17.35 LSB | ff_1p32V_85C | 13.2 % | -10.8 to 17.35 (14 runs) |  |
| lsb | `dc.lsb_mv` | at most 2.5 | 1.938 mV | ff_1p32V_85C | 22.5 % | 1.397 to 1.938 (14 runs) |  |
| strobe_margin | `frontend.strobe_margin_cycles` | at least 1 | 23 cycles | ff_1p08V_85C | 2200.0 % | 23 to 29 (14 runs) |  |
| ibias_end | `biasstart.ibias_end_ua` | at least 5.1 | 11.47 uA | ss_1p08V_0C ramp_us=100 | 124.8 % | 11.47 to 16.63 (28 runs) |  |
| bias_supply_sens | `biasstart.vdd_sens_pct` | at most 0.1 | 0.08106 %/% | ff_1p32V_85C_wcs ramp_us=1 | 18.9 % | 0.0668 to 0.08106 (14 runs) |  |
| startup_end | `biasstart.startup_end_na` | at most 103 | 64.04 nA | ff_1p32V_85C_wcs ramp_us=1 | 37.8 % | 19.32 to 64.04 (28 runs) |  |
| bandwidth_dark | `ac.bw_khz` | at least 200 | 322.1 kHz | ss_1p08V_85C code=0 iin_ua=0 | 61.1 % | 322.1 to 615.5 (28 runs) |  |
| phase_margin_dark | `loop.pm_deg` | at least 50 | 70.31 deg | ff_1p08V_0C code=0 iin_ua=0 | 40.6 % | 70.31 to 82.18 (28 runs) |  |
| step_overshoot | `step.overshoot_pct` | at most 10 | 0.1078 % | ss_1p08V_85C code=0 | 98.9 % | 0 to 0.1078 (28 runs) |  |
| step_settle | `step.settle_us` | at most 4 | 1.905 us | ss_1p08V_85C code=0 | 52.4 % | 1.065 to 1.905 (28 runs) |  |
| slot_settle | `settle.settle_us` | at most 4 | 3.053 us | ff_1p32V_85C_wcs code=0 | 23.7 % | 1.623 to 3.053 (28 runs) |  |
| dac_settle | `frontend.dac_margin_cycles` | at least 1 | 11 cycles | ff_1p08V_85C | 1000.0 % | 11 to 19 (14 runs) |  |
| raw_settle | `frontend.raw_margin_cycles` | at least 0 | 1 cycles | ff_1p08V_85C | - | 1 to 9 (14 runs) | 1 cycle |
| rin | `ac.rin_ohm` | at most 500 | 179.9 Ohm | ff_1p32V_85C_wcs iin_ua=1 | 64.0 % | 34.34 to 179.9 (53 runs) |  |
| node_margin | `loop.pm_deg` | at least 50 | 84.03 deg | ff_1p32V_0C iin_ua=1 probe=1 | 68.1 % | 84.03 to 89.31 (28 runs) |  |
| node_margin_dark | `loop.pm_deg` | at least 50 | 76.29 deg | ff_1p08V_0C code=0 iin_ua=0 probe=1 | 52.6 % | 76.29 to 87.08 (28 runs) |  |
| node_margin_codes | `loop.pm_deg` | at least 50 | 87.97 deg | ff_1p32V_0C code=60 iin_ua=20 probe=1 | 75.9 % | 87.97 to 89.43 (14 runs) |  |
| linearity_codes | `dc.lin_pct_fs` | at most 1.5 | 1.377 % FS | ss_1p08V_0C code=3 | 8.2 % | 0.4729 to 1.377 (28 runs) |  |
| psrr_codes | `psrr.psrr_db` | at least 24 | 32.01 dB | ss_1p08V_0C_bcs code=60 | 33.4 % | 32.01 to 38.37 (28 runs) |  |
| noise_codes | `noise.in_pa_rthz` | at most 20 | 18.5 pA/rtHz | ss_1p08V_0C_bcs code=60 | 7.5 % | 10.19 to 18.5 (28 runs) |  |
| phase_margin_codes | `loop.pm_deg` | at least 50 | 84.27 deg | ff_1p08V_0C code=3 iin_ua=20 | 68.5 % | 84.27 to 91.73 (28 runs) |  |
| state_ac | `ac.state_mv` | at most 1 | 7.536e-05 mV | ff_1p32V_85C code=63 iin_ua=0 state_check=1 | 100.0 % | 5.508e-06 to 7.536e-05 (14 runs) |  |
| state_loop | `loop.state_mv` | at most 1 | 8.755e-05 mV | ff_1p32V_85C_wcs code=63 iin_ua=0 state_check=1 | 100.0 % | 3.642e-06 to 8.755e-05 (14 runs) |  |
| state_step | `step.state_mv` | at most 1 | 9.368e-05 mV | ff_1p32V_85C code=63 state_check=1 | 100.0 % | 5.966e-06 to 9.368e-05 (14 runs) |  |
| state_dc | `dc.state_mv` | at most 1 | 9.385e-05 mV | ff_1p32V_85C_wcs code=63 state_check=1 | 100.0 % | 4.436e-06 to 9.385e-05 (14 runs) |  |
| state_noise | `noise.state_mv` | at most 1 | 0.01767 mV | ff_1p08V_85C code=60 state_check=1 | 98.2 % | 2.676e-06 to 0.01767 (14 runs) |  |
| state_psrr | `psrr.state_mv` | at most 1 | 0.01767 mV | ff_1p08V_85C code=60 state_check=1 | 98.2 % | 2.676e-06 to 0.01767 (14 runs) |  |
| state_supply | `supply.state_mv` | at most 1 | 5.871e-05 mV | ss_1p32V_85C state_check=1 | 100.0 % | 3.022e-06 to 5.871e-05 (14 runs) |  |
| state_biasstart | `biasstart.state_mv` | at most 1 | 6.052e-05 mV | ss_1p32V_0C state_check=1 | 100.0 % | 3.851e-06 to 6.052e-05 (14 runs) |  |
| crossing_comp_trip | `compos.offset_mv` | at least -1.7, at most 1.7 | 0.311 mV | ss_1p08V_0C | 81.7 % | 0.05195 to 0.311 (14 runs) |  |
| crossing_comp_kick | `compos.kick_diff_mv` | at most 0.5 | 0.1637 mV | ff_1p32V_85C | 67.3 % | 0.02571 to 0.1637 (14 runs) |  |
| crossing_offset_cal | `frontend.offset_cal_mv` | at least -10, at most 10 | -0.5815 mV | ss_1p08V_0C_bcs | 94.2 % | -0.5815 to 0.5755 (14 runs) |  |
| crossing_trim_margin | `frontend.trim_margin_lsb` | at least 3 | 14 LSB | ff_1p32V_85C | 366.7 % | 14 to 30 (14 runs) |  |

`function_typical` runs at every end because `--corner` replaces its one corner, so it repeats `function`.

Key figures at each end (the same run):

| end | span (mV) | bias_startup, 1 us ramp (us) | lsb (mV) | dark_mid (LSB) | slot_settle, code 0 / 16 (us) | offset_cal, nominal (mV) | code |
|---|---|---|---|---|---|---|---|
| ss_1p08V_0C | 248.0 | 6.90 | 1.397 | -10.80 | 3.017 / 2.666 | 0.452 | 43 |
| ss_1p08V_85C | 310.7 | 7.07 | 1.745 | 10.45 | 3.013 / 2.689 | 0.063 | 21 |
| ss_1p32V_0C | 250.8 | 7.68 | 1.417 | -8.09 | 2.954 / 2.608 | 0.240 | 40 |
| ss_1p32V_85C | 314.3 | 6.51 | 1.769 | 12.65 | 3.010 / 2.717 | 0.389 | 19 |
| ff_1p08V_0C | 198.2 | 5.20 | 1.513 | -4.98 | 1.882 / 1.623 | 0.576 | 37 |
| ff_1p08V_85C | 253.2 | 9.50 | 1.914 | 15.50 | 2.021 / 1.762 | 0.097 | 16 |
| ff_1p32V_0C | 200.1 | 2.76 | 1.532 | -2.70 | 1.873 / 1.640 | -0.398 | 34 |
| ff_1p32V_85C | 255.6 | 7.25 | 1.938 | 17.35 | 2.061 / 1.850 | -0.247 | 14 |
| tt_1p08V_27C | 239.4 | 5.08 | 1.551 | -1.10 | 2.400 / 2.101 | 0.559 | 33 |
| tt_1p32V_27C | 241.9 | 5.55 | 1.571 | 1.23 | 2.393 / 2.125 | -0.383 | 30 |
| tt_1p20V_0C | 222.6 | 5.41 | 1.451 | -7.10 | 2.365 / 2.076 | 0.282 | 39 |
| tt_1p20V_85C | 282.7 | 6.37 | 1.831 | 13.73 | 2.465 / 2.201 | 0.544 | 18 |
| ss_1p08V_0C_bcs | 222.8 | 4.26 | 1.681 | 1.14 | 1.885 / 1.636 | -0.582 | 30 |
| ff_1p32V_85C_wcs | 281.3 | 4.98 | 1.601 | 8.59 | 3.053 / 2.789 | 0.282 | 23 |

## Misses and thin margins of the first run

- **function at ff_1p08V_0C: 198.17 mV against 200** (and 200.08 mV at ff_1p32V_0C, 0.04 % of margin). The
  triode pair's Rt is lowest at fast and cold. This is the design review's G1, which the change of Rt answers.
- **bias_startup at ff_1p08V_85C: 9.50 us of 10** on the 1 us ramp, 5.0 % of margin (G5).
- **psrr_stretch at ss_1p08V_0C_bcs: 33.44 dB against 34**, a stretch row, which gates nothing.
- **raw_settle at ff_1p08V_85C: 1 cycle** against its limit of 0: the raw-offset window starts one cycle after
  the DAC has settled to 1/4 LSB.
- Between 5 and 10 %: `noise_codes` 18.50 pA/rtHz at ss_1p08V_0C_bcs, code 60 (7.5 %), `cal_cycles` 59 of 64 at
  every end (7.8 %, set by the logic's timing), `linearity_codes` 1.377 % FS at ss_1p08V_0C, code 3 (8.2 %, a
  sign-off corner).
- Every other row keeps at least 13 % of its limit at every end. The state checks read at most 0.018 mV (`vbp`
  creeping by 17 uV in 20 us at ff_1p08V_85C), and `slot_settle`, now timed at the comparator's gates, is
  longest with the `wcs` passives at ff_1p32V_85C_wcs, 3.05 us of 4.

The rows with less than 5 % at an end, for CI at that end (`at = {vdd = ..., temp = ...}` on the sign-off corner
of the same process, reading an `_end` bench): `function` at ff/1.08 V/0 °C and ff/1.32 V/0 °C, and
`bias_startup` at ff/1.08 V/85 °C.

## Mended on the way

- **loop at ss_1p08V_0C_bcs, 20 uA, both probes: no value** (an earlier run). The operating point did not
  converge (gmin and source stepping failed, every node NaN). The bench starts the comparator's SR latch from one
  of its two states (`.nodeset`), and every loop row has since been met at every crossing.
- **supply at ss_1p08V_85C: no value** (an earlier run). 'Timestep too small' 36 ns after the first strobe, in
  the comparator's regeneration, the stop that `compos` met (`doc/notes/comparator.md`). The bench sets the same
  step control (`chgtol=1e-16 trtol=1`). At ff_1p08V_85C it still takes 221 s against 30 to 50 s elsewhere.
- **noise_codes at ss_1p08V_0C_bcs, code 60: 20.008 pA/rtHz against 20** (an earlier run, three recorded
  attempts in `doc/notes/noise-codes.md`). Met since the DAC's sixteen reference diodes divided the reference's
  noise gain at code 60 by four, 18.50 pA/rtHz in the run above.
- **Rows held at one end repeated at every corner named.** `signoff sim signoff/transresistor.toml frontend
  --corner tt_1p20V_27C` also ran `dac_settle_hot` and `raw_settle_hot` at tt with temp 85, because `--corner`
  replaces each row's corners. At the crossings that would have run the whole circuit twice at every end. Those
  rows now read `frontend_end` and `settle_end`.
