import json
from pathlib import Path

import pytest

from model import params

CASES = Path(__file__).resolve().parent / "cases"


def test_good_file_loads():
    p = params.load(CASES / "model_params.json")
    assert p.corner == "tt_1p20V_27C"
    assert p.transresistance_ohm == 12260.0
    assert p.nonlinearity == (-0.04, 0.03)


def test_round_trip(tmp_path):
    p = params.load(CASES / "model_params.json")
    params.save(p, tmp_path / "p.json", notes={"run": "test"})
    assert params.load(tmp_path / "p.json") == p


@pytest.mark.parametrize("name, words", [
    ("model_params_garbled.json", ["model_params_garbled.json", "not valid JSON"]),
    ("model_params_missing.json", ["model_params_missing.json", "'dac_lsb_a'", "missing"]),
    ("model_params_text.json", ["model_params_text.json", "'pole_hz'", "not a number"]),
    ("no_such_params.json", ["no_such_params.json", "no such parameter file"]),
])
def test_bad_file_names_file_and_key(name, words):
    with pytest.raises(params.ParamError) as caught:
        params.load(CASES / name)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("key, value, words", [
    ("transresistance_ohm", None, "not a number"),
    ("transresistance_ohm", True, "not a number"),
    ("transresistance_ohm", -12e3, "must be positive"),
    ("noise_corner_hz", -1.0, "must not be negative"),
    ("fall_slew_v_s", 0.0, "must be positive"),
    ("fall_slew_v_s", "0.2 V/us", "not a number"),
    ("nonlinearity", [], "not a list of numbers"),
    ("nonlinearity", [0.1, "x"], "'nonlinearity[1]'"),
    ("supply_denominator", [2.0, 1.0], "must start with 1"),
])
def test_bad_values(tmp_path, key, value, words):
    data = json.loads((CASES / "model_params.json").read_text())
    data[key] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParamError, match="bad.json") as caught:
        params.load(path)
    assert words in str(caught.value)


def test_parameters_without_the_slew_rate_are_refused(tmp_path):
    data = json.loads((CASES / "model_params.json").read_text())
    del data["fall_slew_v_s"]
    (tmp_path / "old.json").write_text(json.dumps(data))
    with pytest.raises(params.ParamError, match="'fall_slew_v_s' is missing"):
        params.load(tmp_path / "old.json")


def test_not_finite(tmp_path):
    text = (CASES / "model_params.json").read_text().replace('"pair_q": 0.5', '"pair_q": NaN')
    (tmp_path / "nan.json").write_text(text)
    with pytest.raises(params.ParamError, match="'pair_q' is not finite"):
        params.load(tmp_path / "nan.json")


def test_not_an_object(tmp_path):
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(params.ParamError, match="expected an object"):
        params.load(tmp_path / "list.json")
