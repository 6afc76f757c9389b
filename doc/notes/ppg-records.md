# Long PPG records on the model

The records run the behavioural model (`doc/notes/model.md`) on seven minutes of PPG-like photocurrent per
corner, with the rail's disturbances and the front end's own noise, and sample vout as the ADC would. They are
too long for the transistors and run outside CI.

    make ppg

The target runs `signoff sim signoff/transresistor.toml model --corner C` for tt_1p20V_27C, ss_1p08V_0C and
ff_1p32V_85C in turn, copies each run's `params.json` to `build/ppg/C.json`, and then runs
`python -m model.ppg` on the three files. Each corner's records therefore use the parameters fitted at that
corner, with `tr_core` and `tr_trimdac` extracted. The whole target took 90 to 93 s of CPU in two runs, the
records alone about 10 s of it.

## Record

- **Photocurrent.** First a 60 s sweep of the level from 0 to 20 uA (1 % perfusion, 70 beats a minute) for the
  full-range linearity. Then every pairing of level (2, 10 and 18 uA), perfusion (0.1 and 2 %, the pulse's
  peak-to-peak share of the level) and heart rate (40 and 180 a minute), each held for 30 s after a 3 s
  raised-cosine move from the level before. The beat is the systolic and diastolic Gaussian pair of
  `model/records.py`, and light falls at systole.
- **ADC.** vout is sampled 1024 times a second, a rate taken from the 32.768 kHz crystal, with no filter ahead
  of the 2 pF sampling capacitor. The front end's whole noise bandwidth (488 to 559 kHz, the integral of
  |H|²) therefore folds into the samples. A sampler locked to 1024 Hz puts the 100 kHz ripple and its odd
  harmonics on odd multiples of 32 Hz, clear of the heart band. The ADC's own quantisation and kT/C noise are
  left out.
- **Supply.** The 20 mV peak-to-peak square ripple at 100 kHz of the sign-off benches (a switching regulator
  on the rail, edges of 20 ns). On the same 10 ohm source the digital core draws 1 mA for 4 ms in every 40 ms
  frame, a 10 mV dip, and once a second it draws the same for 10 ms, as a radio link's connection event does.
  The once-a-second event is included because its lines fall at 1 Hz steps inside the heart band. The pattern
  repeats every second, so each line of it passes the fitted supply coupling and folds onto its alias in one
  second of samples, which then repeats.
- **Noise.** Input-referred noise from the fitted densities, seed 1, scaled by the local transresistance.
  The white part and the 1/f part above 512 Hz fold into every sample (6.5 to 6.6 nA rms). Below 512 Hz the
  1/f part is a bank of first-order processes four a decade from 1 mHz, which carries on from one 30 s chunk
  to the next. Photocurrent shot noise is excluded, as in the noise row.
- **Figures.** The linearity is the deviation of the 0.25 uA bin means of vout from their best-fit line, in %
  of the line's full scale. The spectrum is a Welch average (16 s Hann segments) of vout less the model's
  straight line through 2 to 18 uA, and a spur is a local peak 10 dB above the median of the 129 bins around
  it. The SNR compares the pulse (the noiseless output) with everything else, each in 0.5 to 5 Hz over the
  last 27 s of its segment.

## Results with the model fitted to the blocks apart

The model now takes its static part from the blocks apart and the trim as a DAC current at the core's input
(`doc/notes/model.md`), and the trim DAC has sixteen reference diodes. We ran `python -m model.ppg` on the three
`params.json` files of the CI run of c8d2bee (all four blocks extracted), the same records and seed as below:

| figure | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_85C |
|---|---|---|---|
| linearity over the record, % FS | 0.300 | 0.348 | 0.427 |
| model, static, 0 to 20 uA, % FS | 0.294 | 0.340 | 0.423 |
| noise folded into each sample, nA rms | 6.21 | 6.16 | 6.23 |
| 352 Hz spur (the 100 kHz ripple), nA rms at the input | 12.6 | 13.3 | 11.4 |
| pulse SNR, 0.1 % of 2 uA at 40 and 180/min, dB | -2.8, -5.1 | -3.1, -5.3 | -2.6, -4.9 |
| pulse SNR, 2 % of 18 uA at 40 and 180/min, dB | 39.7, 39.8 | 39.4, 39.5 | 40.0, 40.0 |
| calibrated offset over 10000 comparator offsets, worst | 7.05 mV | 7.16 mV | 6.25 mV |

The figures moved by at most 0.02 % FS in linearity, 1 nA rms in the spurs and 0.4 dB in the SNR. The tables
below are the earlier run, before this change.

## Results

**Linearity.** The record's bins reach 0.12 to 19.90 uA.

| | tt_1p20V_27C | ss_1p08V_0C | ff_1p32V_85C |
|---|---|---|---|
| record, % FS | 0.298 | 0.341 | 0.435 |
| model, static, 0 to 20 uA in 0.5 uA steps, % FS | 0.290 | 0.330 | 0.430 |
| transistors, the bench's dc sweep, % FS | 0.295 | 0.338 | 0.429 |

**Spurs** (vout in µV rms, and referred to the input in nA rms). The eight largest spurs are the same lines
at every corner: the ripple's fundamental (352 Hz) and its harmonics folded to 32, 288, 416 and 96 Hz, and
the frame's 25, 50 and 75 Hz.

