# Behavioural model

The model (`model/`) stands for the transresistor, its trim DAC and its search in the records that are too long
for the transistors. It holds the static transfer with its nonlinearity, the dynamics with the 10 pF photodiode,
the input-referred noise, the supply coupling against frequency and the power-up search. Every parameter is
fitted per corner by the command bench `model` (`model/bench.py`, deck `bench/model_blocks.spice`) from block
simulations of `tr_top` in the sign-off fixture (photodiode, 2 pF `cap_cmim` load, VDD through 10 ohm, vref
through the bench reference, code bits through the kit buffers). The bench writes the parameters as
`params.json` in its run folder, which is a record of the run and is read back by nothing in CI.

## Equations

With the photocurrent i, x = i/I_FS and n = code + half/2:

- static transfer: vout = V_D(n) + R_T·i·(1 + a2·x + a3·x² + … + a6·x⁵)
- dark level against code: V_D(n) = V_D + (LSB + b)·(n − 32) + b·(n − 32)², so V_D(63) − V_D(0) = 63·LSB
- dynamics: H(s) = 1/((1 + s/ω1)·(1 + s/(Q·ω0) + s²/ω0²)), unity at DC. A record passes H first and then the
  static transfer, starting from the steady state at its first sample (`FrontEnd.respond`).
- input noise: in²(f) = in_w²·(1 + f_c/f), one-sided, photocurrent shot noise excluded
- supply coupling: vout/vdd = N(u)/D(u), u = jf/1 MHz, N and D of third order, D(0) = 1, held at its 1 MHz value
  above the fitted range
- search: code 32 first, then bits 5 to 0. The trial bit is set, and it is cleared when vout − vref at the strobe
  exceeds the comparator's trip point (its offset). Then the half cell adds half an LSB. The raw offset is
  V_D(32) − vref and the calibrated one V_D(result + ½) − vref.

The trim is taken at the output, as a shift of the whole transfer by V_D(n) − V_D(32). In the circuit the DAC's
current adds to the photocurrent ahead of the nonlinear transfer, so at another code the transfer is a shifted
window of the code-32 curve. Evaluated on the fitted curves over the photocurrents where both forms are
defined, the output shift departs from the input shift (its dark offset removed) by up to 0.04 mV at tt
(code 31, where the search lands), 0.60 mV at ss (code 42) and 1.28 mV at ff (code 14), and by up to 2.1 mV
at codes 0 and 63. At any code the model's transfer is that of code 32, shifted, so the linearity at the ends
of the trim range (the `linearity_codes` rows) is not in it, and the long records run at code 32.

| parameter (`params.json`) | symbol | fitted from | tt_1p20V_27C |
|---|---|---|---|
| `full_scale_a` | I_FS | fixed | 20 uA |
| `dark_level_v` | V_D | dc sweep, degree-6 fit | 145.71 mV |
| `transresistance_ohm` | R_T | the same fit, its linear term (the dark small-signal slope) | 12.265 kohm |
| `nonlinearity` | a2 … a6 | the same fit, higher terms over the linear one | −0.159, 0.506, −0.851, 0.700, −0.216 |
| `lsb_v` | LSB | dark levels at codes 0 and 63 | 1.561 mV |
| `lsb_bow_v` | b | dark levels at codes 0, 32 and 63 | −1.86 µV |
| `vref_v` | vref | the bench reference | 145.5 mV |
| `pole_hz` | ω1/2π | `.ac` of vout/iin at 10 uA, fitted to 1 MHz | 524 kHz |
| `pair_hz`, `pair_q` | ω0/2π, Q | the same fit | 1.498 MHz, 0.518 |
| `noise_white_a_rthz` | in_w | `.noise` at 10 uA, 100 Hz to 100 kHz, fitted on log in² | 8.89 pA/rtHz |
| `noise_corner_hz` | f_c | the same fit | 1268 Hz |
| `supply_numerator`, `supply_denominator` | N, D | `.ac` of vout/vdd at 10 uA, 1 kHz to 1 MHz, Sanathanan–Koerner fit | −34.0 dB at 1 kHz |
| `supply_reference_hz`, `supply_max_hz` | | fixed; top of the sweep | 1 MHz, 1 MHz |
| `comparator_offset_sigma_v` | σ_c | not simulated here: the sigma budget of the `comp_offset` row | 1.7 mV |

The dark levels at codes 0, 63 and 32 come from the start of the bench's transient. In the dark the code steps
32, 0, 63, 32 through the kit buffers, and each level is read at the end of its slot. A level that still
moves by more than 0.05 mV over its slot's last 2 us, or a code-32 level that differs from the dc sweep's dark
point by more, fails the bench. The comparator offset sigma is the one parameter not fitted at the corner,
because the bench's header holds no mismatch models. `compos` measures the sigma in CI against that budget
(1.15 to 1.47 mV in the last whole run).

The bench exits non-zero when ngspice reports an error, falls back to a transient operating point or leaves a
raw file missing, and when a fit is not sane: the transfer must rise at every step and its fit leave at most
0.05 % of the span, the pole fit must meet the `.ac` within 5 % up to 1 MHz, the noise fit must stay within
1.5 dB, the supply fit within 10 % (with no pole in the right half-plane), the `.ac` gain at 1 kHz must agree
with the dc sweep's slope at 10 uA within 2 %, and the dark level must rise with the code.

## Gain against the transistors

