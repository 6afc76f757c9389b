import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, spice

ROOT = Path(__file__).resolve().parent.parent


def prelude(drift):
    """A transient's dark prelude whose code-63 slot still moves by `drift` volts over its last 2 us."""
    time = np.linspace(0, bench.LIGHT_ON, 11001)
    vout = np.full(time.size, 0.15)
    for code, end in bench.DARK_SLOTS:
        start = end - 10e-6
        inside = (time > start) & (time <= end)
        vout[inside] = 0.15 + 1.5e-3 * (code - 32)
        if code == 63:
            vout[inside] += drift * (time[inside] - start) / 2e-6
    return {"time": time, "v(vout)": vout}


def test_settled_dark_levels():
    assert bench.dark_levels(prelude(0.0)) == pytest.approx([0.15, 0.102, 0.1965, 0.15])


def test_drifting_dark_level_is_refused():
    with pytest.raises(bench.BenchError, match="code 63 still moves 0.4 mV"):
        bench.dark_levels(prelude(0.4e-3))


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


def test_flatten_inlines_the_project_includes(tmp_path):
    lines = spice.flatten(ROOT / "bench" / "model_blocks.spice")
    assert lines[0].startswith("model:")
    assert not any("$ROOT" in line for line in lines)
    assert any(line.startswith(".subckt photodiode") for line in lines)
    assert any(line.startswith(".include photocurrent.spice") for line in lines)


def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr
