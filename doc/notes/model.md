# Behavioural model

The model (`model/`) stands for the transresistor, its trim DAC and its search in the records that are too long for
the transistors. It holds the static transfer with its nonlinearity, the DAC's current against code, the dynamics
with the 10 pF photodiode, the input-referred noise, the supply coupling against frequency and the power-up search.
Every parameter is fitted per corner by the command bench `model` (`model/bench.py`). The static part comes from
the core with its DAC at code 32, the dynamics from the core alone (its poles from a small-signal analysis, its
slew rate from a full-scale fall), and the noise and supply coupling from the whole circuit. The model is then
compared with the whole circuit's transistors at codes 3 and 60 and at the searched code, states that the static
fit never saw. The bench writes the parameters as `params.json` in its run folder, which is a record of the run and
is read back by nothing in CI.

## Equations

With the photocurrent i and the DAC's current I(n, h) at code n with the half cell h:

- DAC: I(n, h) − I(32, 0) = (ILSB + b)·(n − 32) + b·(n − 32)² + h·I_half, so I(63) − I(0) = 63·ILSB. The
  bench sees code 32 alone, so it sets ILSB = I(32)/32, b = 0 and I_half = ILSB/2, the DAC's unit ratios.
- static transfer: vout = V_D + R_T·u·(1 + a2·x + a3·x² + … + a7·x⁶), with u = i + I(n, h) − I(32, 0) and
  x = u/I_FS. The DAC's current adds to the photocurrent at the core's input, so every code reads its own
  window of one curve.
- dark level: V_D(n, h) = vout at i = 0, and the mean step is LSB = (V_D(63) − V_D(0))/63
- dynamics: H(s) = 1/((1 + s/ω1)·(1 + s/(Q·ω0) + s²/ω0²)), unity at DC. A record passes H first and then the
  static transfer, starting from the steady state at its first sample, which gives w(t). vout then falls at most
  at the follower's slew rate S, vout(k) = max(w(k), vout(k − 1) − S·Δt) on the record's grid, and rises as w
  does (`FrontEnd.respond`).
- input noise: in²(f) = in_w²·(1 + f_c/f), one-sided, photocurrent shot noise excluded
- supply coupling: vout/vdd = N(u)/D(u), u = jf/1 MHz, N and D of third order, D(0) = 1, held at its 1 MHz value
  above the fitted range
- search: code 32 first, then bits 5 to 0. The trial bit is set, and it is cleared when vout − vref at the strobe
  exceeds the comparator's trip point (its offset). Then the half cell adds I_half. The raw offset is
  V_D(32) − vref and the calibrated one V_D(result, 1) − vref.

## Fitted parameters

Three decks run per corner, in this order.

| deck | circuit | analyses |
|---|---|---|
| `bench/model_blocks.spice` | `tr_bias` feeding `tr_core` and `tr_trimdac`, the DAC's output on the core's input through an ammeter, d5 on the rail and the other bits and the half cell on ground (code 32), photodiode, 2 pF `cap_cmim` on vout | operating point in the dark, then the light swept from −I(32) to 21 uA + I(32) in 0.25 uA steps |
| `bench/model_core.spice` | `tr_bias` feeding `tr_core` alone, photodiode, 2 pF on vout and `tr_comp` with its strobe held high, the DAC's sixteen reference diodes on the bias | `.ac` of vout against the light, 1 kHz to 3 MHz, at 10 uA plus I(32); then a transient of the light falling from 20 uA plus I(32) to I(32) at 5 us with a 50 ns edge |
| `bench/model_top.spice` | `tr_top` in the sign-off fixture (VDD through 10 ohm, vref through the bench reference, code bits through the kit buffers) | `.ac` of vout against the light and against vdd, and `.noise`, at 10 uA and code 32; then the step record below |

