# biltrim_transresistor: photocurrent front end for PPG, IHP SG13G2

The IP turns the photocurrent of an optical heart-rate (PPG) photodiode, 0 to 20 uA, into a voltage for an ADC's
sampling capacitor, from one 1.2 V rail. It is a low-voltage feedback transresistor: the photodiode node is held
at a ground-referenced level by a regulated common gate, the whole photocurrent is mirrored into a triode NMOS
pair held at about 70 mV drain-source voltage by a feedback device, and a follower takes the pair's gate voltage
to the output. The transfer is about 12 kohm, with 0.29 to 0.43 % of full scale deviation from a straight line and
about 35 dB of rejection of supply ripple at 100 kHz. At power-up a 6-bit SAR search nulls the dark level against
a reference and centres it with a half-LSB cell, within 64 clock cycles of a 1 MHz clock.

Every figure below names the run that made it and whether it comes from the extracted layout, the schematic or
the behavioural model. The sign-off figures come from one whole run of
`.ci/run` on a clean clone of commit 23ed8eb (2026-12-25, 1247 s), in which every configuration ended in
SIGNOFF PASS: every row of the specification is met at every corner, and all five planted faults were caught
(the bias's start-up branch cut, the triode pair drawn at half its length, the search's lost bit clear, and two
slips in the DAC's layout). The curves are drawn from that run's folders by `make figures`.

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
| tr_trimdac, trim DAC | SPICE typed by a script, drawn (unit cells, dummies, ties) | 31220 um² |
| tr_bias, bias | hand-written SPICE | not drawn |
| tr_comp, comparator | hand-written SPICE | not drawn |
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
within -1.9 to 2.2 mV of vref over every mismatch sample (limit ±10 mV).

![power-up search](fig_search.png)

The power-up search in the dark with the 20 mV square ripple on the rail: CI run of 23ed8eb, `frontend` bench,
tt_1p20V_27C without mismatch, core and DAC extracted, logic as RTL.

![offset over the mismatch samples](fig_offset.png)

Dark level less vref before trim (code 32) and after calibration, 10 mismatch samples a corner: the same run,
`frontend` bench.

## Electrical characteristics

The table gives each row of the sign-off with its limit, the least and greatest value over the corners and
mismatch samples it runs at, and the value at tt_1p20V_27C (a range where the row takes several states or samples there). In the CI
run the drawn blocks, tr_core and tr_trimdac, are simulated from their capacitance extraction wherever a bench
holds them, and tr_bias, tr_comp and the kit buffers are schematics. The comparator rows run the comparator
alone, with the bias and a copy of the core's output stage. The schematic column is a separate run of the small-signal and dc benches with every block a
schematic (`signoff sim signoff/transresistor.toml dc ac noise psrr loop step settle --schematic --samples 0`,
at the three corners, on the same circuits). signoff's own tables call every row of the models configuration
"on the schematic"; its run folders' `cells.spice` show tr_core and tr_trimdac extracted by Magic. The tables
are generated by `meas/datasheet_table.py` from the runs' `spec/values.csv`.

The supply current is 59 uA at 10 uA input (tt). Noise is from `.noise` with the photocurrent's shot noise
left out, so the clocked comparator's noise is not in it.

| parameter | row | limit | unit | what runs | CI run of 23ed8eb: least / typ / greatest | all schematic: least / typ / greatest |
|---|---|---|---|---|---|---|
| Whole circuit after power-up calibration: output span from dark to 20 uA, typical corner | `function_typical` | ≥ 200 | mV | core and DAC extracted | 240.7 / 240.7 / 240.7 | not run |
| Whole circuit after power-up calibration: output span from dark to 20 uA, every corner | `function` | ≥ 200 | mV | core and DAC extracted | 240.7 / 240.7 / 255.4 | not run |
| Dark-level output offset from the target after calibration, fixed-seed mismatch at every corner | `offset_cal` | ≥ -10, ≤ 10 | mV | core and DAC extracted | -1.866 / -1.05 to 1.535 / 2.179 | not run |
| Dark-level output offset from the target before trim (mid-code), reported | `offset_raw` | none (stretch) | mV | core and DAC extracted | -18.91 / -3.014 to -0.1091 / 32.83 | not run |
| Deviation from the best-fit line over 0 to 20 uA, share of full scale | `linearity` | ≤ 1.5 | % FS | core and DAC extracted | 0.2948 / 0.2948 / 0.4294 | 0.2948 / 0.2948 / 0.4291 |
| Rejection at 100 kHz, supply ripple over output ripple, 10 uA input | `psrr` | ≥ 24 | dB | core and DAC extracted | 35.16 / 35.79 / 36.21 | 34.96 / 35.63 / 36.11 |
| -3 dB bandwidth with the 10 pF photodiode, at 1 uA and 20 uA | `bandwidth` | ≥ 200 | kHz | core and DAC extracted | 298 / 357.5 to 492.9 / 517.5 | 315.3 / 376.9 to 505.5 / 530 |
| Input-referred current noise at 1 kHz and 10 uA, photocurrent shot noise excluded, from .noise | `noise` | ≤ 20 | pA/rtHz | core and DAC extracted | 13.37 / 13.37 / 13.55 | 13.37 / 13.37 / 13.55 |
| Bias start-up and calibration done, clock cycles from power-up, with 20 mV p-p 100 kHz square ripple on VDD | `cal_cycles` | ≤ 64 | cycles | core and DAC extracted | 59 / 59 / 59 | not run |
| Supply current with 10 uA input, typical corner | `supply_current` | ≤ 100 | uA | core and DAC extracted | 59.01 / 59.01 / 59.01 | not run |
| Phase margin of the transresistor's feedback loop at 1 uA and 20 uA | `phase_margin` | ≥ 50 | deg | core and DAC extracted | 77.57 / 78.87 to 87.16 / 88.68 | 77.28 / 78.55 to 86.62 / 88.2 |
| Beta-multiplier bias within 5% of its final current, us after VDD reaches 90% (0 if earlier), 1 us and 100 us ramps | `bias_startup` | ≤ 10 | us | core and DAC extracted | 0 / 0 to 5.118 / 5.725 | not run |
| Model's gain against the transistors' at the same corner, magnitude of the difference | `model_gain` | ≤ 3 | % | model against the extracted front end | 0.006629 / 0.006629 / 0.007954 | not run |
| Failures of the self-checking search-logic bench | `logic_bench` | ≤ 0 |  | RTL in Icarus | 0 / 0 / 0 | not run |
| Target trim codes searched and checked by the logic bench | `logic_codes` | ≥ 64 |  | RTL in Icarus | 64 / 64 / 64 | not run |
| Output bits unknown after reset in the Icarus reset test | `logic_reset` | ≤ 0 |  | RTL in Icarus | 0 / 0 / 0 | not run |
| Worst setup slack of the routed search logic at the slow corner, 5% derate | `flow_setup` | ≥ 0 | ns | routed logic, flow's extraction | 798.8 / 798.8 / 798.8 | not run |
| Worst hold slack of the routed search logic at the fast corner, 5% derate | `flow_hold` | ≥ 0 | ns | routed logic, flow's extraction | 0.18 / 0.18 / 0.18 | not run |
| Violations left by the detailed router on the search logic | `flow_route` | ≤ 0 |  | routed logic, flow's extraction | 0 / 0 / 0 | not run |
| Stretch: deviation from the best-fit line at most 0.5% of full scale | `linearity_stretch` | ≤ 0.5 (stretch) | % FS | core and DAC extracted | 0.2948 / 0.2948 / 0.4294 | 0.2948 / 0.2948 / 0.4291 |
| Stretch: rejection at 100 kHz at least 34 dB | `psrr_stretch` | ≥ 34 (stretch) | dB | core and DAC extracted | 35.16 / 35.79 / 36.21 | 34.96 / 35.63 / 36.11 |
| R1: photodiode-node ripple over VDD ripple at 100 kHz, 10 uA (ground-referenced input device) | `pd_follow` | ≤ 0.15 |  | core and DAC extracted | 0.008353 / 0.01026 / 0.01353 | 0.0061 / 0.007889 / 0.0108 |
| R2: trim DAC current change at code 63 between 0 and 20 uA of photocurrent (headroom of the input stack) | `dac_droop` | ≤ 0.25 | LSB | core and DAC extracted | 0.02067 / 0.02067 / 0.02294 | 0.02066 / 0.02066 / 0.02295 |
| R3: dark level at code 32 less the fixed vref, in LSB (trim range kept for mismatch and margin) | `dark_mid` | ≥ -20, ≤ 20 | LSB | core and DAC extracted | -10.79 / 0.1326 / 17.37 | -10.79 / 0.1339 / 17.39 |
| R3: distance of the calibrated code from either end of the trim range, every mismatch sample | `trim_margin` | ≥ 3 | LSB | core and DAC extracted | 13 / 30 to 31 / 31 | not run |
| R4: output step of one trim LSB (the half-LSB centring then leaves at most 1.25 mV) | `lsb` | ≤ 2.5 | mV | core and DAC extracted | 1.397 / 1.561 / 1.933 | 1.397 / 1.561 / 1.933 |
| R4: comparator offset sigma, input pair and latch together, fixed-seed mismatch | `comp_offset` | sigma: ≤ 1.7 | mV | comparator and bias, schematic | 1.199 / 1.325 / 1.461 | not run |
| D2: mean in-circuit trip point with inp on the output stage; its systematic part within one sigma budget | `comp_trip` | mean: ≥ -1.7, ≤ 1.7 | mV | comparator and bias, schematic | 0.05559 / 0.405 / 1.054 | not run |
| D2: differential kick at the pair's gates from the strobe edge to the decision, every sample | `comp_kick` | ≤ 0.5 | mV | comparator and bias, schematic | 0.0405 / 0.1266 to 0.1831 / 0.3656 | not run |
| R5: first strobe after the bias is within 5% of its end value | `strobe_margin` | ≥ 1 | cycles | core and DAC extracted | 26 / 27 / 28 | not run |
| R6: bias block's end current, at least half of its typical design value (10.3 uA) | `ibias_end` | ≥ 5.1 | uA | core and DAC extracted | 10.22 / 12.17 to 12.17 / 14.86 | not run |
| D5: relative change of the bias block's supply current over the relative change of VDD, 1.14 to 1.26 V at DC | `bias_supply_sens` | ≤ 0.1 | %/% | core and DAC extracted | 0.0724 / 0.07603 / 0.0855 | not run |
| R6: start-up branch current at the end, at most 1% of the bias's typical design value | `startup_end` | ≤ 103 | nA | core and DAC extracted | 23.98 / 35.96 to 35.96 / 59.51 | not run |
| R7, R9: -3 dB bandwidth in the dark at the ends of the trim range, states the search visits | `bandwidth_dark` | ≥ 200 | kHz | core and DAC extracted | 399.3 / 433.7 to 487.3 / 511.5 | 407.7 / 441.8 to 502.9 / 527.4 |
| R7, R9: phase margin of the transfer loop in the dark at the ends of the trim range | `phase_margin_dark` | ≥ 50 | deg | core and DAC extracted | 70.75 / 71.63 to 80.97 / 81.99 | 70.32 / 71.14 to 80.61 / 81.61 |
| D3: overshoot of vout after a 0.5 uA photocurrent step in the dark at the ends of the trim range | `step_overshoot` | ≤ 10 | % | core and DAC extracted | 0 / 0 to 0.00502 / 0.05406 | 0 / 0 to 0.003347 / 0.0477 |
| D3: settling of vout to 2% of that step, within a slot's 4 settling cycles | `step_settle` | ≤ 4 | us | core and DAC extracted | 1.205 / 1.367 to 1.486 / 1.688 | 1.173 / 1.341 to 1.475 / 1.682 |
| R7: dark settling to 1/4 LSB after the code steps from 32, within a slot's 4 settling cycles | `slot_settle` | ≤ 4 | us | core and DAC extracted | 1.692 / 1.89 to 1.969 / 2.313 | 1.772 / 1.963 to 1.986 / 2.311 |
| D4: dark settling after the code steps from 32, slow process at 1.08 V and 85 C | `slot_settle_hot` | ≤ 4 | us | core and DAC extracted | 2.357 / - / 2.495 | 2.429 / - / 2.5 |
| Calibrated offset with the 100 kHz supply ripple shifted by half a period against the strobes | `offset_cal_ripple` | ≥ -10, ≤ 10 | mV | core and DAC extracted | -1.691 / -1.691 to 1.535 / 1.535 | not run |
| D1: input resistance at the photodiode node, 1 kHz | `rin` | ≤ 500 | Ohm | core and DAC extracted | 36.1 / 41.47 to 110.3 / 138.4 | 36.13 / 41.49 to 110.3 / 138.4 |
| C2: phase margin of the node regulator at 1 and 20 uA | `node_margin` | ≥ 50 | deg | core and DAC extracted | 84.74 / 84.93 to 88.48 / 88.82 | 84.72 / 84.92 to 88.57 / 88.9 |
| C2: phase margin of the node regulator in the dark at the ends of the trim range | `node_margin_dark` | ≥ 50 | deg | core and DAC extracted | 77.46 / 77.55 to 86.21 / 86.49 | 77.24 / 77.39 to 86.23 / 86.52 |
| C2: phase margin of the node regulator at 20 uA and code 60, its highest current | `node_margin_codes` | ≥ 50 | deg | core and DAC extracted | 88.47 / 88.66 / 88.95 | 88.58 / 88.76 / 89.04 |
| Linearity at the lowest and highest calibrated codes (input branch up to ~31 uA at code 60) | `linearity_codes` | ≤ 1.5 | % FS | core and DAC extracted | 0.6054 / 0.6479 to 1.043 / 1.377 | 0.6049 / 0.6478 to 1.043 / 1.377 |
| Rejection at 100 kHz, 10 uA, at the lowest and highest calibrated codes | `psrr_codes` | ≥ 24 | dB | core and DAC extracted | 34.8 / 35.49 to 37.08 / 37.38 | 34.63 / 35.36 to 37.01 / 37.36 |
| Input-referred noise at 1 kHz, 10 uA, at the lowest and highest calibrated codes | `noise_codes` | ≤ 20 | pA/rtHz | core and DAC extracted | 10.31 / 10.87 to 17.81 / 18.68 | 10.31 / 10.87 to 17.81 / 18.68 |
| Phase margin at 20 uA at the lowest and highest calibrated codes | `phase_margin_codes` | ≥ 50 | deg | core and DAC extracted | 84.33 / 86.11 to 88.14 / 89.57 | 83.73 / 85.59 to 87.59 / 89.09 |

The drawn blocks alone, in their own configurations of the same run:

| parameter | row | limit | unit | what runs | CI run of 23ed8eb: least / typ / greatest |
|---|---|---|---|---|---|
| Core alone on its bias: deviation from the best-fit line over 0 to 20 uA | `core_linearity` | ≤ 1.5 | % FS | core extracted, alone | 0.2863 / 0.2863 / 0.4256 |
| Core alone: input resistance at the photodiode node, 1 kHz | `core_rin` | ≤ 500 | Ohm | core extracted, alone | 36.18 / 41.57 to 111.3 / 139.8 |

| parameter | row | limit | unit | what runs | CI run of 23ed8eb: least / typ / greatest |
|---|---|---|---|---|---|
| Unit current from code 63 over a quarter of the reference current, at the lowest and highest node levels | `dac_gain` | ≥ 0.95, ≤ 1.06 |  | DAC extracted, alone | 0.9738 / 0.9848 to 1.038 / 1.038 |
| Code-63 current change for a 10 mV move of the input node | `dac_step` | ≤ 0.25 | LSB | DAC extracted, alone | 0.1435 / 0.163 to 0.2126 / 0.2344 |
| Step at the major carry 31 -> 32 less one LSB, fixed-seed mismatch | `dac_dnl` | ≥ -0.5, ≤ 0.5 | LSB | DAC extracted, alone | -0.09249 / -0.09249 to 0.09477 / 0.09477 |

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
| search failures, codes checked | 0 of 1096 searches, 64 codes | CI run of 23ed8eb, RTL in Icarus |
| unknown output bits during and after reset | 0 | the same |
| reset release to done | 57 clock edges | the same |
| setup slack, hold slack at 1 MHz | 798.8 ns, 0.18 ns | the same, routed block with the flow's extraction |
| route violations | 0 | the same |
| cells, cell area | 127 (20 flip-flops), 1977.7 um² | the same |
| period at zero setup slack | about 1.54 ns, port delays at 0.2 of the period | `flow/run.py --period`, outside CI |

## Behavioural model and long records

A Python model (`model/`, `doc/notes/model.md`) holds the static transfer with a degree-6 nonlinearity, a real
pole and a complex pole pair with the photodiode, white and 1/f input noise, a rational supply coupling and the
power-up search. Its parameters are fitted at each corner by the `model` bench to simulations of the whole front
end with the extracted core and DAC. The comparator's offset sigma is not simulated there and takes the 1.7 mV
budget of the comparator row. The model's gain agrees with the transistors' on the same PPG-like record within
0.008 %.

| figure (model, CI run of 23ed8eb) | ss_1p08V_0C | tt_1p20V_27C | ff_1p32V_85C |
|---|---|---|---|
| transresistance, best-fit over 0 to 20 uA | 12.32 kohm | 11.99 kohm | 12.77 kohm |
| transresistance in the dark | 12.83 kohm | 12.27 kohm | 12.77 kohm |
| dark level at code 32 (vref 145.5 mV) | 130.5 mV | 145.7 mV | 179.1 mV |
| trim LSB at the output | 1.397 mV | 1.561 mV | 1.933 mV |
| deviation from the best-fit line | 0.330 % FS | 0.290 % FS | 0.430 % FS |
| input noise, white and at 1 kHz | 9.23, 13.59 pA/rtHz | 8.89, 13.39 pA/rtHz | 8.78, 13.49 pA/rtHz |
| 1/f corner | 1166 Hz | 1268 Hz | 1359 Hz |
| bandwidth at 10 uA | 385 kHz | 445 kHz | 481 kHz |
| supply rejection at 1 kHz and 100 kHz | 32.9, 35.2 dB | 34.0, 35.8 dB | 34.4, 36.3 dB |
| gain against the transistors | 0.0080 % | 0.0066 % | 0.0078 % |

Long records (`make ppg`, `doc/notes/ppg-records.md`) run the model on seven minutes of PPG-like photocurrent a
corner: heart rates of 40 and 180 a minute, pulsatile parts of 0.1 and 2 % on levels of 2, 10 and 18 uA, a 20 mV
square ripple at 100 kHz and a digital core's bursts on the rail, noise from the fitted densities, and vout
sampled at 1024 Hz with no filter ahead of the ADC. Their results, from the parameters of `signoff sim` runs of the
`model` bench on the same design:

- Full-range linearity over the record: 0.298 (tt), 0.341 (ss) and 0.435 % FS (ff).
- The largest spur is the 100 kHz ripple folded to 352 Hz, 11 to 13 nA rms referred to the input. Its harmonics
  fold to 32, 288 and 416 Hz, outside the heart band, as long as the ripple holds its frequency against the
  ADC's clock.
- Pulse SNR in 0.5 to 5 Hz: 35 to 40 dB for 2 % of 10 or 18 uA, 20 dB for 2 % of 2 uA, and -3 to -5.5 dB for the
  weakest case, 0.1 % of 2 uA. There the folded white noise, the 1/f noise and the rail's once-a-second burst
  each give about 0.5 to 0.7 nA rms. A filter ahead of the ADC would remove the first.
- With 10000 comparator offsets of 1.7 mV sigma, every calibration ends within ±10 mV (worst 7.2 mV).

## Curves

![transfer and deviation from the best-fit line](fig_transfer.png)

Transfer at code 32 and its deviation from the best-fit line: CI run of 23ed8eb, `dc` bench, core and DAC
extracted.

![supply rejection against frequency](fig_rejection.png)

Supply ripple over output ripple at 10 uA, `.ac` of vout against vdd, and the fitted model dashed: CI run of
23ed8eb, `model` bench, core and DAC extracted. The `psrr` row's own transient reads 35.16 to 36.21 dB at
100 kHz.

![input-referred noise density](fig_noise.png)

Input-referred noise at 10 uA from `.noise`, photocurrent shot noise excluded, and the fitted model dashed: the
same run and bench.

## Layout

Both drawn blocks are clean in the kit's DRC and the sign-off's LVS in the CI run of 23ed8eb, pass the
project's own rule script (LU.b and wide-line spacing), and are simulated from their capacitance extraction in
every row that holds them. The pictures are made by `make layout-png`.

![tr_core layout](tr_core_layout.png)

![tr_trimdac layout](tr_trimdac_layout.png)

## Unmet and open

Nothing that the sign-off judges is unmet. These items stand in `signoff/pending`:

- The trim DAC's source device keeps 26 mV beyond its VDsat at ff and 85 °C (49 mV at tt), short of the 50 mV
  budget of the input stack. The current change that margin protects is met (DAC droop 0.023 LSB, step
  0.234 LSB per 10 mV at ff).
- At the crossing ss, 1.08 V, 0 °C with the passives' best-case models, the input noise at code 60 reads
  20.008 pA/rtHz against 20. It is met at every sign-off corner (18.68 at most). The row has its three recorded
  attempts (`doc/notes/noise-codes.md`).

Other limits of what was run:

- The whole-circuit bench runs the comparator without the tighter step control of its own bench. None of its
  43 runs stopped in the last two CI runs.
- At the crossing ss, 1.08 V, 85 °C the bandwidth at 20 uA is 250 kHz (limit 200), against 298 kHz at the
  sign-off corners (`doc/notes/crossings.md`).
- The model fits its dynamics and noise at 10 uA only, takes the trim as a shift of the output, and takes the
  comparator's offset sigma from its budget, not from a simulation.
- The clocked comparator's noise is not simulated, because ngspice has no periodic noise analysis.
