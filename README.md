# biltrim_transresistor

Photocurrent front end of an optical heart-rate (PPG) channel, IHP SG13G2, one 1.2 V rail (1.08–1.32 V, 0–85 °C).
A low-voltage feedback transresistor turns 0 to 20 uA from a 10 pF photodiode into a voltage for an ADC sampling
capacitor: a PMOS mirror takes the input current, a triode NMOS output pair held at a small constant drain-source
voltage (about 70 mV) by a feedback device gives a quasi-linear V–I relation, and a follower of the pair's type and
length takes the pair's gate voltage to the output without its threshold (to first order). The photodiode node is held by a
ground-referenced NMOS common gate for supply rejection beside a busy digital core. At power-up a 6-bit SAR search
(beta-multiplier bias, trim DAC sinking at the input node, StrongARM comparator, SystemVerilog logic) nulls the dark
level against a reference and centres it with a half-LSB cell.

```
 vdd ──┬─ tr_bias   beta multiplier (rsil) with a start-up branch that turns off
       │            └─> bias lines: PMOS and NMOS gate lines (I_fix), ground-referenced common-gate line,
       │                feedback-device gate, trim DAC reference (ILSB)
       │
       ├─ tr_core   iin ─> NMOS common gate ─> PMOS mirror diode ══> mirror output ─> triode pair (VDS ~70 mV)
       │              │       (source = photodiode node)               feedback device closes the loop on the
       │              │                                                pair's gate y; follower y ─> vout ─> ADC 2 pF
       │    photodiode 10 pF ‖ 100 MΩ
       │              └─< tr_trimdac  cells 1..32 × ILSB and ½ ILSB (dh), cascoded NMOS sinks, rests at code 32
       │                               d0..d5, dh from the logic through kit buffers
       ├─ tr_comp   PMOS-input StrongARM with SR latch: inp = vout, inn = vref (1 kΩ, 2 pF) ─> kit buffer ─> cmp
       │
       └─ tr_cal    SAR search, 1 MHz: code 32 for 20 cycles, one 5-cycle slot a bit MSB first, half, done
```

| block | file |
|---|---|
| transresistor core | `ip/tr_core.spice` |
| bias | `ip/tr_bias.spice` |
| trim DAC | `ip/tr_trimdac.spice` |
| comparator | `ip/tr_comp.spice` |
| top level (wires the four, not a sign-off cell) | `ip/tr_top.spice` |
| search logic | `rtl/tr_cal.sv` |
| benches (plain ngspice decks) | `bench/` |
| measurement code of the benches, and its tests | `meas/`, `tests/` |
| sign-off configuration, locked limits, pending list | `signoff/` |
| review table, design notes | `doc/review.md`, `doc/notes/` |

## Results

