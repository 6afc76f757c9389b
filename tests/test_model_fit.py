import math

import numpy as np
import pytest

from model import fit

FULL_SCALE = 20e-6


def test_linear_transfer_fits_no_nonlinearity():
    current = np.linspace(0, FULL_SCALE, 41)
    dark, rt, bow, residual = fit.fit_transfer(current, 0.15 + 12e3 * current, FULL_SCALE, degree=6)
    assert dark == pytest.approx(0.15, abs=1e-12)
    assert rt == pytest.approx(12e3, rel=1e-9)
    assert np.allclose(bow, 0, atol=1e-9)
    assert residual < 1e-12


@pytest.mark.parametrize("rt, a2, a3", [(12e3, -0.04, 0.03), (-8e3, 0.02, -0.05)])
def test_transfer_coefficients_come_back(rt, a2, a3):
    current = np.linspace(0, FULL_SCALE, 41)
    x = current / FULL_SCALE
    vout = 0.13 + rt * current * (1 + a2 * x + a3 * x**2)
    dark, got_rt, bow, residual = fit.fit_transfer(current, vout, FULL_SCALE, degree=3)
    assert (dark, got_rt) == pytest.approx((0.13, rt), rel=1e-9)
    assert bow == pytest.approx((a2, a3), abs=1e-9)


def test_transfer_needs_points():
    with pytest.raises(fit.FitError, match="at least 8"):
        fit.fit_transfer(np.linspace(0, 1, 5), np.linspace(0, 1, 5), 1.0, degree=6)
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_transfer(np.linspace(0, 1, 9), np.full(9, np.nan), 1.0)


def test_codes():
    # a known bow: y(n) = 0.15 + (LSB + b)*(n - 32) + b*(n - 32)^2 with LSB 1.5 mV and b 2 uV
    level = lambda n: 0.15 + (1.5e-3 + 2e-6) * (n - 32) + 2e-6 * (n - 32) ** 2
    lsb, bow = fit.fit_codes(level(0), level(32), level(63))
    assert lsb == pytest.approx((level(63) - level(0)) / 63, rel=1e-12)
    assert lsb == pytest.approx(1.5e-3, rel=1e-9)
    assert bow == pytest.approx(2e-6, rel=1e-6)


def three_poles(freq, pole, pair, q):
    s = 2j * math.pi * freq
    return 1 / ((1 + s / (2 * math.pi * pole)) * (1 + s / (2 * math.pi * pair * q) + (s / (2 * math.pi * pair)) ** 2))


@pytest.mark.parametrize("pole, pair, q", [(450e3, 1.5e6, 0.55), (1.2e6, 400e3, 0.8)])
def test_dynamics_come_back(pole, pair, q):
    freq = np.logspace(3, math.log10(3e6), 70)
    response = 12e3 * three_poles(freq, pole, pair, q)
    got = fit.fit_dynamics(freq, response, 2e6)
    assert got[:3] == pytest.approx((pole, pair, q), rel=1e-4)
    assert got[3] < 1e-6


def test_dynamics_need_a_bandwidth():
    freq = np.logspace(3, 5, 30)
    with pytest.raises(fit.FitError, match="no bandwidth"):
        fit.fit_dynamics(freq, three_poles(freq, 1e6, 3e6, 0.5), 1e5)


@pytest.mark.parametrize("white, corner", [(9e-12, 1200.0), (20e-12, 50.0)])
def test_noise_comes_back(white, corner):
    freq = np.logspace(2, 5, 31)
    got = fit.fit_noise(freq, white * np.sqrt(1 + corner / freq))
    assert got[:2] == pytest.approx((white, corner), rel=1e-6)
    assert got[2] < 1e-6


def test_noise_refuses_a_zero_density():
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_noise(np.logspace(2, 5, 6), np.zeros(6))


def test_rational_comes_back():
    freq = np.logspace(3, 6, 61)
    u = 1j * freq / 1e6
    numerator, denominator = (0.02, 0.12, 0.58, 0.11), (1.0, 8.6, 17.3, 9.6)
    response = np.polyval(numerator[::-1], u) / np.polyval(denominator[::-1], u)
    got_n, got_d, error = fit.fit_rational(freq, response, 3, 1e6)
    assert got_n == pytest.approx(numerator, rel=1e-6)
    assert got_d == pytest.approx(denominator, rel=1e-6)
    assert error < 1e-8
