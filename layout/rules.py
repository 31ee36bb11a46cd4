#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

# layers as in the layer definitions of the kit's KLayout DRC deck, whose
# metal numbers agree with the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# limits from the deck's default rule values, applied as in its tables
# 5.16 Metal1, 5.17 Metaln, 5.25 TopMetal2 and 7.2 Latch-up
LU_B_DISTANCE = 20.0

# rule, layer, space, width, run in um
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# an inductor's own TopMetal2 turns are not wide lines to TM2.bR, as in the deck
WIDE_EXCLUDED = {"TM2.bR": IND}


class RuleError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius, points=256):
    # the polygon circumscribes the circle, so no point nearer than the
    # radius is ever flagged, and the excess stays under 2 nm at 20 um
    outer = radius / math.cos(math.pi / points)
    return db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / points)),
                 round(outer * math.sin(2 * math.pi * (k + 0.5) / points)))
        for k in range(points)
    ])


def segment_distance(point, edge):
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length2 = (x2 - x1) ** 2 + (y2 - y1) ** 2
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length2))
    return math.hypot(x - x1 - t * (x2 - x1), y - y1 - t * (y2 - y1))


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    digisub = flat_region(layout, cell, DIGISUB)

    # derivations as in the deck's general derivations: PWell is the extent
    # less PWell block, NWell and the DigiSub outline, N+ active is Activ
    # without pSD or nSD block, and a substrate tie is P+ active in PWell
    extent = db.Region(cell.bbox())
    pwell = extent - flat_region(layout, cell, PWELL_BLOCK) - nwell - (digisub - digisub.sized(-1))
    nplus = (activ - psd - flat_region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        print("LU.b: no N+ active outside NWell, passes")
        return 0

    reach = ties.decompose_convex_to_region().minkowski_sum(disc(LU_B_DISTANCE / dbu)).merged()
    far = nplus - reach
    tie_edges = list(ties.edges().each())
    violations = 0
    for polygon in far.each():
        if not tie_edges:
            point = polygon.bbox().center()
            print(f"LU.b Activ ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um: "
                  f"no substrate tie in the layout, rule at most {LU_B_DISTANCE:.2f} um")
        else:
            distance, point = max(
                (min(segment_distance(vertex, edge) for edge in tie_edges), vertex)
                for vertex in polygon.each_point_hull()
            )
            print(f"LU.b Activ ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um: "
                  f"{distance * dbu:.3f} um to the nearest substrate tie, rule at most {LU_B_DISTANCE:.2f} um")
        violations += 1
    print(f"LU.b: {violations} violations")
    return violations


def check_spacing(layout, cell, metals, rule, layer, space, width, run):
    dbu = layout.dbu
    metal = metals[layer]
    if metal.is_empty():
        print(f"{rule}: no {layer} in the layout, passes")
        return 0

    # same construction as the deck: the wide part is what survives an
    # opening by half the width, and the run must exceed the limit
    half = round(width / 2 / dbu)
    wide = metal
    if rule in WIDE_EXCLUDED:
        wide = metal - flat_region(layout, cell, WIDE_EXCLUDED[rule])
    wide = wide.sized(-half).sized(half)

    # shielding is off because the wide part lies on the metal itself, and
    # its own edges would otherwise hide the space between two wide lines
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)

    # each pair between two wide lines comes twice, once from either side
    seen = set()
    for pair in pairs.each():
        box = pair.bbox()
        if box in seen:
            continue
        seen.add(box)
        center = box.center()
        print(f"{rule} {layer} ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um: space {pair.distance() * dbu:.3f} um, "
              f"rule at least {space:.2f} um beside lines wider than {width:g} um over a run above {run:g} um")
    print(f"{rule}: {len(seen)} violations")
    return len(seen)


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell; by default the only top cell")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.top)
        print(f"{arguments.gds}: cell {cell.name}")
        violations = check_latchup(layout, cell)
        metals = {name: flat_region(layout, cell, layer) for name, layer in METALS.items()}
        for rule in SPACING_RULES:
            violations += check_spacing(layout, cell, metals, *rule)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rules: internal failure: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print(f"{arguments.gds}: {violations} violations in total")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
