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


FULLSCALE_LOG = "freq_mhz = 0.995\nvin_current_ua = {vin}\nvin_resistance_kohm = {rin}\nvmid_current_ua = -15.9\n" \
                "vmid_current_pp_ua = 19.8\nibias_v = {ibias}\n"


def spec_folder(root, runs):
    """A spec folder with a values.csv and, for each (bench, corner), a post.log."""
    root.mkdir()
    (root / "values.csv").write_text("row,where,value,unit,netlist\nduty_cycle,tt,49.4,%,x\n")
    for (bench, corner), text in runs.items():
        (root / bench / corner).mkdir(parents=True)
        (root / bench / corner / "post.log").write_text(text)
    return str(root / "values.csv")


def corner_runs(corners):
    runs = {}
    for index, corner in enumerate(corners):
        runs["fullscale", corner] = FULLSCALE_LOG.format(vin=16.2 + index, rin=50.5 - 4 * index, ibias=0.62 + 0.01 * index)
        runs["startup", corner] = f"done_us = 61.8\nvfs_current_ua = {16.0 + index}\n"
    return runs


def test_pin_loads_land_in_their_corners(tmp_path):
    values = spec_folder(tmp_path / "spec", corner_runs(["tt", "ss_hot"]))
    lines = datasheet.pin_table([values], ["tt", "ss_hot"])
    by_label = {line[0]: line[1:] for line in lines}
    assert by_label["VIN mean current"] == ["uA", "16.2", "17.2", "fullscale, 52 to 62 us"]
    assert by_label["VIN resistance to VMID"][1:3] == ["50.5", "46.5"]
    assert by_label["VIN source resistance for a 0.1 % gain error"][1:3] == ["50.5", "46.5"]
    assert by_label["VMID current, peak to peak"][1:3] == ["19.8", "19.8"]
    assert by_label["VFS mean current while SEL is high"][1:4] == ["16", "17", "startup, eight periods before DONE"]
    assert by_label["IBIAS pin voltage"][1:3] == ["0.62", "0.63"]


def test_pin_loads_from_two_folders(tmp_path):
    runs = corner_runs(["tt"])
    fullscale = spec_folder(tmp_path / "fullscale", {key: text for key, text in runs.items() if key[0] == "fullscale"})
    startup = spec_folder(tmp_path / "startup", {key: text for key, text in runs.items() if key[0] == "startup"})
    lines = datasheet.pin_table([fullscale, startup], ["tt"])
    assert [line[2] for line in lines] == ["16.2", "50.5", "50.5", "-15.9", "19.8", "16", "0.62"]


def test_pin_loads_missing_corner_fails(tmp_path):
    runs = corner_runs(datasheet.CORNERS)
    del runs["startup", "sf_cold"]
    values = spec_folder(tmp_path / "spec", runs)
    with pytest.raises(MeasurementError):
        datasheet.pin_table([values], datasheet.CORNERS)


def test_pin_loads_missing_figure_fails(tmp_path):
    runs = corner_runs(["tt"])
    runs["fullscale", "tt"] = runs["fullscale", "tt"].replace("ibias_v", "ibias")
    values = spec_folder(tmp_path / "spec", runs)
    with pytest.raises(MeasurementError):
        datasheet.pin_table([values], ["tt"])


def test_pin_loads_garbled_figure_fails(tmp_path):
    runs = corner_runs(["tt"])
    runs["startup", "tt"] = "vfs_current_ua = high\n"
    values = spec_folder(tmp_path / "spec", runs)
    with pytest.raises(MeasurementError):
        datasheet.pin_table([values], ["tt"])


def test_pin_loads_missing_log_fails(tmp_path):
    values = spec_folder(tmp_path / "spec", corner_runs(["tt"]))
    (tmp_path / "spec" / "startup" / "tt" / "post.log").unlink()
    with pytest.raises(MeasurementError):
        datasheet.pin_table([values], ["tt"])


def test_pin_loads_run_in_two_folders_fails(tmp_path):
    first = spec_folder(tmp_path / "first", corner_runs(["tt"]))
    second = spec_folder(tmp_path / "second", corner_runs(["tt"]))
    with pytest.raises(MeasurementError):
        datasheet.pin_table([first, second], ["tt"])


