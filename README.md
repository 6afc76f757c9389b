# biltrim_transresistor

Photocurrent front end of an optical heart-rate (PPG) channel, IHP SG13G2, one 1.2 V rail (1.08–1.32 V, 0–85 °C).
A low-voltage feedback transresistor turns 0 to 20 uA from a 10 pF photodiode into a voltage for an ADC sampling
capacitor. The photodiode node is held by a regulated common gate: a sense device on the node drives the gate of
the NMOS input device, so the node sits at a ground-referenced level (supply rejection beside a busy digital core)
and the input resistance is that device's 1/gm divided by the loop gain. The whole photocurrent passes into a
PMOS mirror, whose output feeds a triode NMOS pair held at a small constant drain-source voltage (about 70 mV) by a
feedback device. The pair's gate voltage is then quasi-linear in the current, and a follower of the pair's type,
length and finger width takes it to the output without its threshold (to first order). At power-up a 6-bit SAR
search (beta-multiplier bias, steering trim DAC sinking at the input node, StrongARM comparator, SystemVerilog
logic) nulls the dark level against a reference and centres it with a half-LSB cell.

```
 vdd ──┬─ tr_bias   cascoded beta multiplier (rsil), start-up branch that turns off
       │            └─> vbp (PMOS loads), vbd (feedback-device gate), ibdac (DAC reference, 1.96 uA)
       │
       ├─ tr_core   iin ─> Mcg (gate driven by the node regulator Ma, 3 pF on amp) ─> PMOS mirror
       │              │                                                          ══> triode pair (VDS ~70 mV),
       │              │                                                              feedback device Mcs on y,
       │    photodiode 10 pF ‖ 100 MΩ                                                follower g4 ─> vout ─> ADC 2 pF
       │              └─< tr_trimdac  cells 1..32 × ILSB and ½ ILSB (dh), steering to vdd when off, code 32 at rest
       │                               d0..d5, dh from the logic through kit buffers
       ├─ tr_comp   PMOS-input StrongARM, SR latch: inp = vout, inn = vref ─> kit buffer ─> cmp
       │            each gate behind 39 kΩ with 6 pF
       └─ tr_cal    SAR search, 1 MHz: code 32 for 26 cycles, one 5-cycle slot a bit MSB first, half, done
```

| block | file | view in sign-off |
|---|---|---|
| transresistor core | `ip/tr_core.spice`, drawn by `layout/tr_core.py` | extracted layout |
| trim DAC | `ip/tr_trimdac.spice` (cells typed by `ip/tr_trimdac_gen.py`), drawn by `layout/tr_trimdac.py` | extracted layout |
| bias | `ip/tr_bias.spice`, drawn by `layout/tr_bias.py` | extracted layout |
| comparator | `ip/tr_comp.spice`, drawn by `layout/tr_comp.py` | extracted layout |
| top level (wires the four, not a sign-off cell) | `ip/tr_top.spice` | — |
| search logic | `rtl/tr_cal.sv` | RTL in Icarus (`d_cosim`); its own testbenches in `tb/`; `flow/` for OpenROAD |
| benches (plain ngspice decks), crossing corners | `bench/`, `bench/crossings.toml` | — |
| behavioural model, its bench and long PPG records | `model/` | fitted to block simulations at each corner |
| measurement code, datasheet curves and tables; tests | `meas/`, `tests/` | — |
| own layout rule script (LU.b, wide-line spacing) | `layout/rules.py` | run on every drawn block |
| sign-off configurations, locked limits, pending list | `signoff/` | — |
| datasheet, design review table, design notes | `doc/datasheet.md`, `doc/design_review.rst`, `doc/notes/` | — |

## Ports

**tr_top** (`vdd vss iin vout vref cmp_clk cmp d0 d1 d2 d3 d4 d5 dh`)

