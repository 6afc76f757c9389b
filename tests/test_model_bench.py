import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, spice

ROOT = Path(__file__).resolve().parent.parent


# STATIC FIT AT CODE 32

RT, DARK, ILSB, NODE = 12e3, 0.145, 125e-9, 0.256


def blocks(rt=RT, ilsb=ILSB, a2=-0.02, top=None, dac_slope=1e-3):
    """A sweep of the core with its DAC at code 32, vout = DARK + RT*i*(1 + a2*i/20 uA), from code 0's dark
    (i = -32 ILSB) to `top` (default: 1 uA beyond full scale above code 63's half cell). The DAC sinks
    32 ILSB in the dark and dac_slope more per uA of light, as its output conductance would."""
    top = 21e-6 + 32 * ilsb if top is None else top
    light = np.linspace(-32 * ilsb, top, 121)
    return {"iph": light, "v(vout)": DARK + rt * light * (1 + a2 * light / 20e-6),
            "idac": 32 * ilsb * (1 + dac_slope * light / 1e-6), "node": np.full(light.size, NODE),
            "vr": np.full(light.size, 0.1455)}


def test_static_fit_known_answers():
    static, quality = bench.static_fit(blocks(), "tt_1p20V_27C")
    assert static.dark_level_v == pytest.approx(DARK, abs=1e-9)
    assert static.transresistance_ohm == pytest.approx(RT, rel=1e-6)
    assert static.nonlinearity[0] == pytest.approx(-0.02, abs=1e-6)
    assert static.dac_lsb_a == pytest.approx(ILSB, rel=1e-9)
    assert static.dac_bow_a == 0.0
    assert static.dac_half_a == pytest.approx(ILSB / 2, rel=1e-9)
    assert static.vref_v == 0.1455
    assert quality["node_v"] == pytest.approx(NODE)
    assert quality["dac_code32_a"] == pytest.approx(32 * ILSB, rel=1e-9)
    assert math.isnan(static.pole_hz)


def test_static_fit_follows_the_blocks():
    static, _ = bench.static_fit(blocks(rt=24e3, ilsb=2 * ILSB), "tt_1p20V_27C")
    assert static.transresistance_ohm == pytest.approx(24e3, rel=1e-6)
    assert static.dac_lsb_a == pytest.approx(2 * ILSB, rel=1e-9)


def test_light_order_does_not_matter():
    core = {name: values[::-1] for name, values in blocks().items()}
    static, _ = bench.static_fit(core, "tt_1p20V_27C")
    assert static.transresistance_ohm == pytest.approx(RT, rel=1e-6)
    assert static.dac_lsb_a == pytest.approx(ILSB, rel=1e-9)


def test_falling_core_is_refused():
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.static_fit(blocks(rt=-12e3), "tt_1p20V_27C")


@pytest.mark.parametrize("sign", [0.0, -1.0])
def test_dac_without_current_is_refused(sign):
    core = blocks()
    core["idac"] = sign * core["idac"]
    with pytest.raises(bench.BenchError, match="DAC sinks"):
        bench.static_fit(core, "tt_1p20V_27C")


def test_short_core_sweep_is_refused():
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.static_fit(blocks(top=20e-6), "tt_1p20V_27C")


def test_sweep_that_starts_above_code_0_is_refused():
    core = {name: values[10:] for name, values in blocks().items()}
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.static_fit(core, "tt_1p20V_27C")


def test_sweep_without_the_dark_is_refused():
    core = {name: values[-40:] for name, values in blocks().items()}
    with pytest.raises(bench.BenchError, match="does not hold the dark"):
        bench.static_fit(core, "tt_1p20V_27C")


# DYNAMICS ON THE CORE ALONE

