import argparse
import math
import sys

import numpy as np
from scipy import ndimage

from meas.fit import linearity_pct_fs
from model import params, records
from model.frontend import FrontEnd
from model.sampled import SampledNoise, bursts, periodic_samples, square_ripple

# ADC
# The ADC takes vout on its 2 pF capacitor 1024 times a second, a clock from the 32.768 kHz crystal, with no
# filter before it. The 100 kHz ripple then folds to odd multiples of 32 Hz, clear of the heart band.
RATE = 1024
BAND = (0.5, 5.0)

# RECORD
# A sweep of the level for the full-range linearity, then every pairing of level, perfusion and heart rate,
# each held 30 s after a 3 s move from the level before.
SWEEP = (60.0, 0.0, 20e-6, 0.01, 70.0)           # seconds, from, to, perfusion, beats a minute
SEGMENT = 30.0
TRANSITION = 3.0
LEVELS = (2e-6, 10e-6, 18e-6)
PERFUSIONS = (0.001, 0.02)
HEART_RATES = (40.0, 180.0)
LOWEST_HZ = 1e-3                                  # bottom of the 1/f bank, below 1/(record length)
SEED = 1

# SUPPLY
# The rail's 20 mV p-p square ripple at 100 kHz (the switching regulator, as in the sign-off benches), and the
# digital core's load on the 10 ohm source: 1 mA (10 mV) for 4 ms of every 40 ms frame, and a 10 ms event of
# the same load once a second (a radio link), whose 1 Hz lines fall inside the heart band.
RIPPLE = dict(peak_to_peak=20e-3, freq=100e3, edge=20e-9, top_hz=20e6)
FRAME = dict(depth=-10e-3, width=4e-3, period=40e-3, edge=1e-6, top_hz=2e6)
EVENT = dict(depth=-10e-3, width=10e-3, period=1.0, edge=1e-6, top_hz=2e6)
SUPPLY_PERIOD = 1.0

# SPECTRUM
WELCH = 2**14                                     # 16 s segments, 1/16 Hz bins
SPUR_DB = 10.0                                    # above the median of the 129 bins around
SPURS_SHOWN = 8
LINEARITY_BIN = 0.25e-6


