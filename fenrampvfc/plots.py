"""Datasheet curves as small PNGs.

Usage: python3 -m fenrampvfc.plots STARTUP_RUN_FOLDER RECORDS_FOLDER OUTPUT_FOLDER
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .data import read_wrdata  # noqa: E402
from .measure import MeasurementError  # noqa: E402
from .post import STARTUP_VECTORS  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100


def read_csv(path, columns):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in columns):
        raise MeasurementError(f"{path}: expected the columns {', '.join(columns)}")
    try:
        return {column: np.array([float(row[column]) for row in rows]) for column in columns}
    except ValueError:
        raise MeasurementError(f"{path}: not a number in a column") from None


def trim_code(vectors, level):
    """The code on TRIM[4:0] at every time point."""
    code = np.zeros(len(vectors["trim0"]), dtype=int)
    for bit in range(5):
        code += (vectors[f"trim{bit}"] > level).astype(int) << bit
    return code


def finish(figure, target, *axes):
    for each in axes:
        each.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def transfer(records, target):
    data = read_csv(os.path.join(records, "transfer_tt.csv"), ["fraction", "frequency_hz", "deviation_pct_fs"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(100 * data["fraction"], data["frequency_hz"] / 1e3, ".-", markersize=3)
    upper.set_ylabel("FOUT (kHz)")
    lower.plot(100 * data["fraction"], data["deviation_pct_fs"], ".-", markersize=3, color="tab:red")
    lower.set_ylabel("INL (%FS)")
    lower.set_xlabel("input (% of full scale)")
    finish(figure, target, upper, lower)


def temperature(records, target):
    data = read_csv(os.path.join(records, "temperature.csv"), ["temp_c", "fs_mhz"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data["temp_c"], data["fs_mhz"], "o-")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("full-scale FOUT (MHz)")
    finish(figure, target, axes)


def calibration(run, target):
    points, vectors = read_wrdata(os.path.join(run, "startup.txt"), STARTUP_VECTORS)
    level = 0.5 * float(np.max(vectors["vddl"]))

    # the bits settle a few ns apart, so the code is read on a 10 ns grid and a median over
    # 50 ns drops the passing codes
    times = np.arange(points[0], points[-1], 10e-9)
    index = np.searchsorted(points, times, side="right") - 1
    raw = trim_code(vectors, level)[index]
    code = np.array([int(np.median(raw[max(0, i - 2):i + 3])) for i in range(len(raw))])
    done = (vectors["done"] > level)[index]
    if not done.any():
        raise MeasurementError(f"{run}: DONE never rises")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(1e6 * times, code, where="post")
    rise = 1e6 * times[np.argmax(done)]
    axes.axvline(rise, color="tab:green", linestyle="--")
    axes.text(rise, 1, " DONE", color="tab:green")
    axes.set_xlim(0, rise + 10)
    axes.set_ylim(-1, 32)
    axes.set_xlabel("time (us), EN rising at 2 us")
    axes.set_ylabel("TRIM[4:0]")
    finish(figure, target, axes)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, records, output = argv[1:]
    os.makedirs(output, exist_ok=True)
    calibration(run, os.path.join(output, "calibration_search.png"))
    transfer(records, os.path.join(output, "transfer.png"))
    temperature(records, os.path.join(output, "temperature.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