def fall(rate=0.2e6, height=0.25, tau=None, dac=32 * ILSB, top=0.4):
    """The core alone's fall from full scale at FALL_EDGE: a ramp at `rate` V/s, or with `tau` an exponential
    of that time constant, from `top` down by `height`, on a 5 ns grid to the end of the hold."""
    time = np.arange(0, bench.FALL_EDGE + bench.HOLD + 1e-12, 5e-9)
    after = np.clip(time - bench.FALL_EDGE, 0, None)
    drop = height * (1 - np.exp(-after / tau)) if tau else np.minimum(rate * after, height)
    light = np.where(time <= bench.FALL_EDGE, bench.FALL_LIGHT + dac, dac)
    return {"time": time, "iph": light, "v(vout)": top - drop}


def ac_record():
    freq = np.logspace(3, math.log10(3e6), 70)
    s = 2j * math.pi * freq
    zt = RT / ((1 + s / (2 * math.pi * 500e3)) * (1 + s / (2 * math.pi * 1.5e6 * 0.55) + (s / (2 * math.pi * 1.5e6)) ** 2))
    return {"frequency": freq + 0j, "zt": zt}


def test_dynamics_fit_known_answers(tmp_path):
    static, _ = bench.static_fit(blocks(), "tt_1p20V_27C")
    fitted, quality = bench.dynamics_fit(static, ac_record(), fall())
    assert (fitted.pole_hz, fitted.pair_hz, fitted.pair_q) == pytest.approx((500e3, 1.5e6, 0.55), rel=1e-4)
    assert fitted.fall_slew_v_s == pytest.approx(0.2e6, rel=1e-6)
    assert fitted.transresistance_ohm == static.transresistance_ohm
    assert quality["core_rt_10u_ohm"] == pytest.approx(RT, rel=1e-3)


def test_dynamics_fit_refuses_a_transfer_it_cannot_follow():
    static, _ = bench.static_fit(blocks(), "tt_1p20V_27C")
    freq = np.logspace(3, math.log10(3e6), 70)
    s = 2j * math.pi * freq
    zt = RT * (1 + s / (2 * math.pi * 200e3)) / (1 + s / (2 * math.pi * 20e3)) ** 3
    with pytest.raises(bench.BenchError, match="pole fit misses"):
        bench.dynamics_fit(static, {"frequency": freq + 0j, "zt": zt}, fall())


@pytest.mark.parametrize("rate", [0.1e6, 0.4e6])
def test_slew_rate_of_a_ramp(rate):
    assert bench.fall_slew(fall(rate), 32 * ILSB) == pytest.approx(rate, rel=1e-6)


def test_slew_rate_of_one_pole():
    # an exponential falls from 60 % to 40 % of its height in tau*ln(1.5)
    tau = 0.5e-6
    assert bench.fall_slew(fall(tau=tau), 32 * ILSB) == pytest.approx(0.2 * 0.25 / (tau * math.log(1.5)), rel=1e-3)


@pytest.mark.parametrize("record, words", [
    (fall(height=-0.25), "falls only"),
    (fall(height=5e-3), "falls only"),
    (fall(rate=1e3), "still moves"),
    (fall(dac=2 * 32 * ILSB), "light of the fall"),
])
def test_bad_fall_is_refused(record, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.fall_slew(record, 32 * ILSB)


def test_fall_that_starts_unsettled_is_refused():
    record = fall()
    record["v(vout)"] = record["v(vout)"] + np.where(record["time"] < bench.FALL_EDGE - 1e-6, 0.1e-3, 0.0)
    with pytest.raises(bench.BenchError, match="still moves 0.1 mV"):
        bench.fall_slew(record, 32 * ILSB)


def test_core_input_carries_code_32(tmp_path):
    bench.write_core_input(tmp_path / "core_input.spice", 4e-6)
    lines = (tmp_path / "core_input.spice").read_text().splitlines()
    assert lines[0] == "vctl ctl 0 dc 14 ac 1 pwl(0 24 5e-06 24 5.05e-06 4)"
    assert ".csparam tstop = 1.5e-05" in lines


# STEP RECORD

def test_plan_and_record(tmp_path):
    segments, time, current = bench.plan(31)
    assert [(s.name, s.code, s.half) for s in segments] == [("code3", 3, 0), ("code60", 60, 0), ("cal", 31, 1)]
    assert np.all(np.diff(time) > 0)
    assert current[0] == bench.START_CURRENT and current[-1] == 0
    for s in segments:
        assert s.steps - s.start == pytest.approx(bench.SETTLE)
        assert np.interp(s.steps, time, current) == 0
        assert np.interp(s.steps + bench.HOLD - 1e-9, time, current) == bench.LEVELS[0]
    bench.write_record(tmp_path / "record.spice", segments, time, current)
    text = (tmp_path / "record.spice").read_text()
    assert text.startswith("vctl ctl 0 dc 0 ac 1 pwl(0 10 ")
    # code 60 is 111100: bit 0 low, bit 5 high; the searched code has its half cell on
    assert ".csparam b0s2 = {0*vdd}" in text and ".csparam b5s2 = {1*vdd}" in text
    assert ".csparam bhs3 = {1*vdd}" in text and ".csparam bhs0 = {0*vdd}" in text
    assert f".csparam t2 = {segments[1].start:.9g}" in text


# SIMULATION FAILURES

@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Error: no such vector inoise",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-20: trouble with node xtop.y",
    "tran simulation(s) aborted",
])
def test_log_failures(line):
    assert spice._LOG_FAILURE.search(line)


