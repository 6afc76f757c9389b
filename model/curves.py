from pathlib import Path

import numpy as np

from model.frontend import FrontEnd
from model.params import Params, load


def _front_end(params):
    """A FrontEnd from Params or from the path of a params.json."""
    return FrontEnd(params if isinstance(params, Params) else load(Path(params)))


def transfer(params, points=81):
    """(photocurrent A, vout V, deviation from the best-fit line in % of full scale) over the input range."""
    model = _front_end(params)
    current = np.linspace(0, model.p.full_scale_a, points)
    vout = model.transfer(current)
    slope, intercept = np.polyfit(current, vout, 1)
    return current, vout, 100 * (vout - (slope * current + intercept)) / (slope * model.p.full_scale_a)


def frequency_response(params, freq=None):
    """(frequency Hz, transresistance ohm) in the dark: |H(f)| times the transresistance there."""
    model = _front_end(params)
    freq = np.logspace(3, 7, 161) if freq is None else np.asarray(freq, dtype=float)
    return freq, np.abs(model.dynamics(freq)) * model.p.transresistance_ohm


def supply_rejection(params, freq=None):
    """(frequency Hz, supply ripple over output ripple dB)."""
    model = _front_end(params)
    freq = np.logspace(3, 6, 121) if freq is None else np.asarray(freq, dtype=float)
    return freq, model.supply_rejection_db(freq)


def noise_density(params, freq=None):
    """(frequency Hz, input-referred noise current A/rtHz)."""
    model = _front_end(params)
    freq = np.logspace(2, 5, 121) if freq is None else np.asarray(freq, dtype=float)
    return freq, np.sqrt(model.input_noise_psd(freq))


def search(params, dark_shift_v=0.0, comparator_offset_v=0.0):
    """(strobe 1..6, trial code, vout at the strobe V, comparator high), then (code, half, calibrated offset V)."""
    model = _front_end(params)
    result = model.search(dark_shift_v, comparator_offset_v)
    steps = [(k + 1, code, vout, high) for k, (code, vout, high) in enumerate(result.trials)]
    return steps, (result.code, result.half, result.offset_cal_v)