The same photocurrent drives the model and the transistor transient. After the dark prelude (110 us) the
light rises to 2 uA, and the level then swings from 2 to 18 uA and back as a raised cosine in 1 ms, with five
heartbeats of 2 % perfusion (a systolic and a diastolic Gaussian per beat, `model/records.py`). The beat
rate (5 kHz) and the level's rate stay about two decades below the bandwidth. The transient runs with the
record's points every 4 us and a 2 us step. Both outputs are taken on one even grid, and `gain_err_pct` is
|G_model − G_transistors| / |G_transistors|, each G the least-squares slope of vout against the photocurrent
over the record (120 us to 1.12 ms).

## Results

`signoff sim signoff/transresistor.toml model --corner C`, once per corner, as `make ppg` runs them. `tr_core`
and `tr_trimdac` are their extracted layouts, `tr_bias`, `tr_comp` and the kit buffer are schematics. Each
figure comes from the model fitted to that corner's simulations. The transistor values in parentheses are
read from the same run's simulations (in `params.json` under `notes`).

| figure | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_85C |
|---|---|---|---|
| `gain_err_pct` (model_gain, at most 3) | 0.0066 | 0.0080 | 0.0078 |
| `gain_kohm` (best-fit slope, 0 to 20 uA) | 11.988 | 12.317 | 12.767 |
| `rt_dark_kohm` | 12.265 | 12.832 | 12.770 |
| `dark_mv` | 145.71 | 130.45 | 179.07 |
| `lsb_mv` | 1.561 | 1.397 | 1.933 |
| `lin_pct_fs` (transistors, same sweep) | 0.290 (0.295) | 0.330 (0.338) | 0.430 (0.429) |
| `in_white_pa_rthz` | 8.89 | 9.23 | 8.78 |
| `in_1k_pa_rthz` (transistors) | 13.39 (13.37) | 13.59 (13.55) | 13.49 (13.51) |
| `flicker_corner_hz` | 1268 | 1166 | 1359 |
| `bw_khz` at 10 uA (transistors) | 445.2 (446.4) | 384.9 (385.6) | 480.9 (485.5) |
| `psrr_1k_db` | 34.02 | 32.90 | 34.39 |
| `psrr_100k_db` (transistors, `.ac`) | 35.80 (35.81) | 35.16 (35.17) | 36.30 (36.26) |
| transistor gain over the record, kohm | 11.974 | 12.294 | 12.760 |
| CPU time of the bench, s (signoff sim, one thread, two runs) | 26 to 31 | 34 to 40 | 23 to 25 |

The sign-off's own `psrr` row (transient, 10 mV at 100 kHz) read 35.16 dB at ss in the last whole run, as
the model does, and between 35.16 and 36.21 dB at the other two corners. The model's linearity is 2 % low at
ss because the degree-6 fit leaves 0.02 mV of the sweep unfitted. The CPU time moved by up to 20 % between
two runs of each corner on the shared machine. Most of it is ngspice: at ss the dc sweep with its first
operating point (13 s, source stepping included) and the transient (1585 points, 15 to 18 s).

The gain agrees to 0.01 % because both sides come from the same circuit at the same corner. The tests
(`tests/test_model_frontend.py`) show the comparison catching a gain off by a factor of two or of the wrong
sign, and the search tests catch a reversed decision.

## Curves for plots

`model/curves.py` gives the datasheet's curves from a `params.json` or a `Params`: `transfer` (vout and the
deviation from the best-fit line in % of full scale), `frequency_response`, `supply_rejection`,
`noise_density` and `search` (each strobe's trial code, vout and decision, then the result). The long records
are `make ppg` (`doc/notes/ppg-records.md`).

## Limits of the model

- The dynamics and noise are fitted at 10 uA. The transistors' bandwidth moves from 298 kHz (ss, 20 uA) to
  518 kHz over the input range and corners, and the model keeps the 10 uA poles at every current.
- The supply coupling below 1 kHz is the fit's DC value (at tt the `.ac` is flat within 0.1 dB from 1 to
  10 kHz),
  and above 1 MHz it is held at its 1 MHz value, which was not simulated beyond.
- The noise is ngspice's small-signal `.noise`, so any noise of the clocked comparator is left out.
- The trim shifts the output rather than the input current, which holds within 0.3 to 1.3 mV at the codes
  the search reaches at the three corners (see Equations).

## Failures met

- **Cubic transfer.** A cubic fit left 0.056 mV of the tt sweep, 8 % of its 0.71 mV deviation from the line, so
  the model read 0.271 % FS against the transistors' 0.295 %. The fit is now of degree 6 (0.010 mV left).
- **Operating points at ss.** Dark operating points at codes 0, 63 and 32 each failed gmin stepping at ss and
  took source stepping (8.5, 16.5 and 10 s), which brought the bench to 83 CPU seconds. The dark levels now
  come from the transient's prelude, and the transient starts at 10 uA, where its operating point converges
  without source stepping. The bench now takes 40 s at ss.
- **Slow dark tail at code 63.** With 10 us slots, the dark level at code 63 still moved 0.39 mV in the last
  2 us (tt). Switching cells 0 to 4 of the DAC leaves a tail of about 5 us, both on and off (191.51 mV at 9 us
  after the step against 192.25 mV from an operating point). The slots at codes 63 and 32 after it are now
  40 us long, and the levels land within 0.01 mV of the operating points.
- **`.save` and `.noise`.** A `.save` of three vectors for the whole deck left `.noise` with "no data saved for
  Noise analysis". The vectors are now saved only for the transient, by a `save` just before it.
