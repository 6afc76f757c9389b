# biltrim_transresistor: photocurrent front end for PPG, IHP SG13G2

The IP turns the photocurrent of an optical heart-rate (PPG) photodiode, 0 to 20 uA, into a voltage for an ADC's
sampling capacitor, from one 1.2 V rail. It is a low-voltage feedback transresistor: the photodiode node is held
at a ground-referenced level by a regulated common gate, the whole photocurrent is mirrored into a triode NMOS
pair held at about 70 mV drain-source voltage by a feedback device, and a follower takes the pair's gate voltage
to the output. The transfer is about 12 kohm, with 0.29 to 0.43 % of full scale deviation from a straight line and
about 35 dB of rejection of supply ripple at 100 kHz. At power-up a 6-bit SAR search nulls the dark level against
a reference and centres it with a half-LSB cell, within 64 clock cycles of a 1 MHz clock.

Every figure below names the run that made it and whether it comes from the extracted layout, the schematic or
the behavioural model. The sign-off figures come from one whole run of `.ci/run` on a clean clone of commit
c8d2bee (2026-12-25, 1175 s), in which all five configurations ended in SIGNOFF PASS: every row of the
specification is met at every corner with all four analog blocks drawn and extracted, and all seven planted
faults were caught (the bias's start-up branch cut, the triode pair drawn at half its length, the search's lost
bit clear, two slips in the DAC's layout, an open strap in the bias's resistor and the comparator's paired tracks
without their shields). The curves are drawn from that run's folders by `make figures`.

## Block diagram

```
 vdd ──┬─ tr_bias   beta multiplier (rsil) with start-up ──> vbp, vbd, ibdac
       ├─ tr_core   iin ─> input device (node regulator) ─> PMOS mirror ══> triode pair + feedback device
       │              │                                                      └─ follower ─> vout ─> ADC 2 pF
       │    photodiode 10 pF ‖ 100 MΩ
       │              └─< tr_trimdac  6-bit + half-LSB current sink, code 32 at rest
       ├─ tr_comp   StrongARM: vout against vref ─> cmp
       └─ tr_cal    SAR search logic, 1 MHz ─> d0..d5, dh, cmp_clk, done
```

| block | view | drawn area |
|---|---|---|
| tr_core, transresistor | hand-written SPICE, drawn by a klayout.db script (common-centroid pair and mirror) | 31053 um² |
| tr_trimdac, trim DAC | SPICE typed by a script, drawn (unit cells, sixteen reference diodes in the middle, dummies, ties) | 36801 um² |
| tr_bias, bias | hand-written SPICE, drawn (common-centroid 1:8 pair, interdigitated mirror and legs, rsil serpentine) | 59106 um² |
| tr_comp, comparator | hand-written SPICE, drawn (ABBA input pair, mirrored latch, matched resistors and caps) | 26271 um² |
| tr_cal, search logic | SystemVerilog, through the stock OpenROAD flow | 1978 um² of cells, core 5481 um² |

## Pins

The analog top level (`ip/tr_top.spice`) and the search logic (`rtl/tr_cal.sv`) are delivered as two views that
the integrator connects. The pins of the pair:

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V rail, ground |
| iin | analog input | photodiode cathode; held at 0.19 to 0.30 V |
| vout | analog output | to the ADC's sampling capacitor (2 pF) and the comparator |
| vref | analog input | dark-level target of the search (0.1455 V in every bench, through 1 kohm with 2 pF) |
| clk | input | 1 MHz search clock (to tr_cal) |
| rst_n | input | reset of tr_cal, active low, asserted asynchronously; its release must be synchronous to clk (a reset synchroniser), as the flow's constraints time it; the search starts when it is released |
| done | output | high when the trim code holds |
| cmp_clk, cmp, d0..d5, dh | internal | strobe, decision, trim code and half-LSB bit between tr_cal and tr_top, through kit buffers |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply voltage | 1.08 | 1.20 | 1.32 | V |
| temperature | 0 | 27 | 85 | °C |
| photocurrent | 0 | | 20 | uA |
| photodiode capacitance, shunt resistance | | 10, 100 | | pF, MΩ |
| output load (ADC sampling capacitor) | | 2 | | pF |
| supply source impedance in the benches | | 10 | | Ω |
| search clock | | 1 | | MHz |

