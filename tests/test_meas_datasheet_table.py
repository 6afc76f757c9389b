import pytest

from meas.datasheet_table import spread, table, values_of

CONFIG = """include = "{limits}"

[[spec]]
name = "gain"
figure = "dc.gain"
min = 10
unit = "kohm"
about = "Gain"

[[spec]]
name = "margin"
figure = "compos.offset_mv"
max = 1.7
statistic = "sigma"
about = "Offset"
"""

LIMITS = """[[spec]]
name = "span"
figure = "frontend.span_mv"
min = 200
about = "Span"
"""

VALUES = """row,where,value,unit,netlist
span,tt_1p20V_27C,240.5,mV,schematic
span,ss_1p08V_0C,247.9,mV,schematic
span,ff_1p32V_85C,255.4,mV,schematic
gain,ff_1p32V_85C,12.8,kohm,schematic
gain,tt_1p20V_27C code=3,11.9,kohm,schematic
gain,tt_1p20V_27C code=60,12.1,kohm,schematic
gain,ss_1p08V_0C,12.3,kohm,schematic
"""


def test_least_and_greatest_in_either_order():
    pairs = [("ss_1p08V_0C", 3.0), ("tt_1p20V_27C", 2.0), ("ff_1p32V_85C", 5.0)]
    assert spread(pairs) == ("2", "2", "5")
    assert spread(pairs[::-1]) == ("2", "2", "5")


def test_typical_column_is_a_range_of_the_typical_corner():
    pairs = [("tt_1p20V_27C code=60", 12.1), ("ff_1p32V_85C", 12.8), ("tt_1p20V_27C code=3", 11.9)]
    assert spread(pairs) == ("11.9", "11.9 to 12.1", "12.8")
    assert spread([("ss_1p08V_0C", 1.0)]) == ("1", "-", "1")


def test_table_holds_every_row_with_its_limit_and_source(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    (tmp_path / "values.csv").write_text(VALUES)
    lines = table(config, [("run", values_of(tmp_path / "values.csv"))]).splitlines()
    assert lines[2] == "| Span | `span` | ≥ 200 |  | all four blocks extracted | 240.5 / 240.5 / 255.4 |"
    assert lines[3] == "| Gain | `gain` | ≥ 10 | kohm | all four blocks extracted | 11.9 / 11.9 to 12.1 / 12.8 |"
    assert lines[4] == "| Offset | `margin` | sigma: ≤ 1.7 |  | comparator and bias extracted, a copy of the output stage | not run |"


def test_linearity_rows_name_the_code_they_are_read_at(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS + """
[[spec]]
name = "linearity_stretch"
figure = "dc.lin_pct_fs"
max = 0.5
stretch = true
about = "Stretch: deviation"
""")
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    lines = table(config, [("run", {})]).splitlines()
    assert lines[2].startswith("| Span | `span` |")
    assert lines[3].startswith("| Stretch: deviation, at trim code 32, half cell off | `linearity_stretch` | ≤ 0.5 (stretch) |")


def test_a_value_that_is_no_number_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("12.8", "12.8x"))
    with pytest.raises(SystemExit, match="no number"):
        values_of(tmp_path / "values.csv")


CROSSINGS = """row,where,value,unit,netlist
span,ff_1p08V_0C,214.2,mV,schematic
span,ss_1p08V_85C,331.0,mV,schematic
"""


def test_runs_joined_widen_least_and_greatest(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "crossings.csv").write_text(CROSSINGS)
    for order in ((tmp_path / "values.csv", tmp_path / "crossings.csv"),
                  (tmp_path / "crossings.csv", tmp_path / "values.csv")):
        values = values_of(*order)
        assert spread(values["span"]) == ("214.2", "240.5", "331")
        assert spread(values["gain"]) == ("11.9", "11.9 to 12.1", "12.8")


def test_a_joined_run_that_is_missing_fails(tmp_path):
    from meas.datasheet_table import main
    (tmp_path / "values.csv").write_text(VALUES)
    with pytest.raises(SystemExit, match="several joined"):
        main(["config.toml", f"run={tmp_path / 'values.csv'}+{tmp_path / 'nothing.csv'}"])
