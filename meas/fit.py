"""Transient records from ngspice have uneven time steps. Means are therefore time integrals of the
piecewise-linear record, and the sine fit resamples it on an even grid."""

import math

import numpy as np

from meas import MeasError


def _as_record(x, y, min_points):
    x = np.asarray(x, dtype=np.float64)
    y = np.asarray(y, dtype=np.float64)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasError(f"record shapes differ: {x.shape} and {y.shape}")
    if x.size < min_points:
        raise MeasError(f"record of {x.size} points, at least {min_points} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError("record holds a value that is not finite")
    return x, y


def best_fit_line(x, y):
    """Least-squares (slope, intercept) of y ~ slope*x + intercept."""
    x, y = _as_record(x, y, 2)
    if np.ptp(x) == 0:
        raise MeasError("best-fit line over a sweep of zero width")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def linearity_pct_fs(x, y):
    """max|y - fit| in % of FS = |slope * (max(x) - min(x))|, the fitted line's rise over the sweep."""
    x, y = _as_record(x, y, 3)
    slope, intercept = best_fit_line(x, y)
    full_scale = abs(slope * np.ptp(x))
    if full_scale <= 1e-9 * np.max(np.abs(y)):
        raise MeasError("best-fit line is flat: no full scale")
    deviation = np.max(np.abs(y - (slope * x + intercept)))
    return float(100.0 * deviation / full_scale)


def value_at(t, y, t0):
    """y at t0, linear between samples. t0 must lie in the record."""
    t, y = _as_record(t, y, 1)
    _inside(t, t0, t0, "sample time")
    return float(np.interp(t0, t, y))


def _inside(t, t_start, t_end, what):
    tol = 1e-9 * max(t[-1] - t[0], abs(t_end - t_start), 1e-30)
    if t_start < t[0] - tol or t_end > t[-1] + tol:
        raise MeasError(
            f"{what} [{t_start:.6g}, {t_end:.6g}] s lies outside the record [{t[0]:.6g}, {t[-1]:.6g}] s")


def window_mean(t, y, t_end, width):
    """(1/width) * integral of y dt over [t_end - width, t_end]."""
    t, y = _as_record(t, y, 2)
    if not width > 0:
        raise MeasError(f"window width {width} is not positive")
    t_start = t_end - width
    _inside(t, t_start, t_end, "mean window")
    inner = (t > t_start) & (t < t_end)
    tw = np.concatenate(([t_start], t[inner], [t_end]))
    yw = np.concatenate(([np.interp(t_start, t, y)], y[inner], [np.interp(t_end, t, y)]))
    return float(np.trapezoid(yw, tw) / width)



def centred_means(t, y, width, centres):
    """(1/width) * integral of y dt over [c - width/2, c + width/2] for each centre c."""
    t, y = _as_record(t, y, 2)
    if not width > 0:
        raise MeasError(f"window width {width} is not positive")
    centres = np.asarray(centres, dtype=np.float64)
    if centres.size == 0:
        raise MeasError("no window centres")
    _inside(t, float(centres.min()) - width / 2, float(centres.max()) + width / 2, "mean windows")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))

    def integral(x):
        # exact for the piecewise-linear record: the area up to the sample before x, plus a trapezoid to x
        i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
        yx = np.interp(x, t, y)
        return area[i] + (x - t[i]) * (y[i] + yx) / 2

    return (integral(centres + width / 2) - integral(centres - width / 2)) / width

def last_period_mean(t, y, period):
    """Time mean of y over the last whole period of the record."""
    t = np.asarray(t, dtype=np.float64)
    return window_mean(t, y, t[-1], period)


class SineFit:
    """y ~ offset + a*sin(w t) + b*cos(w t) = offset + amplitude*sin(w t + phase)."""

    def __init__(self, offset, a, b, t_start, t_end):
        self.offset = offset
        self.amplitude = math.hypot(a, b)
        self.phase = math.atan2(b, a)
        self.t_start = t_start
        self.t_end = t_end


def sine_fit(t, y, freq, periods=None, t_end=None, points_per_period=256, min_samples_per_period=8):
    """Least-squares fit of offset + a*sin(2 pi f t) + b*cos(2 pi f t) over whole periods ending at t_end.

    periods=None takes as many whole periods as the record holds, and a record shorter than the periods
    asked for is refused. The even grid of whole periods keeps 1, sin and cos orthogonal.
    """
    t, y = _as_record(t, y, 2)
    if not freq > 0:
        raise MeasError(f"frequency {freq} is not positive")
    period = 1.0 / freq
    t_end = t[-1] if t_end is None else float(t_end)
    whole = math.floor((t_end - t[0]) / period * (1 + 1e-9))
    if whole < 1:
        raise MeasError(f"record of {(t_end - t[0]) / period:.3g} periods: at least one whole period needed")
    if periods is None:
        periods = whole
    elif periods < 1 or periods != int(periods):
        raise MeasError(f"periods = {periods}: a whole number of at least 1 needed")
    elif periods > whole:
        raise MeasError(f"record holds {whole} whole periods, {periods} asked for")
    periods = int(periods)
    t_start = t_end - periods * period
    _inside(t, t_start, t_end, "fit window")
    samples = np.count_nonzero((t >= t_start) & (t <= t_end))
    if samples < min_samples_per_period * periods:
        raise MeasError(f"{samples} samples in {periods} periods: too few to fit a sine")
    n = points_per_period * periods
    grid = t_start + (np.arange(n) + 0.5) * (period / points_per_period)
    w = 2 * math.pi * freq
    design = np.column_stack((np.ones(n), np.sin(w * grid), np.cos(w * grid)))
    (offset, a, b), *_ = np.linalg.lstsq(design, np.interp(grid, t, y), rcond=None)
    return SineFit(float(offset), float(a), float(b), t_start, t_end)


def crossings(t, y, threshold, edge):
    """Times where y crosses threshold, 'rising' (from below to at or above) or 'falling'."""
    t, y = _as_record(t, y, 2)
    high = y >= threshold
    if edge == "rising":
        idx = np.nonzero(~high[:-1] & high[1:])[0]
    elif edge == "falling":
        idx = np.nonzero(high[:-1] & ~high[1:])[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    return t[idx] + (threshold - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def first_at_or_above(t, y, level):
    """First time y >= level, the record's start if it begins there."""
    t, y = _as_record(t, y, 2)
    if y[0] >= level:
        return float(t[0])
    up = crossings(t, y, level, "rising")
    if up.size == 0:
        raise MeasError(f"signal never reaches {level:.6g}")
    return float(up[0])


def settle_time(t, y, final, band):
    """Time after which y stays within final +/- band, interpolated where y enters the band.

    It is the record's start if y is never outside, and its end if y is outside at the end.
    """
    t, y = _as_record(t, y, 2)
    if not band > 0:
        raise MeasError(f"settling band {band} is not positive")
    outside = np.abs(y - final) > band
    if not outside.any():
        return float(t[0])
    i = int(np.nonzero(outside)[0][-1])
    if i == t.size - 1:
        return float(t[-1])
    edge = final + math.copysign(band, y[i] - final)
    return float(t[i] + (edge - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))
