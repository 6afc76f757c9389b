import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasError
from meas.raw import RawError, match_name, read_raw

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
from rawwrite import write_raw  # noqa: E402

IPH = np.linspace(0, 20e-6, 21)


def test_ascii_file_with_bare_names():
    rec = read_raw(CASES / "dc_line.raw", ["iph", "v(vout)", "VOUT", "I(IPH)"])
    assert rec["iph"] == pytest.approx(IPH, abs=1e-15)
    assert rec["v(vout)"] == pytest.approx(0.25 + 15e3 * IPH, abs=1e-12)
    assert rec["VOUT"] is not None and rec["I(IPH)"] is not None


def test_binary_file_with_typed_names():
    rec = read_raw(CASES / "dc_bow.raw", ["iph", "vout", "V(Vout)", "i(i-sweep)"])
    u = IPH / 20e-6
    assert rec["iph"] == pytest.approx(IPH, abs=1e-15)
    assert rec["vout"] == pytest.approx(0.2 + 15e3 * IPH + 0.003 * u**2, abs=1e-12)
    assert rec["V(Vout)"] == pytest.approx(rec["vout"])


def test_transient_file():
    rec = read_raw(CASES / "psrr_tone.raw", ["time", "v(vdd)", "vpd"])
    t = rec["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(56e-6)
    assert np.all(np.diff(t) > 0)
    assert rec["v(vdd)"] == pytest.approx(1.2 + 10e-3 * np.sin(2 * np.pi * 100e3 * t + 0.3), abs=1e-12)
    assert rec["vpd"] == pytest.approx(0.35 + 3e-3 * np.sin(2 * np.pi * 100e3 * t - 0.5), abs=1e-12)


def test_voltage_and_current_of_one_name_stay_apart(tmp_path):
    path = tmp_path / "both.raw"
    t = np.linspace(0, 1e-6, 11)
    write_raw(path, {"time": ("time", t), "v(vdd)": ("voltage", 1.2 + 0 * t), "i(vdd)": ("current", -5e-5 + 0 * t)})
    rec = read_raw(path, ["v(vdd)", "i(vdd)", "V(VDD)"])
    assert rec["v(vdd)"] == pytest.approx(1.2)
    assert rec["i(vdd)"] == pytest.approx(-5e-5)
    with pytest.raises(RawError, match="ambiguous"):
        read_raw(path, ["vdd"])


def test_match_name_rules():
    names = ["time", "v(vout)", "i(ibias)", "vref"]
    assert match_name("VOUT", names) == "v(vout)"
    assert match_name("v(vref)", names) == "vref"
    assert match_name("ibias", names) == "i(ibias)"
    with pytest.raises(RawError, match="not found"):
        match_name("v(ibias)", names)           # a voltage request never takes a current
    with pytest.raises(RawError, match="not found"):
        match_name("i(vout)", names)
    with pytest.raises(RawError, match="not found"):
        match_name("vou", names)


BAD = {
    "empty.raw": "empty",
    "truncated_bin.raw": "unreadable",
    "truncated_asc.raw": "unreadable",
    "truncated_header.raw": "no plot",
    "garbled_header.raw": "unreadable",
    "garbled_values.raw": "unreadable",
    "nan.raw": "not finite",
    "two_plots.raw": "2 plots",
    "missing.raw": "no such",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_files_raise_clear_errors(name):
    with pytest.raises(RawError, match=BAD[name]) as err:
        read_raw(CASES / name, ["iph", "v(vout)"])
    assert name in str(err.value)
    assert isinstance(err.value, MeasError)


def test_missing_vector_and_too_few_points():
    with pytest.raises(RawError, match="'iph' not found; the file holds time, v"):
        read_raw(CASES / "psrr_tone.raw", ["iph"])
    with pytest.raises(RawError, match="2 points, at least 3"):
        read_raw(CASES / "dc_two.raw", ["iph", "vout"], min_points=3)
    assert len(read_raw(CASES / "dc_two.raw", ["iph"])["iph"]) == 2


def test_cases_are_small_and_say_where_they_come_from():
    for path in CASES.glob("*.raw"):
        assert path.stat().st_size < 50_000, path.name
        head = path.read_bytes()[:200].decode("ascii", "replace")
        if path.stat().st_size:
            assert "make_cases.py" in head or "rawwrite.py" in head or "nan:" in head, path.name


def test_small_signal_sweep_reads_complex_only_when_asked(tmp_path):
    # An RC low pass of 1 kohm and 159.15 nF: its pole is at 1 kHz, where the output is (1 - j)/2.
    deck = tmp_path / "rc.cir"
    deck.write_text("rc: low pass with its pole at 1 kHz\nvin in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 159.155n\n"
                    ".control\nac lin 3 500 1.5k\nwrite rc.raw v(out)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rec = read_raw(tmp_path / "rc.raw", ["frequency", "v(out)"], complex_ok=True)
    assert rec["frequency"].real == pytest.approx([500, 1000, 1500])
    assert rec["v(out)"].dtype == np.complex128
    assert rec["v(out)"][1] == pytest.approx(0.5 - 0.5j, abs=1e-4)
    with pytest.raises(RawError, match="is complex"):
        read_raw(tmp_path / "rc.raw", ["v(out)"])
    frequency = read_raw(tmp_path / "rc.raw", ["frequency"])["frequency"]
    assert frequency.dtype == np.float64 and frequency[0] == pytest.approx(500)
