# Behavioural model

The model (`model/`) stands for the transresistor, its trim DAC and its search in the records that are too long
for the transistors. It holds the static transfer with its nonlinearity, the DAC's current against code, the
dynamics with the 10 pF photodiode, the input-referred noise, the supply coupling against frequency and the
power-up search. Every parameter is fitted per corner by the command bench `model` (`model/bench.py`). The static
part comes from the blocks apart, the small-signal part from the whole circuit, and the model's gain is then
compared with the whole circuit's transistors at codes and photocurrents the fits never saw. The bench writes the
parameters as `params.json` in its run folder, which is a record of the run and is read back by nothing in CI.

## Equations

With the photocurrent i and the DAC's current I(n, h) at code n with the half cell h:

- DAC: I(n, h) − I(32, 0) = (ILSB + b)·(n − 32) + b·(n − 32)² + h·I_half, so I(63) − I(0) = 63·ILSB
- static transfer: vout = V_D + R_T·u·(1 + a2·x + a3·x² + … + a7·x⁶), with u = i + I(n, h) − I(32, 0) and
  x = u/I_FS. The DAC's current adds to the photocurrent at the core's input, so every code reads its own
  window of one curve.
- dark level: V_D(n, h) = vout at i = 0, and the mean step is LSB = (V_D(63) − V_D(0))/63
- dynamics: H(s) = 1/((1 + s/ω1)·(1 + s/(Q·ω0) + s²/ω0²)), unity at DC. A record passes H first and then the
  static transfer, starting from the steady state at its first sample (`FrontEnd.respond`).
- input noise: in²(f) = in_w²·(1 + f_c/f), one-sided, photocurrent shot noise excluded
- supply coupling: vout/vdd = N(u)/D(u), u = jf/1 MHz, N and D of third order, D(0) = 1, held at its 1 MHz value
  above the fitted range
- search: code 32 first, then bits 5 to 0. The trial bit is set, and it is cleared when vout − vref at the strobe
  exceeds the comparator's trip point (its offset). Then the half cell adds I_half. The raw offset is
  V_D(32) − vref and the calibrated one V_D(result, 1) − vref.

## Fitted parameters

Two decks run per corner. `bench/model_blocks.spice` holds `tr_bias` feeding `tr_core` and `tr_trimdac`, which are
not joined. The core's input takes an ideal current (the photodiode's source) in place of the DAC, swept from 0 to
30 uA in 0.5 uA steps, so one sweep covers every code and the whole input range. The DAC's output is held by a
voltage source swept from 0.1 to 0.4 V at codes 0, 32 and 63 and with the half cell alone. Its output conductance
is about 1.2 uS at code 32, so each current is read at the node level that the core holds at its code-32 dark
point (0.256 V at tt). `bench/model_top.spice` holds `tr_top` in the sign-off fixture (photodiode, 2 pF
`cap_cmim` load, VDD through 10 ohm, vref through the bench reference, code bits through the kit buffers) and
runs the small-signal analyses at 10 uA and code 32, then the step record below.

| parameter (`params.json`) | symbol | fitted from | tt_1p20V_27C |
|---|---|---|---|
| `full_scale_a` | I_FS | fixed | 20 uA |
| `dark_level_v` | V_D | core sweep, degree-7 fit in u | 145.71 mV |
| `transresistance_ohm` | R_T | the same fit, its linear term | 12.263 kohm |
| `nonlinearity` | a2 … a7 | the same fit, higher terms over the linear one | −0.154, 0.506, −0.947, 0.966, −0.487, 0.097 |
| `dac_lsb_a` | ILSB | DAC at codes 0 and 63 | 124.56 nA |
| `dac_bow_a` | b | DAC at codes 0, 32 and 63 | −0.11 pA |
| `dac_half_a` | I_half | DAC with the half cell alone, less code 0 | 61.42 nA |
| `vref_v` | vref | the bench reference | 145.5 mV |
| `pole_hz` | ω1/2π | `.ac` of `tr_top`, vout/iin at 10 uA, fitted to 1 MHz | 537 kHz |
| `pair_hz`, `pair_q` | ω0/2π, Q | the same fit | 1.562 MHz, 0.533 |
| `noise_white_a_rthz` | in_w | `.noise` of `tr_top` at 10 uA, 100 Hz to 100 kHz, fitted on log in² | 8.41 pA/rtHz |
| `noise_corner_hz` | f_c | the same fit | 1345 Hz |
| `supply_numerator`, `supply_denominator` | N, D | `.ac` of `tr_top`, vout/vdd at 10 uA, 1 kHz to 1 MHz, Sanathanan–Koerner fit | −34.0 dB at 1 kHz |
| `supply_reference_hz`, `supply_max_hz` | | fixed; top of the sweep | 1 MHz, 1 MHz |
| `comparator_offset_sigma_v` | σ_c | not simulated here: the sigma budget of the `comp_offset` row | 1.7 mV |