| line | tt | ss | ff |
|---|---|---|---|
| 352 Hz (100 kHz) | 146.2 µV, 12.2 nA | 157.8 µV, 12.9 nA | 138.1 µV, 10.8 nA |
| 32 Hz (300 kHz) | 49.8 µV, 4.2 nA | 53.8 µV, 4.4 nA | 51.5 µV, 4.0 nA |
| 288 Hz (500 kHz) | 43.4 µV, 3.6 nA | 46.5 µV, 3.8 nA | 43.9 µV, 3.4 nA |
| 25 Hz (frame) | 30.1 µV, 2.5 nA | 34.2 µV, 2.8 nA | 28.9 µV, 2.3 nA |

The ripple lines stay out of the band only while the regulator's 100 kHz holds against the ADC's 1024 Hz.
Its third harmonic folds to DC at 100.0107 kHz (3 × 100010.67 Hz = 293 × 1024 Hz), 107 ppm fast, and it
would then put its 4 nA rms into the heart band. That case follows from the lines above and was not run.

The once-a-second event is not among the spurs. Its lines (0.21 to 0.25 nA rms each at 1 to 5 Hz) stand
about 5 dB above the noise floor there, and they make up the supply part in the band below.

**Pulse SNR in 0.5 to 5 Hz.** The pulse is in nA rms at the input (the same at each corner). The noise and
supply parts of the error are input-referred, in nA rms, as tt / ss / ff.

| level, perfusion, rate | tt, dB | ss, dB | ff, dB | pulse, nA | noise, nA | supply, nA |
|---|---|---|---|---|---|---|
| 2 uA, 0.1 %, 40/min | −3.0 | −3.2 | −2.8 | 0.60 | 0.73 / 0.72 / 0.73 | 0.61 / 0.66 / 0.56 |
| 2 uA, 0.1 %, 180/min | −5.3 | −5.5 | −5.2 | 0.51 | 0.80 / 0.79 / 0.81 | 0.61 / 0.66 / 0.56 |
| 2 uA, 2 %, 40/min | 20.5 | 20.3 | 20.6 | 11.9 | 0.93 / 0.92 / 0.94 | 0.61 / 0.66 / 0.56 |
| 2 uA, 2 %, 180/min | 20.1 | 19.9 | 20.3 | 10.2 | 0.77 / 0.76 / 0.78 | 0.61 / 0.66 / 0.56 |
| 10 uA, 0.1 %, 40/min | 9.7 | 9.4 | 10.0 | 3.0 | 0.75 / 0.74 / 0.76 | 0.61 / 0.68 / 0.55 |
| 10 uA, 0.1 %, 180/min | 7.9 | 7.6 | 8.1 | 2.6 | 0.79 / 0.79 / 0.80 | 0.61 / 0.68 / 0.55 |
| 10 uA, 2 %, 40/min | 35.7 | 35.4 | 35.9 | 59.7 | 0.86 / 0.85 / 0.87 | 0.61 / 0.68 / 0.55 |
| 10 uA, 2 %, 180/min | 35.0 | 34.7 | 35.3 | 51.1 | 0.75 / 0.74 / 0.76 | 0.61 / 0.68 / 0.55 |
| 18 uA, 0.1 %, 40/min | 15.3 | 15.0 | 15.7 | 5.4 | 0.67 / 0.67 / 0.68 | 0.60 / 0.66 / 0.54 |
| 18 uA, 0.1 %, 180/min | 13.3 | 13.0 | 13.5 | 4.6 | 0.80 / 0.79 / 0.81 | 0.60 / 0.66 / 0.54 |
| 18 uA, 2 %, 40/min | 39.5 | 39.2 | 39.7 | 107.4 | 0.83 / 0.83 / 0.84 | 0.60 / 0.66 / 0.54 |
| 18 uA, 2 %, 180/min | 39.6 | 39.3 | 39.8 | 91.9 | 0.81 / 0.81 / 0.83 | 0.60 / 0.66 / 0.54 |

The weakest pulse (0.1 % of 2 uA, 2 nA peak-to-peak) is below the error in the band, at −3 to −5.5 dB, at
every corner. The error there has three parts of similar size:

- the white noise folded from about 0.5 MHz into 512 Hz, 0.61 nA rms in 4.5 Hz;
- the 1/f noise in the band, 0.48 nA rms (the fitted 1.2 to 1.4 kHz corner);
- the once-a-second supply event, 0.54 to 0.68 nA rms.

The scatter of the noise column from one segment to the next (0.67 to 0.94 nA) is that of 27 s estimates. A
filter ahead of the ADC, or averaging over each sample period, would take most of the first part away. That
filter, and the core's load on the rail, are outside this IP.

**Calibration** (the model's search, with the comparator's trip point as its offset).

| | tt | ss | ff |
|---|---|---|---|
| raw offset at code 32 | 0.21 mV | −15.05 mV | 33.57 mV |
| calibrated code, offset (no comparator offset) | 31, −0.57 mV | 42, −0.61 mV | 14, −0.80 mV |
| dark shifts still centred within half an LSB | −48.3 to 51.5 mV | −27.8 to 61.5 mV | −93.6 to 30.1 mV |
| calibrated offset, 10000 comparator offsets of 1.7 mV sigma: sigma, worst | 1.76 mV, 7.19 mV | 1.75 mV, 6.12 mV | 1.79 mV, 7.16 mV |
| share within ±10 mV | 100 % | 100 % | 100 % |

The comparator sigma is the `comp_offset` row's budget, not a simulated value. The search has no noise at the
strobes and settles every slot fully.
