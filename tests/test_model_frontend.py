import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from meas.fit import linearity_pct_fs
from model import bench, curves, params, records
from model.frontend import FrontEnd
from model.sampled import periodic_samples

CASES = Path(__file__).resolve().parent / "cases"
BASE = params.load(CASES / "model_params.json")


def front_end(**changes):
    return FrontEnd(dataclasses.replace(BASE, **changes))


# STATIC TRANSFER

def test_linear_transfer_has_zero_nonlinearity():
    model = front_end(nonlinearity=(0.0, 0.0))
    current = np.linspace(0, 20e-6, 41)
    assert linearity_pct_fs(current, model.transfer(current)) == pytest.approx(0, abs=1e-9)
    assert model.gain() == pytest.approx(BASE.transresistance_ohm, rel=1e-12)
    assert np.allclose(model.slope(current), BASE.transresistance_ohm)


@pytest.mark.parametrize("a2", [0.05, -0.05])
def test_square_term_gain_and_bow(a2):
    # vout = VD + RT*i*(1 + a2*x): the best-fit slope of x^2 on N + 1 even points over [0, 1] is 1, so the gain
    # is RT*(1 + a2), and the worst deviation, |a2|*RT*IFS*(N - 1)/(6N) at both ends, is that share of
    # RT*(1 + a2)*IFS.
    model = front_end(nonlinearity=(a2,))
    assert model.gain() == pytest.approx(BASE.transresistance_ohm * (1 + a2), rel=1e-9)
    current = np.linspace(0, 20e-6, 41)
    want = 100 * 39 / 240 * abs(a2) / (1 + a2)
    assert linearity_pct_fs(current, model.transfer(current)) == pytest.approx(want, rel=1e-9)


def test_dark_level_rises_with_code():
    model = FrontEnd(BASE)
    assert model.transfer(0.0) == pytest.approx(BASE.dark_level_v)
    assert model.dark(33) > model.dark(32, 1) > model.dark(32)
    assert model.lsb_v() == pytest.approx(BASE.transresistance_ohm * BASE.dac_lsb_a, rel=0.02)


def test_dac_current_adds_to_the_photocurrent():
    # linear core: one code is exactly RT*ILSB, and the half cell RT*I_half
    model = front_end(nonlinearity=(0.0,), dac_bow_a=0.0)
    assert model.dark(40) - model.dark(39) == pytest.approx(BASE.transresistance_ohm * BASE.dac_lsb_a, rel=1e-9)
    assert model.dark(32, 1) - model.dark(32) == pytest.approx(BASE.transresistance_ohm * BASE.dac_half_a, rel=1e-9)
    assert model.lsb_v() == pytest.approx(BASE.transresistance_ohm * BASE.dac_lsb_a, rel=1e-9)
    # bent core: code 60 reads the code-32 curve further up, not the same curve shifted at the output
    model = FrontEnd(BASE)
    shift = float(model.dac_shift(60))
    assert shift == pytest.approx(28 * BASE.dac_lsb_a + 28 * 29 * BASE.dac_bow_a, rel=1e-12)
    assert model.transfer(5e-6, code=60) == pytest.approx(float(model.transfer(5e-6 + shift)), rel=1e-12)
    assert model.slope(5e-6, code=60) == pytest.approx(float(model.slope(5e-6 + shift)), rel=1e-12)
    assert model.slope(5e-6, code=60) != pytest.approx(float(model.slope(5e-6)), rel=1e-3)


# DYNAMICS

def test_single_pole_bandwidth_and_lag():
    model = front_end(pole_hz=300e3, pair_hz=1e12)
    assert model.bandwidth_hz() == pytest.approx(300e3, rel=1e-6)
    assert np.angle(model.dynamics(300e3), deg=True) == pytest.approx(-45, abs=1e-3)
    assert model.noise_bandwidth_hz() == pytest.approx(math.pi / 2 * 300e3, rel=1e-3)


def test_respond_settles_to_the_static_transfer():
    model = FrontEnd(BASE)
    time = np.arange(2001) * 5e-9
    current = np.where(time < 2e-6, 2e-6, 12e-6)
    vout = model.respond(time, current)
    assert vout[0] == pytest.approx(float(model.transfer(2e-6)), abs=1e-9)
    assert vout[-1] == pytest.approx(float(model.transfer(12e-6)), abs=1e-6)
    assert vout[405] < vout[-1] * 0.99   # still rising 25 ns after the step