Run: `signoff run signoff/transresistor.toml` on 2026-12-25. Netlist: schematic for every row (all four blocks
simulated from their hand-written SPICE with the kit's estimated wire loads; no block is drawn yet). Corners:
tt_1p20V_27C, ss_1p08V_0C, ff_1p32V_85C; rows with samples ran 10 fixed-seed mismatch samples at each corner.
Verdict of that run: SIGNOFF OPEN (every failure is on `signoff/pending`); not signed off.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| function_typical: span after calibration, typical | ≥ 200 mV | 244.4 mV | tt | schematic | met |
| function: span after calibration, every corner | ≥ 200 mV | 244.4 mV | tt | schematic | met |
| offset_cal: offset after calibration, mismatch | ±10 mV | −2.75 mV | ff, sample 7 | schematic | met |
| offset_raw: offset before trim (reported) | — | −18.6 to +40.4 mV | ss / ff | schematic | reported |
| linearity: best-fit line, 0–20 uA | ≤ 1.5 % FS | 0.47 % FS | ss | schematic | met |
| psrr: 100 kHz, 10 uA | ≥ 24 dB | 38.9 dB | ff | schematic | met |
| bandwidth: −3 dB at 1 and 20 uA | ≥ 200 kHz | 1293 kHz | ss, 20 uA | schematic | met |
| noise: 1 kHz, 10 uA, from .noise | ≤ 20 pA/rtHz | 17.9 pA/rtHz | ff | schematic | met |
| cal_cycles: bias start-up and calibration | ≤ 64 cycles | 53 | tt | schematic | met |
| supply_current: 10 uA in, typical | ≤ 100 uA | 51.8 uA | tt | schematic | met |
| phase_margin: 1 and 20 uA | ≥ 50° | 68.8° | ff, 1 uA | schematic | met |
| bias_startup: 1 and 100 us ramps | ≤ 10 us | 5.0 us | ss, 100 us | schematic | met |
| model_gain | ≤ 3 % | — | — | — | not built (pending) |
| logic_bench, logic_codes, logic_reset | 0, ≥ 64, 0 | — | — | — | not built (pending) |
| flow_setup, flow_hold, flow_route | ≥ 0, ≥ 0, 0 | — | — | — | not built (pending) |
| linearity_stretch (gates nothing) | ≤ 0.5 % FS | 0.47 % FS | ss | schematic | met |
| psrr_stretch (gates nothing) | ≥ 34 dB | 38.9 dB | ff | schematic | met |

The project's own rows (answers to the design review, `doc/review.md`):

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| pd_follow (R1) | ≤ 0.15 | 0.072 | ss | schematic | met |
| dac_droop (R2) | ≤ 0.25 LSB | 0.457 LSB | ff | schematic | **missed** (pending) |
| dark_mid (R3) | ±20 LSB | +17.5 LSB | ff | schematic | met |
| trim_margin (R3) | ≥ 3 LSB | 13 LSB | ff, sample 1 | schematic | met |
| lsb (R4) | ≤ 2.5 mV | 2.22 mV | ff | schematic | met |
| comp_offset (R4), sigma | ≤ 1.7 mV | no value (ss sample 4 did not converge); 0.97 mV at tt | ss | schematic | **open** (pending) |
| strobe_margin (R5) | ≥ 1 cycle | 23 | tt | schematic | met |
| ibias_end (R6) | ≥ 5.1 uA | 8.20 uA | ss | schematic | met |
| startup_end (R6) | ≤ 103 nA | 96.9 nA | ff | schematic | met |
| bandwidth_dark (R7, R9), codes 0 and 63 | ≥ 200 kHz | 856 kHz | ss, code 0 | schematic | met |
| phase_margin_dark (R7, R9), codes 0 and 63 | ≥ 50° | 55.5° | ff, code 0 | schematic | met (see `doc/notes/loop-phase-wrap.md`) |
| slot_settle (R7), codes 0 and 16 | ≤ 4 us | 3.56 us | ff, code 0 | schematic | met |
| linearity_codes, codes 3 and 60 | ≤ 1.5 % FS | 1.516 % FS | ss, code 3 | schematic | **missed** (pending) |
| psrr_codes, codes 3 and 60 | ≥ 24 dB | 33.5 dB | ff, code 60 | schematic | met |
| noise_codes, codes 3 and 60 | ≤ 20 pA/rtHz | 23.4 pA/rtHz | ff, code 60 | schematic | **missed** (pending) |
| phase_margin_codes, 20 uA, codes 3 and 60 | ≥ 50° | 77.9° | ff, code 3 | schematic | met |

Noise figures come from ngspice `.noise` on the schematic (the circuit is not clocked in that bench). What is not
built or not met yet is listed, with its best figure and reason, in `signoff/pending`, which CI prints whole.

## Set-up and use

Tools the project needs on the machine: ngspice 45 (with XSPICE `d_cosim`), Icarus Verilog, Python 3 with `venv`,
make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and **`signoff`**, the project's sign-off. The last line of
`signoff run` is its verdict: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is on the
pending list; it is not a sign-off).

The two commands that do all the set-up on a fresh machine:

    make signoff     # main job: builds the search logic for d_cosim and the Python environment, runs
                     # signoff run on every configuration in signoff/, prints signoff/pending
    make test        # tests of the measurement code (builds the Python environment from requirements.txt)

While designing, one bench at one corner: `make sim BENCH=dc CORNER=tt_1p20V_27C`, which runs
`signoff sim signoff/transresistor.toml dc --corner tt_1p20V_27C`. CI (`.ci/run`) runs `make build`, `make test` and
`make signoff` and prints its wall time.
