import pytest

from fenrampvfc import crossings
from fenrampvfc.measure import MeasurementError


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_figures_from_first_line(tmp_path):
    path = write(tmp_path, "loop-ff_hot.log", "loop ff_hot: overshoot_pct=0.004, phase_margin_deg=75.1, "
                 "search_first=5e-06..6e-06\nrow loop_stability, met\n")
    figures = crossings.read_figures(path, "loop", "ff_hot")
    assert figures == {"overshoot_pct": 0.004, "phase_margin_deg": 75.1}


def test_missing_run_reads_none(tmp_path):
    assert crossings.read_figures(str(tmp_path / "none.log"), "loop", "ff_hot") is None


def test_failed_run_fails(tmp_path):
    path = write(tmp_path, "loop-ff_hot.log", "row loop_stability, not measured\n")
    with pytest.raises(MeasurementError):
        crossings.read_figures(path, "loop", "ff_hot")


def test_judge_names_each_miss_in_order():
    values = {"ff_hot": 0.69, "ss_bcs_hot": 0.2, "ss_bcs_cold": 0.51, "ff_wcs_cold": None}
    assert crossings.judge(values, (None, 0.5)) == "not met at ff_hot, ss_bcs_cold"
    assert crossings.judge(values, (0.1, None)) == "met"
    assert crossings.judge({"ff_hot": 44.0}, (45, None)) == "not met at ff_hot"
    assert crossings.judge({"ff_hot": None}, (45, None)) == "not run"