The comparator offset sigma is the one parameter not fitted at the corner, because the bench's header holds no
mismatch models. `compos` measures the sigma in CI against that budget.

The bench exits non-zero when ngspice reports an error, falls back to a transient operating point or leaves a
raw file missing, and when a fit is not sane: the core's vout must rise at every step and its fit leave at most
0.05 % of the span, the sweep must cover I(0) to I(63) + I_half + 20 uA, the DAC's current must rise with the
code, the pole fit must meet the `.ac` within 5 % up to 1 MHz, the noise fit must stay within 1.5 dB and the
supply fit within 10 % (with no pole in the right half-plane). A segment of the step record whose dark level
still moves by more than 0.05 mV in the 2 us before its first edge also fails the bench.

## Gain against the transistors

The static fit never sees `tr_top`, and the small-signal fit sees it only at code 32 and 10 uA. The comparison
runs on `tr_top`'s transient, which starts at 10 uA, goes dark at 1 us and then runs three segments:

| segment | code | half cell | why |
|---|---|---|---|
| `code3` | 3 | off | low end of the calibrated range |
| `code60` | 60 | off | high end of the calibrated range |
| `cal` | the model's search result at the corner | on | where the product runs |

Each segment sets its code in the dark through the kit buffers and waits 12 us for the DAC's line. The light
then steps through 6, 20, 12, 2, 16, 9, 18 and 0 uA, each held 10 us, with 50 ns edges. Every edge is fast
against the 0.4 to 0.5 MHz bandwidth, so the record holds the settling of steps up and down of 4 to 18 uA as
well as the settled levels. The transient runs with a 50 ns largest step (20 ns moved the tt figure by 0.007).

Model and transistors are compared on an even 10 ns grid from 1 us before a segment's first edge to its end.
The model starts from its steady state in the dark at the segment's code. For each side, G is the least-squares
slope of vout against the photocurrent over the segment, settling included, and

gain_err_pct = max over the three segments of |G_model − G_transistors| / |G_transistors| · 100.

The bench prints beside it each segment's error (`gain_err_code3_pct`, `gain_err_code60_pct`,
`gain_err_cal_pct`), the worst difference of vout at the end of each 10 us level (`settled_err_mv`) and of the
dark level before the steps (`dark_err_mv`), the worst rms difference in % of the segment's swing
(`track_err_pct`), the searched code (`cal_code`) and the difference between the `.ac` gain of `tr_top` at 1 kHz
and the model's slope at 10 uA (`rt_10u_err_pct`).

## Results

`signoff sim signoff/transresistor.toml model --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C -j 2`, the models
configuration's view: `tr_core` and `tr_trimdac` (16 reference diodes fed 1.96 uA) from their extracted layouts,
`tr_bias`, `tr_comp` and the kit buffer from their schematics. The same command with `--schematic` gave the
schematic row. The earlier bench fitted the transfer to a dc sweep of `tr_top` at code 32 and compared it on a
slow record of the same circuit (core and the four-diode DAC extracted), so its figure was the residual of its
own fit.

| figure | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_85C |
|---|---|---|---|
| `gain_err_pct` (model_gain, at most 3) | 1.065 | 1.478 | 0.847 |
| `gain_err_pct`, all schematics | 1.010 | 1.435 | 0.824 |
| `gain_err_pct`, earlier bench | 0.0066 | 0.0080 | 0.0078 |
| `gain_err_code3_pct` | 0.713 | 1.038 | 0.542 |
| `gain_err_code60_pct` | 1.065 | 1.478 | 0.847 |
| `gain_err_cal_pct` | 0.790 | 1.273 | 0.522 |
| `cal_code` | 31 | 43 | 14 |
| `settled_err_mv` | 0.026 | 0.046 | 0.090 |
| `dark_err_mv` | 0.026 | 0.023 | 0.090 |
| `track_err_pct` | 1.17 | 1.46 | 1.00 |
| `rt_10u_err_pct` | 0.046 | 0.116 | 0.018 |
| `gain_kohm` (best-fit slope, 0 to 20 uA, code 32) | 11.992 | 12.319 | 12.777 |
| `rt_dark_kohm` | 12.263 | 12.924 | 12.727 |
| `dark_mv` | 145.71 | 130.43 | 179.16 |
| `lsb_mv` | 1.562 | 1.396 | 1.938 |
| `ilsb_na` | 124.56 | 105.84 | 149.20 |
| `lin_pct_fs` | 0.294 | 0.340 | 0.423 |
| `in_white_pa_rthz` | 8.41 | 8.77 | 8.30 |
| `in_1k_pa_rthz` | 12.87 | 13.14 | 12.92 |
| `flicker_corner_hz` | 1344 | 1243 | 1421 |
| `bw_khz` at 10 uA | 441.9 | 382.8 | 476.6 |
| `psrr_1k_db` | 34.01 | 32.90 | 34.32 |
| `psrr_100k_db` | 35.67 | 35.04 | 36.03 |

