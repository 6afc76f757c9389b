# Crossings

The sign-off corners are tt_1p20V_27C, ss_1p08V_0C and ff_1p32V_85C. The crossings are the other ends of the
specification's ranges: slow and fast at 1.08 V and 85 °C, fast at 1.32 V and 0 °C, typical at both supply ends,
and the MOS corners each with the other extreme of the passives (ss with the passives' `bcs` models, ff with
their `wcs` models). They are defined in `bench/crossings.toml`, which includes the sign-off
configuration, so every row runs with its own `at` sweep on the extracted `tr_core` and `tr_trimdac` and on the
schematics of `tr_bias` and `tr_comp`. Nominal devices (`--samples 0`); the frontend bench (offset_cal,
cal_cycles, strobe_margin, trim_margin) is the whole circuit, not a block's bench, and was not run here.

## Every block drawn, with the DAC's sixteen reference diodes

After the trim DAC took sixteen reference diodes fed 1.96 uA and the bias and the comparator were drawn, we reran
the benches that this change bears on at the seven crossings, with all four blocks extracted:
`signoff sim CONFIG frontend biasstart noise --corner $X --samples 0 -j 4`, where CONFIG was a scratch copy of
`signoff/transresistor.toml` (not kept) with the seven corners of `bench/crossings.toml` added and without the
faults and the frontend rows that set their own corners or `at` (ripple phases, hot rows), so that the whole
circuit runs once a crossing.

| crossing | bias_startup, 1 us ramp | dac_settle (cycles) | raw_settle (cycles) | dac_lag_lsb | offset_cal | span | noise_codes, code 60 |
|---|---|---|---|---|---|---|---|
| ss_1p08V_85C | 7.07 us | 14 | 4 | 0.090 | 0.06 mV | 310.7 mV | 15.38 pA/rtHz |
| ff_1p08V_85C | 9.50 us | 11 | 1 | 0.076 | 0.10 mV | 253.2 mV | 16.90 pA/rtHz |
| ff_1p32V_0C | 2.76 us | 19 | 9 | 0.098 | -0.40 mV | 200.1 mV | 17.65 pA/rtHz |
| tt_1p08V_27C | 5.08 us | 16 | 6 | 0.082 | 0.56 mV | 239.4 mV | 16.26 pA/rtHz |
| tt_1p32V_27C | 5.55 us | 15 | 5 | 0.107 | -0.38 mV | 241.9 mV | 16.46 pA/rtHz |
| ss_1p08V_0C_bcs | 4.26 us | 16 | 6 | 0.071 | -0.58 mV | 222.8 mV | 18.50 pA/rtHz |
| ff_1p32V_85C_wcs | 4.98 us | 17 | 7 | 0.121 | 0.28 mV | 281.3 mV | 14.67 pA/rtHz |

- The search decides on a settled DAC at every crossing: the first strobe comes 11 to 19 cycles after the DAC's
  current is within 1/4 LSB, and the raw-offset window starts 1 to 9 cycles after it. `cal_cycles` is 59 at
  every crossing.
- `bias_startup` is longest at ff_1p08V_85C, 9.50 us on the 1 us ramp against 10 (6.94 us before the change, with
  the bias a schematic). With the bias as its schematic it reads 8.41 us there, so the larger DAC leg on the
  multiplier's PMOS line adds about 1.5 us and the drawn bias's wiring about 1.1 us. At ss_1p08V_0C, a sign-off
  corner, it reads 6.90 us (5.73 us in the last CI run). `ibias_end` is at least 11.62 uA and `startup_end` at
  most 64.0 nA over the crossings, and `bias_supply_sens` at most 0.081 %/%.
- `noise_codes` at ss_1p08V_0C_bcs, code 60, now reads 18.50 pA/rtHz (20.008 before): sixteen reference diodes
  divide the reference's noise gain at code 60 by four. The worst `noise` over the crossings is 14.04 pA/rtHz.
- The span of the whole circuit is smallest at ff_1p32V_0C, 200.08 mV against the function row's 200, where the
  triode pair is strongest. This crossing was not run with the frontend bench before; the dc bench's span there
  is in the table below.

The table below is the earlier run, before this change.

## Commands