def test_large_fall_slews_and_rise_does_not():
    # poles far above the hold's grid, so without the limit vout would follow the light at once
    model = front_end(nonlinearity=(0.0,), pole_hz=1e9, pair_hz=1e10, fall_slew_v_s=0.2e6)
    time = np.arange(4001) * 1e-9
    light = np.where(time < 1e-6, 20e-6, 0.0)
    vout = model.respond(time, light)
    height = BASE.transresistance_ohm * 20e-6
    # the light is off from sample 1000, so 500 ns later vout has fallen by S*500 ns
    assert vout[1499] == pytest.approx(float(model.transfer(20e-6)) - 0.2e6 * 500e-9, abs=1e-4)
    assert np.diff(vout).min() == pytest.approx(-0.2e6 * 1e-9, rel=1e-6)
    landed = 999 + int(np.ceil(height / 0.2e6 / 1e-9))
    assert vout[landed + 5] == pytest.approx(float(model.transfer(0.0)), abs=1e-6)
    assert vout[landed - 50] > float(model.transfer(0.0)) + 0.009
    rise = model.respond(time, 20e-6 - light)
    assert rise[1010] == pytest.approx(float(model.transfer(20e-6)), abs=1e-4)


def test_small_falls_keep_the_linear_response():
    model = FrontEnd(BASE)
    time = np.arange(2001) * 5e-9
    light = np.where(time < 1e-6, 10e-6, 9e-6)
    free = front_end(fall_slew_v_s=1e12).respond(time, light)
    assert np.allclose(model.respond(time, light), free, atol=1e-12)


# GAIN AGAINST THE TRANSISTORS

def fake_transient(model, code, half=0):
    """A transient of one step segment whose 'transistors' are `model` itself, on a fine grid."""
    segments, time, current = bench.plan(code)
    segment = segments[-1]
    grid = np.union1d(time, np.arange(0, time[-1], 5e-9))
    inside = (grid >= segment.start) & (grid <= segment.end)
    grid = grid[inside]
    iph = np.interp(grid, time, current)
    even = np.linspace(grid[0], grid[-1], 20001)
    vout = np.interp(grid, even, model.respond(even, np.interp(even, time, current), segment.code, segment.half))
    return {"time": grid, "iph": iph, "v(vout)": vout}, segment, time, current


def gain_error(transistors, behavioural, code=31):
    tran, segment, time, current = fake_transient(transistors, code, 1)
    result = bench.compare(tran, behavioural, segment, time, current)
    return bench.gain_error_pct(result["gain_transistors_ohm"], result["gain_model_ohm"])


def tracking(transistors, behavioural, code=31):
    tran, segment, time, current = fake_transient(transistors, code, 1)
    return bench.compare(tran, behavioural, segment, time, current)["track_err_pct"]


def test_same_model_agrees():
    model = FrontEnd(BASE)
    tran, segment, time, current = fake_transient(model, 31, 1)
    result = bench.compare(tran, model, segment, time, current)
    assert bench.gain_error_pct(result["gain_transistors_ohm"], result["gain_model_ohm"]) < 1e-4
    assert result["track_err_pct"] < 0.05
    assert result["dark_transistors_v"] == pytest.approx(result["dark_model_v"], abs=1e-6)
    assert np.allclose(result["settled_transistors_v"], result["settled_model_v"], atol=1e-6)
    # the gain is the best-fit slope of the static transfer at the dark and the eight levels, settling left out
    light = np.array((0.0, *bench.LEVELS))
    want = np.polyfit(light, model.transfer(light, 31, 1), 1)[0]
    assert result["gain_model_ohm"] == pytest.approx(want, rel=1e-9)
    assert result["gain_transistors_ohm"] == pytest.approx(want, rel=1e-5)


@pytest.mark.parametrize("transistor_rt, model_rt, want", [
    (12e3, 24e3, 100.0),         # model twice the transistors
    (24e3, 12e3, 50.0),          # model half
    (12e3, -12e3, 200.0),        # model of the wrong sign
    (12e3, 12.36e3, 3.0),        # unequal values, both orders
    (12.36e3, 12e3, 100 * 0.36 / 12.36),
])
def test_gain_errors_are_caught(transistor_rt, model_rt, want):
    linear = dict(nonlinearity=(0.0,), pole_hz=5e6, pair_hz=20e6)
    error = gain_error(front_end(transresistance_ohm=transistor_rt, **linear),
                       front_end(transresistance_ohm=model_rt, **linear))
    assert error == pytest.approx(want, abs=1e-3)