The corners of sign-off are tt_1p20V_27C, ss_1p08V_0C (slow MOS and worst-case passives at 1.08 V and 0 °C) and
ff_1p32V_85C (fast MOS and best-case passives at 1.32 V and 85 °C). Mismatch runs take 10 fixed-seed samples.

## Power-up and calibration

After rst_n is released, tr_cal holds code 32 for 26 cycles while the bias and the DAC line settle, then tries
one bit in each 5-cycle slot, MSB first, with the comparator strobed in the slot's last cycle. A decision of
vout above vref clears the trial bit. The half-LSB cell then centres the residue, and done rises 57 cycles after
the release. From power-up the search ends within 59 cycles at every corner, and the dark level is then
within -1.8 to 2.8 mV of vref over every mismatch sample (limit ±10 mV), and within -0.9 to 2.5 mV at slow
process, 1.08 V and 85 °C.

The trim DAC's current is within 1/4 LSB of its end value 13 to 16 cycles before the first strobe at the
sign-off corners (14 at slow, 1.08 V, 85 °C), and 3 to 6 cycles before the ripple period over which the raw
offset is read, so the first decision and the raw offset see a settled DAC (`doc/notes/calibration-timing.md`).

![power-up search](fig_search.png)

The power-up search in the dark with the 20 mV square ripple on the rail: CI run of c8d2bee, `frontend` bench,
tt_1p20V_27C without mismatch, all four blocks extracted, logic as RTL.

![offset over the mismatch samples](fig_offset.png)

Dark level less vref before trim (code 32) and after calibration, 10 mismatch samples a corner: the same run,
`frontend` bench.

## Electrical characteristics

The table gives each row of the sign-off with its limit, the least and greatest value over the corners and
mismatch samples it runs at, and the value at tt_1p20V_27C (a range where the row takes several states or
samples there). In the CI run all four analog blocks are simulated from their capacitance extraction wherever a
bench holds them, and only the kit buffers are schematics. The comparator rows run the comparator alone, with
the bias and a copy of the core's output stage. The schematic column is a separate run of the small-signal and
dc benches with every block a schematic (`signoff sim signoff/transresistor.toml dc ac noise psrr loop step
settle --schematic --samples 0`, at the three corners, on commit 3ae5e9c). The schematics of the drawn blocks
carry no estimated wire loads, so that column has no wiring inside the blocks at all. signoff's own tables call
every row of the models configuration "on the schematic"; its run folders' `cells.spice` show the four blocks
extracted by Magic. The tables are generated by `meas/datasheet_table.py` from the runs' `spec/values.csv`.

The supply current is 60.5 uA at 10 uA input (tt). Noise is from `.noise` with the photocurrent's shot noise
left out, so the clocked comparator's noise is not in it.