In the static sweep the light stands in for every other code: (n − 32)·ILSB of light moves the core's input as
code n would, so one sweep from code 0 in the dark (light −I(32)) to 20 uA above code 63 covers every window.
The core alone has no DAC to sink I(32), so its light carries that current as well, read by the ammeter of the
first deck. The comparator stays on vout there because its input network (39 kohm to 6 pF on each gate) forms the
output's pole pair with the follower. The noise and supply coupling stay on `tr_top`, where the DAC's own noise
and supply paths reach the input. Nothing in the comparison below uses them.

| parameter (`params.json`) | symbol | fitted from | tt_1p20V_27C |
|---|---|---|---|
| `full_scale_a` | I_FS | fixed | 20 uA |
| `dark_level_v` | V_D | code-32 sweep, degree-7 fit in u | 154.06 mV |
| `transresistance_ohm` | R_T | the same fit, its linear term | 13.489 kohm |
| `nonlinearity` | a2 … a7 | the same fit, higher terms over the linear one | −0.111, 0.432, −0.983, 1.174, −0.673, 0.150 |
| `dac_lsb_a` | ILSB | the ammeter in the dark at code 32, over 32 | 124.79 nA |
| `dac_bow_a` | b | not fitted | 0 |
| `dac_half_a` | I_half | ILSB/2 | 62.39 nA |
| `vref_v` | vref | the bench reference | 159.0 mV |
| `pole_hz` | ω1/2π | `.ac` of the core alone, fitted to 1 MHz | 506 kHz |
| `pair_hz`, `pair_q` | ω0/2π, Q | the same fit | 1.500 MHz, 0.518 |
| `fall_slew_v_s` | S | the core's fall, mean rate of vout from 60 to 40 % of its height | 0.237 V/us |
| `noise_white_a_rthz` | in_w | `.noise` of `tr_top` at 10 uA, 100 Hz to 100 kHz, fitted on log in² | 8.56 pA/rtHz |
| `noise_corner_hz` | f_c | the same fit | 1347 Hz |
| `supply_numerator`, `supply_denominator` | N, D | `.ac` of `tr_top`, vout/vdd at 10 uA, 1 kHz to 1 MHz, Sanathanan–Koerner fit | 33.0 dB of rejection at 1 kHz |
| `supply_reference_hz`, `supply_max_hz` | | fixed; top of the sweep | 1 MHz, 1 MHz |
| `comparator_offset_sigma_v` | σ_c | not simulated here: the sigma budget of the `comp_offset` row | 1.7 mV |

The tt column comes from the CI run of fec7c9f (`params.json` of its model bench at tt), with all four blocks
extracted, on the design with the triode pair's Rt up 12 % and vref at 0.159 V. The comparator offset
sigma is the one parameter not fitted at the corner, because the bench's header holds no mismatch models.
`compos` measures the sigma in CI against that budget.

The bench exits non-zero when ngspice reports an error, falls back to a transient operating point or leaves a
raw file missing, and when a fit is not sane. The core's vout must rise at every step of the light, the sweep
must hold the dark and reach from −32·ILSB to 31.5·ILSB + 20 uA, the DAC must sink current at code 32 and the
transfer fit must leave at most 0.05 % of the span. The pole fit must meet the core's `.ac` within 5 % up to
1 MHz, the noise fit must stay within 1.5 dB and the supply fit within 10 % (with no pole in the right
half-plane). The core's fall must be settled within 0.05 mV over the 2 us before its edge and before its end,
fall by at least 10 mV and carry the planned light. In the step record, a level that still moves by more than
0.05 mV in the 2 us before it is read, or a step of less than 10 mV on either side, also fails the bench.

## Against the transistors

The transient of `tr_top` starts at 10 uA, goes dark at 1 us and then runs three segments.

| segment | code | half cell | why |
|---|---|---|---|
| `code3` | 3 | off | low end of the calibrated range |
| `code60` | 60 | off | high end of the calibrated range |
| `cal` | the model's search result at the corner | on | where the product runs |

Each segment sets its code in the dark through the kit buffers and waits 12 us for the DAC's line. The light
then steps through 6, 20, 12, 2, 16, 9, 18 and 0 uA, each held 10 us, with 50 ns edges. The transient runs
with a 50 ns largest step.