def test_scaled_transresistance_moves_the_gain_and_not_the_tracking():
    # the planted fault of the model bench: the model's RT 1.04 times the transistors'. Its falls are 4 % larger,
    # so they slew a little longer; without the slew limit the normalised steps would not move at all.
    scaled = front_end(transresistance_ohm=1.04 * BASE.transresistance_ohm)
    assert gain_error(FrontEnd(BASE), scaled) == pytest.approx(4.0, abs=1e-3)
    assert tracking(FrontEnd(BASE), scaled) < 0.3
    fast = dict(fall_slew_v_s=1e12)
    assert tracking(front_end(**fast), front_end(transresistance_ohm=1.04 * BASE.transresistance_ohm, **fast)) < 0.05


def test_slow_dynamics_move_the_tracking_and_not_the_gain():
    # the fast steps see a model whose poles sit at half the transistors' frequencies
    slow = front_end(pole_hz=BASE.pole_hz / 2, pair_hz=BASE.pair_hz / 2)
    assert tracking(FrontEnd(BASE), slow) > 3.0
    assert gain_error(FrontEnd(BASE), slow) < 1e-4


@pytest.mark.parametrize("transistor_share, model_share", [(1.0, 0.5), (0.5, 1.0)])
def test_slew_rate_off_by_two_fails_the_tracking_and_not_the_gain(transistor_share, model_share):
    transistors = front_end(fall_slew_v_s=transistor_share * BASE.fall_slew_v_s)
    behavioural = front_end(fall_slew_v_s=model_share * BASE.fall_slew_v_s)
    assert tracking(transistors, behavioural) > 3.0
    assert gain_error(transistors, behavioural) < 1e-4


@pytest.mark.parametrize("transistor_pole, model_pole", [(200e3, 400e3), (400e3, 200e3)])
def test_tracking_of_one_pole_against_another(transistor_pole, model_pole):
    # linear, one real pole each: after a step the normalised responses differ by exp(-t/2T) - exp(-t/T), T the
    # faster one's time constant, whose rms over a hold H much longer than T is sqrt(T/(6H)) whichever side lags
    single = dict(nonlinearity=(0.0,), pair_hz=1e12, fall_slew_v_s=1e12)
    faster = 1 / (2 * math.pi * max(transistor_pole, model_pole))
    want = 100 * math.sqrt(faster / (6 * bench.HOLD))
    got = tracking(front_end(pole_hz=transistor_pole, **single), front_end(pole_hz=model_pole, **single))
    assert got == pytest.approx(want, rel=0.01)


def test_wrong_dac_current_is_caught_at_the_ends_of_the_range():
    # an ILSB twice the transistors' moves code 3's window by 29 LSB; the strongly bent core shows it as gain
    bent = dict(nonlinearity=(-0.3,))
    assert gain_error(front_end(**bent), front_end(dac_lsb_a=2 * BASE.dac_lsb_a, **bent), code=3) > 3.0


def test_segment_not_settled_is_refused():
    model = FrontEnd(BASE)
    tran, segment, time, current = fake_transient(model, 31, 1)
    read = segment.steps - bench.GRID
    before = (tran["time"] > read - 2e-6) & (tran["time"] <= read)
    tran["v(vout)"][before] += np.linspace(0, 0.2e-3, before.sum())
    with pytest.raises(bench.BenchError, match="at code 31 still moves 0.2 mV in the 2 us before the first edge"):
        bench.compare(tran, model, segment, time, current)


def test_level_not_settled_is_refused():
    model = FrontEnd(BASE)
    tran, segment, time, current = fake_transient(model, 31, 1)
    read = segment.steps + 3 * bench.HOLD - bench.GRID
    tail = (tran["time"] > read - 2e-6) & (tran["time"] <= read)
    tran["v(vout)"][tail] -= np.linspace(0, 0.1e-3, tail.sum())
    with pytest.raises(bench.BenchError, match="still moves 0.1 mV in the 2 us before the end of level 3 \\(12 uA\\)"):
        bench.compare(tran, model, segment, time, current)


def test_steps_too_small_to_normalise_are_refused():
    tran, segment, time, current = fake_transient(front_end(transresistance_ohm=100.0), 31, 1)
    with pytest.raises(bench.BenchError, match="a step of the transistors at code 31 is only"):
        bench.compare(tran, FrontEnd(BASE), segment, time, current)


