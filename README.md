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
| vref | in | reference of the dark-level search (benches: 0.1455 V through 1 kΩ with 2 pF) |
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
| y | out | loop node driven by Mcs, Mpb (1 uA) and Mp3 (I_in/120) |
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

Sign-off figures of the last whole CI run (`.ci/run` on a clean clone with an empty HOME, 2026-12-25, commit
c8d2bee, 1175 s): every row's worst value over its corners (tt_1p20V_27C, ss_1p08V_0C, ff_1p32V_85C unless the row
names others), with mismatch where the row takes samples. All five configurations ended in SIGNOFF PASS. Every
analog block (`tr_core`, `tr_trimdac`, `tr_bias`, `tr_comp`) ran from its extracted layout (kit DRC and LVS clean,
capacitance extraction); the wire loads between the blocks in `tr_top` stay estimated. `model_gain` compares the
model, fitted to the blocks apart, with the whole circuit's transistors on fast photocurrent steps at each corner;
the logic rows come from the RTL in Icarus and the routed block of the stock OpenROAD flow. The tables are
generated by `meas/results_table.py` from that run's `build/signoff/*/report.json`; what stays open is in
`signoff/pending`. The crossings of the specification's ranges are in `doc/notes/crossings.md`. The next commit
only moved the row-drawing code of the core's and the bias's layout scripts into one module (the bias's GDS is
the same, the core's gains 0.2 um on three Metal3 spine ends). The CI run of that commit, e940716 (1114 s), gave
the same verdicts in all five configurations and every figure of `transresistor` within 0.01 %.

**transresistor** (tr_core, tr_trimdac, tr_bias, tr_comp extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| function_typical | pass | 240.7058 mV (at least 200) at tt_1p20V_27C |
| function | pass | 240.7058 mV (at least 200) at tt_1p20V_27C; 3 values from 240.71 to 255.57 |
| offset_cal | pass | 2.78692 mV (at least -10, at most 10) at tt_1p20V_27C sample 10; 30 values from -1.8222 to 2.7869 |
| linearity | pass | 0.4283296 % FS (at most 1.5) at ff_1p32V_85C; 3 values from 0.29467 to 0.42833 |
| psrr | pass | 34.71488 dB (at least 24) at ss_1p08V_0C; 3 values from 34.715 to 35.716 |
| bandwidth | pass | 295.877 kHz (at least 200) at ss_1p08V_0C iin_ua=20; 6 values from 295.88 to 511.56 |
| noise | pass | 13.087 pA/rtHz (at most 20) at ss_1p08V_0C; 3 values from 12.836 to 13.087 |
| cal_cycles | pass | 59 cycles (at most 64) at tt_1p20V_27C; 3 values from 59 to 59 |
| supply_current | pass | 60.4693 uA (at most 100) at tt_1p20V_27C |
| phase_margin | pass | 77.7329 deg (at least 50) at ff_1p32V_85C iin_ua=1; 6 values from 77.733 to 88.716 |
| bias_startup | pass | 7.248757 us (at most 10) at ff_1p32V_85C ramp_us=1; 6 values from 0 to 7.2488 |
| model_gain | pass | 1.482802 % (at most 3) at ss_1p08V_0C; 3 values from 0.84666 to 1.4828 |
| logic_bench | pass | 0 (at most 0) at tt_1p20V_27C |
| logic_codes | pass | 64 (at least 64) at tt_1p20V_27C |
| logic_reset | pass | 0 (at most 0) at tt_1p20V_27C |
| flow_setup | pass | 798.82 ns (at least 0) at tt_1p20V_27C |
| flow_hold | pass | 0.18 ns (at least 0) at tt_1p20V_27C |
| flow_route | pass | 0 (at most 0) at tt_1p20V_27C |
| pd_follow | pass | 0.01459339 (at most 0.15) at ss_1p08V_0C; 3 values from 0.00961 to 0.014593 |
| dac_droop | pass | 0.0229323 LSB (at most 0.25) at ff_1p32V_85C; 3 values from 0.019544 to 0.022932 |
| dark_mid | pass | 17.3545 LSB (at least -20, at most 20) at ff_1p32V_85C; 3 values from -10.795 to 17.355 |
| trim_margin | pass | 13 LSB (at least 3) at ff_1p32V_85C sample 1; 30 values from 13 to 31 |
| lsb | pass | 1.93771 mV (at most 2.5) at ff_1p32V_85C; 3 values from 1.3966 to 1.9377 |
| comp_offset | pass | 0.9151243 mV (at most 1.7) at ff_1p32V_85C, sigma of 10 samples; 3 values from 0.70502 to 0.91512 |
| comp_trip | pass | 1.06253 mV (at least -1.7, at most 1.7) at ff_1p32V_85C, mean of 10 samples; 3 values from 0.37524 to 1.0625 |
| comp_kick | pass | 0.4342 mV (at most 0.5) at ff_1p32V_85C sample 4; 30 values from 0.0581 to 0.4342 |
| strobe_margin | pass | 26 cycles (at least 1) at ss_1p08V_0C; 3 values from 26 to 29 |
| ibias_end | pass | 11.46501 uA (at least 5.1) at ss_1p08V_0C ramp_us=100; 6 values from 11.465 to 16.63 |
| bias_supply_sens | pass | 0.07968547 %/% (at most 0.1) at ss_1p08V_0C ramp_us=1; 3 values from 0.068173 to 0.079685 |
| startup_end | pass | 59.5303 nA (at most 103) at ff_1p32V_85C ramp_us=1; 6 values from 23.986 to 59.53 |
| bandwidth_dark | pass | 396.797 kHz (at least 200) at ss_1p08V_0C code=0 iin_ua=0; 6 values from 396.8 to 505.68 |
| phase_margin_dark | pass | 70.9286 deg (at least 50) at ff_1p32V_85C code=0 iin_ua=0; 6 values from 70.929 to 82.076 |
| step_overshoot | pass | 0.0572073 % (at most 10) at ff_1p32V_85C code=63; 6 values from 0 to 0.057207 |
| step_settle | pass | 1.71741 us (at most 4) at ss_1p08V_0C code=0; 6 values from 1.2207 to 1.7174 |
| slot_settle | pass | 2.42507 us (at most 4) at ss_1p08V_0C code=0; 6 values from 1.6559 to 2.4251 |
| slot_settle_hot | pass | 2.55379 us (at most 4) at ss_1p08V_0C code=0 temp=85; 2 values from 2.247 to 2.5538 |
| offset_cal_ripple | pass | 2.787022 mV (at least -10, at most 10) at tt_1p20V_27C rip_delay=5u sample 10; 10 values from -1.0138 to 2.787 |
| offset_cal_edge | pass | -1.013855 mV (at least -10, at most 10) at tt_1p20V_27C rip_delay=1.955u sample 1; 10 values from -1.0139 to 0.45614 |
| dac_settle | pass | 13 cycles (at least 1) at ss_1p08V_0C; 3 values from 13 to 16 |
| raw_settle | pass | 3 cycles (at least 0) at ss_1p08V_0C; 3 values from 3 to 6 |
| dac_settle_hot | pass | 14 cycles (at least 1) at ss_1p08V_0C temp=85 |
| raw_settle_hot | pass | 4 cycles (at least 0) at ss_1p08V_0C temp=85 |
| offset_cal_hot | pass | 2.525041 mV (at least -10, at most 10) at ss_1p08V_0C temp=85 sample 7; 10 values from -0.86518 to 2.525 |
| rin | pass | 138.366 Ohm (at most 500) at ff_1p32V_85C iin_ua=1; 10 values from 36.104 to 138.37 |
| node_margin | pass | 84.7308 deg (at least 50) at ff_1p32V_85C iin_ua=1 probe=1; 6 values from 84.731 to 88.811 |
| node_margin_dark | pass | 77.4394 deg (at least 50) at ff_1p32V_85C code=0 iin_ua=0 probe=1; 6 values from 77.439 to 86.461 |
| node_margin_codes | pass | 88.4594 deg (at least 50) at ff_1p32V_85C code=60 iin_ua=20 probe=1; 3 values from 88.459 to 88.938 |
| linearity_codes | pass | 1.377226 % FS (at most 1.5) at ss_1p08V_0C code=3; 6 values from 0.60609 to 1.3772 |
| psrr_codes | pass | 33.55196 dB (at least 24) at ss_1p08V_0C code=60; 6 values from 33.552 to 37.163 |
| noise_codes | pass | 17.0752 pA/rtHz (at most 20) at ff_1p32V_85C code=60; 6 values from 10.305 to 17.075 |
| phase_margin_codes | pass | 84.3966 deg (at least 50) at ff_1p32V_85C code=3 iin_ua=20; 6 values from 84.397 to 89.591 |

**tr_core** (tr_core extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| core_linearity | pass | 0.430283 % FS (at most 1.5) at ff_1p32V_85C; 3 values from 0.29502 to 0.43028 |
| core_rin | pass | 137.761 Ohm (at most 500) at ff_1p32V_85C iin_ua=1; 12 values from 36.102 to 137.76 |

**tr_trimdac** (tr_trimdac extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| dac_gain | pass | 1.03916 (at least 0.95, at most 1.06) at tt_1p20V_27C viout=0.36; 6 values from 0.97404 to 1.0392 |
| dac_step | pass | 0.234117 LSB (at most 0.25) at ff_1p32V_85C viout=0.18; 6 values from 0.14332 to 0.23412 |
| dac_dnl | pass | -0.0738932 LSB (at least -0.5, at most 0.5) at tt_1p20V_27C sample 3; 10 values from -0.073893 to 0.024706 |

**tr_bias** (tr_bias extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| bias_end | pass | 11.46524 uA (at least 5.1) at ss_1p08V_0C; 3 values from 11.465 to 16.629 |
| bias_sens | pass | 0.07967292 %/% (at most 0.1) at ss_1p08V_0C; 3 values from 0.068175 to 0.079673 |

**tr_comp** (tr_comp extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| comp_trip_alone | pass | 0.01805 mV (at least -0.5, at most 0.5) at ff_1p32V_85C; 3 values from 0.0122 to 0.01805 |
| comp_offset_alone | pass | 0.7392095 mV (at most 1.7) at tt_1p20V_27C, sigma of 10 samples |

Faults (`signoff run`, same run), each caught:

| fault | the slip | caught by |
|---|---|---|
| `startup_cut` | the bias's start-up injection device drains into a net of its own, in the schematic and the drawn block | `ibias_end` (0.0044 uA at ss, 100 us ramp; four of six runs below 5.1) |
| `pair_short` | the triode pair netlisted and drawn at L 4 instead of 8, which moves the model's transresistance and dark level | `dark_mid` (-53.0 LSB at ss; two of the three corners outside ±20) |
| `logic_keep_bit` | the next trial bit written as a whole-vector update that overrides the bit clear | `logic_bench` (1033 failures) |
| `trimdac_half_strap` | a source strap drawn in the DAC's half cell too, shorting its middle node | LVS of `tr_trimdac` |
| `trimdac_drain_tie` | the drain-end substrate ties of the DAC left out | the rule script's LU.b |
| `bias_open_strap` | the last strap of the bias's rsil serpentine left out, so the resistor hangs open from rb | LVS of `tr_bias` |
| `comp_shields` | the comparator's paired tracks packed among the others without their shields | `comp_trip_alone` (8.3 to 20.3 mV, limit ±0.5) |

Drawn areas: `tr_core` 31053 um², `tr_trimdac` 36801 um², `tr_bias` 59106 um², `tr_comp` 26271 um²; the search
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
`signoff sim signoff/transresistor.toml dc --corner tt_1p20V_27C`. The crossings of the specification's ranges run
outside CI on `bench/crossings.toml` (`doc/notes/crossings.md`). Outside CI as well: `make ppg` runs the
model on minutes of PPG-like records (`doc/notes/ppg-records.md`), `make flow` takes the search logic through the
stock OpenROAD flow in `build/flow` (`doc/notes/flow.md`), and `make figures RUN=...` draws the datasheet's curves
from the run folders of a whole sign-off. CI (`.ci/run`) runs `make build`, `make test` and
`make signoff` and prints its wall time.
