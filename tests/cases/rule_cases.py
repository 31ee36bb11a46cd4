#!/usr/bin/env python3
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


@dataclass
class Case:
    name: str
    shapes: list
    fails: set = field(default_factory=set)
    values: list = field(default_factory=list)
    miss: str = ""


def box(layer, x0, y0, x1, y1):
    return (layer, x0, y0, x1, y1)


def tie(x, y, size=1.0):
    return [box(ACTIV, x, y, x + size, y + size), box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def nplus(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1)]


def metal_pair(layer, width, gap, length, neighbour_width, neighbour_length=None):
    # a wide line from the origin and a neighbour above it, centred on its run
    neighbour_length = length if neighbour_length is None else neighbour_length
    start = (length - neighbour_length) / 2
    return [
        box(METALS[layer], 0, 0, length, width),
        box(METALS[layer], start, width + gap, start + neighbour_length, width + gap + neighbour_width),
    ]


def latchup_cases():
    # the tie spans 0..1 um on both axes
    return [
        Case("lu_far", tie(0, 0) + nplus(30, 0, 31, 1), {"LU.b"}, ["30.000 um to the nearest substrate tie"]),
        Case("lu_inside", tie(0, 0) + nplus(19.9, 0, 20.9, 1)),
        Case("lu_just_outside", tie(0, 0) + nplus(20.2, 0, 21.2, 1), {"LU.b"}, ["20.200 um"]),
        Case("lu_diagonal_inside", tie(0, 0) + nplus(14.6, 14.6, 15.1, 15.1)),
        Case("lu_diagonal_outside", tie(0, 0) + nplus(14.7, 14.7, 15.2, 15.2), {"LU.b"}, ["20.082 um"]),
        Case("lu_partial", tie(0, 0) + nplus(2, 0, 25, 1), {"LU.b"}, ["24.000 um to the nearest substrate tie"]),
        Case("lu_in_nwell", tie(0, 0) + nplus(30, 0, 31, 1) + [box(NWELL, 29, -1, 32, 2)]),
        Case("lu_no_tie", nplus(0, 0, 1, 1), {"LU.b"}, ["no substrate tie"]),
        Case("lu_tie_in_nwell", tie(0, 0) + [box(NWELL, -1, -1, 2, 2)] + nplus(5, 0, 6, 1), {"LU.b"}),
    ]


def spacing_cases():
    cases = [
        Case("m1e_fail", metal_pair("Metal1", 0.5, 0.20, 5, 0.16), {"M1.e"}, ["space 0.200 um"]),
        Case("m1e_space_ok", metal_pair("Metal1", 0.5, 0.22, 5, 0.16)),
        Case("m1e_narrow_ok", metal_pair("Metal1", 0.30, 0.20, 5, 0.16)),
        Case("m1e_run_ok", metal_pair("Metal1", 0.5, 0.20, 5, 0.16, 1.0)),
        Case("m1e_run_fail", metal_pair("Metal1", 0.5, 0.20, 5, 0.16, 1.1), {"M1.e"}),
        Case("m1e_both_wide", metal_pair("Metal1", 0.5, 0.20, 5, 0.5), {"M1.e"}, ["M1.e: 1 violations"]),
        Case("m1e_step_ok", [box(METALS["Metal1"], 0, 0, 5, 1), box(METALS["Metal1"], 5, 0, 10, 0.16)]),
        Case("m1e_tee_ok", [box(METALS["Metal1"], 0, 0, 10, 1), box(METALS["Metal1"], 5, 1, 5.16, 6)]),
        Case("m3e_space_ok", metal_pair("Metal3", 0.5, 0.24, 5, 0.2)),
        Case("m3e_narrow_ok", metal_pair("Metal3", 0.39, 0.22, 5, 0.2)),
        Case("m1f_fail", metal_pair("Metal1", 12, 0.5, 20, 0.5), {"M1.f"}, ["space 0.500 um"]),
        Case("m1f_space_ok", metal_pair("Metal1", 12, 0.6, 20, 0.5)),
        Case("m1f_narrow_ok", metal_pair("Metal1", 10, 0.5, 20, 0.5)),
        Case("m1f_run_ok", metal_pair("Metal1", 12, 0.5, 20, 0.5, 10)),
        Case("m4f_fail", metal_pair("Metal4", 12, 0.5, 20, 0.5), {"M4.f"}, ["space 0.500 um"]),
        Case("tm2_fail", metal_pair("TopMetal2", 6, 4, 60, 2), {"TM2.bR"}, ["space 4.000 um"]),
        Case("tm2_space_ok", metal_pair("TopMetal2", 6, 5, 60, 2)),
        Case("tm2_narrow_ok", metal_pair("TopMetal2", 5, 4, 60, 2)),
        Case("tm2_run_ok", metal_pair("TopMetal2", 6, 4, 60, 2, 50)),
        Case("tm2_inductor_ok", metal_pair("TopMetal2", 6, 4, 60, 2) + [box(IND, -1, -1, 61, 13)]),
        Case("metal1_only", [box(METALS["Metal1"], 0, 0, 5, 0.16)], set(), ["no Metal2 in the layout, passes"]),
    ]
    for number in range(2, 6):
        layer = f"Metal{number}"
        cases.append(Case(f"m{number}e_fail", metal_pair(layer, 0.5, 0.22, 5, 0.2), {f"M{number}.e"}, ["space 0.220 um"]))
    return cases


def clean_case():
    shapes = tie(0, 0) + nplus(5, 0, 8, 2) + [box(NWELL, 10, -2, 20, 4)] + nplus(12, 0, 14, 2)
    for layer in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]:
        shapes += metal_pair(layer, 12, 0.6, 20, 0.5)
    shapes += metal_pair("TopMetal2", 6, 5, 60, 2)
    return Case("clean", shapes)


CASES = latchup_cases() + spacing_cases() + [clean_case()]


def write(case, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(f"case_{case.name}")
    for (layer, datatype), x0, y0, x1, y1 in case.shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = Path(folder) / f"{case.name}.gds"
    library.write_gds(path)
    return path


def write_all(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {case.name: write(case, folder) for case in CASES}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
