# Review table

Each fault found in the design review of the plan (R1–R9), and each case of its second review, with the test or run
that answers it and where it stands. Figures are from `signoff run signoff/transresistor.toml` on 2026-12-25, on the
schematic netlists of all four blocks (no block is drawn yet), at tt_1p20V_27C, ss_1p08V_0C and ff_1p32V_85C, unless
a line says otherwise. "Met" means met at all three corners in that run.

## Design review of the plan

| finding | test or run | status |
|---|---|---|
| R1: a PMOS common gate in the input branch ties the input current to VDD | The input device is an NMOS common gate whose source is the photodiode node, gate on a ground-referenced line (`ip/tr_core.spice`, Mcg). Rows `psrr` (≥ 24 dB) and own row `pd_follow` (≤ 0.15), bench `psrr` | met: psrr 38.9 dB worst (ff), pd_follow 0.072 worst (ss) |
| R2: the input-branch stack does not fit at 1.08 V, ss, 0 °C | Mirror diode VSG at 25 uA at ss measured first (`doc/notes/first-measurements.md`: 0.587 V); own row `dac_droop` (≤ 0.25 LSB at code 63), bench `dc` | open: dac_droop 0.070 (tt), 0.072 (ss), **0.457 LSB at ff** — on the pending list; the crossings outside CI are not run yet |
| R3: a fixed vref against a dark level that moves beyond the trim range | Output from a constant-VDS triode pair, its gate taken to vout through a follower of the pair's type and length (no threshold in V_0 to first order). I_fix and ILSB come from the beta multiplier (rsil); the plan's derivation from a replica of the triode device was not built, and the rows below hold without it at the three corners. Own rows `dark_mid` (\|·\| ≤ 20 LSB, bench `dc`) and `trim_margin` (≥ 3 LSB, every mismatch sample, bench `frontend`) | met: dark_mid −12.7 (ss) to +17.5 LSB (ff); trim_margin 13 LSB worst (ff, 10 samples a corner) |
| R4: the offset budget exceeds ±10 mV; the half-LSB cell had no port | Half-LSB cell on `dh` (`tr_trimdac`), `half` from `tr_cal`; `vref` through 1 kΩ with 2 pF. Row `offset_cal` (bench `frontend`, 10 samples a corner); own rows `comp_offset` (sigma ≤ 1.7 mV, bench `compos`) and `lsb` (≤ 2.5 mV, bench `dc`) | offset_cal met: −2.75 to +0.20 mV over 30 samples; lsb met: 2.22 mV worst (ff); comp_offset **open**: one ss sample stops with 'timestep too small', so the row has no value (typical sigma 0.97 mV), and a trial showed the measured trip point moving with the comparator's supply (`doc/notes/comparator.md`) — on the pending list; kickback is not measured alone (pending) |
| R5: `cal_cycles` read the logic's fixed schedule | `meas/post_frontend.py` counts from VDD at 90% to the later of `done` and `vout` settled within ±1 mV of its final dark mean; prints `strobe_margin_cycles`. Row `cal_cycles`, own row `strobe_margin` (≥ 1) | met: cal_cycles 53 (limit 64); strobe_margin 23 cycles |
| R6: `bias_startup` passed when the bias never started | Bench `biasstart` (from `uic`, 1 and 100 us ramps with ripple) prints the end current and the start-up branch's end current. Row `bias_startup`; own rows `ibias_end` (≥ 5.1 uA) and `startup_end` (≤ 103 nA). The planted fault (start-up branch cut, must fail `bias_startup`) | rows met: bias_startup 5.0 us worst (ss, 100 us ramp); ibias_end 8.20 uA worst (ss); startup_end 96.9 nA worst (ff). The planted fault is **not built** (pending, `faults`) |
| R7: the search visits states no bench checks; its slots were too short | I_fix = 3 uA keeps the dark states fast; slots from the measured dark settling (bench `settle`, codes 0 and 16); own rows `bandwidth_dark`, `phase_margin_dark` (dark, codes 0 and 63) and `slot_settle` (≤ 4 us); row `cal_cycles` | met: bandwidth_dark 856 kHz worst (ss, code 0); phase_margin_dark 55.5 deg worst (ff, code 0, read as the angle from −1: `doc/notes/loop-phase-wrap.md`, item `loop_dark_code0` pending); slot_settle 3.56 us worst (ff, code 0; band 0.35 mV, 1/4 of the smallest corner LSB) |
| R8: CI time could pass the 30-minute aim | The frontend bench simulates 90 us and saves only the nodes it needs; the wall time of one `frontend` run and of the whole CI are recorded in `doc/notes/first-measurements.md` | measured: one `frontend` run 53 s wall; whole CI in a clean clone 424 s (aim 30 min) |
| R9: short benches held code 32 only | `{code}` is a deck parameter of `dc`, `ac`, `loop`, `noise`, `psrr`, `settle`, set through kit buffers (`bench/codebuf.spice`); the own rows of R3 and R7 and the code rows below | done; figures as in R3, R7 and case 2 |

## Second review of the plan

| case | test or run | status |
|---|---|---|
| 1: the output branch can't have a triode at tens of mV, a 200 mV output and no threshold in V_0 | Already handled in the core's first cut: one topology, constant small triode VDS (~70 mV, held by the feedback device Mcs), the triode gate taken to vout through a follower Mf of the same type and length as the pair (2 uA, weak inversion; its sink shares the I_fix line). The across-the-triode option was not built. Run: `dc` at tt, 27 → 85 °C, V_D(32) 166 → 193 mV (+13 LSB, inside ±20); rows `dark_mid` and `linearity` at all three corners | met: dark_mid −12.7 to +17.5 LSB; linearity 0.47 % FS worst (ss) |
| 2: linearity is judged at code 32, but calibrated parts work at other codes with less headroom | Own rows at the lowest and highest calibrated codes that trim_margin allows (3 and 60), with the locked limits: `linearity_codes`, `psrr_codes`, `noise_codes`, `phase_margin_codes` (20 uA). At code 60 and 20 uA the input branch carries about 31 uA, above the case's 29 uA | psrr_codes met (33.5 dB worst, ff code 60); phase_margin_codes met (77.9 deg worst); **linearity_codes missed at ss code 3 (1.516 % FS)** and **noise_codes missed at code 60 (23.4 pA/rtHz ff, 21.6 tt, 20.8 ss)** after three recorded attempts (`doc/notes/noise-codes.md`) — both on the pending list |
