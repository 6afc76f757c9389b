"""post_biasstart: the start-up time past the ripple edges' charging spikes, and the supply sensitivity."""

import math
import sys

import numpy as np
import pytest

from test_meas_post import CASES, figures_of, post

sys.path.insert(0, str(CASES))
from rawwrite import write_raw  # noqa: E402

EDGES = np.arange(0, 40.001e-6, 5e-6)  # square ripple edges every 5 us


def transient(path, t_start, tau, i_end, spike=0.3, spike_width=10e-9):
    """vdd ramps to 1.2 V in 1 us; ibias = i_end (1 - exp(-(t - t_start)/tau)), plus a spike at every edge."""
    t = np.union1d(np.linspace(0, 40e-6, 8001), np.concatenate((EDGES, EDGES + spike_width / 2, EDGES + spike_width)))
    t = t[t <= 40e-6]
    ripple = 0.01 * np.where((t // 5e-6) % 2 == 0, -1.0, 1.0)
    vdd = np.minimum(1.2, 1.2 * t / 1e-6) + ripple
    ibias = np.where(t < t_start, 0.0, i_end * (1 - np.exp(-(t - t_start) / tau)))
    for edge in EDGES:
        ibias = ibias + spike * i_end * np.interp(t, [edge, edge + spike_width / 2, edge + spike_width], [0, 1, 0],
                                                  left=0, right=0)
    write_raw(path, {"time": ("time", t), "v(vdd)": ("voltage", vdd), "ibias": ("current", ibias),
                     "istart": ("current", 20e-9 + 0 * t)})


def sweep(path, sens, i_mid=10e-6, low=1.11, high=1.29):
    vdd = np.linspace(low, high, 10)
    idd = i_mid * (1 + sens * (vdd - 1.2) / 1.2)
    write_raw(path, {"v-sweep": ("voltage", vdd + 0.01), "v(vdd)": ("voltage", vdd), "idd": ("current", idd)})


def test_spikes_at_the_ripple_edges_do_not_set_the_start(tmp_path):
    # vdd reaches 90% of 1.2 V at 1.09 / 1.2 us (ripple at -10 mV then); band entered at 2 us + 1 us ln 20
    transient(tmp_path / "biasstart.raw", 2e-6, 1e-6, 10e-6)
    sweep(tmp_path / "biasstart_dc.raw", 0.05)
    figs = figures_of("biasstart", run_dir=tmp_path)
    t90 = 1.09 / 1.2
    assert figs["start_us"] == pytest.approx(2 + math.log(20) - t90, abs=0.02)
    assert figs["ibias_end_ua"] == pytest.approx(10, rel=2e-3)
    assert figs["startup_end_na"] == pytest.approx(20, rel=1e-6)


def test_a_slow_start_reads_late(tmp_path):
    transient(tmp_path / "biasstart.raw", 6e-6, 1.5e-6, 10e-6)
    sweep(tmp_path / "biasstart_dc.raw", 0.05)
    t90 = 1.09 / 1.2
    assert figures_of("biasstart", run_dir=tmp_path)["start_us"] == pytest.approx(6 + 1.5 * math.log(20) - t90,
                                                                                   abs=0.02)


@pytest.mark.parametrize("sens", [0.05, 0.1, -0.05, 0.5])
def test_supply_sensitivity_known_slope(tmp_path, sens):
    transient(tmp_path / "biasstart.raw", 2e-6, 1e-6, 10e-6)
    sweep(tmp_path / "biasstart_dc.raw", sens)
    assert figures_of("biasstart", run_dir=tmp_path)["vdd_sens_pct"] == pytest.approx(abs(sens), rel=1e-6)


def test_sweep_that_misses_the_window_fails(tmp_path):
    transient(tmp_path / "biasstart.raw", 2e-6, 1e-6, 10e-6)
    sweep(tmp_path / "biasstart_dc.raw", 0.05, low=1.16)
    rc, _, out, err = post("biasstart", run_dir=tmp_path)
    assert rc != 0 and out == "" and "span" in err


@pytest.mark.parametrize("bad", ["missing.raw", "empty.raw", "garbled_header.raw", "truncated_bin.raw", "nan.raw"])
def test_missing_or_garbled_sweep_fails(tmp_path, bad):
    transient(tmp_path / "biasstart.raw", 2e-6, 1e-6, 10e-6)
    rc, _, out, _ = post("biasstart", "--raw", tmp_path / "biasstart.raw", "--dc-raw", CASES / bad)
    assert rc != 0 and out == ""
