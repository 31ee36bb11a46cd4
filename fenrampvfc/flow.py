"""Figures of the routed calibration logic from the OpenROAD flow's metrics."""

import json
import math
import sys
from pathlib import Path


class FlowReportError(ValueError):
    pass


# metrics of the finish stage, read on the routed database with its extracted parasitics
SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"
DIE_AREA = "finish__design__die__area"
CELL_AREA = "finish__design__instance__area__stdcell"
TIMING_VIOLATIONS = (
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)
ROUTE_VIOLATIONS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def _load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from error
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no table of metrics")
    return metrics


def _number(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{source}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FlowReportError(f"{source}: {key} is {value}")
    return float(value)


def _count(metrics, key, source):
    value = _number(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{source}: {key} is {value}, not a count")
    return int(value)


def figures(finish_metrics, route_metrics, source="flow"):
    """Slacks, violations and areas from the finish and detailed-route metrics."""
    violations = sum(_count(finish_metrics, key, source) for key in TIMING_VIOLATIONS)
    violations += sum(_count(route_metrics, key, source) for key in ROUTE_VIOLATIONS)
    setup = _number(finish_metrics, SETUP_SLACK, source)
    hold = _number(finish_metrics, HOLD_SLACK, source)
    # a negative slack is a violation even where the flow's own count missed it
    violations += (setup < 0) + (hold < 0)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": violations,
        "area_um2": _number(finish_metrics, DIE_AREA, source),
        "cell_area_um2": _number(finish_metrics, CELL_AREA, source),
    }


def read(log_dir):
    log_dir = Path(log_dir)
    return figures(_load(log_dir / "6_report.json"), _load(log_dir / "5_2_route.json"), str(log_dir))


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m fenrampvfc.flow LOG_DIR", file=sys.stderr)
        return 2
    try:
        result = read(argv[0])
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
