import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "tests"))
from rawwrite import write_raw  # noqa: E402
from test_meas_post import post  # noqa: E402

VDD, VREF = 1.2, 0.1455
SLOT, HIGH = 5e-6, 1e-6
RAMP = 1e-9                     # s, edges of the strobe and of each input step
WIN_START, WIN_RAMP = 10e-9, 80e-9   # the winning StrongARM node rises from 0 to VDD over WIN_RAMP
KICK_RAMP = 100e-9              # the gate kicks build up linearly over this after the strobe's edge


def kick_size(k):
    """Each strobe kicks by its own amount, so a kick read at the wrong strobe shows."""
    return 1 + 0.25 * k


def search(trip, start, reach, decisions):
    """Trials and decisions of a binary search on an ideal comparator tripping at `trip`."""
    trials, decided, x = [], [], start
    for k in range(decisions):
        trials.append(x)
        decided.append(1 if x > trip else 0)
        x += (-1 if decided[-1] else 1) * reach / 2 ** (k + 1)
    return trials, decided


def compos_record(path, *, trip=1.3e-3, start=0.2e-3, reach=7.8e-3, decisions=7, strobes=None,
                  gate_kick=(0.30e-3, 0.10e-3), pin_kick=(0.5e-3, 0.2e-3), idle_ua=0.02, t_stop=40e-6,
                  outp_level=None, drop=()):
    """A synthetic compos record; its figures follow from the arguments (see expected())."""
    strobes = decisions if strobes is None else strobes
    trials, decided = search(trip, start, reach, strobes)
    rises = [(k + 1) * SLOT - HIGH for k in range(strobes)]
    marks = [m for r in rises for m in (r, r + RAMP, r + WIN_START, r + WIN_START + WIN_RAMP, r + KICK_RAMP,
                                         r + HIGH, r + HIGH + RAMP)]
    t = np.union1d(np.linspace(0, t_stop, 20001), [m for m in marks if m <= t_stop])

    def steps(values, times, first):
        y = np.full_like(t, first)
        for v, at in zip(values, times):
            y = np.where(t >= at + RAMP, v, np.where(t > at, y + (v - y) * (t - at) / RAMP, y))
        return y

    # input trials change as each strobe falls; the pins kick while the strobe is high
    pins = steps(trials[1:], [(k + 1) * SLOT for k in range(strobes - 1)], trials[0])
    clk = np.zeros_like(t)
    kick = np.zeros_like(t)
    winner = np.zeros_like(t)
    for k, r in enumerate(rises):
        clk = np.maximum(clk, np.interp(t, [r, r + RAMP, r + HIGH, r + HIGH + RAMP], [0, VDD, VDD, 0], 0, 0))
        size = kick_size(k)
        kick = np.maximum(kick, np.interp(t, [r, r + KICK_RAMP, r + HIGH, r + HIGH + RAMP], [0, size, size, 0], 0, 0))
        winner = np.maximum(winner, np.interp(t, [r + WIN_START, r + WIN_START + WIN_RAMP, r + HIGH,
                                                  r + HIGH + RAMP], [0, VDD, VDD, 0], 0, 0))
    inn = VREF + pin_kick[1] * kick
    inp = inn + pins + (pin_kick[0] - pin_kick[1]) * kick
    gp = inp + (gate_kick[0] - pin_kick[0]) * kick
    gn = inn + (gate_kick[1] - pin_kick[1]) * kick
    outp = steps([VDD * d for d in decided], [r + 60e-9 for r in rises], VDD / 2)
    if outp_level is not None:
        outp = np.where(t > rises[-1] + 60e-9, outp_level, outp)
    latest = np.asarray(decided)[np.clip(np.searchsorted(rises, t, side="right") - 1, 0, None)]
    xp = np.where(latest == 1, winner, 0)
    xn = winner - xp
    idle = np.where(t > rises[-1] + HIGH + 0.5e-6, idle_ua * 1e-6, 5e-6)
    vec = {"time": ("time", t), "v(vsup)": ("voltage", np.full_like(t, VDD)), "inp": ("voltage", inp),
           "inn": ("voltage", inn), "gp": ("voltage", gp), "gn": ("voltage", gn), "clk": ("voltage", clk),
           "outp": ("voltage", outp), "xp": ("voltage", xp), "xn": ("voltage", xn), "idle": ("current", idle)}
    for name in drop:
        del vec[name]
    write_raw(path, vec, title="compos: synthetic record")