@pytest.mark.parametrize("line", [
    "Note: Dynamic gmin stepping completed",
    "Warning: singular matrix:  check node n.xtop.xbias.xr5.nr1#i1",
    "Note: Source stepping completed",
])
def test_log_notes_that_are_no_failure(line):
    assert not spice._LOG_FAILURE.search(line)


def test_failed_simulation_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nr1 a 0 1k\n.control\nop\nlet x = v(nothere)\nwrite bad.raw x\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="bad.sp failed"):
        spice.run(deck, tmp_path / "bad.log")


def test_missing_raw_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        spice.read(tmp_path / "model_dc.raw", ["iph"])


@pytest.mark.parametrize("deck", ["model_blocks.spice", "model_core.spice", "model_top.spice"])
def test_flatten_inlines_the_project_includes(deck):
    lines = spice.flatten(ROOT / "bench" / deck)
    assert lines[0].startswith("model_")
    assert not any("$ROOT" in line for line in lines)
    assert any(line.startswith(".subckt photodiode") for line in lines)


def test_top_deck_reads_the_record():
    lines = spice.flatten(ROOT / "bench" / "model_top.spice")
    assert ".include record.spice" in lines
    assert any(line.startswith(".subckt tr_top") for line in lines)


def test_block_decks_hold_no_tr_top():
    for deck in ("model_blocks.spice", "model_core.spice"):
        lines = spice.flatten(ROOT / "bench" / deck)
        assert not any("tr_top" in line for line in lines)
    core = spice.flatten(ROOT / "bench" / "model_core.spice")
    assert ".include core_input.spice" in core
    assert not any(line.startswith("xdac") for line in core)
    blocks = spice.flatten(ROOT / "bench" / "model_blocks.spice")
    assert "xdac vddp 0 idac 0 0 0 0 0 vddp 0 ibdac tr_trimdac" in blocks


def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


# STATE CHECK OF THE WHOLE-CIRCUIT DECK

def test_top_deck_checks_its_state():
    lines = spice.flatten(ROOT / "bench" / "model_top.spice")
    assert any(line.startswith("set state_nodes") for line in lines)
    assert 'echo "state_mv = $&state_mv"' in lines


def test_state_is_read_from_the_log(tmp_path):
    log = tmp_path / "model_top.log"
    log.write_text("state: v(vout) 0.2 V at the operating point, 0.2 V after 20 us\nstate_mv = 0.75\n")
    assert bench.state_of(log) == pytest.approx(0.75)
    log.write_text("state_mv = 12.5\n")
    assert bench.state_of(log) == pytest.approx(12.5)


@pytest.mark.parametrize("text", ["", "state_mv = nan\n", "state_mv = abc\n", "state_mv = 1\nstate_mv = 2\n"])
def test_state_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "model_top.log"
    log.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.state_of(log)
