# Logic bench of tr_cal

The search logic is checked in Icarus by two testbenches in `tb/`, run by the command bench `logic`
(`tb/logic.py`). `tr_cal_tb` runs whole searches of `rtl/tr_cal.sv` against a behavioural model of the analog
side (`tb/tr_cal_analog.sv`) and checks every output after every clock edge. `tr_cal_reset_tb` counts unknown
output bits once reset has been asserted. Both compile from the sources on every run, so a patched copy of the
RTL is tested without a build step.

## Behavioural analog side

We model the dark level at the output as a straight line in the code, with the comparator reading it at the
strobe. All levels are whole microvolts.

| parameter | value | meaning |
|---|---|---|
| `dark_uv` | set by each case | vout at code 0, half 0 |
| `lsb_uv` | 1400, 1934, 2000, 2500 | vout step of one code (even, so the half cell is exact) |
| half cell | `lsb_uv / 2` | added when `half` is high |
| `vref_uv` | 145500 | comparator reference (the analog benches' vref until it moved to 0.159 V; each case places its dark level against it, so only the difference counts) |
| `offset_uv` | -4500, -1500, 0, 1500, 4500 | comparator input offset, added to vout |
| `TAU_NS` | 300 | vout settling after a code step, first order from the level at the step |
| `DECIDE_NS` | 100 | strobe edge to `cmp` (latch and kit buffer) |

The level rises with the code, as in the circuit. After power-up vout starts from ground and `cmp` is unknown
until the first strobe, so a sample of `cmp` before it would show. The largest step ahead of a strobe is
16 LSB (40 mV at 2.5 mV), and four settling cycles leave 40 mV x exp(-13.3), below 0.1 uV of it, so the
comparator, which reads vout to the nearest microvolt, sees the settled level exactly. The comparator decides
on the rising edge of `cmp_clk` and holds its decision until the next strobe.

## Expected answer

The comparator trips at vref - offset, so we judge the search on that point and not on vref:

- The right code is the largest code whose settled level plus the offset is not above vref, or 0 when every
  level is above it. The trial code of each slot follows from the same decisions.
- A tie (level plus offset exactly equal to vref) reads low, so the trial bit is kept. A case 1 uV below a
  tie must end one code lower.
- When vref sits within the offset of a decision level, the offset decides, and the right answer can be one
  code (with 4.5 mV of offset, up to three codes) away from the offset-free answer. In 672 of the 1096 cases
  the two differ.
- The residue, the level at the final code with the half cell less the trip point, must lie in
  (-LSB/2, +LSB/2]. Against vref it is then within LSB/2 plus the magnitude of the offset. Beyond the range
  the code must stop at 0 with a residue above LSB/2, or at 63 with one of -LSB/2 or below.

## What is checked

Each case asserts reset between clock edges, releases it half a cycle before an edge and runs 4 cycles past
`done`. A case fails on its first fault, and every failing case prints one line with its parameters.

- After every edge n from the release: `code` is 32 before the first slot, then the expected trial code of
  the slot, then the final code from edge 56 on. `half` rises at edge 56 (W + 6 SLOT) and `done` at edge 57.
- `cmp_clk` is high exactly after edges W + 4 + 5k (k = 0 to 5), the last cycle of each slot, and there are
  exactly six rising edges of it in a search.
- No output moves between clock edges, and none is unknown.
- After `done`, `cmp` is toggled every cycle and the result must hold.
- The final code, half and residue are as above, and `done` comes 57 clock edges after the release.

The cases cover every target code and both ends:

| set | LSB (uV) | offset (uV) | trip point, from code 0 | cases |
|---|---|---|---|---|
| every code | 2000 | 0 | t LSB, t LSB + 1 uV, t LSB - 1 uV, t + 1/2 LSB, t = -3 to 66 | 280 |
| offsets and LSBs | 1400, 1934, 2500 | -4500, -1500, 1500, 4500 | one of four kinds in turn, t = -2 to 65 | 816 |

The four kinds of the second set are a tie at the trip point, 1 uV below it, vref on a level (the offset moves
the trip point off it), and vref at mid-code. Of the 1096 cases, 274 are exact ties, 43 lie below the range
and 31 above it. `codes_checked` counts the distinct expected codes of the cases within the range.

## Reset test

`tr_cal_reset_tb` runs three copies of the logic side by side, each with its own clock and a comparator
stand-in whose decisions come from a fixed LFSR. Every input is unknown from time 0. From the first assertion
of `rst_n` on, the outputs are sampled every 100 ns (50 ns clear of the clock edges) and at every change, and
each unknown bit of `code`, `half`, `cmp_clk` and `done` counts towards `reset_x`.

| copy | first reset | again in a search |
|---|---|---|
| reset before the clock | at 20 ns with clock and `cmp` unknown, held over three clock edges | in the strobe cycle of the third slot |
| reset pulse before the clock | from 20 ns to 1 us, the clock starting at 2 us | in the first slot |
| reset after the clock | at 3.3 us, after three edges with `rst_n` unknown | at a rising clock edge in the second slot |

Each copy then runs a search to `done`, is reset and reset again in the middle of a search, and is reset once
more after `done`. `cmp` is made unknown at every assertion. The outputs must read 32, 0, 0, 0 while reset is
low, and `done` must come 57 edges after each release. Those misses are printed as failures and added to the
`failures` figure.

Note that the RTL's `if (cmp)` takes an unknown `cmp` as low in simulation, so a sample of `cmp` before its
strobe would show as a wrong code rather than as an unknown output. A reset that is low from time 0 with no
edge is not tested, because the edge-triggered `always_ff` sees no falling edge of `rst_n` there.

## Results

Clean tree, Icarus 13 (`/usr/local/bin`). The same run with Icarus 12 (`/usr/bin`) gave the same figures.

| figure | value | row |
|---|---|---|
| `failures` | 0 | logic_bench, at most 0 |
| `codes_checked` | 64 | logic_codes, at least 64 |
| `reset_x` | 0 | logic_reset, at most 0 |
| clock edges from reset release to `done` | 57 in every case | |

The frontend bench releases reset at 2.5 us with the clock rising at whole microseconds, so the 57th edge
falls at 59 us. That is the 59 cycles it reads for `cal_cycles` (limit 64 from power-up).

## Planted fault

`tests/faults/logic_keep_bit.patch` writes the next trial bit as a whole-vector update from the old code. That
write comes after the bit clear in the same edge and wins, so a high `cmp` no longer clears bits 5 to 1. On a
copy patched with `patch -p1`, the bench reads `failures = 1033` (of 1096 cases; the 63 that pass end on codes
62 and 63), `codes_checked = 64` and `reset_x = 0`, so logic_bench fails. The `faults` check of `signoff run`
caught it the same way in the CI runs of 23ed8eb and c8cd94b (`logic_bench` 1033).

We also ran edited copies of the RTL under `/tmp` (not kept) to see that each check bites:

| edit | result |
|---|---|
| reset made synchronous | `reset_x` 6327, 33 reset failures |
| `cmp_clk` left out of the reset | `reset_x` 896, 13 reset failures, 1 search failure |
| bit clear removed | 1049 failures |
| strobe one cycle early | 1096 failures |
| half never set | 1096 failures |

## Commands

| command | CPU |
|---|---|
| `build/venv/bin/python tb/logic.py` (clean tree) | 1.7 to 2.4 s over several runs |
| `signoff sim signoff/transresistor.toml logic --corner tt_1p20V_27C` | 4.4 s (3.7 s wall) |
| the fault: `patch -p1 < tests/faults/logic_keep_bit.patch` on a copy of `rtl`, `tb` and `tests`, then `tb/logic.py` there | 2.2 s |

`tb/logic.py` exits non-zero with the reason on stderr when `iverilog` or `vvp` is missing, a source is
missing, a compile fails or reports a construct that it left out ("sorry"), `vvp` fails or prints a line that
is not the bench's, or a result line is missing or unparsed. We ran it once on each of these broken copies, and
each exited with 1 and its reason: no Icarus on `PATH`, the model file removed, a line of garbage appended to
the testbench, `$fatal` in place of `$finish`, the result line misspelt, and a result figure with a letter
after it. The "sorry" path itself was not triggered.

## Failures met, cause and fix

- Icarus 13 returns 1 for `$isunknown` of a concatenation of known signals. The benches pass the bits through a
  function that takes a vector.
- Icarus 12 does not elaborate an array literal (`'{...}`), so the LSBs and offsets of the cases come from
  functions.
- The first reset test counted `done` one edge late, because it read `done` in the same time step as the clock
  edge, before the logic's nonblocking update. It now reads 1 ns after the edge.
- A first case list of 3544 searches took 6 s of CPU; 1096 searches with the same kinds of target in turn take
  under 2 s.