def expected(trip=1.3e-3, start=0.2e-3, reach=7.8e-3, decisions=7, gate_kick=(0.30e-3, 0.10e-3),
             pin_kick=(0.5e-3, 0.2e-3), idle_ua=0.02, **_):
    trials, decided = search(trip, start, reach, decisions)
    low = [x for x, d in zip(trials, decided) if d == 0][-1]
    high = [x for x, d in zip(trials, decided) if d == 1][-1]
    nearest = int(np.argmin(np.abs(np.asarray(trials) - (low + high) / 2)))
    share = kick_size(nearest) * (WIN_START + 0.1 * WIN_RAMP) / KICK_RAMP   # kick built up when the outputs part
    return {
        "offset_mv": 1e3 * (low + high) / 2,
        "bracket_mv": 1e3 * (high - low),
        "tdec_ns": 1e9 * (WIN_START + 0.5 * WIN_RAMP - RAMP / 2),   # from the strobe crossing VDD/2
        "kick_inp_mv": 1e3 * share * pin_kick[0],
        "kick_inn_mv": 1e3 * share * pin_kick[1],
        "kick_pins_mv": 1e3 * share * abs(pin_kick[0] - pin_kick[1]),
        "kick_diff_mv": 1e3 * share * abs(gate_kick[0] - gate_kick[1]),
        "xwin_v": VDD,
        "idle_ua": idle_ua,
    }


CASES_OK = {
    "trip_high": {},
    "trip_negative": {"trip": -2.1e-3, "start": -0.4e-3},
    "kick_other_way": {"gate_kick": (0.10e-3, 0.42e-3), "pin_kick": (0.1e-3, 0.6e-3)},
    "eight_decisions": {"decisions": 8, "trip": 0.37e-3, "idle_ua": 0.5, "t_stop": 46e-6},
}


@pytest.mark.parametrize("case", sorted(CASES_OK))
def test_compos_known_answers(tmp_path, case):
    kw = CASES_OK[case]
    compos_record(tmp_path / "compos.raw", **kw)
    extra = ["--decisions", kw["decisions"]] if "decisions" in kw else []
    rc, figs, _, err = post("compos", *extra, run_dir=tmp_path)
    assert rc == 0, err
    want = expected(**kw)
    assert set(figs) == set(want)
    for name, value in want.items():
        assert figs[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name


def test_compos_bracket_holds_the_trip_point():
    # The last bracket of 7 decisions over a reach of 7.8 mV is 0.12 mV wide and holds the trip point.
    for trip in (-5.0e-3, -0.03e-3, 1.3e-3, 6.9e-3):
        want = expected(trip=trip)
        assert 0 < want["bracket_mv"] < 0.13
        assert abs(want["offset_mv"] - trip * 1e3) < want["bracket_mv"] / 2


CASES_BAD = {
    "beyond_reach_low": ({"trip": -9e-3}, "every decision was high"),
    "beyond_reach_high": ({"trip": 9e-3}, "every decision was low"),
    "too_few_strobes": ({"strobes": 6}, "6 strobes in the record, 7 expected"),
    "undecided": ({"outp_level": VDD / 2}, "no decision"),
    "idle_window_on_a_strobe": ({"t_stop": 37e-6}, "idle window"),
    "no_gates": ({"drop": ["gp"]}, "'gp' not found"),
}


@pytest.mark.parametrize("case", sorted(CASES_BAD))
def test_compos_refuses(tmp_path, case):
    kw, message = CASES_BAD[case]
    compos_record(tmp_path / "compos.raw", **kw)
    rc, _, out, err = post("compos", run_dir=tmp_path)
    assert rc != 0 and out == ""
    assert message in err


@pytest.mark.parametrize("bad", ["empty.raw", "truncated_bin.raw", "garbled_header.raw", "nan.raw", "missing.raw"])
def test_compos_bad_files(bad):
    rc, _, out, err = post("compos", "--raw", CASES / bad)
    assert rc != 0 and out == "" and err.startswith("post_compos: error: ")
