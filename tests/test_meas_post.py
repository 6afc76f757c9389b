import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
from rawwrite import write_raw  # noqa: E402

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
F = 100e3
W = 2 * math.pi * F


def post(script, *args, run_dir=None, env=None):
    """Run meas/post_<script>.py from the project's root as signoff does, with `env` added to its environment.

    Returns (exit code, {figure: value}, stdout, stderr).
    """
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")} | (env or {})
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    done = subprocess.run([sys.executable, f"meas/post_{script}.py", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = {}
    if done.returncode == 0:
        for line in done.stdout.splitlines():
            m = LINE.match(line)
            assert m, f"stdout line is not `name = number`: {line!r}"
            figures[m.group(1)] = float(m.group(2))
    return done.returncode, figures, done.stdout, done.stderr


def figures_of(script, *args, run_dir=None):
    rc, figs, out, err = post(script, *args, run_dir=run_dir)
    assert rc == 0, err
    return figs


# DC

def test_dc_straight_line():
    figs = figures_of("dc", "--raw", CASES / "dc_line.raw")
    assert set(figs) == {"lin_pct_fs", "span_mv"}
    assert figs["lin_pct_fs"] == pytest.approx(0, abs=1e-6)
    assert figs["span_mv"] == pytest.approx(300, rel=1e-6)


def test_dc_bow_from_the_run_folder(tmp_path):
    shutil.copy(CASES / "dc_bow.raw", tmp_path / "dc.raw")
    figs = figures_of("dc", run_dir=tmp_path)
    assert figs["lin_pct_fs"] == pytest.approx(100 * 0.003 * (19 / 120) / 0.303, rel=1e-5)
    assert figs["span_mv"] == pytest.approx(303, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_dc_span_is_top_minus_dark_in_either_sweep_order(tmp_path, order):
    # vout falls by 300 mV: the span is negative, whichever way the sweep runs
    iph = np.linspace(0, 20e-6, 21)[::order]
    write_raw(tmp_path / "dc.raw", {"iph": ("current", iph), "v(vout)": ("voltage", 0.9 - 15e3 * iph)},
              plotname="DC transfer characteristic")
    figs = figures_of("dc", run_dir=tmp_path)
    assert figs["span_mv"] == pytest.approx(-300, rel=1e-6)


def test_dc_without_a_dark_point_fails(tmp_path):
    iph = np.linspace(1e-6, 20e-6, 20)
    write_raw(tmp_path / "dc.raw", {"iph": ("current", iph), "v(vout)": ("voltage", 0.2 + 15e3 * iph)})
    rc, _, out, err = post("dc", run_dir=tmp_path)
    assert rc != 0 and out == "" and "iph = 0" in err


# PSRR

def test_psrr_from_ngspice_tones():
    # psrr_tone.cir: vdd 10 mV at phase 0.3, vout 0.2 mV at 1.1 with a 2 V/s ramp and a
    # 0.05 mV second harmonic, vpd 3 mV. Over the last 5 periods [6, 56] us the ramp adds
    # (-2k cos(w t0)/w, 2k sin(w t0)/w) to (a, b); the harmonic adds nothing.
    k, t0 = 2.0, 6e-6
    a = 0.2e-3 * math.cos(1.1) - 2 * k * math.cos(W * t0) / W
    b = 0.2e-3 * math.sin(1.1) + 2 * k * math.sin(W * t0) / W
    figs = figures_of("psrr", "--raw", CASES / "psrr_tone.raw")
    assert set(figs) == {"psrr_db", "pd_follow"}
    assert figs["psrr_db"] == pytest.approx(20 * math.log10(10e-3 / math.hypot(a, b)), abs=0.005)
    assert figs["pd_follow"] == pytest.approx(0.3, rel=1e-3)


def psrr_record(path):
    """7.3 periods. At 100 kHz vout's ripple is 30x smaller than vdd's and in antiphase
    (+29.54 dB, not negative); at 200 kHz, 10x smaller. vpd follows 1/10 at 100 kHz."""
    t = np.sort(np.concatenate((np.linspace(0, 73e-6, 1500), [12.345e-6])))
    write_raw(path, {
        "time": ("time", t),
        "v(vdd)": ("voltage", 1.2 + 10e-3 * np.sin(W * t) + 5e-3 * np.sin(2 * W * t + 1)),
        "v(vout)": ("voltage", 0.5 - (10e-3 / 30) * np.sin(W * t) + 0.5e-3 * np.sin(2 * W * t + 2)),
        "v(vpd)": ("voltage", 0.35 + 1e-3 * np.cos(W * t)),
        "i(vdd)": ("current", 1e-4 + 0 * t),     # the supply's current: never read as the node
    })


def test_psrr_options_and_sign(tmp_path):
    psrr_record(tmp_path / "psrr.raw")
    figs = figures_of("psrr", "--periods", 3, run_dir=tmp_path)
    assert figs["psrr_db"] == pytest.approx(20 * math.log10(30), abs=0.01)
    assert figs["pd_follow"] == pytest.approx(0.1, rel=1e-3)
    figs = figures_of("psrr", "--freq", 200e3, "--periods", 10, run_dir=tmp_path)
    assert figs["psrr_db"] == pytest.approx(20.0, abs=0.01)
    assert figs["pd_follow"] == pytest.approx(0, abs=1e-3)
    rc, _, out, err = post("psrr", "--periods", 8, run_dir=tmp_path)     # 7.3 periods hold 7
    assert rc != 0 and out == "" and "7 whole periods" in err


# BIASSTART

def biasstart_dc_record(path, sens=0.05, i_mid=10e-6):
    """DC sweep beside a biasstart record: idd rises by `sens` %/% around 1.2 V."""
    vdd = np.linspace(1.11, 1.29, 10)
    idd = i_mid * (1 + sens * (vdd - 1.2) / 1.2)
    write_raw(path, {"v-sweep": ("voltage", vdd + 0.01), "v(vdd)": ("voltage", vdd), "idd": ("current", idd)})


def test_biasstart_known_exponential(tmp_path):
    # biasstart_exp.cir: vdd reaches 90% at 1.8 us; ibias = 25 uA (1 - exp(-(t - 3 us)/2 us))
    # enters its 5% band at 3 us + 2 us ln 20; istart decays to nothing.
    shutil.copy(CASES / "biasstart_exp.raw", tmp_path / "biasstart.raw")
    biasstart_dc_record(tmp_path / "biasstart_dc.raw")
    figs = figures_of("biasstart", run_dir=tmp_path)
    assert set(figs) == {"start_us", "ibias_end_ua", "startup_end_na", "vdd_sens_pct"}
    assert figs["start_us"] == pytest.approx(3 + 2 * math.log(20) - 1.8, abs=2e-3)
    assert figs["ibias_end_ua"] == pytest.approx(25, rel=1e-5)
    assert figs["startup_end_na"] == pytest.approx(0, abs=1e-6)


def biasstart_record(path, t_start, i_end, istart_end):
    t = np.linspace(0, 40e-6, 4001)
    vdd = np.minimum(1.2, 1.2 * t / 2e-6) + np.where(t > 20e-6, 0.01 * np.sign(np.sin(W * t)), 0)
    ibias = np.where(t < t_start, 0.0, i_end * (1 - np.exp(-(t - t_start) / 1e-6)))
    write_raw(path, {"time": ("time", t), "v(vdd)": ("voltage", vdd), "ibias": ("current", ibias),
                     "istart": ("current", istart_end + 0 * t)})
    biasstart_dc_record(Path(path).with_name("biasstart_dc.raw"))


def test_biasstart_early_start_is_zero_and_signs_are_magnitudes(tmp_path):
    # the bias settles (0.5 us + 1 us ln 20 = 3.5 us) after vdd's 90% (1.8 us): 1.2 us; then
    # it settles before: 0. Currents flowing out of the pin print as magnitudes.
    biasstart_record(tmp_path / "biasstart.raw", 0.5e-6, -30e-6, -40e-9)
    figs = figures_of("biasstart", run_dir=tmp_path)
    assert figs["start_us"] == pytest.approx(0.5 + math.log(20) - 1.8, abs=0.02)
    assert figs["ibias_end_ua"] == pytest.approx(30, rel=1e-4)
    assert figs["startup_end_na"] == pytest.approx(40, rel=1e-6)
    biasstart_record(tmp_path / "biasstart.raw", -3e-6, 30e-6, 0)
    assert figures_of("biasstart", run_dir=tmp_path)["start_us"] == 0


def test_biasstart_that_never_starts_fails(tmp_path):
    biasstart_record(tmp_path / "biasstart.raw", 50e-6, 30e-6, 0)
    rc, _, out, err = post("biasstart", run_dir=tmp_path)
    assert rc != 0 and out == "" and "zero" in err


# FRONTEND

VDD, VREF = 1.2, 0.4
EDGE = 10e-9


def pulses(t, edges, level):
    """0 -> level at each rise, level -> 0 at each fall, linear over EDGE; edges = [(rise, fall)]."""
    tc, vc = [t[0]], [0.0]
    for rise, fall in edges:
        tc += [rise, rise + EDGE, fall, fall + EDGE]
        vc += [0.0, level, level, 0.0]
    tc.append(t[-1])
    vc.append(vc[-1])
    return np.interp(t, tc, vc)


def frontend_record(path, *, code=45, half=1, t_done=27e-6, t_dark=None, strobes=None, raw_offset=25e-3,
                    cal_offset=0.3e-3, tau_dark=2e-6, t_bias_on=5e-6, span=0.32, t_stop=90e-6,
                    tstep=70e-6, done_glitch=True, t_bits=26e-6, done_drop=None, line_on=1.5e-6, tau_line=1e-6,
                    ut=0.0259, sampled=0):
    """A synthetic frontend record; its figures follow from the arguments (see expected())."""
    strobes = [20.3e-6, 21.3e-6, 22.1e-6, 23.3e-6, 24.3e-6, 25.3e-6] if strobes is None else strobes
    t_dark = t_done if t_dark is None else t_dark      # the dark level's last step, then its decay
    marks = [m for s in strobes for m in (s, s + EDGE, s + 0.5e-6, s + 0.5e-6 + EDGE)]
    marks += list(done_drop or []) + [t_done, t_done + EDGE, 2e-6, 2.2e-6, 5e-6, tstep]
    marks += [strobes[0] + 0.1e-6, t_dark, t_bits, t_bits + EDGE]
    marks += [k * 5e-6 for k in range(round(t_stop / 5e-6) + 1)] + [k * 5e-6 + EDGE for k in range(round(t_stop / 5e-6))]
    grid = np.linspace(0, t_stop, int(t_stop / 37e-9))
    t = np.union1d(grid, [m for m in marks if 0 <= m <= t_stop])
    ripple = np.interp(t % 10e-6, [0, EDGE, 5e-6, 5e-6 + EDGE, 10e-6], [-1, 1, 1, -1, -1])  # square, mean 0
    vdd = np.minimum(VDD, VDD * t / 5e-6) + np.where(t >= 5e-6, 10e-3 * ripple, 0)
    vref = VREF + 0.5e-3 * ripple
    dark = VREF + cal_offset
    vout = np.where(t < strobes[0] + 0.1e-6, VREF + raw_offset,     # the DAC moves after a decision
                    np.where(t < t_dark, VREF + raw_offset - 8e-3,
                             dark + 20e-3 * np.exp(-(t - t_dark) / tau_dark)))
    vout = np.where(t < tstep, vout, dark + span * (1 - np.exp(-(t - tstep) / 0.5e-6)))
    ibias = np.where(t < t_bias_on, 0.0, 20e-6 * (1 - np.exp(-(t - t_bias_on) / 1e-6)))
    vec = {"time": ("time", t), "v(vdd)": ("voltage", vdd), "v(vout)": ("voltage", vout),
           "v(vref)": ("voltage", vref), "i(ibias)": ("current", ibias)}
    line = LINE_END - LINE_STEP * np.exp(-np.maximum(t - line_on, 0) / tau_line) + 0.5e-3 * ripple
    vec["ibdac"] = ("voltage", line)
    vec["ut"] = ("voltage", np.full_like(t, ut))
    if sampled is not None:                                     # 1 in a mismatch run
        vec["sampled"] = ("notype", np.full_like(t, 1.0) * sampled if np.isscalar(sampled) else sampled(t))
    vec["v(cmp_clk)"] = ("voltage", pulses(t, [(s, s + 0.5e-6) for s in strobes], VDD))
    glitch = [(2e-6, 2.2e-6)] if done_glitch else []
    high = [(t_done, 2 * t_stop)] if done_drop is None else [(t_done, done_drop[0]), (done_drop[1], 2 * t_stop)]
    vec["v(done)"] = ("voltage", np.maximum(pulses(t, glitch, 0.8), pulses(t, high, VDD)))
    for i in range(6):
        bit = (code >> i) & 1
        vec[f"v(d{i})"] = ("voltage", pulses(t, [(t_bits, 2 * t_stop)], VDD * bit))
    vec["v(dh)"] = ("voltage", pulses(t, [(t_bits, 2 * t_stop)], VDD * half))
    write_raw(path, vec, title="frontend: synthetic record")


LINE_END, LINE_STEP = 0.35, 0.05                               # DAC gate line, V


def expected(code=45, half=1, t_done=27e-6, t_dark=None, done_drop=None, strobes=None, raw_offset=25e-3,
             cal_offset=0.3e-3, tau_dark=2e-6, t_bias_on=5e-6, span=0.32, line_on=1.5e-6, tau_line=1e-6,
             ut=0.0259, sampled=0, **_):
    t_dark = t_done if t_dark is None else t_dark
    s1 = (strobes or [20.3e-6])[0] + EDGE / 2                  # cmp_clk crosses VDD/2 mid-edge
    t_pu = 0.9 * 5e-6                                           # vdd ramps to 1.2 V in 5 us
    t_settle = t_dark + tau_dark * math.log(20e-3 / 1e-3)       # 20 mV decays to 1 mV
    t_bias = t_bias_on + 1e-6 * math.log(20)                    # within 5%
    # what is left of the 20 mV decay, as a mean over [60, 70] us: (1/Tr) * integral
    tail = 20e-3 * tau_dark / 10e-6 * (math.exp(-(60e-6 - t_dark) / tau_dark) - math.exp(-(70e-6 - t_dark) / tau_dark))
    # a 10 us mean centred on c lags the line by LINE_STEP*exp(-(c - line_on)/tau)*(2 tau/W)*sinh(W/(2 tau))
    spread = 2 * tau_line / 10e-6 * math.sinh(10e-6 / (2 * tau_line))
    band = ut * math.log(1 + 1 / 128)
    t_dac = line_on + tau_line * math.log(LINE_STEP * spread / band)
    lag_s1 = LINE_STEP * math.exp(-(s1 - line_on) / tau_line) * spread
    figures = {
        "cal_cycles": math.ceil((max((done_drop or [0, t_done])[1] + EDGE / 2, t_settle) - t_pu) / 1e-6),
        "offset_raw_mv": raw_offset * 1e3,
        "offset_cal_mv": (cal_offset + tail) * 1e3,
        "span_mv": (span - tail) * 1e3,
        "strobe_margin_cycles": math.floor((s1 - t_bias) / 1e-6),
        "trim_margin_lsb": min(code, 63 - code),
        "dac_margin_cycles": math.floor((s1 - t_dac) / 1e-6),
        "raw_margin_cycles": math.floor((s1 - 10e-6 - t_dac) / 1e-6),
        "dac_lag_lsb": 32 * math.expm1(lag_s1 / ut),
        "code": code,
        "half": half,
    }
    if sampled:
        del figures["span_mv"]
    return figures


FRONTEND_CASES = {
    "nominal": {},                                              # settle (32.99 us) after done
    "done_late": {"t_done": 40e-6, "t_dark": 27e-6},            # done (40 us) after settle (33 us)
    "done_twice": {"t_dark": 22e-6, "done_drop": (30e-6, 35e-6)},  # done's last rise (35 us) counts
    "low_code_negative_offset": {"code": 10, "half": 0, "raw_offset": -7e-3, "cal_offset": -0.8e-3},
    "high_code": {"code": 60},
    "late_bias": {"t_bias_on": 18e-6, "strobes": [20.3e-6, 21.1e-6, 22.3e-6]},  # margin -1 cycle
    "slow_dark": {"tau_dark": 5e-6, "span": 0.25},
    "slow_dac_line": {"tau_line": 3e-6, "line_on": 1e-6},     # settles at 18.8 us, 1.5 us before the strobe
    "hot_dac_line": {"ut": 0.0307},                             # 85 C: a wider band, earlier settling
    "sampled_to_the_step": {"sampled": 1, "t_stop": 70e-6},     # a mismatch run, no span
    "sampled_past_the_step": {"sampled": 1, "code": 20, "cal_offset": -1.1e-3},
}


@pytest.mark.parametrize("case", sorted(FRONTEND_CASES))
def test_frontend_synthetic_record(tmp_path, case):
    kw = FRONTEND_CASES[case]
    frontend_record(tmp_path / "frontend.raw", **kw)
    figs = figures_of("frontend", "--tstep", 70e-6, run_dir=tmp_path)
    want = expected(**kw)
    assert set(figs) == set(want)
    for name in ("cal_cycles", "strobe_margin_cycles", "trim_margin_lsb", "code", "half", "dac_margin_cycles",
                 "raw_margin_cycles"):
        assert figs[name] == want[name], name
    for name in ("offset_raw_mv", "offset_cal_mv", "span_mv"):
        if name in want:
            assert figs[name] == pytest.approx(want[name], abs=1e-4), name
    assert figs["dac_lag_lsb"] == pytest.approx(want["dac_lag_lsb"], rel=1e-3, abs=1e-9)


def test_frontend_expected_values_are_what_they_say():
    # The cases above reach both sides of each max/min/sign.
    nominal, late = expected(), expected(**FRONTEND_CASES["done_late"])
    assert nominal["cal_cycles"] == 29 and late["cal_cycles"] == 36
    assert expected(**FRONTEND_CASES["done_twice"])["cal_cycles"] == 31
    assert nominal["strobe_margin_cycles"] == 12
    assert expected(**FRONTEND_CASES["late_bias"])["strobe_margin_cycles"] == -1
    assert nominal["trim_margin_lsb"] == 18 and expected(code=10)["trim_margin_lsb"] == 10
    slow = expected(**FRONTEND_CASES["slow_dac_line"])
    assert (nominal["dac_margin_cycles"], nominal["raw_margin_cycles"]) == (10, 0)
    assert (slow["dac_margin_cycles"], slow["raw_margin_cycles"]) == (1, -9)
    assert nominal["dac_lag_lsb"] < 1e-4 < 0.1 < slow["dac_lag_lsb"] < 0.2


FRONTEND_FAILS = {
    "done_missing": ({"t_done": 95e-6, "done_glitch": False}, "done never rises"),
    "done_glitch_only": ({"t_done": 95e-6}, "done is low at the step"),
    "done_after_window": ({"t_done": 65e-6}, "before done"),
    "strobe_before_powerup_window": ({"strobes": [12e-6, 13e-6]}, "before power-up"),
    "no_strobe": ({"strobes": [95e-6]}, "no strobe"),
    "short_after_step": ({"t_stop": 75e-6}, "span window"),
    "nominal_stopped_at_step": ({"t_stop": 70e-6}, "span window"),
    "sampled_stopped_before_step": ({"sampled": 1, "t_stop": 68e-6}, "outside the record"),
    "sampled_changes": ({"sampled": lambda t: (t > 30e-6).astype(float)}, "neither 0 nor 1"),
    "sampled_not_a_flag": ({"sampled": 0.5}, "neither 0 nor 1"),
    "sampled_missing": ({"sampled": None}, "'sampled' not found"),
    "no_temperature": ({"ut": 0.0}, "thermal voltage"),
}


@pytest.mark.parametrize("seed, sampled", [("", 0), ("7", 1)])
def test_frontend_run_agrees_with_its_seed(tmp_path, seed, sampled):
    frontend_record(tmp_path / "frontend.raw", sampled=sampled)
    rc, figs, _, err = post("frontend", "--tstep", 70e-6, run_dir=tmp_path, env={"SIGNOFF_SEED": seed})
    assert rc == 0, err
    assert ("span_mv" in figs) == (sampled == 0)


@pytest.mark.parametrize("seed, sampled", [("", 1), ("7", 0)])
def test_frontend_run_against_its_seed_fails(tmp_path, seed, sampled):
    frontend_record(tmp_path / "frontend.raw", sampled=sampled)
    rc, _, out, err = post("frontend", "--tstep", 70e-6, run_dir=tmp_path, env={"SIGNOFF_SEED": seed})
    assert rc != 0 and out == "" and "SIGNOFF_SEED" in err


@pytest.mark.parametrize("case", sorted(FRONTEND_FAILS))
def test_frontend_refuses(tmp_path, case):
    kw, message = FRONTEND_FAILS[case]
    frontend_record(tmp_path / "frontend.raw", **kw)
    rc, _, out, err = post("frontend", "--tstep", 70e-6, run_dir=tmp_path)
    assert rc != 0 and out == ""
    assert message in err


def test_frontend_bit_between_levels_fails(tmp_path):
    frontend_record(tmp_path / "frontend.raw", t_bits=70e-6 - EDGE / 2)     # bits mid-edge at the step
    rc, _, out, err = post("frontend", "--tstep", 70e-6, run_dir=tmp_path)
    assert rc != 0 and "no logic level" in err


# EVERY SCRIPT AGAINST BAD FILES

SCRIPTS = {"dc": [], "psrr": [], "biasstart": [], "frontend": ["--tstep", "70e-6"]}
BAD = ["empty.raw", "truncated_bin.raw", "truncated_asc.raw", "truncated_header.raw",
       "garbled_header.raw", "garbled_values.raw", "nan.raw", "two_plots.raw", "missing.raw"]


def good_record(script, path):
    if script == "dc":
        shutil.copy(CASES / "dc_bow.raw", path)
    elif script == "psrr":
        psrr_record(path)
    elif script == "biasstart":
        biasstart_record(path, 3e-6, 25e-6, 0)
    else:
        frontend_record(path)


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_nan_anywhere_fails(tmp_path, script):
    """Each script's good record passes; the same with one NaN in any vector fails."""
    good = tmp_path / "good.raw"
    good_record(script, good)
    assert post(script, "--raw", good, *SCRIPTS[script])[0] == 0
    plot = RawRead(good, traces_to_read="*", dialect="ngspice", verbose=False).plots[0]
    names = plot.get_trace_names()
    kinds = {n: ("time" if n == "time" else "current" if n.startswith("i(") else "voltage") for n in names}
    for victim in names[1:]:
        vec = {n: (kinds[n], np.array(plot.get_wave(n), dtype=float)) for n in names}
        vec[victim][1][len(vec[victim][1]) // 2] = np.nan
        bad = tmp_path / f"nan_{victim.replace('(', '_').replace(')', '')}.raw"
        write_raw(bad, vec)
        rc, _, out, err = post(script, "--raw", bad, *SCRIPTS[script])
        if victim in ("i(i-sweep)", "i(vdd)"):   # vectors no figure reads
            continue
        assert rc != 0 and out == "" and "not finite" in err, (victim, err)


@pytest.mark.parametrize("script", sorted(SCRIPTS))
@pytest.mark.parametrize("bad", BAD)
def test_bad_raw_files_fail_loudly(script, bad):
    rc, _, out, err = post(script, "--raw", CASES / bad, *SCRIPTS[script])
    assert rc != 0
    assert out == ""
    assert err.startswith(f"post_{script}: error: ") and bad in err


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_wrong_record_and_no_run_folder_fail(script):
    other = "psrr_tone.raw" if script == "dc" else "dc_line.raw"
    rc, _, out, err = post(script, "--raw", CASES / other, *SCRIPTS[script])
    assert rc != 0 and out == "" and "not found" in err
    rc, _, out, err = post(script, *SCRIPTS[script])
    assert rc != 0 and out == "" and "SIGNOFF_DIR" in err


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_state_check_run_prints_nothing(tmp_path, script):
    """A state check's run has no record and prints nothing; any other run without a record fails."""
    rc, _, out, err = post(script, *SCRIPTS[script], run_dir=tmp_path, env={"SIGNOFF_STATE_CHECK": "1"})
    assert rc == 0 and out == "" and err == ""
    rc, _, out, err = post(script, *SCRIPTS[script], run_dir=tmp_path, env={"SIGNOFF_STATE_CHECK": "0"})
    assert rc != 0 and out == "" and "no such raw file" in err
    rc, _, out, err = post(script, *SCRIPTS[script], run_dir=tmp_path, env={"SIGNOFF_STATE_CHECK": "yes"})
    assert rc != 0 and out == "" and "no number" in err


def test_runs_as_a_module_too():
    done = subprocess.run([sys.executable, "-m", "meas.post_dc", "--raw", str(CASES / "dc_line.raw")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and done.stdout.startswith("lin_pct_fs = ")