| parameter | row | limit | unit | what runs | CI run of c8d2bee: least / typ / greatest | all schematic: least / typ / greatest |
|---|---|---|---|---|---|---|
| Whole circuit after power-up calibration: output span from dark to 20 uA, typical corner | `function_typical` | ≥ 200 | mV | all four blocks extracted | 240.7 / 240.7 / 240.7 | not run |
| Whole circuit after power-up calibration: output span from dark to 20 uA, every corner | `function` | ≥ 200 | mV | all four blocks extracted | 240.7 / 240.7 / 255.6 | not run |
| Dark-level output offset from the target after calibration, fixed-seed mismatch at every corner | `offset_cal` | ≥ -10, ≤ 10 | mV | all four blocks extracted | -1.822 / -1.014 to 2.787 / 2.787 | not run |
| Dark-level output offset from the target before trim (mid-code), reported | `offset_raw` | none (stretch) | mV | all four blocks extracted | -16.31 / -1.028 to 1.588 / 35.07 | not run |
| Deviation from the best-fit line over 0 to 20 uA, share of full scale | `linearity` | ≤ 1.5 | % FS | all four blocks extracted | 0.2947 / 0.2947 / 0.4283 | 0.2946 / 0.2946 / 0.428 |
| Rejection at 100 kHz, supply ripple over output ripple, 10 uA input | `psrr` | ≥ 24 | dB | all four blocks extracted | 34.71 / 35.32 / 35.72 | 34.97 / 35.65 / 36.17 |
| -3 dB bandwidth with the 10 pF photodiode, at 1 uA and 20 uA | `bandwidth` | ≥ 200 | kHz | all four blocks extracted | 295.9 / 356.2 to 488.3 / 511.6 | 313.6 / 374.3 to 502.4 / 525.1 |
| Input-referred current noise at 1 kHz and 10 uA, photocurrent shot noise excluded, from .noise | `noise` | ≤ 20 | pA/rtHz | all four blocks extracted | 12.84 / 12.84 / 13.09 | 12.84 / 12.84 / 13.09 |
| Bias start-up and calibration done, clock cycles from power-up, with 20 mV p-p 100 kHz square ripple on VDD | `cal_cycles` | ≤ 64 | cycles | all four blocks extracted | 59 / 59 / 59 | not run |
| Supply current with 10 uA input, typical corner | `supply_current` | ≤ 100 | uA | all four blocks extracted | 60.47 / 60.47 / 60.47 | not run |
| Phase margin of the transresistor's feedback loop at 1 uA and 20 uA | `phase_margin` | ≥ 50 | deg | all four blocks extracted | 77.73 / 78.99 to 87.2 / 88.72 | 77.34 / 78.57 to 86.64 / 88.22 |
| Beta-multiplier bias within 5% of its final current, us after VDD reaches 90% (0 if earlier), 1 us and 100 us ramps | `bias_startup` | ≤ 10 | us | all four blocks extracted | 0 / 0 to 3.222 / 7.249 | not run |
| Model's gain against the transistors' at the same corner, magnitude of the difference | `model_gain` | ≤ 3 | % | model against the extracted front end | 0.8467 / 1.067 / 1.483 | not run |
| Failures of the self-checking search-logic bench | `logic_bench` | ≤ 0 |  | RTL in Icarus | 0 / 0 / 0 | not run |
| Target trim codes searched and checked by the logic bench | `logic_codes` | ≥ 64 |  | RTL in Icarus | 64 / 64 / 64 | not run |
| Output bits unknown after reset in the Icarus reset test | `logic_reset` | ≤ 0 |  | RTL in Icarus | 0 / 0 / 0 | not run |
| Worst setup slack of the routed search logic at the slow corner, 5% derate | `flow_setup` | ≥ 0 | ns | routed logic, flow's extraction | 798.8 / 798.8 / 798.8 | not run |
| Worst hold slack of the routed search logic at the fast corner, 5% derate | `flow_hold` | ≥ 0 | ns | routed logic, flow's extraction | 0.18 / 0.18 / 0.18 | not run |
| Violations left by the detailed router on the search logic | `flow_route` | ≤ 0 |  | routed logic, flow's extraction | 0 / 0 / 0 | not run |
| Stretch: deviation from the best-fit line at most 0.5% of full scale | `linearity_stretch` | ≤ 0.5 (stretch) | % FS | all four blocks extracted | 0.2947 / 0.2947 / 0.4283 | 0.2946 / 0.2946 / 0.428 |
| Stretch: rejection at 100 kHz at least 34 dB | `psrr_stretch` | ≥ 34 (stretch) | dB | all four blocks extracted | 34.71 / 35.32 / 35.72 | 34.97 / 35.65 / 36.17 |
| R1: photodiode-node ripple over VDD ripple at 100 kHz, 10 uA (ground-referenced input device) | `pd_follow` | ≤ 0.15 |  | all four blocks extracted | 0.00961 / 0.01144 / 0.01459 | 0.006101 / 0.007856 / 0.01078 |
| R2: trim DAC current change at code 63 between 0 and 20 uA of photocurrent (headroom of the input stack) | `dac_droop` | ≤ 0.25 | LSB | all four blocks extracted | 0.01954 / 0.02065 / 0.02293 | 0.01998 / 0.02065 / 0.02299 |
| R3: dark level at code 32 less the fixed vref, in LSB (trim range kept for mismatch and margin) | `dark_mid` | ≥ -20, ≤ 20 | LSB | all four blocks extracted | -10.8 / 0.1287 / 17.35 | -10.8 / 0.1294 / 17.36 |
| R3: distance of the calibrated code from either end of the trim range, every mismatch sample | `trim_margin` | ≥ 3 | LSB | all four blocks extracted | 13 / 29 to 31 / 31 | not run |
| R4: output step of one trim LSB (the half-LSB centring then leaves at most 1.25 mV) | `lsb` | ≤ 2.5 | mV | all four blocks extracted | 1.397 / 1.561 / 1.938 | 1.397 / 1.561 / 1.938 |
| R4: comparator offset sigma, input pair and latch together, fixed-seed mismatch | `comp_offset` | sigma: ≤ 1.7 | mV | comparator and bias extracted, a copy of the output stage | 0.705 / 0.705 / 0.9151 | not run |
| D2: mean in-circuit trip point with inp on the output stage; its systematic part within one sigma budget | `comp_trip` | mean: ≥ -1.7, ≤ 1.7 | mV | comparator and bias extracted, a copy of the output stage | 0.3752 / 0.6175 / 1.063 | not run |
| D2: differential kick at the pair's gates from the strobe edge to the decision, every sample | `comp_kick` | ≤ 0.5 | mV | comparator and bias extracted, a copy of the output stage | 0.0581 / 0.1479 to 0.1862 / 0.4342 | not run |
| R5: first strobe after the bias is within 5% of its end value | `strobe_margin` | ≥ 1 | cycles | all four blocks extracted | 26 / 29 / 29 | not run |
| R6: bias block's end current, at least half of its typical design value (10.3 uA) | `ibias_end` | ≥ 5.1 | uA | all four blocks extracted | 11.47 / 13.65 to 13.65 / 16.63 | not run |
| D5: relative change of the bias block's supply current over the relative change of VDD, 1.14 to 1.26 V at DC | `bias_supply_sens` | ≤ 0.1 | %/% | all four blocks extracted | 0.06817 / 0.07092 / 0.07969 | not run |
| R6: start-up branch current at the end, at most 1% of the bias's typical design value | `startup_end` | ≤ 103 | nA | all four blocks extracted | 23.99 / 35.96 to 35.96 / 59.53 | not run |
| R7, R9: -3 dB bandwidth in the dark at the ends of the trim range, states the search visits | `bandwidth_dark` | ≥ 200 | kHz | all four blocks extracted | 396.8 / 430.3 to 482.7 / 505.7 | 405.6 / 438.6 to 500.2 / 522.6 |
| R7, R9: phase margin of the transfer loop in the dark at the ends of the trim range | `phase_margin_dark` | ≥ 50 | deg | all four blocks extracted | 70.93 / 71.79 to 81.08 / 82.08 | 70.34 / 71.15 to 80.63 / 81.97 |
| D3: overshoot of vout after a 0.5 uA photocurrent step in the dark at the ends of the trim range | `step_overshoot` | ≤ 10 | % | all four blocks extracted | 0 / 0 to 0.006692 / 0.05721 | 0 / 0 to 0.005019 / 0.7181 |
| D3: settling of vout to 2% of that step, within a slot's 4 settling cycles | `step_settle` | ≤ 4 | us | all four blocks extracted | 1.221 / 1.388 to 1.509 / 1.717 | 1.186 / 1.351 to 1.495 / 1.705 |
| R7: dark settling to 1/4 LSB after the code steps from 32, within a slot's 4 settling cycles | `slot_settle` | ≤ 4 | us | all four blocks extracted | 1.656 / 1.733 to 2.015 / 2.425 | 1.603 / 1.735 to 1.994 / 2.348 |
| D4: dark settling after the code steps from 32, slow process at 1.08 V and 85 C | `slot_settle_hot` | ≤ 4 | us | all four blocks extracted | 2.247 / - / 2.554 | 2.25 / - / 2.548 |
| Calibrated offset with the 100 kHz supply ripple shifted by half a period against the strobes | `offset_cal_ripple` | ≥ -10, ≤ 10 | mV | all four blocks extracted | -1.014 / -1.014 to 2.787 / 2.787 | not run |
| Calibrated offset with a 100 kHz supply ripple edge just before every strobe, both polarities | `offset_cal_edge` | ≥ -10, ≤ 10 | mV | all four blocks extracted | -1.014 / -1.014 to 0.4561 / 0.4561 | not run |
| F1, F2: first strobe after the trim DAC's current is within 1/4 LSB of its end value at code 32 (read from its gate line) | `dac_settle` | ≥ 1 | cycles | all four blocks extracted | 13 / 16 / 16 | not run |
| F2: the raw-offset window (the ripple period before the first strobe) starts after the DAC has settled to 1/4 LSB | `raw_settle` | ≥ 0 | cycles | all four blocks extracted | 3 / 6 / 6 | not run |
| F1, F2: first strobe after the DAC has settled to 1/4 LSB, slow process at 1.08 V and 85 C | `dac_settle_hot` | ≥ 1 | cycles | all four blocks extracted | 14 / - / 14 | not run |
| F2: raw-offset window after the DAC has settled to 1/4 LSB, slow process at 1.08 V and 85 C | `raw_settle_hot` | ≥ 0 | cycles | all four blocks extracted | 4 / - / 4 | not run |
| Calibrated offset at slow process, 1.08 V and 85 C, fixed-seed mismatch | `offset_cal_hot` | ≥ -10, ≤ 10 | mV | all four blocks extracted | -0.8652 / - / 2.525 | not run |
| D1: input resistance at the photodiode node, 1 kHz | `rin` | ≤ 500 | Ohm | all four blocks extracted | 36.1 / 41.47 to 110.3 / 138.4 | 36.13 / 41.49 to 110.3 / 138.4 |
| C2: phase margin of the node regulator at 1 and 20 uA | `node_margin` | ≥ 50 | deg | all four blocks extracted | 84.73 / 84.92 to 88.47 / 88.81 | 84.72 / 84.92 to 88.57 / 88.9 |
| C2: phase margin of the node regulator in the dark at the ends of the trim range | `node_margin_dark` | ≥ 50 | deg | all four blocks extracted | 77.44 / 77.53 to 86.18 / 86.46 | 77.24 / 77.39 to 86.21 / 87.46 |
| C2: phase margin of the node regulator at 20 uA and code 60, its highest current | `node_margin_codes` | ≥ 50 | deg | all four blocks extracted | 88.46 / 88.65 / 88.94 | 88.58 / 88.75 / 89.03 |
| Linearity at the lowest and highest calibrated codes (input branch up to ~31 uA at code 60) | `linearity_codes` | ≤ 1.5 | % FS | all four blocks extracted | 0.6061 / 0.6484 to 1.044 / 1.377 | 0.6056 / 0.6483 to 1.044 / 1.377 |
| Rejection at 100 kHz, 10 uA, at the lowest and highest calibrated codes | `psrr_codes` | ≥ 24 | dB | all four blocks extracted | 33.55 / 34.21 to 37 / 37.16 | 34.27 / 35.01 to 37.04 / 37.11 |
| Input-referred noise at 1 kHz, 10 uA, at the lowest and highest calibrated codes | `noise_codes` | ≤ 20 | pA/rtHz | all four blocks extracted | 10.31 / 10.86 to 16.37 / 17.08 | 10.31 / 10.86 to 16.37 / 17.07 |
| Phase margin at 20 uA at the lowest and highest calibrated codes | `phase_margin_codes` | ≥ 50 | deg | all four blocks extracted | 84.4 / 86.16 to 88.17 / 89.59 | 83.77 / 85.61 to 87.6 / 89.1 |