class Welch:
    """Averaged one-sided PSD (V^2/Hz) of a record fed in chunks, Hann segments overlapping by half."""

    def __init__(self, length, rate):
        self.length, self.rate = length, rate
        self.window = np.hanning(length)
        self.carry = np.zeros(0)
        self.total = np.zeros(length // 2 + 1)
        self.count = 0

    def feed(self, chunk):
        data = np.concatenate((self.carry, chunk))
        hop = self.length // 2
        start = 0
        while start + self.length <= data.size:
            segment = data[start:start + self.length]
            spectrum = np.abs(np.fft.rfft((segment - segment.mean()) * self.window)) ** 2
            self.total += spectrum
            self.count += 1
            start += hop
        self.carry = data[start:]

    def psd(self):
        if self.count == 0:
            raise ValueError("record shorter than one spectrum segment")
        density = 2 * self.total / self.count / (self.rate * np.sum(self.window**2))
        density[0] /= 2
        return np.fft.rfftfreq(self.length, 1 / self.rate), density


def spurs(freq, density):
    """[(frequency Hz, rms V)] of lines SPUR_DB above the local median, largest first."""
    floor = ndimage.median_filter(density, size=129, mode="nearest")
    step = freq[1] - freq[0]
    found = []
    for k in range(2, density.size - 2):
        if freq[k] < BAND[0] or density[k] < floor[k] * 10 ** (SPUR_DB / 10):
            continue
        if density[k] < density[k - 1] or density[k] < density[k + 1]:
            continue
        power = np.sum(density[k - 2:k + 3] - floor[k - 2:k + 3]) * step   # the Hann lobe holds the line
        found.append((float(freq[k]), math.sqrt(max(power, 0.0))))
    return sorted(found, key=lambda line: -line[1])


def band_rms(x, rate):
    """rms of x (its mean removed) in BAND, from one Hann-windowed FFT."""
    window = np.hanning(x.size)
    spectrum = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    freq = np.fft.rfftfreq(x.size, 1 / rate)
    inside = (freq >= BAND[0]) & (freq <= BAND[1])
    return math.sqrt(2 * np.sum(spectrum[inside]) / (x.size * np.sum(window**2)))


def schedule():
    """[(name, seconds, level function of t in the segment, perfusion, beats a minute, held)]."""
    duration, low, high, perfusion, rate = SWEEP
    plan = [("sweep", duration, lambda t: low + (high - low) * t / duration, perfusion, rate, False)]
    previous = high
    for level in LEVELS:
        for share in PERFUSIONS:
            for beats in HEART_RATES:
                def move(t, start=previous, end=level):
                    ramp = 0.5 - 0.5 * np.cos(math.pi * np.clip(t / TRANSITION, 0, 1))
                    return start + (end - start) * ramp
                plan.append((f"{level * 1e6:g} uA, {share * 100:g} %, {beats:g}/min", SEGMENT, move, share,
                             beats, True))
                previous = level
    return plan


def run(model):
    """Print the records' figures for one corner's model."""
    p = model.p
    noise = SampledNoise(model, RATE, LOWEST_HZ, SEED)
    patterns = [square_ripple(**RIPPLE), bursts(**FRAME), bursts(**EVENT)]
    supply = periodic_samples(model, patterns, SUPPLY_PERIOD, RATE)
    static = np.linspace(2e-6, 18e-6, 161)
    slope, intercept = np.polyfit(static, model.transfer(static), 1)

    welch = Welch(WELCH, RATE)
    edges = np.arange(SWEEP[1], SWEEP[2] + LINEARITY_BIN / 2, LINEARITY_BIN)
    sums = np.zeros((3, edges.size - 1))
    sample = 0
    phase = 0.0
    rows = []
    for name, duration, level_of, perfusion, beats, held in schedule():
        count = int(round(duration * RATE))
        t = np.arange(count) / RATE
        beat_phase = phase + beats / 60 * t
        phase = float(beat_phase[-1] + beats / 60 / RATE)
        current = records.photocurrent(level_of(t), perfusion, beat_phase)

        clean = model.transfer(current)
        noisy = model.slope(current) * noise.take(count)
        rail = supply[(sample + np.arange(count)) % supply.size]
        vout = clean + noisy + rail
        sample += count

        welch.feed(vout - (slope * current + intercept))
        where = np.digitize(current, edges) - 1
        inside = (where >= 0) & (where < edges.size - 1)
        for row, values in enumerate((current, vout, np.ones(count))):
            sums[row] += np.bincount(where[inside], weights=values[inside], minlength=edges.size - 1)

        if held:
            steady = t >= TRANSITION
            gain = float(model.slope(level_of(t[-1])))
            parts = [band_rms(x[steady], RATE) for x in (clean, vout - clean, noisy, rail)]
            rows.append((name, 20 * math.log10(parts[0] / parts[1]), *(x / gain for x in parts)))

    # LINEARITY
    filled = sums[2] >= 0.2 * LINEARITY_BIN / (SWEEP[2] - SWEEP[1]) * SWEEP[0] * RATE
    mean_current = sums[0][filled] / sums[2][filled]
    mean_vout = sums[1][filled] / sums[2][filled]
    record_lin = linearity_pct_fs(mean_current, mean_vout)
    full = np.linspace(0, p.full_scale_a, 41)                 # the dc sweep's points

    print(f"== {p.corner}: {sample / RATE / 60:.1f} min at {RATE} samples/s, seed {SEED}")
    print(f"linearity, record ({mean_current[0] * 1e6:.2f} to {mean_current[-1] * 1e6:.2f} uA, {filled.sum()} "
          f"bins of {LINEARITY_BIN * 1e6:g} uA) = {record_lin:.3f} % FS")
    static_lin = linearity_pct_fs(full, model.transfer(full))
    print(f"linearity, static 0 to 20 uA in 0.5 uA steps = {static_lin:.3f} % FS")
    print(f"noise folded into each sample = {math.sqrt(noise.white_variance) * 1e9:.2f} nA rms "
          f"(white and 1/f above {RATE / 2:g} Hz)")
    print(f"in-band noise {BAND[0]:g} to {BAND[1]:g} Hz, unfolded = "
          f"{math.sqrt(model.band_variance(*BAND)) * 1e9:.3f} nA rms")
    freq, density = welch.psd()
    print("spurs (Hz, uV rms at vout, nA rms at the input):")
    for f, rms in spurs(freq, density)[:SPURS_SHOWN]:
        print(f"  {f:8.3f}  {rms * 1e6:9.2f}  {rms / slope * 1e9:8.3f}")
    print(f"pulse in {BAND[0]:g} to {BAND[1]:g} Hz (SNR dB; pulse, error, its noise and supply parts in nA rms "
          f"at the input):")
    for name, snr, *parts in rows:
        print(f"  {name:<24} {snr:6.1f}  " + "  ".join(f"{x * 1e9:7.3f}" for x in parts))

    # CALIBRATION
    # Dark shifts across the trim range with no comparator offset, then comparator offsets drawn at the
    # corner's own dark level.
    own = model.search()
    print(f"search at the corner's dark level: raw {own.offset_raw_v * 1e3:.2f} mV, code {own.code}, "
          f"calibrated {own.offset_cal_v * 1e3:.3f} mV")
    shifts = np.arange(-150e-3, 150e-3, 0.05e-3)
    captured = [s for s in shifts if abs(model.search(s).offset_cal_v) <= 0.5 * model.lsb_v() * 1.05]
    print(f"trim capture: dark shift {min(captured) * 1e3:.1f} to {max(captured) * 1e3:.1f} mV "
          f"(calibrated within half an LSB)")
    draws = np.random.default_rng(SEED).normal(0, p.comparator_offset_sigma_v, 10000)
    offsets = np.array([model.search(0.0, d).offset_cal_v for d in draws])
    print(f"calibrated offset over {draws.size} comparator offsets of {p.comparator_offset_sigma_v * 1e3:g} mV "
          f"sigma: mean {offsets.mean() * 1e3:.3f} mV, sigma {offsets.std() * 1e3:.3f} mV, worst "
          f"{np.max(np.abs(offsets)) * 1e3:.2f} mV, {np.mean(np.abs(offsets) <= 10e-3) * 100:.2f} % within 10 mV")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.ppg", description="Long PPG-like records on the model.")
    parser.add_argument("params", nargs="+", help="params.json of a model bench run, one a corner")
    args = parser.parse_args(argv)
    try:
        models = [FrontEnd(params.load(path)) for path in args.params]
        for model in models:
            run(model)
    except (params.ParamError, ValueError) as err:
        print(f"model.ppg: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