def test_other_photocurrent_is_refused():
    model = FrontEnd(BASE)
    tran, segment, time, current = fake_transient(model, 31, 1)
    tran["iph"] = tran["iph"] * 1.01
    with pytest.raises(bench.BenchError, match="not the record"):
        bench.compare(tran, model, segment, time, current)


# POWER-UP SEARCH

def brute_force(model, shift, trip=0.0):
    """Largest code whose dark level is not above vref (plus the trip point), or 0."""
    below = [c for c in range(64) if model.dark(c) + shift - BASE.vref_v <= trip]
    return max(below) if below else 0


@pytest.mark.parametrize("shift_lsb", [-25, -10.3, -0.6, 0, 0.4, 10.7, 25])
def test_search_centres_the_dark_level(shift_lsb):
    model = FrontEnd(BASE)
    lsb = model.lsb_v()
    shift = BASE.vref_v - BASE.dark_level_v + shift_lsb * lsb
    result = model.search(shift)
    assert result.code == brute_force(model, shift)
    assert abs(result.offset_cal_v) <= 0.5 * lsb * 1.05
    assert result.half == 1
    assert result.offset_raw_v == pytest.approx(shift_lsb * lsb, abs=1e-12)


@pytest.mark.parametrize("shift_lsb, code", [(10, 22), (-10, 42)])
def test_search_direction(shift_lsb, code):
    # dark level 10 LSB above vref: the code must fall by 10; below: rise by 10
    model = front_end(nonlinearity=(0.0,), dac_bow_a=0.0)
    result = model.search(BASE.vref_v - BASE.dark_level_v + (shift_lsb - 0.25) * model.lsb_v())
    assert result.code == code
    assert [t[0] for t in result.trials][0] == 32
    assert result.trials[0][2] == (shift_lsb > 0)


@pytest.mark.parametrize("trip", [3e-3, -3e-3])
def test_comparator_offset_moves_the_result_its_way(trip):
    model = FrontEnd(BASE)
    shift = BASE.vref_v - BASE.dark_level_v
    result = model.search(shift, comparator_offset_v=trip)
    assert result.code == brute_force(model, shift, trip)
    assert abs(result.offset_cal_v - trip) <= 0.5 * model.lsb_v() * 1.05


def test_search_saturates_out_of_range():
    model = FrontEnd(BASE)
    assert model.search(+0.2).code == 0
    assert model.search(-0.2).code == 63


# SUPPLY COUPLING

def test_flat_coupling_and_its_alias():
    # -40 dB at every frequency: a 100 kHz line of 10 mV, sampled 1024 times a second, folds to 672 Hz
    model = front_end(supply_numerator=(0.01,), supply_denominator=(1.0,))
    assert model.supply_rejection_db(100e3) == pytest.approx(40.0)
    samples = periodic_samples(model, [(np.array([100e3]), np.array([10e-3 + 0j]))], 1.0, 1024)
    n = np.arange(1024)
    assert np.allclose(samples, 1e-4 * np.cos(2 * np.pi * 672 * n / 1024), atol=1e-12)


def test_coupling_held_above_its_range():
    model = FrontEnd(BASE)
    assert model.supply_coupling(5e6) == pytest.approx(model.supply_coupling(BASE.supply_max_hz))
    assert model.supply_coupling(0.0) == pytest.approx(BASE.supply_numerator[0])


# CURVES FOR PLOTS

def test_curves_from_a_parameter_file():
    path = CASES / "model_params.json"
    current, vout, deviation = curves.transfer(path)
    assert vout[0] == pytest.approx(BASE.dark_level_v)
    assert np.max(np.abs(deviation)) == pytest.approx(linearity_pct_fs(current, vout), rel=1e-9)
    freq, rejection = curves.supply_rejection(path, [1e3])
    assert rejection[0] == pytest.approx(-20 * math.log10(abs(FrontEnd(BASE).supply_coupling(1e3))))
    freq, density = curves.noise_density(path, [1e3])
    assert density[0] == pytest.approx(BASE.noise_white_a_rthz * math.sqrt(1 + BASE.noise_corner_hz / 1e3))
    steps, (code, half, offset) = curves.search(path)
    assert [s[0] for s in steps] == [1, 2, 3, 4, 5, 6] and steps[0][1] == 32
    assert (code, half) == (FrontEnd(BASE).search().code, 1)
