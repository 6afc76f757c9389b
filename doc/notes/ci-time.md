# Sign-off time

CI must finish within 30 minutes on this machine (8 cores). The three configurations run side by side, and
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
