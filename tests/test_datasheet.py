import pytest

from fenrampvfc import datasheet
from fenrampvfc.measure import MeasurementError

ROWS = [{"name": "inl", "figure": "linearity.inl_pct", "max": 0.5, "unit": "%FS"},
        {"name": "loop_stability", "figure": "loop.phase_margin_deg", "min": 45, "unit": "deg"},
        {"name": "model_inl_64", "figure": "model.inl64_pct", "max": 0.2, "unit": "%FS", "stretch": True}]


def write(path, text):
    path.write_text(text)
    return str(path)


def test_values_land_in_their_corners(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv",
                                         "row,where,value,unit,netlist\ninl,ss_cold,0.14,%FS,x\ninl,tt,0.07,%FS,x\n"))
    lines = datasheet.table(ROWS[:1], values)
    assert lines[0][:4] == ["inl", "at most 0.5 %FS", "0.07", ""]
    assert lines[0][4] == "0.14"
    assert lines[0][-1] == "extracted core"


def test_limits_read_both_ways():
    assert datasheet.limit_text(ROWS[1]) == "at least 45"
    assert datasheet.limit_text({"name": "x", "min": -1.5, "max": 1.5}) == "-1.5 to 1.5"
    assert datasheet.limit_text(ROWS[2]) == "at most 0.2 (stretch)"


def test_row_without_figure_says_not_run(tmp_path):
    lines = datasheet.table(ROWS[1:2], {})
    assert lines[0][2] == "not run"


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(write(tmp_path / "values.csv", "row,where,value\ninl,tt,low\n"))


def test_missing_columns_fail(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(write(tmp_path / "values.csv", "row,value\ninl,0.1\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(str(tmp_path / "none.csv"))


def test_unknown_bench_fails():
    with pytest.raises(MeasurementError):
        datasheet.table([{"name": "x", "figure": "other.y", "max": 1}], {})


def test_statistic_bounds_both_shown(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv",
                                         'row,where,value\nmean_offset,"tt, 3sigma of 30 samples",14.15,\n'
                                         'mean_offset,"tt, 3sigma of 30 samples",2.42,\n'))
    lines = datasheet.table([{"name": "mean_offset", "figure": "mismatch.mean_offset_mv", "min": -20, "max": 20}],
                            values)
    assert lines[0][2] == "2.42 to 14.15 (tt, 3sigma of 30 samples)"
