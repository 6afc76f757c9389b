import math

import numpy as np
from scipy import optimize


class FitError(Exception):
    """A fit that cannot be made or is not sane."""


def _finite(*arrays):
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise FitError("record holds a value that is not finite")


# STATIC TRANSFER

def fit_transfer(current, vout, full_scale, degree=3):
    """(VD, RT, (a2, a3, ...), worst residual in V) of vout = VD + RT*i*(1 + a2*x + a3*x^2 + ...), x = i/IFS."""
    current = np.asarray(current, dtype=float)
    vout = np.asarray(vout, dtype=float)
    _finite(current, vout)
    if current.size < degree + 2:
        raise FitError(f"{current.size} points: at least {degree + 2} needed for a degree-{degree} transfer")
    x = current / full_scale
    coef = np.polynomial.polynomial.polyfit(x, vout, degree)
    if coef[1] == 0:
        raise FitError("transfer has no linear term")
    residual = vout - np.polynomial.polynomial.polyval(x, coef)
    return float(coef[0]), float(coef[1] / full_scale), tuple(float(c / coef[1]) for c in coef[2:]), \
        float(np.max(np.abs(residual)))


def fit_codes(level0, level32, level63):
    """(LSB, bow) of y(n) = y(32) + (LSB + bow)*(n - 32) + bow*(n - 32)^2 through codes 0, 32 and 63."""
    lsb = (level63 - level0) / 63
    bow = (level0 + 32 * lsb - level32) / 992
    return float(lsb), float(bow)


# DYNAMICS

def _three_poles(p, freq):
    pole, pair, q = p
    s = 2j * math.pi * freq
    return 1.0 / ((1 + s / (2 * math.pi * pole)) * (1 + s / (2 * math.pi * pair * q) + (s / (2 * math.pi * pair)) ** 2))


def fit_dynamics(freq, response, top_hz):
    """(pole, pair, Q, worst relative error) of response = R*H, H = 1/((1 + s/w1)(1 + s/(Q w0) + (s/w0)^2)),
    fitted with its low-frequency gain R up to top_hz, on the log of the complex ratio."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    _finite(freq, response.real, response.imag)
    band = freq <= top_hz
    if band.sum() < 8:
        raise FitError(f"{band.sum()} points up to {top_hz:g} Hz: too few for the poles")
    f = freq[band]
    shape = response[band] / abs(response[0])
    magnitude = np.abs(shape)
    if magnitude[-1] > 1 / math.sqrt(2):
        raise FitError(f"transfer still within 3 dB at {f[-1]:g} Hz: no bandwidth to fit")
    edge = float(np.interp(1 / math.sqrt(2), magnitude[::-1], f[::-1]))

    def residual(logp):
        r = np.log(math.exp(logp[3]) * _three_poles(np.exp(logp[:3]), f) / shape)
        return np.concatenate((r.real, r.imag))

    result = optimize.least_squares(residual, [*np.log([edge, 3 * edge, 0.6]), 0.0])
    if not result.success:
        raise FitError(f"pole fit did not converge: {result.message}")
    pole, pair, q, gain = np.exp(result.x)
    error = float(np.max(np.abs(gain * _three_poles((pole, pair, q), f) / shape - 1)))
    return float(pole), float(pair), float(q), error


# NOISE

def fit_noise(freq, density):
    """(in_w, fc, worst error in dB) of in(f) = in_w*sqrt(1 + fc/f), fitted on the log of in^2."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    _finite(freq, density)
    if freq.size < 4 or np.any(density <= 0) or np.any(freq <= 0):
        raise FitError("noise record needs at least four positive densities at positive frequencies")

    def residual(logp):
        white2, corner = np.exp(logp)
        return np.log(white2 * (1 + corner / freq)) - np.log(density**2)

    start = np.log([np.min(density) ** 2, freq[np.argmin(np.abs(density - 1.4 * np.min(density)))]])
    result = optimize.least_squares(residual, start)
    if not result.success:
        raise FitError(f"noise fit did not converge: {result.message}")
    white2, corner = np.exp(result.x)
    error_db = float(np.max(np.abs(residual(result.x))) * 10 / math.log(10))
    return float(math.sqrt(white2)), float(corner), error_db


# SUPPLY COUPLING

def fit_rational(freq, response, order, reference_hz, iterations=30):
    """(numerator, denominator, worst relative error) of N(u)/D(u), u = jf/reference_hz, both of `order`,
    ascending powers, D(0) = 1, real coefficients: Sanathanan-Koerner iterations on the relative error."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    _finite(freq, response.real, response.imag)
    if freq.size < 2 * order + 2:
        raise FitError(f"{freq.size} points: too few for a rational fit of order {order}")
    if np.any(response == 0):
        raise FitError("response is zero at a point: no relative error")
    u = 1j * freq / reference_hz
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        columns = [-(u**k) for k in range(order + 1)] + [response * u**k for k in range(1, order + 1)]
        design = np.column_stack(columns) * weight[:, None]
        target = -response * weight
        x, *_ = np.linalg.lstsq(np.vstack((design.real, design.imag)),
                                np.concatenate((target.real, target.imag)), rcond=None)
        numerator = x[: order + 1]
        denominator = np.concatenate(([1.0], x[order + 1:]))
        weight = 1 / np.abs(response) / np.abs(np.polyval(denominator[::-1], u))
    fitted = np.polyval(numerator[::-1], u) / np.polyval(denominator[::-1], u)
    error = float(np.max(np.abs(fitted / response - 1)))
    poles = np.roots(denominator[::-1])
    if np.any(poles.real >= 0):
        raise FitError(f"rational fit has a pole in the right half-plane ({poles * reference_hz} Hz)")
    return tuple(float(c) for c in numerator), tuple(float(c) for c in denominator), error