The drawn blocks alone, in their own configurations of the same run:

| parameter | row | limit | unit | what runs | CI run of c8d2bee: least / typ / greatest |
|---|---|---|---|---|---|
| Core alone on its bias: deviation from the best-fit line over 0 to 20 uA | `core_linearity` | ≤ 1.5 | % FS | core extracted, alone | 0.295 / 0.295 / 0.4303 |
| Core alone: input resistance at the photodiode node, 1 kHz | `core_rin` | ≤ 500 | Ohm | core extracted, alone | 36.1 / 41.47 to 110.3 / 137.8 |

| parameter | row | limit | unit | what runs | CI run of c8d2bee: least / typ / greatest |
|---|---|---|---|---|---|
| Unit current from code 63 over a sixteenth of the reference current, at the lowest and highest node levels | `dac_gain` | ≥ 0.95, ≤ 1.06 |  | DAC extracted, alone | 0.974 / 0.9856 to 1.039 / 1.039 |
| Code-63 current change for a 10 mV move of the input node | `dac_step` | ≤ 0.25 | LSB | DAC extracted, alone | 0.1433 / 0.1629 to 0.2126 / 0.2341 |
| Step at the major carry 31 -> 32 less one LSB, fixed-seed mismatch | `dac_dnl` | ≥ -0.5, ≤ 0.5 | LSB | DAC extracted, alone | -0.07389 / -0.07389 to 0.02471 / 0.02471 |