| port | direction | carries |
|---|---|---|
| vdd, vss | supply | 1.2 V rail (1.08–1.32 V), ground |
| iin | analog in | photodiode cathode (10 pF ‖ 100 MΩ), held at 0.19–0.30 V |
| vout | out | to the ADC's 2 pF sampling capacitor and the comparator |
| vref | in | reference of the dark-level search (benches: 0.159 V through 1 kΩ with 2 pF) |
| cmp_clk | in | comparator strobe from tr_cal through a kit buffer |
| cmp | out | decision (high when vout > vref) through a kit sg13g2_buf_1 to tr_cal |
| d0..d5, dh | in | trim code and half-LSB bit from tr_cal through kit buffers |

**tr_core** (`vdd vss iin vout vbp vbd y g4 amp cgate`)

| port | direction | carries |
|---|---|---|
| iin | analog in | photodiode node: photocurrent plus the DAC's sink and I_fix (3 uA) |
| vout | out | follower with a 2 uA sink |
| vbp | in | PMOS gate line (about 0.9 uA per W/L of 1/4 at L 32) for I_fix, Ib, the regulator's load and the sink |
| vbd | in | gate of the feedback device Mcs; holds the pair's drain about 70 mV below one VGS |
| y | out | loop node driven by Mcs, Mpb (1 uA) and Mp3 (I_in/160) |
| g4 | in | gates of the triode pair and the follower; tied to y in tr_top |
| amp | out | node regulator's output (Ma, its 0.45 uA load, 3 pF) |
| cgate | in | gate of the input device Mcg; tied to amp in tr_top |

**tr_bias** (`vdd vss vsu vbp vbd ibdac`)

| port | direction | carries |
|---|---|---|
| vsu | return | start-up branch return; tied to vss in tr_top, an ammeter in `biasstart` |
| vbp | out | PMOS gate line, diode at the core's Mpb density |
| vbd | out | feedback-device gate, an NMOS diode at ~9× the density of Mcs |
| ibdac | out | 1.96 uA sourced into the DAC's reference diodes |

**tr_trimdac** (`vdd vss iout d0 d1 d2 d3 d4 d5 dh ibdac`)

| port | direction | carries |
|---|---|---|
| vdd | supply | sources of the cells' steering switches and n-well ties |
| iout | out, sink | ILSB × (32 d5 + 16 d4 + 8 d3 + 4 d2 + 2 d1 + d0 + dh/2), ILSB ≈ 122 nA |
| d0..d5, dh | in | rail-to-rail bits from kit buffers; an off unit steers its current to vdd |
| ibdac | in | reference current into sixteen unit diodes |

**tr_comp** (`vdd vss inp inn clk outp outn`)

| port | direction | carries |
|---|---|---|
| inp, inn | in | vout and vref, common mode 0.1 to 0.45 V |
| clk | in | resets while low, decides on the rising edge |
| outp, outn | out | SR latch, outp high when inp > inn at the last strobe, held until the next |

**tr_cal** (`clk rst_n cmp → code[5:0] half cmp_clk done`)

| port | direction | carries |
|---|---|---|
| clk, rst_n | in | 1 MHz clock; asynchronous reset, active low |
| cmp | in | sampled by the clock edge that ends each strobe cycle |
| code[5:0], half | out | 32 and 0 from reset and during the hold; the search result after |
| cmp_clk | out | high in the last cycle of each 5-cycle slot, six pulses |
| done | out | one cycle after half; code and half then hold until reset |

## Results

The datasheet is `doc/datasheet.md`: ports, operating conditions, every row with its least, typical and greatest
value beside a schematic run, the model's figures and long records, and the main curves.

