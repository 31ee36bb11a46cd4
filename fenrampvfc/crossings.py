"""Write the crossings table from the runs of make crossings.

Usage: python3 -m fenrampvfc.crossings LOG_FOLDER COMMIT OUTPUT_RST
       python3 -m fenrampvfc.crossings --update BENCH LOG_FOLDER COMMIT OUTPUT_RST

--update rewrites only BENCH's rows of the table in OUTPUT_RST, from that bench's runs at every
crossing, and names those runs in the table's comment; the other rows stay as they were written.
"""

import os
import re
import sys

from .data import list_table, read_list_table, write_command
from .measure import MeasurementError

CORNERS = ["ff_hot", "ss_bcs_hot", "ss_bcs_cold", "ff_wcs_cold"]

# bench, figure, what was simulated, limit (low, high) or None, what the limit is
ENTRIES = [
    ("opamp", "phase_margin_deg", "extracted op-amp", (45, None), "opamp_stability"),
    ("opamp", "ugf_mhz", "extracted op-amp", (80, None), "op-amp budget"),
    ("ramp_check", "slope_mismatch_pct", "extracted op-amp, schematic ramp", (-2, 2), "ramp budget, slope_match"),
    ("schmitt_check", "hysteresis_ratio", "schematic", None, ""),
    ("schmitt_check", "delay_ns", "schematic", None, ""),
    ("shifters", "up_flips", "schematic", (1, 1), "up-shifter follows the logic"),
    ("shifters", "up_static_ua", "schematic", (None, 0.01), "no static current"),
    ("shifters", "down_delay_ns", "schematic", (None, 5), "down-shifter budget"),
    ("fullscale", "trim_code", "extracted core", None, ""),
    ("fullscale", "freq_mhz", "extracted core", None, ""),
    ("fullscale", "duty_pct", "extracted core", (48, 52), "duty_cycle"),
    ("fullscale", "td_ns", "extracted core", (None, 7), "td budget"),
    ("fullscale", "slope_mismatch_pct", "extracted core", (-2, 2), "slope_match"),
    ("fullscale", "mean_offset_mv", "extracted core", None, ""),
    ("fullscale", "supply_ma", "extracted core", (None, 1), "supply_current, judged at tt only"),
    ("jitter", "jitter_ps", "extracted op-amp, core in the search", (None, 500), "jitter"),
    ("jitter", "jitter_start_shift_pct", "extracted op-amp, core in the search", (-10, 10), "sweep start"),
    ("oscillator_drawn", "fs_freq_mhz", "extracted core", (0.98, 1.02), "fs_frequency_calibrated"),
    ("loop", "phase_margin_deg", "extracted core", (45, None), "loop_stability"),
    ("loop", "overshoot_pct", "extracted core", None, ""),
    ("low_input", "ve_ripple_mv", "extracted core", (None, 30), "low_input_ripple"),
    ("low_input", "inl_pct", "extracted core", (None, 0.5), "low_input_inl"),
    ("low_input", "first_edge_us", "extracted core", (None, 2), "zero_return_edge"),
    ("low_input", "freq_error_pct", "extracted core", (-0.5, 0.5), "zero_return_frequency"),
    ("low_input", "swing_margin_v", "extracted core", (0, None), "thresholds inside the op-amp's swing"),
]

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_figures(path, bench, corner):
    """The figures that a run printed on its first line, "BENCH CORNER: name=value, ..."."""
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        text = handle.read()
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise MeasurementError(f"{path}: no line of figures")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        name, _, value = item.partition("=")
        if NUMBER.match(value.strip()):
            figures[name.strip()] = float(value)
    return figures


def judge(values, limit):
    if limit is None:
        return ""
    low, high = limit
    missed = [corner for corner, value in values.items()
              if value is not None and ((low is not None and value < low) or (high is not None and value > high))]
    if missed:
        return "not met at " + ", ".join(missed)
    if all(value is None for value in values.values()):
        return "not run"
    return "met"


def limit_text(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"{low:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def bench_rows(folder, benches=None):
    rows = []
    for bench, figure, source, limit, label in ENTRIES:
        if benches is not None and bench not in benches:
            continue
        values = {}
        for corner in CORNERS:
            figures = read_figures(os.path.join(folder, f"{bench}-{corner}.log"), bench, corner)
            values[corner] = None if figures is None else figures.get(figure)
        verdict = judge(values, limit)
        rule = f"{limit_text(limit)} ({label}), {verdict}" if limit else ""
        cells = ["not run" if value is None else f"{value:.4g}" for value in values.values()]
        rows.append([f"{bench}, ``{figure}``", source] + cells + [rule])
    return rows


def table(folder):
    return bench_rows(folder)


HEADER = ["Bench, figure", "Source"] + CORNERS + ["Row or budget"]
WIDTHS = [26, 18, 9, 9, 9, 9, 20]
PREFIX = "generated by python3 -m fenrampvfc.crossings from "


def render(rows, commit):
    return list_table(f"{PREFIX}the runs of make crossings on commit {commit}", [HEADER] + rows, WIDTHS)


def read_table(path):
    """The comment and rows (header left out) of a table that render wrote."""
    comment, rows = read_list_table(path)
    if not comment.startswith(PREFIX) or rows[0] != HEADER:
        raise MeasurementError(f"{path}: not a table written by this module")
    return comment, rows[1:]


def update(folder, bench, commit, path):
    """The table in path with bench's rows from the runs in folder, which must cover every crossing."""
    for corner in CORNERS:
        if not os.path.isfile(os.path.join(folder, f"{bench}-{corner}.log")):
            raise MeasurementError(f"no run of {bench} at {corner} in {folder}")
    comment, rows = read_table(path)
    fresh = {row[0]: row for row in bench_rows(folder, {bench})}
    if not fresh:
        raise MeasurementError(f"{bench} has no entries in the crossings table")
    keys = [row[0] for row in rows]
    missing = [key for key in fresh if key not in keys]
    if missing:
        raise MeasurementError(f"{path}: no row {', '.join(missing)} to replace")
    unmeasured = [key for key, row in fresh.items() if "not run" in row]
    if unmeasured:
        raise MeasurementError(f"a run of {bench} printed no figure for {', '.join(unmeasured)}")
    rows = [fresh.get(row[0], row) for row in rows]
    comment += f"; the {bench} rows from the runs of make crossings on commit {commit}"
    return list_table(comment, [HEADER] + rows, WIDTHS)


def main(argv):
    def choose():
        if len(argv) == 6 and argv[1] == "--update":
            bench, folder, commit, output = argv[2:]
            return update(folder, bench, commit, output), output
        if len(argv) == 4:
            folder, commit, output = argv[1:]
            return render(table(folder), commit), output
        return None
    return write_command("crossings", __doc__, choose)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
