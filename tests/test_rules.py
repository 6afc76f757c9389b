import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
MAKE_CASES = ROOT / "tests" / "cases" / "make_rule_cases.py"

# EXPECTED VERDICTS: the rule that must be reported, or None for a clean layout
EXPECTED = {
    "lub_clean": None,
    "lub_inside": None,
    "lub_outside": "LU.b",
    "lub_touching": "LU.b",
    "lub_no_tie": "LU.b",
    "lub_in_nwell": None,
    "lub_diagonal_inside": None,
    "lub_diagonal_outside": "LU.b",
    "m1_clean": None,
    "m1_space_outside": "M1.e",
    "m1_width_at_limit": None,
    "m1_width_outside": "M1.e",
    "m1_run_at_limit": None,
    "m1_run_outside": "M1.e",
    "m1_overlap_at_limit": None,
    "m1_overlap_outside": "M1.e",
    "m1_huge_clean": None,
    "m1_huge_space_outside": "M1.f",
    "m1_huge_narrow_outside": "M1.f",
    "m1_huge_run_at_limit": None,
    "m1_huge_width_at_limit": None,
    "m1_huge_width_outside": "M1.f",
    "tm2_clean": None,
    "tm2_space_outside": "TM2.bR",
    "tm2_width_at_limit": None,
    "tm2_width_outside": "TM2.bR",
    "tm2_run_at_limit": None,
}
for metal in ("m2", "m3", "m4", "m5"):
    EXPECTED.update({
        f"{metal}_clean": None,
        f"{metal}_space_outside": "Mn.e",
        f"{metal}_width_at_limit": None,
        f"{metal}_run_at_limit": None,
        f"{metal}_huge_space_outside": "Mn.f",
    })
CASES = sorted(EXPECTED) + sorted(f"{name}_mirror" for name in EXPECTED)


def klayout_python():
    # The rule script runs on the machine's KLayout Python; a test that can't find it fails.
    python = os.environ.get("PYTHON_EXE")
    assert python and shutil.which(python), "PYTHON_EXE must name a Python with the klayout module"
    return python


def run_rules(*paths):
    return subprocess.run(
        [klayout_python(), str(RULES), *map(str, paths)], capture_output=True, text=True, timeout=120
    )


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([klayout_python(), str(MAKE_CASES), str(folder)], check=True, timeout=120)
    return folder


@pytest.fixture(scope="module")
def verdicts(cases):
    result = run_rules(*(cases / f"{name}.gds" for name in CASES))
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"rules: (PASS|FAIL) (\S+?)\.gds", line)
        if match:
            found[Path(match.group(2)).name] = match.group(1)
    return result, found


def test_generator_writes_exactly_the_expected_cases(cases):
    assert sorted(path.stem for path in cases.glob("*.gds")) == sorted(CASES)


def test_batch_exit_code_is_a_failure(verdicts):
    result, found = verdicts
    assert result.returncode == 1
    assert len(found) == len(CASES)


@pytest.mark.parametrize("name", CASES)
def test_case(verdicts, name):
    result, found = verdicts
    rule = EXPECTED[name.removesuffix("_mirror")]
    if rule is None:
        assert found[name] == "PASS"
        assert not [line for line in result.stdout.splitlines() if f"/{name}.gds:" in line]
    else:
        assert found[name] == "FAIL"
        reported = [line for line in result.stdout.splitlines() if f"/{name}.gds: " in line and ": FAIL" not in line]
        assert reported and all(f" {rule}: " in line for line in reported), reported


def test_clean_file_exits_zero(cases):
    result = run_rules(cases / "m1_clean.gds", cases / "lub_inside.gds")
    assert result.returncode == 0, result.stdout


def test_one_violation_fails_the_run(cases):
    result = run_rules(cases / "m1_clean.gds", cases / "lub_touching.gds")
    assert result.returncode == 1
    assert "FAIL" in result.stdout and "lub_touching" in result.stdout


def test_missing_file_fails(cases, tmp_path):
    result = run_rules(cases / "m1_clean.gds", tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds" in result.stdout and "can't read" in result.stdout


@pytest.mark.parametrize("content", [b"", b"not a layout\n"])
def test_unreadable_file_fails(tmp_path, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    result = run_rules(path)
    assert result.returncode == 2
    assert "can't read" in result.stdout


def test_truncated_file_fails(cases, tmp_path):
    data = (cases / "lub_clean.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    result = run_rules(path)
    assert result.returncode == 2


def test_no_argument_fails():
    result = run_rules()
    assert result.returncode != 0