The three corners took 92 CPU seconds together on the schematics (one thread a run, two runs at once) and 122
seconds with the extraction of both blocks, ss being the longest. The tt column of the parameter table above
comes from the schematic run.

The settled levels agree within 0.09 mV at every code and corner, so the blocks' DC composition holds at the ends
of the trim range. The gain error is the dynamics: the transistors settle more slowly than the model after large
steps, most after the step from 18 uA to the dark (up to 24 mV behind at tt and 32 mV at ss on the schematics,
within the first microsecond) and at code 60, where the core carries the most current. The errors at code 60 are
the largest at every corner. The blocks deck takes about 4 s of the tt run, and lengthening the transient from
112 to 276 us added 7 s.

The tests (`tests/test_model_frontend.py`, `tests/test_model_bench.py`) show the comparison catching a gain off
by a factor of two or of the wrong sign, poles at half their frequency, and a DAC of twice the LSB at code 3.
They also check the static fit's known answers on synthetic blocks and that a falling core, a DAC that does not
rise with the code, a short sweep or an unsettled segment fail the bench.

## Curves for plots

`model/curves.py` gives the datasheet's curves from a `params.json` or a `Params`: `transfer` (vout and the
deviation from the best-fit line in % of full scale), `frequency_response`, `supply_rejection`,
`noise_density` and `search` (each strobe's trial code, vout and decision, then the result). The long records
are `make ppg` (`doc/notes/ppg-records.md`).

## Limits of the model

- The dynamics and noise are fitted at 10 uA and code 32. The transistors' bandwidth moves with the current
  through the core and their settling after large steps is slower than the model's (see Results), and the model
  keeps the 10 uA poles at every current and code.
- The supply coupling below 1 kHz is the fit's DC value (at tt the `.ac` is flat within 0.1 dB from 1 to
  10 kHz), and above 1 MHz it is held at its 1 MHz value, which was not simulated beyond.
- The noise is ngspice's small-signal `.noise`, so any noise of the clocked comparator is left out.
- The DAC's currents are taken at the core's dark node level at code 32. Over 0 to 30 uA the node moves 2 mV
  (tt), which changes the code-32 current by about 2 nA.

## Failures met

- **Cubic transfer.** A cubic fit left 0.056 mV of the tt sweep, 8 % of its 0.71 mV deviation from the line, so
  the model read 0.271 % FS against the transistors' 0.295 %. A degree-6 fit left 0.010 mV over 0 to 20 uA.
- **Fit over the whole input.** Over the core's 0 to 30 uA, which every code needs, a degree-6 fit left 0.09 mV
  (tt). The fit is of degree 7 now (0.015 mV).
- **Operating points at ss.** Dark operating points of `tr_top` at codes 0, 63 and 32 each failed gmin stepping
  at ss and took source stepping (8.5, 16.5 and 10 s). The transient of `tr_top` starts at 10 uA, where its
  operating point converges without source stepping, and sets its codes in the dark afterwards. The blocks deck
  starts its sweep from the dark without trouble.
- **Slow dark tail at code 63.** With the four-diode DAC, switching cells 0 to 4 left a tail of about 5 us, both
  on and off (191.51 mV at 9 us after the step against 192.25 mV from an operating point). Each segment now waits
  12 us after its code change, and a segment whose dark level still moves is refused.
- **Levels held 3 us.** The first step record held each level 3 us. The slope over the record was then 22 %
  below the static one, most of it settling, and the model's faster settling put `gain_err_pct` at 3.77 % at tt
  (code 60, schematics). That figure measured the edges rather than the gain. Each level is now held 10 us, long
  enough for every step to settle within the hold, and the slope over the record is still 7 % below the static
  one (tt).
- **`.save` and `.noise`.** A `.save` of three vectors for the whole deck left `.noise` with "no data saved for
  Noise analysis". The vectors are now saved only for the transient, by a `save` just before it.
