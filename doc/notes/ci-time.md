# Sign-off time

CI must finish within 30 minutes on this machine (8 cores). The configurations run side by side, and
`transresistor` sets the time: its benches fill every core, and its faults run after them.

## Budget

CPU seconds of each bench in two whole runs of `.ci/run` on a clean clone, summed over its run folders (from
the first file written to the last, so a run that waited for a core counts only its own time):

| bench | runs | b780a85, CPU s | 23ed8eb, CPU s | longest run, 23ed8eb |
|---|---|---|---|---|
| frontend | 43 | 5607 | 4313 | 230 s |
| compos | 30 | 4451 | 1572 | 70 s |
| dc | 9 | 511 | 442 | 102 s |
| psrr | 9 | 448 | 363 | 60 s |
| settle | 8 | 351 | 258 | 44 s |
| loop | 33 | 323 | 238 | 21 s |
| biasstart | 6 | 259 | 250 | 63 s |
| step | 6 | 202 | 169 | 40 s |
| model | 3 | - | 95 | 40 s |
| flow | 1 | - | 79 | 79 s |
| noise, ac, supply, logic | 31 | 166 | 161 | 50 s |

| run | spec of transresistor | faults | whole CI |
|---|---|---|---|
| b780a85 | 1563 s | 83 s (one fault) | 1706 s |
| 23ed8eb | 1019 s | 159 s (three faults) | 1247 s |
| c8cd94b | 1095 s | 155 s (three faults) | 1338 s |

## What changed

- `compos` takes 36 strobes in place of 70, with a 10 ns step limit in place of 2 ns. Its trip points moved by
  their quantisation, at most 0.17 mV (`doc/notes/comparator.md`).
- `frontend` runs with a 50 ns step limit in place of 20 ns. At ss_1p08V_0C, nominal, one run took 83 s in
  place of 96 s, and every figure it prints was the same to the digits shown (cal_cycles 59, offset_raw_mv
  -17.678, offset_cal_mv 0.44329, span_mv 247.94, strobe_margin_cycles 26, trim_margin_lsb 20, code 43, half 1).
  Both runs were `signoff sim signoff/transresistor.toml frontend --corner ss_1p08V_0C --samples 0` from scratch
  configurations, one thread each.
- The model, logic and flow benches came in at about 175 CPU seconds together, and the faults of the triode
  pair and the logic at about 80 s of wall time after the spec check.

The rest of the drop is load: the two runs share the same machine with different work beside them, so the
per-run times of unchanged benches (dc, psrr, loop) moved by 10 to 25 %.

## Every block drawn (c8d2bee)

The CI run of c8d2bee (`.ci/run` on a clean clone with an empty HOME) took 1175 s in all: the spec check of
`transresistor` 1024 s and its three faults 98 s, with the four analog configurations beside it. Every analog
block is extracted, and `frontend` runs 64 times (3 nominal, 30 for `offset_cal`, 10 for `offset_cal_ripple`,
10 for `offset_cal_edge`, 11 at ss, 1.08 V, 85 °C). CPU seconds a bench, measured from each run's command file
to its last file written:

| bench | runs | CPU s | longest run |
|---|---|---|---|
| frontend | 64 | 4758 | 200 s |
| compos | 30 | 1954 | 74 s |
| psrr | 9 | 211 | 28 s |
| step | 6 | 192 | 98 s |
| biasstart | 6 | 188 | 48 s |
| dc | 9 | 180 | 24 s |
| model | 3 | 151 | 58 s |
| settle | 8 | 151 | 20 s |
| loop | 33 | 125 | 5 s |
| flow | 1 | 50 | 50 s |
| supply, ac, noise, logic | 23 | 95 | 37 s |

The frontend runs with all four blocks extracted took no longer a run than the 43 of the earlier run (74 s
against 100 s on average, on a machine less loaded), so the 21 new runs cost about 1600 CPU s and the whole CI
stayed under 20 minutes.

## Benches at the product's cadence and states

Three changes bear on the CI time. Each was measured in scratch runs of the benches named, with all four blocks
extracted and three runs side by side on a machine that other work shared, so a run took about 0.6 of its time in
the CI run of c8d2bee (45.9 s against 74 s for a frontend run).

- `compos` finds the trip point by a binary search of seven strobes at the logic's cadence (40 us) in place of a
  ramp through 36 strobes at 1 MHz (44 us): 22.3 s a run against 75.6 s, 668 CPU s against 2267 over the 30
  runs of the comparator's rows (`doc/notes/comparator.md`).
