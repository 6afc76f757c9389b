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

Sign-off figures of the last whole CI run (`.ci/run` on a clean clone, 2026-12-25, commit 23ed8eb, 1247 s):
every row's worst value over its corners (tt_1p20V_27C, ss_1p08V_0C, ff_1p32V_85C unless the row names others),
with mismatch where the row takes samples. All three configurations ended in SIGNOFF PASS. `tr_core` and
`tr_trimdac` ran from their extracted layouts (kit DRC and LVS clean, capacitance extraction); `tr_bias` and
`tr_comp` ran as schematics; `model_gain` compares the model with the transistors at each corner; the logic rows
come from the RTL in Icarus and the routed block of the stock OpenROAD flow. The tables are generated by
`meas/results_table.py` from that run's `build/signoff/*/report.json`; what stays open is in `signoff/pending`.
The crossings of the specification's ranges are in `doc/notes/crossings.md`. The CI run of the next commit,
c8cd94b (1338 s), gave the same `spec/values.csv` in every configuration and the same verdicts.

**transresistor** (tr_core, tr_trimdac extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| function_typical | pass | 240.6523 mV (at least 200) at tt_1p20V_27C |
| function | pass | 240.6523 mV (at least 200) at tt_1p20V_27C; 3 values from 240.65 to 255.43 |
| offset_cal | pass | 2.178646 mV (at least -10, at most 10) at ff_1p32V_85C sample 3; 30 values from -1.8665 to 2.1786 |
| linearity | pass | 0.429353 % FS (at most 1.5) at ff_1p32V_85C; 3 values from 0.2948 to 0.42935 |
| psrr | pass | 35.16208 dB (at least 24) at ss_1p08V_0C; 3 values from 35.162 to 36.214 |
| bandwidth | pass | 297.964 kHz (at least 200) at ss_1p08V_0C iin_ua=20; 6 values from 297.96 to 517.53 |
| noise | pass | 13.5469 pA/rtHz (at most 20) at ss_1p08V_0C; 3 values from 13.373 to 13.547 |
| cal_cycles | pass | 59 cycles (at most 64) at tt_1p20V_27C; 3 values from 59 to 59 |
| supply_current | pass | 59.0079 uA (at most 100) at tt_1p20V_27C |
| phase_margin | pass | 77.5695 deg (at least 50) at ff_1p32V_85C iin_ua=1; 6 values from 77.57 to 88.684 |
| bias_startup | pass | 5.725163 us (at most 10) at ss_1p08V_0C ramp_us=1; 6 values from 0 to 5.7252 |
| model_gain | pass | 0.007954311 % (at most 3) at ss_1p08V_0C; 3 values from 0.0066288 to 0.0079543 |
| logic_bench | pass | 0 (at most 0) at tt_1p20V_27C |
| logic_codes | pass | 64 (at least 64) at tt_1p20V_27C |
| logic_reset | pass | 0 (at most 0) at tt_1p20V_27C |
| flow_setup | pass | 798.82 ns (at least 0) at tt_1p20V_27C |
| flow_hold | pass | 0.18 ns (at least 0) at tt_1p20V_27C |
| flow_route | pass | 0 (at most 0) at tt_1p20V_27C |
| pd_follow | pass | 0.01352979 (at most 0.15) at ss_1p08V_0C; 3 values from 0.0083529 to 0.01353 |
| dac_droop | pass | 0.0229374 LSB (at most 0.25) at ff_1p32V_85C; 3 values from 0.020668 to 0.022937 |
| dark_mid | pass | 17.3676 LSB (at least -20, at most 20) at ff_1p32V_85C; 3 values from -10.789 to 17.368 |
| trim_margin | pass | 13 LSB (at least 3) at ff_1p32V_85C sample 1; 30 values from 13 to 31 |
| lsb | pass | 1.93332 mV (at most 2.5) at ff_1p32V_85C; 3 values from 1.3966 to 1.9333 |
| comp_offset | pass | 1.460859 mV (at most 1.7) at ff_1p32V_85C, sigma of 10 samples; 3 values from 1.1988 to 1.4609 |
| comp_trip | pass | 1.054005 mV (at least -1.7, at most 1.7) at ff_1p32V_85C, mean of 10 samples; 3 values from 0.055595 to 1.054 |
| comp_kick | pass | 0.3656 mV (at most 0.5) at ff_1p32V_85C sample 4; 30 values from 0.0405 to 0.3656 |
| strobe_margin | pass | 26 cycles (at least 1) at ss_1p08V_0C; 3 values from 26 to 28 |
| ibias_end | pass | 10.21587 uA (at least 5.1) at ss_1p08V_0C ramp_us=1; 6 values from 10.216 to 14.857 |
| bias_supply_sens | pass | 0.08550312 %/% (at most 0.1) at ss_1p08V_0C ramp_us=1; 3 values from 0.072396 to 0.085503 |
| startup_end | pass | 59.51278 nA (at most 103) at ff_1p32V_85C ramp_us=1; 6 values from 23.982 to 59.513 |
| bandwidth_dark | pass | 399.344 kHz (at least 200) at ss_1p08V_0C code=0 iin_ua=0; 6 values from 399.34 to 511.5 |
| phase_margin_dark | pass | 70.7515 deg (at least 50) at ff_1p32V_85C code=0 iin_ua=0; 6 values from 70.751 to 81.992 |
| step_overshoot | pass | 0.0540601 % (at most 10) at ff_1p32V_85C code=63; 6 values from 0 to 0.05406 |
| step_settle | pass | 1.68779 us (at most 4) at ss_1p08V_0C code=0; 6 values from 1.2052 to 1.6878 |
| slot_settle | pass | 2.31347 us (at most 4) at ss_1p08V_0C code=0; 6 values from 1.6921 to 2.3135 |
| slot_settle_hot | pass | 2.49508 us (at most 4) at ss_1p08V_0C code=0 temp=85; 2 values from 2.3569 to 2.4951 |
| offset_cal_ripple | pass | -1.691391 mV (at least -10, at most 10) at tt_1p20V_27C rip_delay=5u sample 4; 10 values from -1.6914 to 1.5348 |
| rin | pass | 138.359 Ohm (at most 500) at ff_1p32V_85C iin_ua=1; 12 values from 36.103 to 138.36 |
| node_margin | pass | 84.7429 deg (at least 50) at ff_1p32V_85C iin_ua=1 probe=1; 6 values from 84.743 to 88.817 |
| node_margin_dark | pass | 77.4611 deg (at least 50) at ff_1p32V_85C code=0 iin_ua=0 probe=1; 6 values from 77.461 to 86.491 |
| node_margin_codes | pass | 88.472 deg (at least 50) at ff_1p32V_85C code=60 iin_ua=20 probe=1; 3 values from 88.472 to 88.95 |
| linearity_codes | pass | 1.376519 % FS (at most 1.5) at ss_1p08V_0C code=3; 6 values from 0.60541 to 1.3765 |
| psrr_codes | pass | 34.8041 dB (at least 24) at ss_1p08V_0C code=60; 6 values from 34.804 to 37.376 |
| noise_codes | pass | 18.6786 pA/rtHz (at most 20) at ff_1p32V_85C code=60; 6 values from 10.313 to 18.679 |
| phase_margin_codes | pass | 84.3315 deg (at least 50) at ff_1p32V_85C code=3 iin_ua=20; 6 values from 84.332 to 89.573 |

**tr_core** (tr_core extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| core_linearity | pass | 0.425646 % FS (at most 1.5) at ff_1p32V_85C; 3 values from 0.28634 to 0.42565 |
| core_rin | pass | 139.839 Ohm (at most 500) at ff_1p32V_85C iin_ua=1; 12 values from 36.177 to 139.84 |

**tr_trimdac** (tr_trimdac extracted; verdict PASS)

| row | verdict | worst value (limit) at its corner; range |
|---|---|---|
| dac_gain | pass | 1.03833 (at least 0.95, at most 1.06) at tt_1p20V_27C viout=0.36; 6 values from 0.97379 to 1.0383 |
| dac_step | pass | 0.234392 LSB (at most 0.25) at ff_1p32V_85C viout=0.18; 6 values from 0.14346 to 0.23439 |
| dac_dnl | pass | 0.0947696 LSB (at least -0.5, at most 0.5) at tt_1p20V_27C sample 9; 10 values from -0.09249 to 0.09477 |

Faults (`signoff run`, same run), each caught:

| fault | the slip | caught by |
|---|---|---|
| `startup_cut` | the bias's start-up injection device drains into a net of its own | `ibias_end` (0.002 uA at ss, 100 us ramp) |
| `pair_short` | the triode pair netlisted and drawn at L 4 instead of 8, which moves the model's transresistance and dark level | `dark_mid` (-53.0 LSB at ss; two of the three corners outside ±20) |
| `logic_keep_bit` | the next trial bit written as a whole-vector update that overrides the bit clear | `logic_bench` (1033 failures) |
| `trimdac_half_strap` | a source strap drawn in the DAC's half cell too, shorting its middle node | LVS of `tr_trimdac` |
| `trimdac_drain_tie` | the drain-end substrate ties of the DAC left out | the rule script's LU.b |

Drawn areas: `tr_core` 31053 um², `tr_trimdac` 31220 um²; the search logic routes in a 5481 um² core
(127 cells, 1977.7 um² of cells).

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