| parameter | row | limit | unit | what runs | CI run of c8d2bee: least / typ / greatest |
|---|---|---|---|---|---|
| Bias block alone on its loads: end current at its ground and DAC-reference pins, 30 us after a 1 us ramp | `bias_end` | ≥ 5.1 | uA | bias extracted, on the core's and DAC's schematics | 11.47 / 13.65 / 16.63 |
| Bias block alone on its loads: relative change of its supply current over that of VDD, 1.14 to 1.26 V at DC | `bias_sens` | ≤ 0.1 | %/% | bias extracted, on the core's and DAC's schematics | 0.06818 / 0.07091 / 0.07967 |

| parameter | row | limit | unit | what runs | CI run of c8d2bee: least / typ / greatest |
|---|---|---|---|---|---|
| Trip point of the comparator alone, 1 kohm and 2 pF on both pins, no mismatch: the drawn asymmetry | `comp_trip_alone` | ≥ -0.5, ≤ 0.5 | mV | comparator extracted, alone | 0.0122 / 0.0152 / 0.01805 |
| Offset sigma of the comparator alone, 1 kohm and 2 pF on both pins, fixed-seed mismatch | `comp_offset_alone` | sigma: ≤ 1.7 | mV | comparator extracted, alone | 0.7392 / 0.7392 / 0.7392 |