- The frontend's mismatch runs stop at the photocurrent step (70 us in place of 90 us). Ten samples at
  tt_1p20V_27C took 40.6 s a run against 45.9 s, 11.5 % less, with every figure but the span the same to its
  last digit. The last 20 us hold only 14 % of the record's time points: the power-up, the DAC's settling and
  the search, which every offset row reads, cost the rest.
- Each fixture bench checks its operating point once a corner (`doc/notes/fixture-state.md`): 24 runs of 4.5 to
  14 s, about 170 CPU s.

### Estimate of the whole CI

The transresistor benches from the CPU seconds of the CI run of c8d2bee, with the changes above scaled by the
ratios measured. The rest was measured here with `signoff run CONFIG --only spec` (or `drc,lvs,pex`, or
`faults`) on `-j 3`, and is scaled by the load factor of 1.6:

| part | runs | c8d2bee, CPU s | measured here, CPU s | estimate in CI, CPU s |
|---|---|---|---|---|
| frontend | 64 (4 nominal, 60 with mismatch) | 4758 | | 4230 |
| compos | 30 | 1954 | 668 | 580 |
| state checks | 24 | | 170 | 270 |
| psrr, step, biasstart, dc, model, settle, loop, flow, supply, ac, noise, logic | 98 | 1343 | | 1343 |
| rows of the four analog configurations (`comp` now searched: 166 of them) | | | 662 | 1060 |
| DRC, LVS and extraction of the four blocks, in both configurations | | | about 115 | 185 |
| faults, seven (`comp_shields` 210 measured, the others from their runs' costs) | | | about 520 | 830 |
| sum | | | | 8500 |

The rows still to come add to it: 10 to 20 `dc` runs (about 20 s each in CI) and 10 to 20 `biasstart` runs
(about 31 s each) for the span and the start-up at the ends, 510 to 1020 CPU s, and block benches of the model,
a few hundred CPU s if they cost what `model` does (50 s a corner). The whole is then about 9,300 to 9,800 CPU s,
under 11,000. That leaves 1,200 to 1,700 CPU s, short of the power-down and second-range rows as first drawn
(about 1,100 and 1,400): the frontend's shorter mismatch runs save about 530 CPU s, where the plan counted on
stopping at 66 us to save more, because the time goes into the power-up and the search.

## The whole range (fec7c9f)

`.ci/run` on a clean clone of commit fec7c9f with an empty HOME took 1058 s of wall time on this machine
(8 cores), and bash's `time` around it gave 7,373 s of user and 82 s of system time, 7,455 CPU s for the whole
of CI (build, tests, six configurations and their faults), under the 11,000 that lets a two-core machine finish.
The spec check of `transresistor` took 883 s and its four faults 112 s; the four analog configurations and
`ends` ran beside it. CPU seconds of each bench of `transresistor`, from each run's command file to its last file
written:

| bench | runs | CPU s | longest run |
|---|---|---|---|
| frontend | 53 | 3209 | 155 s |
| biasstart | 29 | 801 | 48 s |
| compos | 30 | 656 | 26 s |
| dc | 32 | 598 | 25 s |
| frontend_end | 11 | 471 | 48 s |
| psrr | 12 | 208 | 24 s |
| step | 9 | 159 | 34 s |
| model, model_end | 4 | 192 | 49 s |
| loop | 36 | 135 | 6 s |
| settle, settle_end | 8 | 140 | 19 s |
| ac, supply, noise | 31 | 142 | 35 s |
| flow, logic | 2 | 47 | 46 s |
| sum | 257 | 6758 | |

- `compos` fell from 1954 to 656 CPU s with the binary search, and the frontend (with `frontend_end`) from
  4758 to 3680 CPU s with its mismatch runs stopped at the step and a machine less loaded than in the run of
  c8d2bee.
- The whole-range rows added 20 `dc` runs (`span_fast_cold`, `span_fast_cold_high`, about 370 CPU s), 20
  `biasstart` runs (`bias_startup_fast_hot`, about 550 CPU s) and one model run (`model_track_hot`, 49 s).
- The state checks are 24 of the runs above, 158 CPU s (the model bench checks its own inside its run).
- That leaves about 3,500 CPU s of the 11,000 for the second range and power-down.
