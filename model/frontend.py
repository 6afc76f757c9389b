import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, signal

MID_CODE = 32
TRIM_BITS = 6


@dataclass(frozen=True)
class Search:
    code: int
    half: int
    trials: tuple          # (trial code, vout at the strobe, comparator high) for each bit, MSB first
    offset_raw_v: float    # dark level at code 32 less vref
    offset_cal_v: float    # dark level at the result, half cell on, less vref


class FrontEnd:
    """The transresistor's equations, on one corner's parameters (model.params.Params)."""

    def __init__(self, params):
        self.p = params

    # STATIC TRANSFER

    def dac_shift(self, code=MID_CODE, half=0):
        """I(code, half) - I(32, 0), the DAC's current into the core's input beside the photocurrent:
        (ILSB + b)*(n - 32) + b*(n - 32)^2 + half*I_half, n = code, so I(63) - I(0) = 63*ILSB."""
        p = self.p
        n = np.asarray(code, dtype=float) - MID_CODE
        return (p.dac_lsb_a + p.dac_bow_a) * n + p.dac_bow_a * n**2 + p.dac_half_a * np.asarray(half, dtype=float)

    def transfer(self, current, code=MID_CODE, half=0):
        """vout = VD + RT*u*(1 + a2*x + a3*x^2 + ...), u = i + I(code, half) - I(32, 0), x = u/IFS."""
        p = self.p
        u = np.asarray(current, dtype=float) + self.dac_shift(code, half)
        bow = np.polyval((1.0, *p.nonlinearity)[::-1], u / p.full_scale_a)
        return p.dark_level_v + p.transresistance_ohm * u * bow

    def slope(self, current, code=MID_CODE, half=0):
        """dvout/di, the small-signal transresistance at a photocurrent."""
        p = self.p
        x = (np.asarray(current, dtype=float) + self.dac_shift(code, half)) / p.full_scale_a
        terms = [(k + 2) * a * x ** (k + 1) for k, a in enumerate(p.nonlinearity)]
        return p.transresistance_ohm * (1.0 + sum(terms))

    def dark(self, code=MID_CODE, half=0):
        """vout in the dark at a code."""
        return self.transfer(0.0, code, half)

    def lsb_v(self):
        """Mean output step of one code in the dark, (VD(63) - VD(0))/63."""
        return float(self.dark(63) - self.dark(0)) / 63

    def gain(self, low=0.0, high=None, points=201, code=MID_CODE, half=0):
        """Best-fit slope of the static transfer over [low, high] (default: the whole input range)."""
        high = self.p.full_scale_a if high is None else high
        current = np.linspace(low, high, points)
        return float(np.polyfit(current, self.transfer(current, code, half), 1)[0])

    # DYNAMICS

    def denominator(self):
        """D(s) of H(s) = 1/D(s) = 1/((1 + s/w1)*(1 + s/(Q*w0) + (s/w0)^2)), highest power first."""
        w1 = 2 * math.pi * self.p.pole_hz
        w0 = 2 * math.pi * self.p.pair_hz
        return np.polymul([1 / w1, 1.0], [1 / w0**2, 1 / (self.p.pair_q * w0), 1.0])

    def dynamics(self, freq):
        """H(j2 pi f), unity at DC: the closed loop with the 10 pF photodiode and the 2 pF load."""
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        return 1.0 / np.polyval(self.denominator(), s)

    def bandwidth_hz(self):
        """-3 dB frequency of H."""
        edge = lambda logf: abs(self.dynamics(10**logf)) - 1 / math.sqrt(2)
        top = math.log10(self.p.pair_hz) + 3
        return 10 ** optimize.brentq(edge, math.log10(min(self.p.pole_hz, self.p.pair_hz)) - 3, top)

    def respond(self, time, current, code=MID_CODE, half=0):
        """vout on an even time grid, from the steady state at the first sample: the current passes H, then the
        static transfer, and vout falls at most at the follower's slew rate S."""
        time = np.asarray(time, dtype=float)
        current = np.asarray(current, dtype=float)
        steps = np.diff(time)
        if time.ndim != 1 or time.size < 2 or not np.allclose(steps, steps[0], rtol=1e-6):
            raise ValueError("respond needs an even time grid of at least two points")
        system = signal.StateSpace(*signal.tf2ss([1.0], self.denominator()))
        start = np.linalg.solve(system.A, -system.B[:, 0] * current[0])
        _, filtered, _ = signal.lsim(system, current, time - time[0], X0=start, interp=True)
        return self.slew(self.transfer(filtered, code, half), steps[0])

    def slew(self, vout, step):
        """vout(k) = max(w(k), vout(k - 1) - S*step): the follower pulls vout up at once, but only its sink pulls
        it down."""
        fall = self.p.fall_slew_v_s * step
        held = np.array(vout, dtype=float)
        for k in range(1, held.size):
            held[k] = max(held[k], held[k - 1] - fall)
        return held

    # NOISE

    def input_noise_psd(self, freq):
        """in^2(f) = in_w^2 * (1 + fc/f), one-sided, A^2/Hz; photocurrent shot noise excluded."""
        f = np.asarray(freq, dtype=float)
        return self.p.noise_white_a_rthz**2 * (1.0 + self.p.noise_corner_hz / f)

    def band_variance(self, low, high):
        """Integral of in^2(f) from low to high, A^2: in_w^2*((high - low) + fc*ln(high/low))."""
        if not 0 < low < high:
            raise ValueError(f"band [{low}, {high}] Hz is not a band of positive frequencies")
        w2 = self.p.noise_white_a_rthz**2
        return w2 * ((high - low) + self.p.noise_corner_hz * math.log(high / low))

    def noise_bandwidth_hz(self):
        """Integral of |H(f)|^2 from 0 to infinity, taken over log f from well below the poles, where |H| = 1."""
        bottom = 1e-4 * min(self.p.pole_hz, self.p.pair_hz)
        top = 1e3 * max(self.p.pole_hz, self.p.pair_hz)
        shape = lambda logf: abs(self.dynamics(math.exp(logf))) ** 2 * math.exp(logf)
        value, _ = integrate.quad(shape, math.log(bottom), math.log(top), limit=400)
        return bottom + value

    def flicker_above(self, low):
        """Integral of |H(f)|^2/f from low to infinity, so the 1/f noise above `low` is in_w^2*fc times it."""
        shape = lambda logf: abs(self.dynamics(math.exp(logf))) ** 2
        top = math.log(1e3 * max(self.p.pole_hz, self.p.pair_hz))
        value, _ = integrate.quad(shape, math.log(low), top, limit=400)
        return value

    # SUPPLY COUPLING

    def supply_coupling(self, freq):
        """vout/vdd = N(jf/fr)/D(jf/fr); above the fitted range it is held at its value at the top."""
        p = self.p
        f = np.minimum(np.abs(np.asarray(freq, dtype=float)), p.supply_max_hz)
        u = 1j * f / p.supply_reference_hz
        return np.polyval(p.supply_numerator[::-1], u) / np.polyval(p.supply_denominator[::-1], u)

    def supply_rejection_db(self, freq):
        """Supply ripple over output ripple, dB."""
        return -20 * np.log10(np.abs(self.supply_coupling(freq)))

    # POWER-UP SEARCH

    def search(self, dark_shift_v=0.0, comparator_offset_v=0.0, strobe_noise_v=None):
        """The SAR search of tr_cal: code 32 first, MSB first; a high comparator (vout - vref above its trip
        point, comparator_offset_v) clears the trial bit; then the half cell adds half an LSB."""
        vref = self.p.vref_v
        noise = np.zeros(TRIM_BITS) if strobe_noise_v is None else np.asarray(strobe_noise_v, dtype=float)
        if noise.shape != (TRIM_BITS,):
            raise ValueError(f"strobe_noise_v needs {TRIM_BITS} values, one a strobe")
        code = MID_CODE
        trials = []
        for step, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
            code |= 1 << bit
            vout = float(self.dark(code)) + dark_shift_v
            high = vout + noise[step] - vref > comparator_offset_v
            trials.append((code, vout, bool(high)))
            if high:
                code &= ~(1 << bit)
        raw = float(self.dark(MID_CODE)) + dark_shift_v - vref
        cal = float(self.dark(code, 1)) + dark_shift_v - vref
        return Search(code, 1, tuple(trials), raw, cal)
