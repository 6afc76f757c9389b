import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

from model import params
from model.frontend import FrontEnd
from model.sampled import SampledNoise

CASES = Path(__file__).resolve().parent / "cases"
BASE = params.load(CASES / "model_params.json")
RATE = 1024.0
COUNT = 2**20            # about 17 minutes of samples


def front_end(white, corner, **changes):
    return FrontEnd(dataclasses.replace(BASE, noise_white_a_rthz=white, noise_corner_hz=corner, **changes))


def welch_band(x, low, high):
    freq, density = signal.welch(x, fs=RATE, nperseg=2**15)
    inside = (freq >= low) & (freq <= high)
    return np.sum(density[inside]) * (freq[1] - freq[0])


@pytest.mark.parametrize("low, high", [(1.0, 10.0), (100.0, 1000.0), (0.5, 5.0)])
def test_band_variance_is_the_integral(low, high):
    model = front_end(10e-12, 1000.0)
    numeric, _ = integrate.quad(model.input_noise_psd, low, high)
    assert model.band_variance(low, high) == pytest.approx(numeric, rel=1e-9)
    # white part alone: 100 pA^2/Hz over the band; 1/f alone: 100 pA^2 * 1000 Hz * ln(high/low)
    assert model.band_variance(low, high) == pytest.approx(1e-22 * ((high - low) + 1000 * math.log(high / low)))


def test_white_noise_has_its_variance():
    # 10 pA/rtHz band-limited to 512 Hz: 5.12e-20 A^2 in all, 100 pA^2/Hz in any band
    noise = SampledNoise(front_end(10e-12, 0.0), RATE, 1e-2, seed=3, folded=False)
    x = noise.take(COUNT)
    assert np.var(x) == pytest.approx(1e-22 * 512, rel=0.01)
    assert welch_band(x, 50, 400) == pytest.approx(1e-22 * 350, rel=0.03)


def test_flicker_noise_has_its_variance_over_a_decade():
    # 1 pA/rtHz white with a 10 kHz corner: the 1/f part gives 1e-24 * 1e4 * ln(10) A^2 over 1 to 10 Hz,
    # two hundred times the white part there
    model = front_end(1e-12, 1e4)
    noise = SampledNoise(model, RATE, 1e-3, seed=4, folded=False)
    x = noise.take(COUNT // 2)
    x = np.concatenate((x, noise.take(COUNT // 2)))    # in two chunks
    assert welch_band(x, 1, 10) == pytest.approx(model.band_variance(1, 10), rel=0.08)
    assert welch_band(x, 10, 100) == pytest.approx(model.band_variance(10, 100), rel=0.08)


def test_chunks_continue_one_another():
    # chunks of 4 s: the 1/f noise below 0.25 Hz is there only if each chunk carries on from the last
    model = front_end(1e-12, 1e4)
    noise = SampledNoise(model, RATE, 1e-3, seed=5)
    x = np.concatenate([noise.take(4096) for _ in range(256)])
    freq, density = signal.welch(x, fs=RATE, nperseg=2**16)
    inside = (freq >= 0.05) & (freq <= 0.2)
    assert np.sum(density[inside]) * freq[1] == pytest.approx(model.band_variance(0.05, 0.2), rel=0.2)


def test_folded_white_noise_takes_the_whole_bandwidth():
    # one pole at 300 kHz: integral |H|^2 = pi/2 * 300 kHz, so 10 pA/rtHz folds to 1e-22 * 471239 A^2
    model = front_end(10e-12, 0.0, pole_hz=300e3, pair_hz=1e12)
    noise = SampledNoise(model, RATE, 1e-2, seed=6)
    assert noise.white_variance == pytest.approx(1e-22 * math.pi / 2 * 300e3, rel=1e-3)
    assert np.var(noise.take(COUNT)) == pytest.approx(noise.white_variance, rel=0.01)


def test_folded_flicker_above_half_the_rate():
    # 1/f from 512 Hz up through one pole at 300 kHz: integral |H|^2/f df = ln(fp/512) + small, within 1 %
    model = front_end(10e-12, 1000.0, pole_hz=300e3, pair_hz=1e12)
    noise = SampledNoise(model, RATE, 1e-2, seed=7)
    flicker = noise.white_variance - 1e-22 * math.pi / 2 * 300e3
    assert flicker == pytest.approx(1e-22 * 1000 * math.log(300e3 / 512), rel=0.01)