Sign-off figures of the last whole CI run (`.ci/run` on a clean clone with an empty HOME, 2026-12-26, commit
fec7c9f, 1058 s, 7,455 CPU s): every row's worst value over its corners (tt_1p20V_27C, ss_1p08V_0C, ff_1p32V_85C
unless the row names others), with mismatch where the row takes samples. All six configurations ended in SIGNOFF
PASS. Every analog block (`tr_core`, `tr_trimdac`, `tr_bias`, `tr_comp`) ran from its extracted layout (kit DRC
and LVS clean, capacitance extraction); the wire loads between the blocks in `tr_top` stay estimated. The rows
named `*_fast_cold`, `*_fast_hot` and `*_hot` hold the ends of the supply and temperature range that the three
corners do not bound, on the sign-off corner of the same process taken to that end's supply and temperature, and
`signoff/ends.toml` holds the one end no sign-off corner reaches that way (slow MOS with best-case passives).
`model_gain` compares the model's settled levels with the whole circuit's at codes 3, 60 and the searched code, and
`model_track` its step responses; the logic rows come from the RTL in Icarus and the routed block of the stock
OpenROAD flow. The tables are generated by `meas/results_table.py` from that run's `build/signoff/*/report.json`;
what stays open is in `signoff/pending`. Every row at every end of the ranges, from `make crossings`, is in
`doc/notes/crossings.md`. The commits after fec7c9f change only the documents, the pending list and the two table
scripts with their tests.

