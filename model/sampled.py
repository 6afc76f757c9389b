import math

import numpy as np
from scipy import signal

FLICKER_PER_DECADE = 4


class SampledNoise:
    """Input-referred noise current at the instants an ADC samples vout, `rate` samples a second, generated in
    chunks that continue one another.

    With folded=True the front end's whole noise bandwidth folds into the samples, as it does on a sampling
    capacitor with no filter before it: the white part has variance in_w^2 * integral |H|^2 df, and the 1/f part
    above half the rate adds in_w^2 * fc * integral |H|^2/f df as more white noise. With folded=False the noise is
    band-limited to half the rate. Below half the rate the 1/f part is a bank of first-order processes, four a
    decade from `lowest_hz`, whose spectra sum to in_w^2 * fc / f within a few per cent inside the bank."""

    def __init__(self, model, rate, lowest_hz, seed, folded=True):
        p = model.p
        self.rng = np.random.default_rng(seed)
        nyquist = rate / 2
        if not 0 < lowest_hz < nyquist:
            raise ValueError(f"lowest frequency {lowest_hz} Hz must lie between 0 and half the rate")
        white2 = p.noise_white_a_rthz**2
        flicker = white2 * p.noise_corner_hz          # K of K/f, A^2
        if folded:
            self.white_variance = white2 * model.noise_bandwidth_hz()
            if flicker > 0:
                self.white_variance += flicker * model.flicker_above(nyquist)
        else:
            self.white_variance = white2 * nyquist

        # FLICKER BANK
        # Each process has a Lorentzian spectrum of corner fk; with corners a ratio r apart and heights
        # K*c/fk, c = 2 ln(r)/pi, their sum approaches K/f, and each carries variance K*ln(r).
        ratio = 10 ** (1 / FLICKER_PER_DECADE)
        count = int(math.floor(math.log(nyquist / lowest_hz) / math.log(ratio))) + 1
        corners = lowest_hz * ratio ** np.arange(count) if flicker > 0 else np.zeros(0)
        self.poles = np.exp(-2 * math.pi * corners / rate)
        self.gains = np.sqrt(flicker * math.log(ratio) * (1 - self.poles**2))
        self.states = self.rng.standard_normal(corners.size) * math.sqrt(flicker * math.log(ratio))

    def take(self, count):
        """The next `count` samples, A."""
        out = math.sqrt(self.white_variance) * self.rng.standard_normal(count)
        for k, (pole, gain) in enumerate(zip(self.poles, self.gains)):
            drive = gain * self.rng.standard_normal(count)
            filtered, _ = signal.lfilter([1.0], [1.0, -pole], drive, zi=[pole * self.states[k]])
            self.states[k] = filtered[-1]
            out += filtered
        return out


# PERIODIC SUPPLY PATTERNS
# A pattern is (frequencies, complex amplitudes) with v(t) = Re sum c_k exp(j 2 pi f_k t), the DC term at f = 0.

def square_ripple(peak_to_peak, freq, edge, top_hz):
    """Square wave of `peak_to_peak` about zero with linear edges of `edge` seconds, odd harmonics to top_hz."""
    harmonic = np.arange(1, int(top_hz / freq) + 1, 2)
    amplitude = 2 * peak_to_peak / (math.pi * harmonic) * np.sinc(harmonic * freq * edge)
    return harmonic * freq, -1j * amplitude


def bursts(depth, width, period, edge, top_hz):
    """Dips of `depth` volts (negative), `width` seconds long with `edge`-second edges, every `period` seconds."""
    k = np.arange(0, int(top_hz * period) + 1)
    duty = width / period
    amplitude = 2 * depth * duty * np.sinc(k * duty) * np.sinc(k * edge / period) * np.exp(-1j * math.pi * k * duty)
    amplitude[0] = depth * duty
    return k / period, amplitude


def periodic_samples(model, patterns, period, rate):
    """vout's part from supply patterns that repeat every `period` seconds, at rate*period sample instants
    from t = 0 (an integer count): each line passes the supply coupling and folds onto its alias."""
    count = rate * period
    if abs(count - round(count)) > 1e-9 * count:
        raise ValueError(f"{period} s holds {count} samples at {rate} Hz, not a whole number")
    count = int(round(count))
    folded = np.zeros(count, dtype=complex)
    for freq, amplitude in patterns:
        harmonic = np.rint(np.asarray(freq) * period).astype(np.int64)
        if np.any(np.abs(harmonic - np.asarray(freq) * period) > 1e-6):
            raise ValueError(f"a line of the pattern does not repeat every {period} s")
        lines = np.asarray(amplitude) * model.supply_coupling(freq)
        folded += np.bincount(harmonic % count, weights=lines.real, minlength=count)
        folded += 1j * np.bincount(harmonic % count, weights=lines.imag, minlength=count)
    return np.real(np.fft.ifft(folded) * count)
