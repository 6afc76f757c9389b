# biltrim_transresistor: photocurrent front end for PPG, IHP SG13G2

The IP turns the photocurrent of an optical heart-rate (PPG) photodiode, 0 to 20 uA, into a voltage for an ADC's
sampling capacitor, from one 1.2 V rail. It is a low-voltage feedback transresistor: the photodiode node is held at
a ground-referenced level by a regulated common gate, the whole photocurrent is mirrored into a triode NMOS pair
held at about 70 mV drain-source voltage by a feedback device, and a follower takes the pair's gate voltage to the
output. The transfer is about 13.5 kohm, with 0.20 to 0.46 % of full scale deviation from a straight line at trim
code 32 (0.19 to 1.26 % at the lowest and highest calibrated codes, 3 and 60) and 32 to 36 dB of rejection of
supply ripple at 100 kHz over the whole supply and temperature range (CI run of fec7c9f and the crossings run, all
four blocks extracted). At power-up a 6-bit SAR search nulls the dark level against a reference and centres it with
a half-LSB cell, within 64 clock cycles of a 1 MHz clock.

Every figure below names the run that made it and whether it comes from the extracted layout, the schematic or
the behavioural model. The sign-off figures come from one whole run of `.ci/run` on a clean clone of commit
fec7c9f (2026-12-26, 1058 s), in which all six configurations ended in SIGNOFF PASS: every row of the
specification is met at every corner with all four analog blocks drawn and extracted, and all eight planted
faults were caught (the bias's start-up branch cut, the triode pair drawn at half its length, the search's lost
bit clear, two slips in the DAC's layout, an open strap in the bias's resistor, the comparator's paired tracks
without their shields and the model's transresistance scaled by 1.04). Beside it, the crossings run
(`make crossings`, nominal, every block extracted) covers the ends of the supply and temperature range at every
process (`doc/notes/crossings.md`). The curves are drawn from the CI run's folders by `make figures`.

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
| tr_core, transresistor | hand-written SPICE, drawn by a klayout.db script (common-centroid pair and mirror) | 31697 um² |
| tr_trimdac, trim DAC | SPICE typed by a script, drawn (unit cells, sixteen reference diodes in the middle, dummies, ties) | 36801 um² |
| tr_bias, bias | hand-written SPICE, drawn (common-centroid 1:8 pair, interdigitated mirror and legs, rsil serpentine) | 45943 um² |
| tr_comp, comparator | hand-written SPICE, drawn (ABBA input pair, latch and reset twins in one orientation, matched resistors and caps) | 26271 um² |
| tr_cal, search logic | SystemVerilog, through the stock OpenROAD flow | 1978 um² of cells, core 5481 um² |

## Pins

The analog top level (`ip/tr_top.spice`) and the search logic (`rtl/tr_cal.sv`) are delivered as two views that
the integrator connects. The pins of the pair:

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V rail, ground |
| iin | analog input | photodiode cathode; held at 0.19 to 0.30 V |
| vout | analog output | to the ADC's sampling capacitor (2 pF) and the comparator |
| vref | analog input | dark-level target of the search (0.159 V in every bench, through 1 kohm with 2 pF) |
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
The three corners do not bound the range: the span is smallest at fast and cold, and the bias starts slowest at
fast, 1.08 V and 85 °C. The whole range is therefore run at its ends (ss and ff at 1.08 and 1.32 V and at 0 and
85 °C, tt at both supply and both temperature ends, and each MOS corner with the other passives' extreme), and
the ends with the least margin are held by rows of their own in CI.

## Power-up and calibration

After rst_n is released, tr_cal holds code 32 for 26 cycles while the bias and the DAC line settle, then tries one
bit in each 5-cycle slot, MSB first, with the comparator strobed in the slot's last cycle. A decision of vout above
vref clears the trial bit. The half-LSB cell then centres the residue, and done rises on the 57th rising clock edge
after the release. The benches release rst_n 1.6 cycles after VDD reaches 90 % and read 59 cycles from power-up at
every corner and every end of the ranges (CI run of fec7c9f and the crossings run, all four blocks extracted); a
later release delays done cycle for cycle, so the 64-cycle figure holds when rst_n is released within 6 cycles of
VDD reaching 90 %. The dark level is then within -2.3 to 2.3 mV of vref over every mismatch sample (limit ±10 mV),
within -1.4 to 2.1 mV at slow process, 1.08 V and 85 °C, and within -0.5 to 1.0 mV at every end, nominal, each read
at the supply and temperature of its search.

The null holds at the supply and temperature of the search; the dark level then moves with the die's temperature
and, less, with the rail, so a change of temperature calls for a new search (a reset). At code 32 in the crossings
run (nominal, all four blocks extracted, `dark_mid` times `lsb`) the dark level lies 16.0 mV below vref at tt,
1.2 V, 0 °C and 21.4 mV above it at 85 °C, about 0.44 mV/K, so 20 K of warming moves it about 9 mV of the offset
row's ±10 mV; at 27 °C it moves 3.9 mV from 1.08 to 1.32 V.

The trim DAC's current is within 1/4 LSB of its end value 15 to 17 cycles before the first strobe at the
sign-off corners (16 at slow, 1.08 V, 85 °C, and at least 14 at every end), and 5 to 7 cycles before the ripple
period over which the raw offset is read, so the first decision and the raw offset see a settled DAC
(`doc/notes/calibration-timing.md`).

![power-up search](fig_search.png)

The power-up search in the dark with the 20 mV square ripple on the rail: CI run of fec7c9f, `frontend` bench,
tt_1p20V_27C without mismatch, all four blocks extracted, logic as RTL.

![offset over the mismatch samples](fig_offset.png)

Dark level less vref before trim (code 32) and after calibration, 10 mismatch samples a corner: the same run,
`frontend` bench.

## Electrical characteristics

The table gives each row of the sign-off with its limit, the least and greatest value over the corners and
mismatch samples it runs at in the CI run and over the fourteen ends of the crossings run (nominal devices), and
the value at tt_1p20V_27C (a range where the row takes several states or samples there). The crossings run is
`make crossings` at commit 5013b5f, the design of the CI run but for the model, whose rows come from its rerun at
every end on the model as it stands (commit b39ccf4, `doc/notes/crossings.md`); the rows that take mismatch
samples run at the sign-off corners only, and their nominal stand-ins at the ends are in the crossings note. In
the CI run all four analog blocks are simulated from their capacitance extraction wherever a bench holds them,
and only the kit buffers are schematics. The comparator rows run the comparator alone, with
the bias and a copy of the core's output stage. The schematic column is a separate run of the small-signal and
dc benches with every block a schematic (`signoff sim signoff/transresistor.toml dc ac noise psrr loop step
settle --schematic --samples 0`, at the three corners, on the design of commit fec7c9f). The schematics of the
drawn blocks carry no estimated wire loads, so that column has no wiring inside the blocks at all. signoff's own tables call
every row of the models configuration "on the schematic"; its run folders' `cells.spice` show the four blocks
extracted by Magic. The tables are generated by `meas/datasheet_table.py` from the runs' `spec/values.csv`.

The supply current is 60.6 uA at 10 uA input (tt). Noise is from `.noise` with the photocurrent's shot noise
left out, so the clocked comparator's noise is not in it.

| parameter | row | limit | unit | what runs | CI run of fec7c9f with the crossings: least / typ / greatest | all schematic: least / typ / greatest |
|---|---|---|---|---|---|---|
| Whole circuit after power-up calibration: output span from dark to 20 uA, typical corner | `function_typical` | ≥ 200 | mV | all four blocks extracted | 220.7 / 266.8 / 346.7 | not run |
| Whole circuit after power-up calibration: output span from dark to 20 uA, every corner | `function` | ≥ 200 | mV | all four blocks extracted | 220.7 / 266.8 / 346.7 | not run |
| Dark-level output offset from the target after calibration, fixed-seed mismatch at every corner | `offset_cal` | ≥ -10, ≤ 10 | mV | all four blocks extracted | -2.266 / -1.689 to 1.894 / 2.274 | not run |
| Dark-level output offset from the target before trim (mid-code), reported | `offset_raw` | none (stretch) | mV | all four blocks extracted | -22.19 / -5.847 to -3.646 / 32.23 | not run |
| Deviation from the best-fit line over 0 to 20 uA, share of full scale, at trim code 32, half cell off | `linearity` | ≤ 1.5 | % FS | all four blocks extracted | 0.1962 / 0.3598 / 0.4582 | 0.3506 / 0.3597 / 0.4577 |
| Rejection at 100 kHz, supply ripple over output ripple, 10 uA input | `psrr` | ≥ 24 | dB | all four blocks extracted | 32.4 / 34.18 / 35.82 | 34.25 / 35.01 / 35.42 |
| -3 dB bandwidth with the 10 pF photodiode, at 1 uA and 20 uA | `bandwidth` | ≥ 200 | kHz | all four blocks extracted | 238.3 / 344.9 to 485.3 / 614.7 | 307.2 / 366.3 to 499.3 / 523.1 |
| Input-referred current noise at 1 kHz and 10 uA, photocurrent shot noise excluded, from .noise | `noise` | ≤ 20 | pA/rtHz | all four blocks extracted | 12.02 / 13.07 / 14.32 | 13.07 / 13.07 / 13.27 |
| Bias start-up and calibration done, clock cycles from power-up, with 20 mV p-p 100 kHz square ripple on VDD | `cal_cycles` | ≤ 64 | cycles | all four blocks extracted | 59 / 59 / 59 | not run |
| Supply current with 10 uA input, typical corner | `supply_current` | ≤ 100 | uA | all four blocks extracted | 54.01 / 60.55 / 69.47 | not run |
| Phase margin of the transresistor's feedback loop at 1 uA and 20 uA | `phase_margin` | ≥ 50 | deg | all four blocks extracted | 77.85 / 79.19 to 87.45 / 91.27 | 77.51 / 78.72 to 86.83 / 88.44 |
| Beta-multiplier bias within 5% of its final current, us after VDD reaches 90% (0 if earlier), 1 us and 100 us ramps | `bias_startup` | ≤ 10 | us | all four blocks extracted | 0 / 0 to 1.393 / 6.971 | not run |
| Model's gain against the transistors' at the same corner, magnitude of the difference | `model_gain` | ≤ 3 | % | model against the extracted front end | 0.006376 / 0.007663 / 0.01874 | not run |
| Failures of the self-checking search-logic bench | `logic_bench` | ≤ 0 |  | RTL in Icarus | 0 / 0 / 0 | not run |
| Target trim codes searched and checked by the logic bench | `logic_codes` | ≥ 64 |  | RTL in Icarus | 64 / 64 / 64 | not run |
| Output bits unknown after reset in the Icarus reset test | `logic_reset` | ≤ 0 |  | RTL in Icarus | 0 / 0 / 0 | not run |
| Worst setup slack of the routed search logic at the slow corner, 5% derate | `flow_setup` | ≥ 0 | ns | routed logic, flow's extraction | 798.8 / 798.8 / 798.8 | not run |
| Worst hold slack of the routed search logic at the fast corner, 5% derate | `flow_hold` | ≥ 0 | ns | routed logic, flow's extraction | 0.18 / 0.18 / 0.18 | not run |
| Violations left by the detailed router on the search logic | `flow_route` | ≤ 0 |  | routed logic, flow's extraction | 0 / 0 / 0 | not run |
| Stretch: deviation from the best-fit line at most 0.5% of full scale, at trim code 32, half cell off | `linearity_stretch` | ≤ 0.5 (stretch) | % FS | all four blocks extracted | 0.1962 / 0.3598 / 0.4582 | 0.3506 / 0.3597 / 0.4577 |
| Stretch: rejection at 100 kHz at least 34 dB | `psrr_stretch` | ≥ 34 (stretch) | dB | all four blocks extracted | 32.4 / 34.18 / 35.82 | 34.25 / 35.01 / 35.42 |
| R1: photodiode-node ripple over VDD ripple at 100 kHz, 10 uA (ground-referenced input device) | `pd_follow` | ≤ 0.15 |  | all four blocks extracted | 0.008631 / 0.01194 / 0.01881 | 0.006068 / 0.007825 / 0.01075 |
| R2: trim DAC current change at code 63 between 0 and 20 uA of photocurrent (headroom of the input stack) | `dac_droop` | ≤ 0.25 | LSB | all four blocks extracted | 0.01548 / 0.0206 / 0.03193 | 0.01998 / 0.02062 / 0.02291 |
| R3: dark level at code 32 less the fixed vref, in LSB (trim range kept for mismatch and margin) | `dark_mid` | ≥ -20, ≤ 20 | LSB | all four blocks extracted | -13.93 / -2.879 / 14.45 | -13.93 / -2.878 / 14.46 |
| R3: distance of the calibrated code from either end of the trim range, every mismatch sample | `trim_margin` | ≥ 3 | LSB | all four blocks extracted | 16 / 28 to 29 / 29 | not run |
| R4: output step of one trim LSB (the half-LSB centring then leaves at most 1.25 mV) | `lsb` | ≤ 2.5 | mV | all four blocks extracted | 1.53 / 1.716 / 2.14 | 1.53 / 1.716 / 2.14 |
| R4: comparator offset sigma, input pair and latch together, fixed-seed mismatch | `comp_offset` | sigma: ≤ 1.7 | mV | comparator and bias extracted, a copy of the output stage | 0.5086 / 0.5086 / 0.5692 | not run |
| D2: mean in-circuit trip point with inp on the output stage; its systematic part within one sigma budget | `comp_trip` | mean: ≥ -1.7, ≤ 1.7 | mV | comparator and bias extracted, a copy of the output stage | 0.1182 / 0.1282 / 0.2057 | not run |
| D2: differential kick at the pair's gates from the strobe edge to the decision, every sample | `comp_kick` | ≤ 0.5 | mV | comparator and bias extracted, a copy of the output stage | 0.02478 / 0.08656 to 0.1357 / 0.2331 | not run |
| R5: first strobe after the bias is within 5% of its end value | `strobe_margin` | ≥ 1 | cycles | all four blocks extracted | 26 / 29 / 29 | not run |
| R6: bias block's end current, at least half of its typical design value (10.3 uA) | `ibias_end` | ≥ 5.1 | uA | all four blocks extracted | 11.5 / 13.69 to 13.69 / 16.7 | not run |
| D5: relative change of the bias block's supply current over the relative change of VDD, 1.14 to 1.26 V at DC | `bias_supply_sens` | ≤ 0.1 | %/% | all four blocks extracted | 0.06754 / 0.07163 / 0.08173 | not run |
| R6: start-up branch current at the end, at most 1% of the bias's typical design value | `startup_end` | ≤ 103 | nA | all four blocks extracted | 19.32 / 35.96 to 35.96 / 64 | not run |
| R7, R9: -3 dB bandwidth in the dark at the ends of the trim range, states the search visits | `bandwidth_dark` | ≥ 200 | kHz | all four blocks extracted | 321.5 / 429.6 to 479.8 / 612.5 | 404.7 / 437.8 to 497.4 / 525.4 |
| R7, R9: phase margin of the transfer loop in the dark at the ends of the trim range | `phase_margin_dark` | ≥ 50 | deg | all four blocks extracted | 70.71 / 72.12 to 81.24 / 82.32 | 70.53 / 71.35 to 80.75 / 81.77 |
| D3: overshoot of vout after a 0.5 uA photocurrent step in the dark at the ends of the trim range | `step_overshoot` | ≤ 10 | % | all four blocks extracted | 0 / 0 to 0.006027 / 0.09727 | 0 / 0 to 0.006027 / 0.2005 |
| D3: settling of vout to 2% of that step, within a slot's 4 settling cycles | `step_settle` | ≤ 4 | us | all four blocks extracted | 1.066 / 1.394 to 1.517 / 1.914 | 0.9574 / 1.359 to 1.502 / 1.715 |
| R7: dark settling to 1/4 LSB after the code steps from 32, within a slot's 4 settling cycles | `slot_settle` | ≤ 4 | us | all four blocks extracted | 1.665 / 2.168 to 2.447 / 3.152 | 1.847 / 2.161 to 2.416 / 3.002 |
| D4: dark settling after the code steps from 32, slow process at 1.08 V and 85 C | `slot_settle_hot` | ≤ 4 | us | all four blocks extracted | 2.754 / - / 3.079 | not run |
| Calibrated offset with the 100 kHz supply ripple shifted by half a period against the strobes | `offset_cal_ripple` | ≥ -10, ≤ 10 | mV | all four blocks extracted | -1.689 / -1.689 to 1.887 / 1.887 | not run |
| Calibrated offset with a 100 kHz supply ripple edge just before every strobe, both polarities | `offset_cal_edge` | ≥ -10, ≤ 10 | mV | all four blocks extracted | -0.7403 / -0.7403 to 1.894 / 1.894 | not run |
| F1, F2: first strobe after the trim DAC's current is within 1/4 LSB of its end value at code 32 (read from its gate line) | `dac_settle` | ≥ 1 | cycles | all four blocks extracted | 14 / 17 / 19 | not run |
| F2: the raw-offset window (the ripple period before the first strobe) starts after the DAC has settled to 1/4 LSB | `raw_settle` | ≥ 0 | cycles | all four blocks extracted | 4 / 7 / 9 | not run |
| F1, F2: first strobe after the DAC has settled to 1/4 LSB, slow process at 1.08 V and 85 C | `dac_settle_hot` | ≥ 1 | cycles | all four blocks extracted | 16 / - / 16 | not run |
| F2: raw-offset window after the DAC has settled to 1/4 LSB, slow process at 1.08 V and 85 C | `raw_settle_hot` | ≥ 0 | cycles | all four blocks extracted | 6 / - / 6 | not run |
| Calibrated offset at slow process, 1.08 V and 85 C, fixed-seed mismatch | `offset_cal_hot` | ≥ -10, ≤ 10 | mV | all four blocks extracted | -1.399 / - / 2.148 | not run |
| D1: input resistance at the photodiode node, 1 kHz | `rin` | ≤ 500 | Ohm | all four blocks extracted | 34.32 / 41.44 to 110.1 / 179.3 | 36.13 / 41.47 to 110.1 / 138 |
| C2: phase margin of the node regulator at 1 and 20 uA | `node_margin` | ≥ 50 | deg | all four blocks extracted | 84.02 / 84.91 to 88.45 / 89.29 | 84.71 / 84.91 to 88.56 / 88.9 |
| C2: phase margin of the node regulator in the dark at the ends of the trim range | `node_margin_dark` | ≥ 50 | deg | all four blocks extracted | 76.32 / 77.56 to 86.17 / 87.07 | 77.25 / 77.39 to 86.21 / 86.49 |
| C2: phase margin of the node regulator at 20 uA and code 60, its highest current | `node_margin_codes` | ≥ 50 | deg | all four blocks extracted | 87.95 / 88.62 / 89.46 | 88.57 / 88.75 / 89.03 |
| Linearity at the lowest and highest calibrated codes (input branch up to ~31 uA at code 60) | `linearity_codes` | ≤ 1.5 | % FS | all four blocks extracted | 0.1883 / 0.7763 to 0.8384 / 1.259 | 0.3523 / 0.7762 to 0.8384 / 1.259 |
| Rejection at 100 kHz, 10 uA, at the lowest and highest calibrated codes | `psrr_codes` | ≥ 24 | dB | all four blocks extracted | 30.91 / 33.07 to 35.84 / 37.23 | 33.45 / 34.23 to 36.29 / 36.57 |
| Input-referred noise at 1 kHz, 10 uA, at the lowest and highest calibrated codes | `noise_codes` | ≤ 20 | pA/rtHz | all four blocks extracted | 10.22 / 10.88 to 16.83 / 19.03 | 10.37 / 10.88 to 16.83 / 17.57 |
| Phase margin at 20 uA at the lowest and highest calibrated codes | `phase_margin_codes` | ≥ 50 | deg | all four blocks extracted | 84.51 / 86.37 to 88.51 / 101.5 | 84 / 85.76 to 87.88 / 89.62 |
| G4: model's step responses against the whole circuit's at codes 3, 60 and the searched code, rms in % of each step | `model_track` | ≤ 3 | % | model against the extracted front end | 1.46 / 1.835 / 2.424 | not run |
| G4: model's step responses against the whole circuit's, slow process at 1.08 V and 85 C | `model_track_hot` | ≤ 3 | % | model against the extracted front end | 2.424 / - / 2.424 | not run |
| ac bench's operating point against a 20 us transient from it, dark at code 63 | `state_ac` | ≤ 1 | mV | all four blocks extracted | 7.772e-06 / 7.772e-06 / 6.357e-05 | 5.289e-06 / 5.289e-06 / 1.656 |
| loop bench's operating point against a 20 us transient from it, dark at code 63 | `state_loop` | ≤ 1 | mV | all four blocks extracted | 5.095e-06 / 4.135e-05 / 5.329e-05 | 1.166e-06 / 1.166e-06 / 0.000995 |
| step bench's operating point against a 20 us transient from it without the step, dark at code 63 | `state_step` | ≤ 1 | mV | all four blocks extracted | 7.178e-06 / 7.178e-06 / 6.364e-05 | 5.313e-06 / 5.313e-06 / 1.656 |
| dc bench's operating point, strobe low, against a 20 us transient from it, dark at code 63 | `state_dc` | ≤ 1 | mV | all four blocks extracted | 2.454e-06 / 5.087e-05 / 6.383e-05 | 1.513e-05 / 1.513e-05 / 0.0009527 |
| noise bench's operating point against a 20 us transient from it, 10 uA at code 60 | `state_noise` | ≤ 1 | mV | all four blocks extracted | 5.151e-06 / 1.053e-05 / 0.01756 | 9.337e-06 / 1.108e-05 / 0.001156 |
| psrr bench's operating point against a 20 us transient from it without the ripple, 10 uA at code 60 | `state_psrr` | ≤ 1 | mV | all four blocks extracted | 5.151e-06 / 1.053e-05 / 0.01756 | 9.337e-06 / 1.108e-05 / 0.001156 |
| supply bench's operating point against a 20 us transient from it, 10 uA at code 32 | `state_supply` | ≤ 1 | mV | all four blocks extracted | 1.442e-06 / 1.684e-05 / 7.975e-05 | not run |
| operating point of the bias's dc sweep at VDD against a 20 us transient from it, code 32 | `state_biasstart` | ≤ 1 | mV | all four blocks extracted | 1.152e-05 / 1.478e-05 / 7.726e-05 | not run |
| model bench's whole-circuit operating point against a 20 us transient from it, 10 uA at code 32 | `state_model` | ≤ 1 | mV | model against the extracted front end | 1.442e-06 / 1.684e-05 / 7.975e-05 | not run |
| Output span over 0 to 20 uA at code 32, fast process at 1.08 V and 0 C, fixed-seed mismatch | `span_fast_cold` | ≥ 210 | mV | all four blocks extracted | 217.3 / - / 222.3 | not run |
| Output span over 0 to 20 uA at code 32, fast process at 1.32 V and 0 C, fixed-seed mismatch | `span_fast_cold_high` | ≥ 210 | mV | all four blocks extracted | 219.6 / - / 224.8 | not run |
| Bias start-up to 5 % of its end current, fast process at 1.08 V and 85 C, 1 and 100 us ramps, fixed-seed mismatch | `bias_startup_fast_hot` | ≤ 8 | us | all four blocks extracted | 0 / - / 7.064 | not run |

The drawn blocks alone, in their own configurations of the same run:

| parameter | row | limit | unit | what runs | CI run of fec7c9f: least / typ / greatest |
|---|---|---|---|---|---|
| Core alone on its bias: deviation from the best-fit line over 0 to 20 uA | `core_linearity` | ≤ 1.5 | % FS | core extracted, alone | 0.3512 / 0.3601 / 0.4605 |
| Core alone: input resistance at the photodiode node, 1 kHz | `core_rin` | ≤ 500 | Ohm | core extracted, alone | 36.08 / 41.44 to 110.1 / 137.4 |

| parameter | row | limit | unit | what runs | CI run of fec7c9f: least / typ / greatest |
|---|---|---|---|---|---|
| Unit current from code 63 over a sixteenth of the reference current, at the lowest and highest node levels | `dac_gain` | ≥ 0.95, ≤ 1.06 |  | DAC extracted, alone | 0.974 / 0.9856 to 1.039 / 1.039 |
| Code-63 current change for a 10 mV move of the input node | `dac_step` | ≤ 0.25 | LSB | DAC extracted, alone | 0.1432 / 0.1629 to 0.2126 / 0.2342 |
| Step at the major carry 31 -> 32 less one LSB, fixed-seed mismatch | `dac_dnl` | ≥ -0.5, ≤ 0.5 | LSB | DAC extracted, alone | -0.07784 / -0.07784 to 0.02199 / 0.02199 |

| parameter | row | limit | unit | what runs | CI run of fec7c9f: least / typ / greatest |
|---|---|---|---|---|---|
| Bias block alone on its loads: end current at its ground and DAC-reference pins, 30 us after a 1 us ramp | `bias_end` | ≥ 5.1 | uA | bias extracted, on the core's and DAC's schematics | 11.5 / 13.69 / 16.7 |
| Bias block alone on its loads: relative change of its supply current over that of VDD, 1.14 to 1.26 V at DC | `bias_sens` | ≤ 0.1 | %/% | bias extracted, on the core's and DAC's schematics | 0.06887 / 0.07162 / 0.08031 |

| parameter | row | limit | unit | what runs | CI run of fec7c9f: least / typ / greatest |
|---|---|---|---|---|---|
| Trip point of the comparator alone, 1 kohm and 2 pF on both pins, no mismatch: the drawn asymmetry | `comp_trip_alone` | ≥ -0.5, ≤ 0.5 | mV | comparator extracted, alone | 0.03906 / 0.03906 / 0.03906 |
| Offset sigma of the comparator alone, 1 kohm and 2 pF on both pins, fixed-seed mismatch | `comp_offset_alone` | sigma: ≤ 1.7 | mV | comparator extracted, alone | 1.017 / 1.017 / 1.017 |

The end that no sign-off corner reaches by `at`, in its own configuration (`signoff/ends.toml`) of the same run:

| parameter | row | limit | unit | what runs | CI run of fec7c9f: least / typ / greatest |
|---|---|---|---|---|---|
| Input-referred noise at 1 kHz, 10 uA, code 60, slow MOS at 1.08 V and 0 C with best-case passives | `noise_codes_bcs` | ≤ 20 | pA/rtHz | all four blocks extracted | 19.03 / - / 19.03 |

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
| search failures, codes checked | 0 of 1096 searches, 64 codes | CI run of fec7c9f, RTL in Icarus |
| unknown output bits during and after reset | 0 | the same |
| reset release to done | 57 clock edges | the same |
| setup slack, hold slack at 1 MHz | 798.8 ns, 0.18 ns | the same, routed block with the flow's extraction |
| route violations | 0 | the same |
| cells, cell area | 127 (20 flip-flops), 1977.7 um² | the same |
| period at zero setup slack | about 1.54 ns, port delays at 0.2 of the period | `flow/run.py --period`, outside CI |

## Behavioural model and long records

A Python model (`model/`, `doc/notes/model.md`) holds the static transfer with a degree-7 nonlinearity, the trim
DAC's current against code added at the core's input, a real pole and a complex pole pair with the photodiode,
white and 1/f input noise, a rational supply coupling, the follower's slew rate on large falls and the power-up
search. At each corner the `model` bench fits its static part on the core with its DAC at code 32 (one sweep from
code 0's dark to full scale at code 63), its poles and fall slew on the core alone with its output loads, and its
noise and supply coupling on `.noise` and `.ac` runs of the whole front end. The comparator's offset sigma is not
simulated there and takes the 1.7 mV budget of the comparator row. The model is then compared with the whole
circuit's transistors on a record of fast photocurrent steps (6 to 20 uA, 50 ns edges, 10 us holds) at codes 3
and 60 and at the code the search reaches, states the static fit never saw: its gain, from the settled levels,
agrees within 0.02 %, and its step responses, each normalised to its own settled levels, follow within 1.7 to
2.2 % rms (`model_gain`, `model_track`).

| figure (model, CI run of fec7c9f) | ss_1p08V_0C | tt_1p20V_27C | ff_1p32V_85C |
|---|---|---|---|
| transresistance, best-fit over 0 to 20 uA | 13.55 kohm | 13.28 kohm | 14.25 kohm |
| transresistance in the dark | 14.17 kohm | 13.49 kohm | 14.05 kohm |
| dark level at code 32 (vref 159 mV) | 137.7 mV | 154.1 mV | 189.9 mV |
| trim LSB at the output | 1.529 mV | 1.716 mV | 2.141 mV |
| deviation from the best-fit line | 0.347 % FS | 0.364 % FS | 0.454 % FS |
| input noise, white and at 1 kHz | 8.92, 13.32 pA/rtHz | 8.56, 13.11 pA/rtHz | 8.45, 13.19 pA/rtHz |
| 1/f corner | 1231 Hz | 1347 Hz | 1435 Hz |
| bandwidth at 10 uA (the whole circuit's `.ac`) | 376 kHz (377) | 434 kHz (435) | 469 kHz (474) |
| fall slew of vout | 0.18 V/us | 0.24 V/us | 0.31 V/us |
| supply rejection at 1 kHz and 100 kHz | 31.9, 33.7 dB | 33.0, 34.4 dB | 33.3, 34.7 dB |
| gain against the transistors on settled levels, worst of the three codes (`model_gain`) | 0.015 % | 0.008 % | 0.014 % |
| step tracking, rms of the normalised steps (`model_track`) | 2.19 % | 1.84 % | 1.66 % |
| searched code in the model | 46 | 34 | 17 |

Long records (`make ppg`, `doc/notes/ppg-records.md`) run the model on seven minutes of PPG-like photocurrent a
corner: heart rates of 40 and 180 a minute, pulsatile parts of 0.1 and 2 % on levels of 2, 10 and 18 uA, a 20 mV
square ripple at 100 kHz and a digital core's bursts on the rail, noise from the fitted densities, and vout
sampled at 1024 Hz with no filter ahead of the ADC. Their results, from the model parameters of the CI run of
fec7c9f (`python -m model.ppg` on its three `params.json` files):

- Full-range linearity over the record: 0.370 (tt), 0.358 (ss) and 0.457 % FS (ff).
- The largest spur is the 100 kHz ripple folded to 352 Hz, 11.6 to 13.9 nA rms referred to the input. Its
  harmonics fold to 32, 288 and 416 Hz, outside the heart band, as long as the ripple holds its frequency against
  the ADC's clock.
- Pulse SNR in 0.5 to 5 Hz: 35 to 40 dB for 2 % of 10 or 18 uA, 20 to 21 dB for 2 % of 2 uA, and -2.7 to -5.4 dB
  for the weakest case, 0.1 % of 2 uA. There the folded white noise, the 1/f noise and the rail's once-a-second
  burst each give about 0.5 to 0.8 nA rms. A filter ahead of the ADC would remove the first.
- With 10000 comparator offsets of 1.7 mV sigma, every calibration ends within ±10 mV (worst 7.1 mV).

## Curves

![transfer and deviation from the best-fit line](fig_transfer.png)

Transfer at code 32 and its deviation from the best-fit line: CI run of fec7c9f, `dc` bench, all four blocks
extracted.

![supply rejection against frequency](fig_rejection.png)

Supply ripple over output ripple at 10 uA, `.ac` of vout against vdd, and the fitted model dashed: CI run of
fec7c9f, `model` bench, all four blocks extracted. The `psrr` row's own transient reads 33.52 to 34.63 dB at
100 kHz.

![input-referred noise density](fig_noise.png)

Input-referred noise at 10 uA from `.noise`, photocurrent shot noise excluded, and the fitted model dashed: the
same run and bench.

## Layout

All four analog blocks are drawn by klayout.db scripts, are clean in the kit's DRC and match in the sign-off's
LVS in the CI run of fec7c9f, pass the project's own rule script (LU.b and wide-line spacing), and are
simulated from their capacitance extraction in every row that holds them. The pictures are made by
`make layout-png`.

| block | drawn area | matching |
|---|---|---|
| tr_core | 31697 um² | triode pair as a quad with dummies and the follower beside it, mirror ABBA, I_fix pair interdigitated |
| tr_trimdac | 36801 um² | every bit of two or more units common-centroid, sixteen reference diodes in the middle rows, dummy ring |
| tr_bias | 45943 um² | rows centred on one axis, 1:8 pair common-centroid about the unit, mirror ABBA, line diodes among their legs (the gp diode centred between its legs' rows), rsil serpentine folded with dummy ends |
| tr_comp | 26271 um² | input pair ABBA over BAAB, latch and reset twins translated in one orientation, paired tracks between shields |

![tr_core layout](tr_core_layout.png)

![tr_trimdac layout](tr_trimdac_layout.png)

![tr_bias layout](tr_bias_layout.png)

![tr_comp layout](tr_comp_layout.png)

## Unmet and open

Every binding row of the sign-off is met, in CI and at the ends of the ranges; two stretch rows, printed and
gating nothing, are not met everywhere. These items stand in `signoff/pending`:

- The trim DAC's source device keeps 26 mV beyond its VDsat at ff and 85 °C (49 mV at tt), short of the 50 mV
  budget of the input stack. The current change that margin protects is met (DAC droop 0.023 LSB, step
  0.234 LSB per 10 mV at ff).
- The stretch row of 34 dB rejection at 100 kHz reads 33.52 dB at ss_1p08V_0C and 32.40 dB at slow MOS, 1.08 V,
  0 °C with best-case passives. The output ripple scales with Rt, which rose 12 % for the span at fast and cold.
- The stretch row of 0.5 % deviation from the best-fit line is read at trim code 32 with the half cell off, where
  it holds. At the code the power-up search reaches at slow process and 0 °C, a higher code with the half cell on,
  the deviation exceeds 0.5 %; no bench of the sign-off reads it at the searched code, and `linearity_codes`
  exceeds it at codes 3 and 60 at tt (CI run of fec7c9f, extracted; `doc/notes/linearity-searched-code.md`).
- The bias's gp diode stays at L 16 against its legs' L 32, because at L 32 the start-up misses its own row at
  fast, 1.08 V, 85 °C.
- The second gain range and power-down are not built yet.

Other limits of what was run:

- The whole-circuit bench runs the comparator without the tighter step control of its own bench. None of its
  64 runs stopped in the CI run of fec7c9f.
- At the ends of the ranges (`doc/notes/crossings.md`, nominal) the bias starts within 6.97 us at fast, 1.08 V,
  85 °C (limit 10, and 7.06 us over ten samples there against the own row's 8), the whole circuit's span is
  220.7 mV at fast, 1.08 V, 0 °C (limit 200, and 217.3 mV over ten samples against the own row's 210), and the
  bandwidth at 20 uA is 238 kHz at slow, 1.08 V, 85 °C. The noise at code 60 keeps 4.9 % of its limit at slow
  MOS, 1.08 V, 0 °C with best-case passives (19.03 pA/rtHz), an end held by the configuration `signoff/ends.toml`.
- The comparator's differential kick reaches 0.233 mV at ff (limit 0.5) on the drawn comparator.
- The dc bench runs with the comparator's strobe low and its latch undecided, because with the strobe high its
  operating points at codes 60 and 63 at ss land on a second solution (`doc/notes/supply-metastable.md`). Every
  fixture bench checks its operating point against a settled transient once a corner; on the schematics at ss,
  dark at code 63, that check fails in ac and step (1.66 mV, against 12 mV before the Rt change), so the schematic
  column's figures at that state are not trusted
  (`doc/notes/fixture-state.md`).
- The model fits its poles and noise at 10 uA only, with the follower's slew rate on large falls. Its steps
  follow the transistors' within 1.46 to 2.42 % rms at the fifteen corners of the crossings (`track_err_pct`,
  worst at ss_1p08V_85C, b39ccf4, `doc/notes/model.md`), and it takes the comparator's offset sigma from its
  budget, not from a simulation.
- The clocked comparator's noise is not simulated, because ngspice has no periodic noise analysis.