**transresistor** (tr_core, tr_trimdac, tr_bias, tr_comp extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| function_typical | pass | 266.8359 mV (at least 200) at tt_1p20V_27C |
| function | pass | 266.8359 mV (at least 200) at tt_1p20V_27C; 3 values from 266.84 to 284.3 |
| offset_cal | pass | 2.274076 mV (at least -10, at most 10) at ff_1p32V_85C sample 9; 30 values from -2.2659 to 2.2741 |
| linearity | pass | 0.4581967 % FS (at most 1.5) at ff_1p32V_85C; 3 values from 0.35018 to 0.4582 |
| psrr | pass | 33.52366 dB (at least 24) at ss_1p08V_0C; 3 values from 33.524 to 34.627 |
| bandwidth | pass | 288.221 kHz (at least 200) at ss_1p08V_0C iin_ua=20; 6 values from 288.22 to 508.97 |
| noise | pass | 13.2697 pA/rtHz (at most 20) at ss_1p08V_0C; 3 values from 13.074 to 13.27 |
| cal_cycles | pass | 59 cycles (at most 64) at tt_1p20V_27C; 3 values from 59 to 59 |
| supply_current | pass | 60.553 uA (at most 100) at tt_1p20V_27C |
| phase_margin | pass | 77.9395 deg (at least 50) at ff_1p32V_85C iin_ua=1; 6 values from 77.939 to 88.999 |
| bias_startup | pass | 5.323346 us (at most 10) at ss_1p08V_0C ramp_us=1; 6 values from 0 to 5.3233 |
| model_gain | pass | 0.01477459 % (at most 3) at ss_1p08V_0C; 3 values from 0.0076629 to 0.014775 |
| logic_bench | pass | 0 (at most 0) at tt_1p20V_27C |
| logic_codes | pass | 64 (at least 64) at tt_1p20V_27C |
| logic_reset | pass | 0 (at most 0) at tt_1p20V_27C |
| flow_setup | pass | 798.82 ns (at least 0) at tt_1p20V_27C |
| flow_hold | pass | 0.18 ns (at least 0) at tt_1p20V_27C |
| flow_route | pass | 0 (at most 0) at tt_1p20V_27C |
| pd_follow | pass | 0.01512309 (at most 0.15) at ss_1p08V_0C; 3 values from 0.01009 to 0.015123 |
| dac_droop | pass | 0.0228598 LSB (at most 0.25) at ff_1p32V_85C; 3 values from 0.019519 to 0.02286 |
| dark_mid | pass | 14.452 LSB (at least -20, at most 20) at ff_1p32V_85C; 3 values from -13.93 to 14.452 |
| trim_margin | pass | 16 LSB (at least 3) at ss_1p08V_0C sample 7; 30 values from 16 to 29 |
| lsb | pass | 2.13998 mV (at most 2.5) at ff_1p32V_85C; 3 values from 1.5297 to 2.14 |
| comp_offset | pass | 0.5691654 mV (at most 1.7) at ss_1p08V_0C, sigma of 10 samples; 3 values from 0.50858 to 0.56917 |
| comp_trip | pass | 0.2057249 mV (at least -1.7, at most 1.7) at ff_1p32V_85C, mean of 10 samples; 3 values from 0.11824 to 0.20572 |
| comp_kick | pass | 0.2330789 mV (at most 0.5) at ff_1p32V_85C sample 5; 30 values from 0.024783 to 0.23308 |
| strobe_margin | pass | 27 cycles (at least 1) at ss_1p08V_0C; 3 values from 27 to 29 |
| ibias_end | pass | 11.49771 uA (at least 5.1) at ss_1p08V_0C ramp_us=100; 6 values from 11.498 to 16.703 |
| bias_supply_sens | pass | 0.08031687 %/% (at most 0.1) at ss_1p08V_0C ramp_us=1; 3 values from 0.06887 to 0.080317 |
| startup_end | pass | 59.51111 nA (at most 103) at ff_1p32V_85C ramp_us=1; 6 values from 23.986 to 59.511 |
| bandwidth_dark | pass | 395.847 kHz (at least 200) at ss_1p08V_0C code=0 iin_ua=0; 6 values from 395.85 to 506.8 |
| phase_margin_dark | pass | 71.2299 deg (at least 50) at ff_1p32V_85C code=0 iin_ua=0; 6 values from 71.23 to 82.222 |
| step_overshoot | pass | 0.0753312 % (at most 10) at ff_1p32V_85C code=63; 6 values from 0 to 0.075331 |
| step_settle | pass | 1.72839 us (at most 4) at ss_1p08V_0C code=0; 6 values from 1.2194 to 1.7284 |
| slot_settle | pass | 3.0278 us (at most 4) at ss_1p08V_0C code=0; 6 values from 1.8237 to 3.0278 |
| slot_settle_hot | pass | 3.07861 us (at most 4) at ss_1p08V_0C code=0 temp=85; 2 values from 2.7544 to 3.0786 |
| offset_cal_ripple | pass | 1.88689 mV (at least -10, at most 10) at tt_1p20V_27C rip_delay=5u sample 8; 10 values from -1.689 to 1.8869 |
| offset_cal_edge | pass | 1.893608 mV (at least -10, at most 10) at tt_1p20V_27C rip_delay=6.98u sample 2; 10 values from -0.74032 to 1.8936 |
| dac_settle | pass | 15 cycles (at least 1) at ss_1p08V_0C; 3 values from 15 to 17 |
| raw_settle | pass | 5 cycles (at least 0) at ss_1p08V_0C; 3 values from 5 to 7 |
| dac_settle_hot | pass | 16 cycles (at least 1) at ss_1p08V_0C temp=85 |
| raw_settle_hot | pass | 6 cycles (at least 0) at ss_1p08V_0C temp=85 |
| offset_cal_hot | pass | 2.14769 mV (at least -10, at most 10) at ss_1p08V_0C temp=85 sample 8; 10 values from -1.3987 to 2.1477 |
| rin | pass | 137.979 Ohm (at most 500) at ff_1p32V_85C iin_ua=1; 11 values from 36.085 to 137.98 |
| node_margin | pass | 84.7199 deg (at least 50) at ff_1p32V_85C iin_ua=1 probe=1; 6 values from 84.72 to 88.797 |
| node_margin_dark | pass | 77.4645 deg (at least 50) at ff_1p32V_85C code=0 iin_ua=0 probe=1; 6 values from 77.465 to 86.456 |
| node_margin_codes | pass | 88.4286 deg (at least 50) at ff_1p32V_85C code=60 iin_ua=20 probe=1; 3 values from 88.429 to 88.925 |
| linearity_codes | pass | 1.25874 % FS (at most 1.5) at ss_1p08V_0C code=3; 6 values from 0.35221 to 1.2587 |
| psrr_codes | pass | 32.36754 dB (at least 24) at ss_1p08V_0C code=60; 6 values from 32.368 to 36.105 |
| noise_codes | pass | 17.569 pA/rtHz (at most 20) at ff_1p32V_85C code=60; 6 values from 10.366 to 17.569 |
| phase_margin_codes | pass | 84.6793 deg (at least 50) at ff_1p32V_85C code=3 iin_ua=20; 6 values from 84.679 to 90.171 |
| model_track | pass | 2.190318 % (at most 3) at ss_1p08V_0C; 3 values from 1.6625 to 2.1903 |
| model_track_hot | pass | 2.424172 % (at most 3) at ss_1p08V_0C temp=85 |
| state_ac | pass | 6.3573e-05 mV (at most 1) at ss_1p08V_0C code=63 iin_ua=0 state_check=1; 3 values from 7.7721e-06 to 6.3573e-05 |
| state_loop | pass | 4.13526e-05 mV (at most 1) at tt_1p20V_27C code=63 iin_ua=0 state_check=1; 3 values from 1.5272e-05 to 4.1353e-05 |
| state_step | pass | 6.36395e-05 mV (at most 1) at ss_1p08V_0C code=63 state_check=1; 3 values from 7.1777e-06 to 6.3639e-05 |
| state_dc | pass | 5.08713e-05 mV (at most 1) at tt_1p20V_27C code=63 state_check=1; 3 values from 2.1632e-05 to 5.0871e-05 |
| state_noise | pass | 1.57854e-05 mV (at most 1) at ss_1p08V_0C code=60 state_check=1; 3 values from 5.1507e-06 to 1.5785e-05 |
| state_psrr | pass | 1.57854e-05 mV (at most 1) at ss_1p08V_0C code=60 state_check=1; 3 values from 5.1507e-06 to 1.5785e-05 |
| state_supply | pass | 1.68384e-05 mV (at most 1) at tt_1p20V_27C state_check=1; 3 values from 1.4421e-06 to 1.6838e-05 |
| state_biasstart | pass | 1.90142e-05 mV (at most 1) at ff_1p32V_85C state_check=1; 3 values from 1.2656e-05 to 1.9014e-05 |
| state_model | pass | 1.68384e-05 mV (at most 1) at tt_1p20V_27C; 3 values from 1.4421e-06 to 1.6838e-05 |
| span_fast_cold | pass | 217.2657 mV (at least 210) at ff_1p32V_85C temp=0 vdd=1.08 sample 10; 10 values from 217.27 to 222.35 |
| span_fast_cold_high | pass | 219.6133 mV (at least 210) at ff_1p32V_85C temp=0 vdd=1.32 sample 10; 10 values from 219.61 to 224.78 |
| bias_startup_fast_hot | pass | 7.064355 us (at most 8) at ff_1p32V_85C ramp_us=1 temp=85 vdd=1.08 sample 10; 20 values from 0 to 7.0644 |

**tr_core** (tr_core extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| core_linearity | pass | 0.4604647 % FS (at most 1.5) at ff_1p32V_85C; 3 values from 0.35118 to 0.46046 |
| core_rin | pass | 137.378 Ohm (at most 500) at ff_1p32V_85C iin_ua=1; 11 values from 36.08 to 137.38 |

**tr_trimdac** (tr_trimdac extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| dac_gain | pass | 1.03911 (at least 0.95, at most 1.06) at tt_1p20V_27C viout=0.36; 6 values from 0.97403 to 1.0391 |
| dac_step | pass | 0.234243 LSB (at most 0.25) at ff_1p32V_85C viout=0.18; 6 values from 0.14322 to 0.23424 |
| dac_dnl | pass | -0.0778391 LSB (at least -0.5, at most 0.5) at tt_1p20V_27C sample 3; 10 values from -0.077839 to 0.021989 |

**tr_bias** (tr_bias extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| bias_end | pass | 11.49773 uA (at least 5.1) at ss_1p08V_0C; 3 values from 11.498 to 16.702 |
| bias_sens | pass | 0.08030771 %/% (at most 0.1) at ss_1p08V_0C; 3 values from 0.068866 to 0.080308 |

**tr_comp** (tr_comp extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| comp_trip_alone | pass | 0.0390625 mV (at least -0.5, at most 0.5) at tt_1p20V_27C; 3 values from 0.039062 to 0.039062 |
| comp_offset_alone | pass | 1.017159 mV (at most 1.7) at tt_1p20V_27C, sigma of 10 samples |

**ends** (tr_core, tr_trimdac, tr_bias, tr_comp extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| noise_codes_bcs | pass | 19.0296 pA/rtHz (at most 20) at ss_1p08V_0C_bcs code=60 |

Faults (`signoff run`, same run), each caught:

| fault | the slip | caught by |
|---|---|---|
| `startup_cut` | the bias's start-up injection device drains into a net of its own, in the schematic and the drawn block | `ibias_end` (0.0052 uA at ss, 100 us ramp; three of six runs below 5.1) |
| `pair_short` | the triode pair netlisted and drawn at L 4 instead of 8, which moves the model's transresistance and dark level | `dark_mid` (-60.5 LSB at ss; all three corners outside ±20) |
| `logic_keep_bit` | the next trial bit written as a whole-vector update that overrides the bit clear | `logic_bench` (1033 failures) |
| `model_rt_scale` | the model's static fit hands on its transresistance scaled by 1.04 | `model_gain` (4.00 to 4.01 % at the three corners, limit 3) |
| `trimdac_half_strap` | a source strap drawn in the DAC's half cell too, shorting its middle node | LVS of `tr_trimdac` |
| `trimdac_drain_tie` | the drain-end substrate ties of the DAC left out | the rule script's LU.b |
| `bias_open_strap` | the last strap of the bias's rsil serpentine left out, so the resistor hangs open from rb | LVS of `tr_bias` |
| `comp_shields` | the comparator's paired tracks packed among the others without their shields | `comp_trip_alone` (7.6 to 18.6 mV, limit ±0.5) |

Drawn areas: `tr_core` 31697 um², `tr_trimdac` 36801 um², `tr_bias` 45943 um², `tr_comp` 26271 um²; the search
logic routes in a 5481 um² core (127 cells, 1977.7 um² of cells).

`phase_margin_dark` is a phase margin in every state it is read in: the dark state's return ratio at code 0
(a right-half-plane pole of the loop as opened, moved by taking the follower's gate to the far side of the cut)
is explained in `doc/notes/loop-phase-wrap.md`, and the closed loop's small-step rows confirm it.

## Set-up and use

Tools the project needs on the machine: ngspice 45 (with XSPICE `d_cosim`), Icarus Verilog, KLayout with its
Python module (`$PYTHON_EXE`), Magic and Netgen (used by the sign-off's LVS and extraction), Yosys with
`read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform ihp-sg13g2), Python 3 with `venv`,
make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and **`signoff`**, the project's sign-off. The last line of
`signoff run` is its verdict: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is on the
pending list; it is not a sign-off).

The two commands that do all the set-up on a fresh machine:

    make signoff     # main job: builds the search logic for d_cosim, the Python environment and the four layouts
                     # (with the own rule script), runs signoff run on every configuration in signoff/, prints
                     # signoff/pending
    make test        # tests of the measurement code, the behavioural model and the rule script

While designing, one bench at one corner: `make sim BENCH=dc CORNER=tt_1p20V_27C`, which runs
`signoff sim signoff/transresistor.toml dc --corner tt_1p20V_27C`. Outside CI, `make crossings` runs every bench
nominal at the ends of the specification's ranges (`bench/crossings.toml`: ss and ff at both supply and both
temperature ends, tt at its four ends, and each MOS corner with the other passives' extreme), all blocks
extracted, into `build/crossings` (`doc/notes/crossings.md`, 16 minutes on 8 cores). Outside CI as well: `make ppg` runs the
model on minutes of PPG-like records (`doc/notes/ppg-records.md`), `make flow` takes the search logic through the
stock OpenROAD flow in `build/flow` (`doc/notes/flow.md`), and `make figures RUN=...` draws the datasheet's curves
from the run folders of a whole sign-off. CI (`.ci/run`) runs `make build`, `make test` and
`make signoff` and prints its wall time.