## Search logic

The search logic is 20 flip-flops of SystemVerilog (`rtl/tr_cal.sv`). Its own testbench runs 1096 searches
around a behavioural analog side (dark level against code, comparator offset, settling) over all 64 target codes,
targets between codes and beyond both ends, and several LSBs and comparator offsets, and checks every output after
every clock edge. A reset test counts unknown outputs from time 0, with reset asserted before and after the clock
starts and in the middle of a search (`doc/notes/logic-bench.md`). Through the stock OpenROAD flow on sg13g2_stdcell,
with the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners and a 5 % derate, the block routes with no
violation (`doc/notes/flow.md`).

| figure | value | run |
|---|---|---|
| search failures, codes checked | 0 of 1096 searches, 64 codes | CI run of c8d2bee, RTL in Icarus |
| unknown output bits during and after reset | 0 | the same |
| reset release to done | 57 clock edges | the same |
| setup slack, hold slack at 1 MHz | 798.8 ns, 0.18 ns | the same, routed block with the flow's extraction |
| route violations | 0 | the same |
| cells, cell area | 127 (20 flip-flops), 1977.7 um² | the same |
| period at zero setup slack | about 1.54 ns, port delays at 0.2 of the period | `flow/run.py --period`, outside CI |

## Behavioural model and long records

