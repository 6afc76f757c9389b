import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, spice

ROOT = Path(__file__).resolve().parent.parent


# STATIC FIT FROM THE BLOCKS

RT, DARK, ILSB, IHALF, NODE = 12e3, 0.145, 125e-9, 62e-9, 0.256


def blocks(rt=RT, ilsb=ILSB, a2=-0.02, top=30e-6):
    """Sweeps of a core vout = DARK + RT*u*(1 + a2*u/20 uA), u = itotal - I(32), with its node at NODE, and of
    a DAC of ILSB a code whose current grows 1 % per 10 mV of its output."""
    total = np.linspace(0, top, 61)
    i32 = 32 * ilsb
    u = total - i32
    core = {"itotal": total, "v(vout)": DARK + rt * u * (1 + a2 * u / 20e-6), "node": np.full(total.size, NODE),
            "vr": np.full(total.size, 0.1455)}
    level = np.linspace(0.1, 0.4, 31)
    grow = 1 + (level - NODE)
    dac = {"0": (level, 1e-12 * grow), "32": (level, i32 * grow), "63": (level, 63 * ilsb * grow),
           "half": (level, IHALF * grow)}
    return core, dac


def test_static_fit_known_answers():
    static, quality = bench.static_fit(*blocks(), "tt_1p20V_27C")
    assert static.dark_level_v == pytest.approx(DARK, abs=1e-9)
    assert static.transresistance_ohm == pytest.approx(RT, rel=1e-6)
    assert static.nonlinearity[0] == pytest.approx(-0.02, abs=1e-6)
    assert static.dac_lsb_a == pytest.approx(ILSB, rel=1e-6)
    assert static.dac_bow_a == pytest.approx(0, abs=1e-15)
    assert static.dac_half_a == pytest.approx(IHALF, rel=1e-4)
    assert static.vref_v == 0.1455
    assert quality["node_v"] == pytest.approx(NODE)
    assert math.isnan(static.pole_hz)


def test_static_fit_follows_the_blocks():
    static, _ = bench.static_fit(*blocks(rt=24e3, ilsb=2 * ILSB, top=40e-6), "tt_1p20V_27C")
    assert static.transresistance_ohm == pytest.approx(24e3, rel=1e-6)
    assert static.dac_lsb_a == pytest.approx(2 * ILSB, rel=1e-6)


def test_falling_core_is_refused():
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.static_fit(*blocks(rt=-12e3), "tt_1p20V_27C")


def test_dac_in_the_wrong_order_is_refused():
    core, dac = blocks()
    dac["0"], dac["63"] = dac["63"], dac["0"]
    with pytest.raises(bench.BenchError, match="DAC current does not rise"):
        bench.static_fit(core, dac, "tt_1p20V_27C")


def test_short_core_sweep_is_refused():
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.static_fit(*blocks(top=20e-6), "tt_1p20V_27C")


def test_node_outside_the_dac_sweep_is_refused():
    core, dac = blocks()
    core["node"] = np.full(core["itotal"].size, 0.5)
    with pytest.raises(bench.BenchError, match="outside the DAC's sweep"):
        bench.static_fit(core, dac, "tt_1p20V_27C")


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


@pytest.mark.parametrize("deck", ["model_blocks.spice", "model_top.spice"])
def test_flatten_inlines_the_project_includes(deck):
    lines = spice.flatten(ROOT / "bench" / deck)
    assert lines[0].startswith("model_")
    assert not any("$ROOT" in line for line in lines)
    assert any(line.startswith(".subckt photodiode") for line in lines)


def test_top_deck_reads_the_record():
    lines = spice.flatten(ROOT / "bench" / "model_top.spice")
    assert ".include record.spice" in lines
    assert any(line.startswith(".subckt tr_top") for line in lines)


def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr
