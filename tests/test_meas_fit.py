import math

import numpy as np
import pytest

from meas import MeasError
from meas.fit import (best_fit_line, centred_means, crossings, first_at_or_above, last_period_mean, linearity_pct_fs,
                      settle_time, sine_fit, value_at, window_mean)

F = 100e3                 # ripple frequency, Hz
W = 2 * math.pi * F
T = 1 / F


def uneven_time(t_stop, step, seed=1):
    """A time axis of uneven steps (0.5 to 1.5 times `step`), like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((t[t < t_stop], [t_stop]))


# BEST-FIT LINE

@pytest.mark.parametrize("slope", [15e3, -15e3])
def test_straight_line_is_zero_percent(slope):
    x = np.linspace(0, 20e-6, 21)
    assert linearity_pct_fs(x, 0.25 + slope * x) == pytest.approx(0, abs=1e-9)
    assert best_fit_line(x, 0.25 + slope * x) == pytest.approx((slope, 0.25))


@pytest.mark.parametrize("sign", [1, -1])
def test_parabola_bow(sign):
    # For y = c*u^2 on u = i/N (i = 0..N) the best-fit slope is exactly c and the intercept c*(1-N)/(6N).
    # The worst residual, c*(N-1)/(6N) at both ends, gives 100*(N-1)/(6N) % (15.8333 % for N = 20).
    n = 20
    u = np.arange(n + 1) / n
    assert linearity_pct_fs(u, sign * u**2) == pytest.approx(100 * (n - 1) / (6 * n), rel=1e-12)
    # scaled to the bench, vout = 0.2 + 15k*iph + 3 mV*(iph/20u)^2
    iph = u * 20e-6
    vout = 0.2 + 15e3 * iph + sign * 0.003 * u**2
    assert linearity_pct_fs(iph, vout) == pytest.approx(100 * 0.003 * (19 / 120) / (0.3 + sign * 0.003), rel=1e-9)


def test_bow_in_either_sweep_order():
    u = np.arange(21) / 20
    assert linearity_pct_fs(u[::-1], u[::-1] ** 2) == pytest.approx(100 * 19 / 120, rel=1e-12)


def test_worst_deviation_is_the_largest_wherever_it_lies():
    # a 1 mV bump on a 300 mV line, early then late, beside a smaller one
    x = np.linspace(0, 1, 101)
    for big, small in ((10, 80), (80, 10)):
        y = 0.3 * x
        y[big] += 1e-3
        y[small] += 0.4e-3
        slope, icpt = best_fit_line(x, y)
        want = 100 * abs(y[big] - (slope * x[big] + icpt)) / abs(slope)
        assert linearity_pct_fs(x, y) == pytest.approx(want, rel=1e-12)
        assert linearity_pct_fs(x, y) > 0.3


def test_line_refuses_bad_records():
    with pytest.raises(MeasError):
        linearity_pct_fs([0, 1], [0, 1])                  # two points fit any line
    with pytest.raises(MeasError):
        linearity_pct_fs([0, 1, 2], [1, 1, 1])            # flat: no full scale
    with pytest.raises(MeasError):
        linearity_pct_fs([0, 1, 2], [0, np.nan, 2])
    with pytest.raises(MeasError):
        linearity_pct_fs([1, 1, 1], [0, 1, 2])            # sweep of zero width


# SINE FIT

@pytest.mark.parametrize("amp,phase", [(10e-3, 0.3), (0.1e-3, -2.0), (3e-3, math.pi / 2)])
def test_sine_amplitude_and_phase(amp, phase):
    t = uneven_time(50e-6, 50e-9)
    y = 0.6 + amp * np.sin(W * t + phase)
    fit = sine_fit(t, y, F, periods=5)
    assert fit.amplitude == pytest.approx(amp, rel=2e-4)
    assert fit.phase == pytest.approx(phase, abs=1e-3)
    assert fit.offset == pytest.approx(0.6, abs=amp * 1e-3)


def test_sine_ratio_in_db():
    t = uneven_time(50e-6, 50e-9)
    vdd = 1.2 + 10e-3 * np.sin(W * t + 0.3)
    vout = 0.5 + 0.1e-3 * np.sin(W * t - 1.0)
    db = 20 * math.log10(sine_fit(t, vdd, F, 5).amplitude / sine_fit(t, vout, F, 5).amplitude)
    assert db == pytest.approx(40.0, abs=0.01)


def test_sine_with_slow_ramp():
    # Over whole periods from t0 a ramp k*t projects -2k cos(w t0)/w onto sin and +2k sin(w t0)/w onto cos.
    k, amp, phase, t_end = 20.0, 0.2e-3, -0.6, 56e-6
    t = uneven_time(t_end, 40e-9)
    y = 0.5 + k * t + amp * np.sin(W * t + phase)
    t0 = t_end - 5 * T
    a = amp * math.cos(phase) - 2 * k * math.cos(W * t0) / W
    b = amp * math.sin(phase) + 2 * k * math.sin(W * t0) / W
    assert sine_fit(t, y, F, 5).amplitude == pytest.approx(math.hypot(a, b), rel=2e-3)
    assert abs(math.hypot(a, b) - amp) > 0.05 * amp      # the ramp's share is seen, not lost


def test_sine_fit_takes_whole_periods_only():
    # The second harmonic is orthogonal over the 5 whole periods and leaks into a fit over all 5.5.
    t = uneven_time(55e-6, 40e-9)
    y = 0.3 + 1e-3 * np.sin(W * t + 0.2) + 2e-3 * np.sin(2 * W * t + 0.7)
    fit = sine_fit(t, y, F)
    assert fit.t_end - fit.t_start == pytest.approx(5 * T)
    assert fit.t_end == pytest.approx(55e-6)
    assert fit.amplitude == pytest.approx(1e-3, rel=5e-4)
    m = np.column_stack((np.ones_like(t), np.sin(W * t), np.cos(W * t)))
    _, a, b = np.linalg.lstsq(m, y, rcond=None)[0]
    assert abs(math.hypot(a, b) - 1e-3) > 5e-3 * 1e-3     # a fit over the ragged record is off
    with pytest.raises(MeasError):
        sine_fit(t, y, F, periods=6)                      # 5.5 periods hold 5 whole ones


def test_sine_fit_refuses_short_or_sparse_records():
    t = np.linspace(0, 0.8 * T, 200)
    with pytest.raises(MeasError):
        sine_fit(t, np.sin(W * t), F)                     # shorter than one period
    t = np.linspace(0, 5 * T, 21)
    with pytest.raises(MeasError):
        sine_fit(t, np.sin(W * t), F)                     # four samples a period
    with pytest.raises(MeasError):
        sine_fit(np.linspace(0, 5 * T, 500), np.zeros(500), F, periods=0)


# WINDOW MEAN

def test_window_mean_of_a_ramp_on_uneven_steps():
    t = uneven_time(10.0, 0.37)
    assert window_mean(t, t, 6.0, 4.0) == pytest.approx(4.0, rel=1e-12)
    assert window_mean(t, 3 * t - 1, 10.0, 10.0) == pytest.approx(14.0, rel=1e-12)


def test_window_mean_of_square_ripple_over_a_whole_period():
    # 20 mV p-p square at 100 kHz with 10 ns edges on 1.2 V
    t, v = square(1.2, 10e-3, 100e-6)
    for t_end in (100e-6, 57.3e-6, 23e-6):
        assert window_mean(t, v, t_end, T) == pytest.approx(1.2, abs=1e-9)
    assert last_period_mean(t, v, T) == pytest.approx(1.2, abs=1e-9)
    # half a period sees one level
    assert window_mean(t, v, 100e-6, T / 2) == pytest.approx(1.19, abs=2e-5)


def test_window_mean_refuses_windows_outside_the_record():
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasError):
        window_mean(t, t, 3.0, 4.0)
    with pytest.raises(MeasError):
        window_mean(t, t, 11.0, 2.0)
    with pytest.raises(MeasError):
        window_mean(t, t, 5.0, 0.0)


def square(mid, half_pp, t_stop, period=T, edge=10e-9):
    """mid +/- half_pp square, high first, with linear edges; breakpoints on the time axis."""
    corners = []
    for k in range(int(round(t_stop / period))):
        t0 = k * period
        corners += [(t0, mid + half_pp), (t0 + period / 2, mid + half_pp),
                    (t0 + period / 2 + edge, mid - half_pp), (t0 + period, mid - half_pp),
                    (t0 + period + edge, mid + half_pp)]
    tc, vc = np.array(corners).T
    t = np.union1d(uneven_time(t_stop, 50e-9), tc[tc <= t_stop])
    return t, np.interp(t, tc, vc)


# SETTLING, CROSSINGS

def test_settle_time_of_a_known_exponential():
    # I*(1 - exp(-(t - t0)/tau)) enters the 5% band at t0 + tau*ln(20)
    t = uneven_time(40e-6, 30e-9)
    i = np.where(t < 3e-6, 0.0, 25e-6 * (1 - np.exp(-(t - 3e-6) / 2e-6)))
    assert settle_time(t, i, 25e-6, 0.05 * 25e-6) == pytest.approx(3e-6 + 2e-6 * math.log(20), abs=2e-10)
    # falling from above
    assert settle_time(t, 2 - i / 25e-6, 1.0, 0.05) == pytest.approx(3e-6 + 2e-6 * math.log(20), abs=2e-10)


@pytest.mark.parametrize("early,late", [(3e-3, 1.5e-3), (1.5e-3, 3e-3)])
def test_settle_time_takes_the_last_excursion(early, late):
    t = np.linspace(0, 10, 1001)
    y = np.zeros_like(t)
    y[(t > 2) & (t < 3)] = early
    y[(t > 6) & (t < 6.5)] = -late
    got = settle_time(t, y, 0.0, 1e-3)
    assert 6.49 < got < 6.5                       # where the late one re-enters the band


def test_settle_time_ends():
    t = np.linspace(0, 1, 11)
    assert settle_time(t, np.zeros(11), 0.0, 1e-3) == 0.0          # never outside
    y = np.zeros(11)
    y[-1] = 1
    assert settle_time(t, y, 0.0, 1e-3) == 1.0                     # outside at the end


def test_crossings_rising_and_falling_are_not_swapped():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7.0])
    y = np.array([0, 0, 1, 1, 0, 0, 0.5, 1.0])
    assert crossings(t, y, 0.5, "rising") == pytest.approx([1.5, 6.0])
    assert crossings(t, y, 0.5, "falling") == pytest.approx([3.5])
    assert crossings(t, y, 0.25, "rising") == pytest.approx([1.25, 5.5])
    with pytest.raises(ValueError):
        crossings(t, y, 0.5, "both")


def test_first_at_or_above():
    t = np.linspace(0, 5e-6, 501)
    vdd = np.minimum(1.2, 1.2 * t / 2e-6)
    assert first_at_or_above(t, vdd, 0.9 * 1.2) == pytest.approx(1.8e-6)
    assert first_at_or_above(t, vdd + 2, 1.0) == 0.0
    with pytest.raises(MeasError):
        first_at_or_above(t, vdd, 1.3)


def test_value_at():
    t = np.array([0, 1, 2.0])
    assert value_at(t, np.array([0, 10, 30.0]), 1.5) == pytest.approx(20.0)
    with pytest.raises(MeasError):
        value_at(t, t, 2.5)


# CENTRED MEANS

def test_centred_means_of_a_ramp_are_its_values():
    t = np.array([0.0, 0.3, 1.1, 2.0, 3.7, 5.0])
    y = 2.0 * t - 1.0
    centres = np.array([0.5, 1.0, 2.6, 4.5])
    assert centred_means(t, y, 1.0, centres) == pytest.approx(2.0 * centres - 1.0, abs=1e-12)


def test_centred_means_of_square_ripple_over_a_whole_period():
    t = np.linspace(0.0, 40e-6, 40001)
    y = 0.5 + np.where((t % 10e-6) < 5e-6, 0.01, -0.01)
    means = centred_means(t, y, 10e-6, [7.3e-6, 12.0e-6, 30.05e-6])
    assert means == pytest.approx([0.5, 0.5, 0.5], abs=5e-6)   # each edge is one 1 ns step


def test_centred_means_of_an_exponential():
    tau, width = 2e-6, 10e-6
    t = np.linspace(0.0, 60e-6, 60001)
    y = 1.0 - np.exp(-t / tau)
    c = 20e-6
    want = 1.0 - np.exp(-c / tau) * tau / width * (np.exp(width / 2 / tau) - np.exp(-width / 2 / tau))
    assert centred_means(t, y, width, [c])[0] == pytest.approx(want, rel=1e-7)


def test_centred_means_refuse_windows_outside_the_record():
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasError, match="outside the record"):
        centred_means(t, t, 2.0, [0.5])
    with pytest.raises(MeasError, match="outside the record"):
        centred_means(t, t, 2.0, [9.5])
    with pytest.raises(MeasError, match="not positive"):
        centred_means(t, t, 0.0, [5.0])