A Python model (`model/`, `doc/notes/model.md`) holds the static transfer with a degree-7 nonlinearity, the trim
DAC's current against code added at the core's input, a real pole and a complex pole pair with the photodiode,
white and 1/f input noise, a rational supply coupling and the power-up search. Its static part is fitted at each
corner by the `model` bench to the blocks apart (the core on the bias with an ideal input current, the DAC with
its output held), and its small-signal part to `.ac` and `.noise` runs of the whole front end. The comparator's
offset sigma is not simulated there and takes the 1.7 mV budget of the comparator row. The model's gain is then
compared with the whole circuit's transistors on a record of fast photocurrent steps (6 to 20 uA, 50 ns edges,
10 us holds) at codes 3 and 60 and at the code the search reaches, which the fits never saw: it agrees within
1.5 %.

| figure (model, CI run of c8d2bee) | ss_1p08V_0C | tt_1p20V_27C | ff_1p32V_85C |
|---|---|---|---|
| transresistance, best-fit over 0 to 20 uA | 12.32 kohm | 11.99 kohm | 12.78 kohm |
| transresistance in the dark | 12.92 kohm | 12.26 kohm | 12.73 kohm |
| dark level at code 32 (vref 145.5 mV) | 130.4 mV | 145.7 mV | 179.2 mV |
| trim LSB at the output | 1.396 mV | 1.562 mV | 1.938 mV |
| deviation from the best-fit line | 0.340 % FS | 0.294 % FS | 0.423 % FS |
| input noise, white and at 1 kHz | 8.77, 13.13 pA/rtHz | 8.40, 12.87 pA/rtHz | 8.30, 12.92 pA/rtHz |
| 1/f corner | 1244 Hz | 1346 Hz | 1423 Hz |
| bandwidth at 10 uA | 382 kHz | 441 kHz | 475 kHz |
| supply rejection at 1 kHz and 100 kHz | 32.8, 34.8 dB | 33.9, 35.5 dB | 34.2, 35.8 dB |
| gain against the transistors, worst of the three codes (`model_gain`) | 1.48 % | 1.07 % | 0.85 % |
| searched code in the model | 43 | 31 | 14 |

Long records (`make ppg`, `doc/notes/ppg-records.md`) run the model on seven minutes of PPG-like photocurrent a
corner: heart rates of 40 and 180 a minute, pulsatile parts of 0.1 and 2 % on levels of 2, 10 and 18 uA, a 20 mV
square ripple at 100 kHz and a digital core's bursts on the rail, noise from the fitted densities, and vout
sampled at 1024 Hz with no filter ahead of the ADC. Their results, from the model parameters of the CI run of
c8d2bee (`python -m model.ppg` on its three `params.json` files):

- Full-range linearity over the record: 0.300 (tt), 0.348 (ss) and 0.427 % FS (ff).
- The largest spur is the 100 kHz ripple folded to 352 Hz, 11 to 13 nA rms referred to the input. Its harmonics
  fold to 32, 288 and 416 Hz, outside the heart band, as long as the ripple holds its frequency against the
  ADC's clock.