```
X=ss_1p08V_85C,ff_1p08V_85C,ff_1p32V_0C,tt_1p08V_27C,tt_1p32V_27C,ss_1p08V_0C_bcs,ff_1p32V_85C_wcs
signoff sim bench/crossings.toml dc ac loop psrr noise settle step biasstart supply --corner $X --samples 0 -j 7
signoff sim bench/crossings.toml compos --corner $X --samples 0 -j 7
signoff sim bench/crossings.toml loop supply --corner $X --samples 0 -j 8      # after the mends below
```

Run on 2026-12-25 on the design as it stands (the first line 16 min on 8 cores, the second 3 min on 7). The
comparator's sign-off rows all take mismatch samples, so the crossings configuration adds two nominal rows on the
same figures (`crossing_comp_trip`, `crossing_comp_kick`).

## Results

Worst crossing of each row, with the range over the seven crossings (the rows' own `at` sweeps included).

| row | figure | worst crossing | value | range over the crossings | limit | verdict |
|---|---|---|---|---|---|---|
| linearity | `dc.lin_pct_fs` | ff_1p08V_85C | 0.3925 % FS | 0.2085 to 0.3925 (7 runs) | at most 1.5 | met |
| psrr | `psrr.psrr_db` | ss_1p08V_0C_bcs | 34.08 dB | 34.09 to 36.98 (7 runs) | at least 24 | met |
| bandwidth | `ac.bw_khz` | ss_1p08V_85C iin_ua=20 | 249.8 kHz | 249.8 to 624.4 (14 runs) | at least 200 | met |
| noise | `noise.in_pa_rthz` | ss_1p08V_0C_bcs | 14.62 pA/rtHz | 12.32 to 14.62 (7 runs) | at most 20 | met |
| supply_current | `supply.idd_ua` | ff_1p32V_0C | 67.07 uA | 53.12 to 67.07 (7 runs) | at most 100 | met |
| phase_margin | `loop.pm_deg` | ff_1p08V_85C iin_ua=1 | 77.51 deg | 77.51 to 89 (14 runs) | at least 50 | met |
| bias_startup | `biasstart.start_us` | ff_1p08V_85C ramp_us=1 | 6.939 us | 0 to 6.939 (14 runs) | at most 10 | met |
| linearity_stretch | `dc.lin_pct_fs` | ff_1p08V_85C | 0.3925 % FS | 0.2085 to 0.3925 (7 runs) | at most 0.5 | met |
| psrr_stretch | `psrr.psrr_db` | ss_1p08V_0C_bcs | 34.08 dB | 34.09 to 36.98 (7 runs) | at least 34 | met |
| pd_follow | `psrr.pd_follow` | ss_1p08V_85C | 0.01757 | 0.006841 to 0.01757 (7 runs) | at most 0.15 | met |
| dac_droop | `dc.dac_droop_lsb` | ff_1p32V_85C_wcs | 0.0321 LSB | 0.01624 to 0.0321 (7 runs) | at most 0.25 | met |
| dark_mid | `dc.dark_mid_lsb` | ff_1p08V_85C | 15.49 LSB | -2.729 to 15.49 (7 runs) | at least -20, at most 20 | met |
| lsb | `dc.lsb_mv` | ff_1p08V_85C | 1.91 mV | 1.53 to 1.91 (7 runs) | at most 2.5 | met |
| ibias_end | `biasstart.ibias_end_ua` | ss_1p08V_85C ramp_us=100 | 10.36 uA | 10.36 to 14.68 (14 runs) | at least 5.1 | met |
| bias_supply_sens | `biasstart.vdd_sens_pct` | ff_1p32V_85C_wcs ramp_us=1 | 0.0858 %/% | 0.07175 to 0.0858 (7 runs) | at most 0.1 | met |
| startup_end | `biasstart.startup_end_na` | ff_1p32V_85C_wcs ramp_us=1 | 64 nA | 19.32 to 64 (14 runs) | at most 103 | met |
| bandwidth_dark | `ac.bw_khz` | ss_1p08V_85C code=0 iin_ua=0 | 324.8 kHz | 324.8 to 621.9 (14 runs) | at least 200 | met |
| phase_margin_dark | `loop.pm_deg` | ff_1p32V_0C code=0 iin_ua=0 | 70.39 deg | 70.39 to 81.84 (14 runs) | at least 50 | met |
| step_overshoot | `step.overshoot_pct` | ss_1p08V_85C code=0 | 0.1394 % | 0 to 0.1394 (14 runs) | at most 10 | met |
| step_settle | `step.settle_us` | ss_1p08V_85C code=0 | 1.879 us | 1.048 to 1.879 (14 runs) | at most 4 | met |
| slot_settle | `settle.settle_us` | ss_1p08V_85C code=0 | 2.495 us | 1.447 to 2.495 (14 runs) | at most 4 | met |
| slot_settle_hot | `settle.settle_us` | ss_1p08V_85C code=0 temp=85 | 2.495 us | 1.612 to 2.495 (14 runs) | at most 4 | met |
| rin | `ac.rin_ohm` | ff_1p32V_85C_wcs iin_ua=1 | 179.9 Ohm | 34.35 to 179.9 (26 runs) | at most 500 | met |
| node_margin | `loop.pm_deg` | ff_1p32V_0C iin_ua=1 probe=1 | 84.04 deg | 84.04 to 89.32 (14 runs) | at least 50 | met |
| node_margin_dark | `loop.pm_deg` | ff_1p32V_0C code=0 iin_ua=0 probe=1 | 76.33 deg | 76.33 to 87.11 (14 runs) | at least 50 | met |
| node_margin_codes | `loop.pm_deg` | ff_1p32V_0C code=60 iin_ua=20 probe=1 | 87.98 deg | 87.98 to 89.44 (7 runs) | at least 50 | met |
| linearity_codes | `dc.lin_pct_fs` | ff_1p32V_85C_wcs code=3 | 1.274 % FS | 0.4715 to 1.274 (14 runs) | at most 1.5 | met |
| psrr_codes | `psrr.psrr_db` | ss_1p08V_0C_bcs code=60 | 33.43 dB | 33.43 to 38.3 (14 runs) | at least 24 | met |
| noise_codes | `noise.in_pa_rthz` | ss_1p08V_0C_bcs code=60 | 20.01 pA/rtHz | 10.19 to 20.01 (14 runs) | at most 20 | missed |
| phase_margin_codes | `loop.pm_deg` | ff_1p32V_0C code=3 iin_ua=20 | 84.27 deg | 84.27 to 91.74 (14 runs) | at least 50 | met |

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

- **noise_codes at ss_1p08V_0C_bcs, code 60: 20.008 pA/rtHz against 20** (met since the DAC's sixteen reference
  diodes: 18.50, above). 0.04% over, at the slow corner with the
  passives at their `bcs` end; the same corner with `wcs` passives (ss_1p08V_0C, sign-off) reads less, and
  which passive moves it was not analysed. The row has its three recorded attempts (`doc/notes/noise-codes.md`) and is
  met at the sign-off corners; no fourth attempt was made here. The case stood in `signoff/pending`
  (`noise_codes_crossing`) until the DAC change, because `at` cannot set the passives' corner of a row.
- `psrr_stretch` (a stretch row, at least 34 dB) holds with 0.08 dB to spare at the same crossing.
- `bandwidth` is lowest at ss_1p08V_85C, 20 uA: 249.8 kHz against 200. A run of the same command before the
  comparator's last changes read 276 kHz there; the comparator, which hangs on vout, is the only change between
  the two.

## Mended on the way

- **loop at ss_1p08V_0C_bcs, 20 uA, both probes: no value.** The operating point did not converge (gmin and
  source stepping failed, every node NaN). The bench now starts the comparator's SR latch from one of its two
  states (`.nodeset`), and every loop row is met at every crossing (the `loop` rows above come from
  `signoff sim bench/crossings.toml loop`, rerun after the mend).
- **supply at ss_1p08V_85C: no value.** 'Timestep too small' 36 ns after the first strobe, in the comparator's
  regeneration, the stop that `compos` met (`doc/notes/comparator.md`). The bench now sets the same step control
  (`chgtol=1e-16 trtol=1`); `supply_current` above is from the rerun.
- The start-up branch turns off at every crossing (`startup_end` at most 64 nA, the four-device pull-up's own
  current) and the bias's supply sensitivity stays at most 0.086 %/%.