The settled levels are vout 10 ns before each edge and at the segment's end: the dark and the eight lights. The
model's settled levels are its static transfer at the same light, code and half cell. Two figures compare them.

- `gain_err_pct` (the locked row `model_gain`, at most 3 %) is the worst over the three segments of
  |G_model − G_transistors| / |G_transistors| · 100, where each G is the best-fit slope of the nine settled
  levels against the light. No edge enters it, so it judges the static fit at codes it was not fitted on.
- `track_err_pct` (the own row `model_track`, at most 3 %) compares the edges. Over each hold, each side's vout
  is normalised to its own step, n = (v − S_before)/(S_after − S_before), and the figure is the worst over the
  segments of the rms of n_model − n_transistors over the 80 us of steps, in %. The model starts from its
  steady state in the dark 1 us before the first edge. A static error scales both ends of every step alike and
  leaves n as it is, so this row judges the dynamics alone.

We hold the tracking to the 3 % that the specification grants the gain, as a share of each step. The model
keeps the poles of 10 uA and code 32 at every current, and the bandwidth of the transistors falls at the high
currents of code 60, so the row reads most at code 60 (2.42 % at ss_1p08V_85C). The own row `model_track_hot`
holds the same figure at that end, the sign-off corner ss_1p08V_0C at 85 °C. It reads the bench `model_end`,
the same command under a second name, which `make crossings` leaves out.

The bench also prints each segment's figures (`gain_err_code3_pct`, `track_err_cal_pct` and so on), the worst
settled difference (`settled_err_mv`) and that of the dark levels (`dark_err_mv`), the searched code (`cal_code`),
the difference between the `.ac` gain of `tr_top` at 1 kHz and the model's slope at 10 uA (`rt_10u_err_pct`), and
the bandwidth of `tr_top`'s `.ac` (`bw_top_khz`) beside the model's (`bw_khz`) and the slew rate
(`fall_slew_v_us`).

## Results

`signoff sim signoff/transresistor.toml model --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C -j 2`, the models
configuration's view: `tr_core`, `tr_trimdac`, `tr_bias` and `tr_comp` from their extracted layouts, the kit
buffer from its schematic. Before is the former bench at 1000eb6 (gain as the slope over each segment's whole
record, poles fitted on `tr_top`, DAC from its own sweeps at codes 0, 32 and 63). After is 622fc49.