- Pulse SNR in 0.5 to 5 Hz: 35 to 40 dB for 2 % of 10 or 18 uA, 20 dB for 2 % of 2 uA, and -2.6 to -5.3 dB for
  the weakest case, 0.1 % of 2 uA. There the folded white noise, the 1/f noise and the rail's once-a-second burst
  each give about 0.5 to 0.7 nA rms. A filter ahead of the ADC would remove the first.
- With 10000 comparator offsets of 1.7 mV sigma, every calibration ends within ±10 mV (worst 7.2 mV).

## Curves

![transfer and deviation from the best-fit line](fig_transfer.png)

Transfer at code 32 and its deviation from the best-fit line: CI run of c8d2bee, `dc` bench, all four blocks
extracted.

![supply rejection against frequency](fig_rejection.png)

Supply ripple over output ripple at 10 uA, `.ac` of vout against vdd, and the fitted model dashed: CI run of
c8d2bee, `model` bench, all four blocks extracted. The `psrr` row's own transient reads 34.71 to 35.72 dB at
100 kHz.

![input-referred noise density](fig_noise.png)

Input-referred noise at 10 uA from `.noise`, photocurrent shot noise excluded, and the fitted model dashed: the
same run and bench.

## Layout

All four analog blocks are drawn by klayout.db scripts, are clean in the kit's DRC and match in the sign-off's
LVS in the CI run of c8d2bee, pass the project's own rule script (LU.b and wide-line spacing), and are
simulated from their capacitance extraction in every row that holds them. The pictures are made by
`make layout-png`.

| block | drawn area | matching |
|---|---|---|
| tr_core | 31053 um² | triode pair as a quad with dummies, mirror ABBA, I_fix pair interdigitated |
| tr_trimdac | 36801 um² | every bit of two or more units common-centroid, sixteen reference diodes in the middle rows, dummy ring |
| tr_bias | 59106 um² | 1:8 pair common-centroid about the unit, mirror ABBA, line diodes among their legs, rsil serpentine with dummy ends |
| tr_comp | 26271 um² | input pair ABBA over BAAB, latch and reset mirrored about the axis, paired tracks between shields |

![tr_core layout](tr_core_layout.png)

![tr_trimdac layout](tr_trimdac_layout.png)

![tr_bias layout](tr_bias_layout.png)

![tr_comp layout](tr_comp_layout.png)

## Unmet and open

Nothing that the sign-off judges is unmet. One item stands in `signoff/pending`:

- The trim DAC's source device keeps 26 mV beyond its VDsat at ff and 85 °C (49 mV at tt), short of the 50 mV
  budget of the input stack. The current change that margin protects is met (DAC droop 0.023 LSB, step
  0.234 LSB per 10 mV at ff).

Other limits of what was run:

- The whole-circuit bench runs the comparator without the tighter step control of its own bench. None of its
  64 runs stopped in the CI run of c8d2bee.
- At the crossings (`doc/notes/crossings.md`) the bias starts within 9.50 us at fast, 1.08 V, 85 °C (limit 10),
  the whole circuit's span is 200.08 mV at fast, 1.32 V, 0 °C (limit 200), and the bandwidth at 20 uA was
  250 kHz at slow, 1.08 V, 85 °C in the last full crossing run, before the bias and the comparator were drawn.
- The comparator's differential kick reaches 0.434 mV at ff (limit 0.5) on the drawn comparator.
- The dc bench runs with the comparator's strobe low and its latch undecided, because with the strobe high its
  operating points at codes 60 and 63 at ss land on a second solution (`doc/notes/supply-metastable.md`).
- The model fits its poles and noise at 10 uA only, with the follower's slew rate on large falls. Its steps
  follow the transistors' within 1.46 to 2.42 % rms at the fifteen corners of the crossings (`track_err_pct`,
  worst at ss_1p08V_85C, b39ccf4, `doc/notes/model.md`), and it takes the comparator's offset sigma from its
  budget, not from a simulation.
- The clocked comparator's noise is not simulated, because ngspice has no periodic noise analysis.
