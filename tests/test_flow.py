import json

import pytest

from fenrampvfc import flow
from fenrampvfc.flow import FlowReportError


def finish(**changes):
    metrics = {
        "finish__timing__setup__ws": 4.63227,
        "finish__timing__hold__ws": 0.124144,
        "finish__timing__drv__setup_violation_count": 0,
        "finish__timing__drv__hold_violation_count": 0,
        "finish__timing__drv__max_slew": 0,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__design__die__area": 35225.7,
        "finish__design__instance__area__stdcell": 8562.15,
        "finish__flow__warnings__count": 15,
    }
    metrics.update(changes)
    return metrics


ROUTE = {"detailedroute__route__drc_errors__iter:0": 253, "detailedroute__route__drc_errors": 0,
         "detailedroute__antenna__violating__nets": 0}


def write(folder, finish_metrics, route_metrics=ROUTE):
    (folder / "6_report.json").write_text(json.dumps(finish_metrics))
    (folder / "5_2_route.json").write_text(json.dumps(route_metrics))
    return folder


def test_known_report(tmp_path):
    result = flow.read(write(tmp_path, finish()))
    assert result["setup_slack_ns"] == pytest.approx(4.63227)
    assert result["hold_slack_ns"] == pytest.approx(0.124144)
    assert result["violations"] == 0
    assert result["area_um2"] == pytest.approx(35225.7)
    assert result["cell_area_um2"] == pytest.approx(8562.15)


def test_setup_and_hold_not_swapped():
    result = flow.figures(finish(**{"finish__timing__setup__ws": 2.0, "finish__timing__hold__ws": 0.5}), ROUTE)
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (2.0, 0.5)


def test_negative_slack_counts_as_violation():
    result = flow.figures(finish(**{"finish__timing__hold__ws": -0.03}), ROUTE)
    assert result["hold_slack_ns"] == pytest.approx(-0.03)
    assert result["violations"] == 1


def test_violations_add_up():
    metrics = finish(**{"finish__timing__drv__max_fanout": 1, "finish__timing__drv__setup_violation_count": 2})
    route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 4}
    assert flow.figures(metrics, route)["violations"] == 10


def test_route_errors_of_early_iterations_ignored():
    assert flow.figures(finish(), ROUTE)["violations"] == 0


def test_missing_report_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps(ROUTE))
    with pytest.raises(FlowReportError):
        flow.read(tmp_path)


def test_garbled_report_fails(tmp_path):
    write(tmp_path, finish())
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 4.6')
    with pytest.raises(FlowReportError):
        flow.read(tmp_path)


@pytest.mark.parametrize("key", ["finish__timing__hold__ws", "finish__timing__drv__max_slew"])
def test_missing_figure_fails(key):
    metrics = finish()
    del metrics[key]
    with pytest.raises(FlowReportError):
        flow.figures(metrics, ROUTE)


def test_missing_antenna_count_fails():
    with pytest.raises(FlowReportError):
        flow.figures(finish(), {"detailedroute__route__drc_errors": 0})


@pytest.mark.parametrize("value", ["N/A", None, float("nan"), -1, 0.5])
def test_unreadable_count_fails(value):
    with pytest.raises(FlowReportError):
        flow.figures(finish(), {**ROUTE, "detailedroute__route__drc_errors": value})


def test_main_fails_on_missing_folder(tmp_path, capsys):
    assert flow.main([str(tmp_path / "absent")]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
