import pytest

from meas.crossings_table import ends_table, main, margin_pct, worst, worst_table
from meas.datasheet_table import values_of

CONFIG = """[[spec]]
name = "span"
figure = "frontend.span_mv"
min = 200
unit = "mV"

[[spec]]
name = "offset"
figure = "frontend.offset_cal_mv"
min = -10
max = 10
unit = "mV"

[[spec]]
name = "raw"
figure = "frontend.raw_margin_cycles"
min = 0

[[spec]]
name = "stretch"
figure = "psrr.psrr_db"
min = 34
stretch = true
"""

VALUES = """row,where,value,unit,netlist
span,ff_1p08V_0C,198.0,mV,schematic
span,ss_1p08V_85C,310.0,mV,schematic
offset,ff_1p08V_0C,-9.7,mV,schematic
offset,ss_1p08V_85C,9.0,mV,schematic
raw,ff_1p08V_85C,1,,schematic
raw,ss_1p08V_85C,6,,schematic
stretch,ss_1p08V_0C_bcs,33.4,dB,schematic
stretch,tt_1p20V_0C,35.0,dB,schematic
"""


def test_margin_against_each_limit():
    assert margin_pct(220.0, {"min": 200}) == pytest.approx(10.0)
    assert margin_pct(9.0, {"min": -10, "max": 10}) == pytest.approx(10.0)
    assert margin_pct(-9.5, {"min": -10, "max": 10}) == pytest.approx(5.0)
    assert margin_pct(3, {"min": 0}) is None


def test_worst_in_either_order():
    pairs = [("a", -9.7), ("b", 9.0)]
    row = {"min": -10, "max": 10}
    assert worst(pairs, row) == ("a", -9.7)
    assert worst(pairs[::-1], row) == ("a", -9.7)
    assert worst([("a", 6), ("b", 1)], {"min": 0}) == ("b", 1)
    assert worst([("b", 1), ("a", 6)], {"min": 0}) == ("b", 1)


def test_table_flags_misses_and_thin_margins(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "v.csv").write_text(VALUES)
    lines = worst_table(tmp_path / "c.toml", values_of(tmp_path / "v.csv")).splitlines()
    assert lines[2] == "| span | at least 200 | 198 mV | ff_1p08V_0C | -1.0 % | 198 to 310 (2 runs) | missed |"
    assert lines[3] == ("| offset | at least -10, at most 10 | -9.7 mV | ff_1p08V_0C | 3.0 % | -9.7 to 9 (2 runs) "
                        "| under 5 % |")
    assert lines[4] == "| raw | at least 0 | 1  | ff_1p08V_85C | - | 1 to 6 (2 runs) |  |"
    assert lines[5].endswith("| missed (stretch) |")


def test_ends_table_keeps_at_points_apart(tmp_path):
    (tmp_path / "v.csv").write_text(VALUES + "span,ff_1p08V_0C code=3,201.0,mV,schematic\n")
    lines = ends_table(values_of(tmp_path / "v.csv"), ["ff_1p08V_0C", "tt_1p20V_27C"], ["span"]).splitlines()
    assert lines[2] == "| ff_1p08V_0C | 198 / 201 |"
    assert lines[3] == "| tt_1p20V_27C | not run |"


def test_missing_or_empty_values_fail(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    with pytest.raises(SystemExit, match="no values.csv"):
        main([str(tmp_path / "c.toml"), str(tmp_path / "nothing.csv")])
    (tmp_path / "v.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit, match="no values"):
        main([str(tmp_path / "c.toml"), str(tmp_path / "v.csv")])
    (tmp_path / "v.csv").write_text(VALUES.replace("198.0", "198x"))
    with pytest.raises(SystemExit, match="no number"):
        main([str(tmp_path / "c.toml"), str(tmp_path / "v.csv")])


def test_a_later_run_replaces_its_rows(tmp_path, capsys):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "v.csv").write_text(VALUES)
    (tmp_path / "rerun.csv").write_text("row,where,value,unit,netlist\nspan,ff_1p08V_0C,221.0,mV,schematic\n")
    main([str(tmp_path / "c.toml"), str(tmp_path / "v.csv"), str(tmp_path / "rerun.csv")])
    out = capsys.readouterr().out
    assert "| span | at least 200 | 221 mV | ff_1p08V_0C | 10.5 % | 221 to 221 (1 runs) |  |" in out
    assert "| offset | at least -10, at most 10 | -9.7 mV |" in out