| figure | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_85C |
|---|---|---|---|
| `gain_err_pct`, before (slope over the record, edges included) | 1.067 | 1.483 | 0.847 |
| `gain_err_pct`, after (settled levels) | 0.0052 | 0.0114 | 0.0208 |
| `gain_err_code3_pct`, `_code60_pct`, `_cal_pct`, after | 0.0045, 0.0052, 0.0002 | 0.0114, 0.0012, 0.0007 | 0.0054, 0.0208, 0.0072 |
| `track_err_pct`, before (rms of vout in % of the segment's swing) | 1.17 | 1.46 | 1.00 |
| `track_err_pct`, after (normalised steps) | 1.88 | 2.23 | 1.61 |
| `track_err_code3_pct`, `_code60_pct`, `_cal_pct`, after | 1.18, 1.88, 1.32 | 1.49, 2.23, 1.90 | 0.98, 1.61, 0.90 |
| `settled_err_mv`, before and after | 0.026, 0.027 | 0.046, 0.032 | 0.087, 0.067 |
| `dark_err_mv`, after | 0.014 | 0.021 | 0.065 |
| `cal_code` | 31 | 43 | 14 |
| real pole, pair, Q, before (`tr_top`) | 512 kHz, 1.513 MHz, 0.523 | 403 kHz, 1.555 MHz, 0.595 | 816 kHz, 1.069 MHz, 0.482 |
| real pole, pair, Q, after (core alone) | 518 kHz, 1.518 MHz, 0.517 | 404 kHz, 1.564 MHz, 0.593 | 814 kHz, 1.078 MHz, 0.481 |
| `bw_khz` (model) and `bw_top_khz` (`tr_top`), after | 443.2, 442.0 | 382.5, 382.7 | 475.9, 480.1 |
| `rt_10u_err_pct`, before and after | 0.046, 0.042 | 0.116, 0.056 | 0.019, 0.035 |
| `rt_dark_kohm`, after | 12.260 | 12.911 | 12.724 |
| `dark_mv`, `lsb_mv`, `ilsb_na`, after | 145.71, 1.562, 124.56 | 130.44, 1.396, 105.84 | 179.16, 1.938, 149.21 |
| `lin_pct_fs`, after | 0.295 | 0.336 | 0.424 |
| `in_white_pa_rthz`, `in_1k_pa_rthz`, after | 8.41, 12.87 | 8.77, 13.14 | 8.30, 12.92 |
| `psrr_1k_db`, `psrr_100k_db`, after | 33.88, 35.49 | 32.80, 34.84 | 34.22, 35.78 |

The settled levels agree within 0.07 mV of about 240 mV at every code and corner, so the gain of a static fit at
code 32 holds at the ends of the trim range within 0.021 %. The normalised tracking on the former fit's poles,
worked out from the former runs' records by a scratch script, was 1.82, 2.21 and 1.58 %. The poles fitted on
the core alone therefore follow the whole circuit's steps as closely as those fitted on it. The three corners
took 156 CPU seconds (103 s with two runs at once). At tt the blocks deck takes 2.9 s and the core deck 1.2 s,
and the rest is `tr_top`.

Each row can fail on its own cause. We ran the same command in scratch copies of 622fc49 outside the repository:

| copy | `gain_err_pct` (at most 3) | `track_err_pct` (at most 3) |
|---|---|---|
| `tests/faults/model_rt_scale.patch` (the model's R_T times 1.04), three corners | 4.005, 4.001, 4.022 (missed) | 1.88, 2.23, 1.61 (met) |
| the core deck without the comparator on vout, tt | 0.0052 (met) | 5.28 (missed) |

Under the R_T fault the searched code moves from 43 to 42 at ss and from 14 to 15 at ff. The fault is the
`[[fault]]` entry `model_rt_scale`, which signoff reruns at every corner (138 CPU s in the scratch run).

The tests (`tests/test_model_frontend.py`, `tests/test_model_bench.py`) show the gain figure catching a model off
by a factor of two, of the wrong sign or by 3 % either way, and a DAC of twice the LSB at code 3. They show an R_T
1.04 times too large failing the gain and leaving the tracking below 0.3 % (at zero without the slew limit), poles
at half their frequency and a slew rate off by two either way failing the tracking and leaving the gain at zero,
and the tracking of two single poles an octave apart at its analytic value in both orders. A full-scale fall slews
at S and lands on the static level, a rise and a small fall keep the linear response, and the slew rate of a ramp
and of a single pole come back at their known values. They also check the static fit's known answers on a synthetic
code-32 sweep, the pole fit's known answers, and that a falling core, a DAC without current, a sweep short at
either end or without the dark, an unsettled dark or level, a step too small to normalise, and a core's fall that
rises, is too small, still moves at either end or carries another light fail the bench.

`python -m model.ppg` on the tt `params.json` of the run of 622fc49 (not the whole `make ppg`, and not at ss or
ff) ran through and moved its figures by at most 0.001 % FS in linearity, 0.01 nA rms in the folded noise and
0.01 mV in the worst calibrated offset against those of c8d2bee in `doc/notes/ppg-records.md`.

## Slew rate of the falls

After the triode pair's Rt rose by 12 % and vref moved to 0.159 V (5013b5f), `make crossings` read `model_track`
3.04 % at ss_1p08V_85C and 2.96 % at ss_1p32V_85C, against its 3 %. We now keep at least 5 % of that limit at
every end of the ranges.

The poles were not the cause. The model's bandwidth met `tr_top`'s within 1.3 % at every crossing (308.1 against
310.2 kHz at ss_1p08V_85C). The miss sat in one hold: at ss_1p08V_85C the step from 18 uA to the dark read 5.4
to 5.6 % rms in all three segments, and no other hold more than 3.5 %. 0.7 us after that edge the transistors'
vout had covered 0.41 of its step and the model 0.58. A scratch deck of the core alone on the same netlists,
its light falling from 21 to 3 uA above code 32, showed why. The pair's gates (`y`) settle within 1 us, while
vout keeps falling at 0.18 V/us for another 0.6 us. The follower's gate-source voltage drops from 261 mV at rest
to 94 mV, so the follower is cut off, and its 2 uA sink alone discharges the ADC's 2 pF and, through 39 kohm, the
comparator's 6 pF. The linear model falls at up to 0.35 V/us on that step. The slow and hot ends lose most,
because R_T is largest there (17.5 kohm at ss_1p08V_85C against 13.5 at tt, so the 18 uA fall is 315 mV against
243) and the slew rate is lowest.

The model now limits its falls, vout(k) = max(w(k), vout(k − 1) − S·Δt), and leaves its rises to the linear
response, because the follower pulls vout up with its own exponential current. The core deck reads S on a
transient after its `.ac`: the light falls from 20 uA to the dark at code 32 with a 50 ns edge, and S is the
mean rate of vout's fall from 60 to 40 % of its height. S follows the passives more than the MOS corner. It is
0.18 to 0.19 V/us with the `wcs` passives at every process, 0.30 to 0.31 V/us with `bcs`, and 0.23 to
0.24 V/us at tt.

Before is the model bench of `make crossings` on 5013b5f at the fourteen ends, and at tt_1p20V_27C
`signoff sim signoff/transresistor.toml model --corner tt_1p20V_27C` on a scratch export of 5013b5f. After is
`signoff sim bench/crossings.toml model --corner` with the fifteen corners `--samples 0 -j 3` at b39ccf4. Both
run `tr_core`, `tr_trimdac`, `tr_bias` and `tr_comp` from their extracted layouts and the kit buffer from its
schematic.

| corner | `model_gain` before, after (%) | `model_track` before, after (%) | code 3, 60, searched, after (%) | S (V/us) | `bw_khz`, `bw_top_khz` after |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.0077, 0.0077 | 2.062, 1.835 | 0.95, 1.84, 1.28 | 0.237 | 434.0, 434.7 |
| ss_1p08V_0C | 0.0148, 0.0148 | 2.485, 2.190 | 1.29, 2.19, 1.91 | 0.182 | 376.0, 376.5 |
| ff_1p32V_85C | 0.0143, 0.0143 | 1.808, 1.662 | 0.84, 1.66, 0.82 | 0.307 | 468.7, 473.9 |
| ss_1p08V_85C | 0.0174, 0.0174 | 3.044, 2.424 | 1.32, 2.42, 1.60 | 0.183 | 308.1, 310.2 |
| ss_1p32V_0C | 0.0139, 0.0139 | 2.446, 2.175 | 1.25, 2.17, 1.83 | 0.190 | 380.3, 380.7 |
| ss_1p32V_85C | 0.0146, 0.0146 | 2.964, 2.346 | 1.29, 2.35, 1.53 | 0.188 | 311.0, 313.1 |
| ff_1p08V_0C | 0.0078, 0.0078 | 1.547, 1.463 | 0.80, 1.46, 1.03 | 0.302 | 571.1, 571.1 |
| ff_1p08V_85C | 0.0095, 0.0095 | 1.848, 1.697 | 0.87, 1.70, 0.86 | 0.298 | 464.7, 470.5 |
| ff_1p32V_0C | 0.0121, 0.0121 | 1.537, 1.460 | 0.77, 1.46, 0.98 | 0.313 | 575.7, 575.9 |
| tt_1p08V_27C | 0.0090, 0.0090 | 2.077, 1.843 | 0.97, 1.84, 1.33 | 0.233 | 431.9, 432.7 |
| tt_1p32V_27C | 0.0064, 0.0064 | 2.073, 1.852 | 0.94, 1.85, 1.28 | 0.241 | 437.6, 436.5 |
| tt_1p20V_0C | 0.0078, 0.0078 | 1.918, 1.758 | 0.92, 1.76, 1.38 | 0.242 | 466.6, 466.8 |
| tt_1p20V_85C | 0.0083, 0.0083 | 2.366, 2.022 | 1.05, 2.02, 1.18 | 0.236 | 381.0, 382.2 |
| ss_1p08V_0C_bcs | 0.0095, 0.0095 | 1.867, 1.763 | 0.76, 1.76, 1.09 | 0.297 | 525.3, 524.8 |
| ff_1p32V_85C_wcs | 0.0187, 0.0187 | 2.563, 2.114 | 1.26, 2.11, 1.48 | 0.193 | 342.2, 341.3 |

`model_gain` and the searched code did not move at any corner, because the static part is untouched. The
bandwidth moved by 0.3 % at tt_1p20V_0C and ss_1p08V_0C_bcs, where the core deck's new `.ic` (below) changed the
latch's state at the `.ac`'s operating point, and nowhere else. The worst end is still ss_1p08V_85C, at 2.424 %,
with 19 % of the limit left. `model_track_hot` (`signoff sim signoff/transresistor.toml model_end --corner
ss_1p08V_0C`, so at 85 °C) reads the same 2.424 %. Most of what is left comes from the code-60 segment's steps
at high current, where the poles of 10 uA are too fast.

The planted fault still fails on its own row. In a scratch copy of b39ccf4 with
`tests/faults/model_rt_scale.patch` applied, `signoff sim signoff/transresistor.toml model --corner
tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C` read `gain_err_pct` 4.005, 3.997 and 4.015 % (missed) and
`track_err_pct` 1.852, 2.251 and 1.647 % (met), against 1.835, 2.190 and 1.662 % without it. The searched code
moved from 46 to 45 at ss. The larger falls of the scaled model slew for longer, so its tracking moves by up to
0.06 %.

The fall costs the core deck 1.8 s a corner (2.7 s against 0.9 s at ss_1p08V_85C), and the fifteen corners took
796 CPU s. `python -m model.ppg` on the tt `params.json` of the run above ran through. Its records do not use the
step response.

## Curves for plots

`model/curves.py` gives the datasheet's curves from a `params.json` or a `Params`: `transfer` (vout and the
deviation from the best-fit line in % of full scale), `frequency_response`, `supply_rejection`,
`noise_density` and `search` (each strobe's trial code, vout and decision, then the result). The long records
are `make ppg` (`doc/notes/ppg-records.md`).

## Limits of the model

- The poles are fitted at 10 uA and code 32, and the model keeps them at every current and code. The
  transistors' bandwidth moves with the current through the core. In a scratch sweep of the core deck at
  ss_1p08V_85C it was 195 kHz at 26 uA above code 32 and 360 kHz at 0 to 2 uA, against 312 kHz at 10 uA, so the
  rising and falling steps at code 60 lag the model's most.
- The slew rate is read on one fall, from full scale to the dark at code 32, and the model applies it to every
  fall at every code. Rises are not limited.
- Every code's DAC current is the code-32 current scaled by its share of units. The DAC's output conductance at
  other node levels, any bow, and the drawn half cell (two units in series, 1.4 % under half a unit at tt, about
  11 uV at the output) are left to the comparison at the other codes.
- The noise and supply coupling are fitted at 10 uA and code 32 on `tr_top`. Below 1 kHz the coupling is the
  fit's DC value (at tt the `.ac` is flat within 0.1 dB from 1 to 10 kHz), and above 1 MHz it is held at its
  1 MHz value, which was not simulated beyond.
- The noise is ngspice's small-signal `.noise`, so any noise of the clocked comparator is left out.

## Failures met

- **Gain over the whole record.** The former `gain_err_pct` was the best-fit slope of vout against the light
  over each segment's record, edges included. It read 0.85 to 1.48 % while the settled levels agreed within
  0.09 mV, so it measured the settling, and a static error of a few percent could hide in the lag or be offset
  by it. The poles came from the `.ac` of `tr_top`, the deck of the compared transient. The gain is now read on
  settled levels with the static part fitted at code 32 alone, and the poles are fitted on the core alone and
  judged by their own row.
- **Core alone without its output loads.** The first core deck held only the ADC's 2 pF on vout. It fitted a real
  pole of 900 kHz, a pair of 1.259 MHz and Q 0.597 at tt, a bandwidth of 662 kHz against `tr_top`'s 442 kHz,
  and `track_err_pct` read 5.28 %. The comparator's 39 kohm to 6 pF on each gate forms the output's pole pair
  with the follower, so the comparator now loads vout in the core deck as it does in the product.
- **Cubic transfer.** A cubic fit left 0.056 mV of the tt sweep, 8 % of its 0.71 mV deviation from the line, so
  the model read 0.271 % FS against the transistors' 0.295 %. A degree-6 fit left 0.010 mV over 0 to 20 uA.
- **Fit over the whole input.** Over the core's 0 to 30 uA, which every code needs, a degree-6 fit left 0.09 mV
  (tt). The fit is of degree 7 now (0.014 mV at tt over the code-32 sweep).
- **Operating points at ss.** Dark operating points of `tr_top` at codes 0, 63 and 32 each failed gmin stepping
  at ss and took source stepping (8.5, 16.5 and 10 s). The transient of `tr_top` starts at 10 uA, where its
  operating point converges without source stepping, and sets its codes in the dark afterwards. The blocks
  decks reach their operating points by gmin stepping at every corner.
- **Slow dark tail at code 63.** With the four-diode DAC, switching cells 0 to 4 left a tail of about 5 us, both
  on and off (191.51 mV at 9 us after the step against 192.25 mV from an operating point). Each segment waits
  12 us after its code change, and a level that still moves is refused.
- **Levels held 3 us.** The first step record held each level 3 us, and the former slope over the record was
  22 % below the static one. Each level is now held 10 us, long enough for every step to settle within the
  hold (at most 0.007 mV of drift in the last 2 us in the runs above).
- **`.save` and `.noise`.** A `.save` of three vectors for the whole deck left `.noise` with "no data saved for
  Noise analysis". The vectors are now saved only for the transient, by a `save` just before it.
- **Poles that follow the current.** In scratch scripts on the records of the crossings run, we fitted the three
  poles on the core deck at ten currents, from code 0 in the dark to full scale above code 63, and let them follow
  the current that had passed the pole pair. With the slew limit the tracking read 1.0 to 1.2 % at the slow ends
  (1.16 % at ss_1p08V_85C). Up to 1 MHz the three-pole fit missed the core's `.ac` by up to 16 % in the dark,
  where a fourth pole comes near, and by 5.3 % at the top of the range at ss_1p32V_85C, beyond the bench's 5 %.
  Fitted up to 1.5 times each current's own bandwidth it met 5 %, but the tracking at ff and 85 °C doubled (2.1
  against 1.0 %). The model keeps one set of poles.
- **Follower law on the real pole.** The first cut of the slew took the fitted real pole for a follower in weak
  inversion, dv/dt = ω1·V_s·(exp((w − v)/V_s) − 1). On both edges it read 3.8 to 12.2 % at ss_1p08V_85C for V_s
  from 100 down to 30 mV, because it made the rises too fast. On the falls alone it needed V_s = 200 mV, far from
  any n·U_T, for 2.1 %. The real pole is not the follower's own (it holds the comparator's 39 kohm and 6 pF), so a
  plain slew limit on vout took its place.
- **Latch kick in the fall.** The first fall started 1 us into the transient. At ss_1p32V_85C the comparator's
  latch sat at its metastable point in the operating point and decided at 0.78 us, which lifted vout by 1.8 mV for
  about 3 us, and the bench refused the fall as unsettled. With the fall at 5 us, tt_1p20V_85C still moved
  1.0 mV, its latch deciding near 2 us. The core deck now holds the latch off that point with an `.ic` while the
  transient's operating point is found, and the light falls at 5 us.
