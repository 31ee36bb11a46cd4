"""Reading what the benches write."""

import os
import sys

import numpy as np

from .measure import MeasurementError


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors against one scale.

    Returns the scale and a dict of the vectors by name."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number row") from None
    if not rows:
        raise MeasurementError(f"{path}: empty")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasurementError(f"{path}: expected {width} columns on every row")
    table = np.array(rows)
    scale = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], scale):
            raise MeasurementError(f"{path}: vectors do not share one scale")
    return scale, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasurementError("SIGNOFF_DIR is not set to a folder")
    return folder


def report(name, value, digits=6):
    if value is None or not np.isfinite(value):
        raise MeasurementError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.{digits}g}")


def list_table(comment, rows, widths=None):
    """A reStructuredText list-table under a comment line, the first row as its header."""
    text = [f".. {comment}", "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for row in rows:
        text.append("   * - " + (row[0] or " "))
        text += ["     - " + (cell or " ") for cell in row[1:]]
    return "\n".join(text) + "\n"


def read_list_table(path):
    """The comment and rows (header first) of a list-table that list_table wrote; blank cells read ""."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith(".. ") or lines[0].startswith(".. list-table::"):
        raise MeasurementError(f"{path}: no comment line above the table")
    rows = []
    for line in lines[1:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):])
        elif line.strip() and not line.startswith((".. list-table::", "   :")):
            raise MeasurementError(f"{path}: unparsed line: {line}")
    rows = [[cell.strip() for cell in row] for row in rows]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise MeasurementError(f"{path}: rows differ in length from the header")
    return lines[0][3:], rows


def write_command(program, usage, choose):
    """Write the text that choose() gives to its output file: choose returns (text, output), or None
    for arguments it does not take (exit 2, with the usage); a MeasurementError exits 1 and writes nothing."""
    try:
        chosen = choose()
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    if chosen is None:
        print(usage.strip(), file=sys.stderr)
        return 2
    text, output = chosen
    with open(output, "w") as handle:
        handle.write(text)
    return 0
