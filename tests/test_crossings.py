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


def write_runs(folder, bench, figures):
    for corner in crossings.CORNERS:
        items = ", ".join(f"{name}={value}" for name, value in figures.items())
        write(folder, f"{bench}-{corner}.log", f"{bench} {corner}: {items}\nrow, met\n")


def test_update_replaces_one_bench(tmp_path):
    old = tmp_path / "old"
    old.mkdir()
    write_runs(old, "jitter", {"jitter_ps": 213.0, "jitter_start_shift_pct": 0.4})
    write_runs(old, "loop", {"phase_margin_deg": 75.0, "overshoot_pct": 0.0})
    table = tmp_path / "table.rst"
    table.write_text(crossings.render(crossings.table(str(old)), "aaaaaaa"))
    new = tmp_path / "new"
    new.mkdir()
    write_runs(new, "jitter", {"jitter_ps": 520.0, "jitter_start_shift_pct": 0.001})
    assert crossings.main(["crossings", "--update", "jitter", str(new), "bbbbbbb", str(table)]) == 0
    comment, rows = crossings.read_table(str(table))
    assert comment.endswith("commit aaaaaaa; the jitter rows from the runs of make crossings on commit bbbbbbb")
    rows = {row[0]: row for row in rows}
    assert rows["jitter, ``jitter_ps``"][2:6] == ["520"] * 4
    assert rows["jitter, ``jitter_ps``"][6] == "at most 500 (jitter), not met at ff_hot, ss_bcs_hot, ss_bcs_cold, ff_wcs_cold"
    assert rows["loop, ``phase_margin_deg``"][2:7] == ["75"] * 4 + ["at least 45 (loop_stability), met"]
    assert rows["opamp, ``phase_margin_deg``"][2:6] == ["not run"] * 4


def test_update_needs_every_crossing(tmp_path):
    write_runs(tmp_path, "jitter", {"jitter_ps": 213.0})
    table = tmp_path / "table.rst"
    table.write_text(crossings.render(crossings.table(str(tmp_path)), "aaaaaaa"))
    before = table.read_text()
    (tmp_path / "jitter-ff_hot.log").unlink()
    assert crossings.main(["crossings", "--update", "jitter", str(tmp_path), "bbbbbbb", str(table)]) == 1
    assert table.read_text() == before


def test_update_refuses_a_garbled_table(tmp_path):
    write_runs(tmp_path, "jitter", {"jitter_ps": 213.0})
    table = tmp_path / "table.rst"
    table.write_text(crossings.render(crossings.table(str(tmp_path)), "aaaaaaa") + "stray text\n")
    with pytest.raises(MeasurementError):
        crossings.update(str(tmp_path), "jitter", "bbbbbbb", str(table))
    table.write_text(".. another table\n")
    with pytest.raises(MeasurementError):
        crossings.read_table(str(table))


def test_update_needs_every_figure(tmp_path):
    write_runs(tmp_path, "jitter", {"jitter_ps": 213.0, "jitter_start_shift_pct": 0.4})
    table = tmp_path / "table.rst"
    table.write_text(crossings.render(crossings.table(str(tmp_path)), "aaaaaaa"))
    before = table.read_text()
    write(tmp_path, "jitter-ss_bcs_cold.log", "jitter ss_bcs_cold: jitter_ps=300.0\nrow, met\n")
    assert crossings.main(["crossings", "--update", "jitter", str(tmp_path), "bbbbbbb", str(table)]) == 1
    assert table.read_text() == before