def test_pins_command(tmp_path):
    values = spec_folder(tmp_path / "spec", corner_runs(["tt"]))
    output = tmp_path / "pins.rst"
    assert datasheet.main(["datasheet", "pins", "--corners", "tt", values, "run X", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. generated by python3 -m fenrampvfc.datasheet pins from run X; do not edit")
    assert "     - 50.5\n" in text


# an unknown corner, no values.csv, and every corner by default where only tt ran
@pytest.mark.parametrize("arguments", [["--corners", "tt,fast"], ["--corners", "tt"], []])
def test_pins_command_bad_arguments_fail(tmp_path, arguments):
    values = spec_folder(tmp_path / "spec", corner_runs(["tt"]))
    output = tmp_path / "pins.rst"
    rest = [values, "run X", str(output)] if arguments != ["--corners", "tt"] else [str(output)]
    assert datasheet.main(["datasheet", "pins"] + arguments + rest) == 1
    assert not output.exists()


def test_pins_command_missing_values_fails(tmp_path):
    spec_folder(tmp_path / "spec", corner_runs(["tt"]))
    assert datasheet.main(["datasheet", "pins", "--corners", "tt", str(tmp_path / "none.csv"), "run X",
                           str(tmp_path / "pins.rst")]) == 1


def rows_config(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "inl"\nfigure = "linearity.inl_pct"\nmax = 0.5\n'
                   'unit = "%FS"\n\n[[spec]]\nname = "loop_stability"\nfigure = "loop.phase_margin_deg"\nmin = 45\n'
                   'unit = "deg"\n')
    config = write(tmp_path / "config.toml", "")
    return limits, config


def rows_table(tmp_path, limits, config):
    values = write(tmp_path / "values.csv", "row,where,value\n" + "".join(
        f"inl,{corner},0.1{index},%FS\nloop_stability,{corner},7{index},deg\n"
        for index, corner in enumerate(datasheet.CORNERS)))
    output = tmp_path / "rows.rst"
    assert datasheet.main(["datasheet", limits, config, values, "run A", str(output)]) == 0
    return output


def corner_values(tmp_path, row, figures):
    paths = []
    for corner, figure in figures.items():
        paths.append(write(tmp_path / f"{corner}.csv", f"row,where,value,unit,netlist\n{row},{corner},{figure},x,y\n"))
    return paths


def test_update_replaces_one_row(tmp_path):
    limits, config = rows_config(tmp_path)
    output = rows_table(tmp_path, limits, config)
    before = output.read_text()
    paths = corner_values(tmp_path, "inl", {corner: 0.3 for corner in datasheet.CORNERS})
    assert datasheet.main(["datasheet", "--update", "inl", limits, config] + paths + ["run B", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. generated by python3 -m fenrampvfc.datasheet from run A, the inl row from run B; "
                           "do not edit\n")
    assert text.count("     - 0.3\n") == 5
    assert text.split("   * - loop_stability")[1] == before.split("   * - loop_stability")[1]


def test_update_needs_every_corner_that_had_a_figure(tmp_path):
    limits, config = rows_config(tmp_path)
    output = rows_table(tmp_path, limits, config)
    before = output.read_text()
    paths = corner_values(tmp_path, "inl", {corner: 0.3 for corner in datasheet.CORNERS[:4]})
    assert datasheet.main(["datasheet", "--update", "inl", limits, config] + paths + ["run B", str(output)]) == 1
    assert output.read_text() == before


def test_update_refuses_a_corner_given_twice(tmp_path):
    limits, config = rows_config(tmp_path)
    output = rows_table(tmp_path, limits, config)
    first = corner_values(tmp_path, "inl", {corner: 0.3 for corner in datasheet.CORNERS})
    (tmp_path / "again").mkdir()
    second = corner_values(tmp_path / "again", "inl", {"tt": 0.2})
    assert datasheet.main(["datasheet", "--update", "inl", limits, config] + first + second
                          + ["run B", str(output)]) == 1


def test_update_refuses_an_unknown_row_or_table(tmp_path):
    limits, config = rows_config(tmp_path)
    output = rows_table(tmp_path, limits, config)
    paths = corner_values(tmp_path, "jitter", {"tt": 300})
    with pytest.raises(MeasurementError):
        datasheet.update(str(output), "jitter", datasheet.read_rows(limits, config),
                         datasheet.read_values_apart(paths), "run B")
    pins = write(tmp_path / "pins.rst", ".. generated by python3 -m fenrampvfc.datasheet pins from run X; do not edit\n")
    with pytest.raises(MeasurementError):
        datasheet.update(pins, "inl", datasheet.read_rows(limits, config), datasheet.read_values_apart(paths), "run B")
