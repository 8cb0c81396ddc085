"""Latch-up tie distance and wide-metal spacing measured on a GDS."""
import argparse
import math
import sys

import klayout.db as kdb
import numpy as np

# GDS layers of the kit, (layer, datatype)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE_UM = 20.0
SAMPLE_STEP_UM = 0.2


class RuleError(Exception):
    """The layout could not be measured."""


# (rule, metal layers, wider than, parallel run above, least space), in um
WIDE_SPACE_RULES = [
    ("M1.e", [("Metal1", (8, 0))], 0.3, 1.0, 0.22),
    ("M1.f", [("Metal1", (8, 0))], 10.0, 10.0, 0.60),
    ("Mn.e", [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))], 0.39, 1.0, 0.24),
    ("Mn.f", [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))], 10.0, 10.0, 0.60),
    ("TM2.bR", [("TopMetal2", (134, 0))], 5.0, 50.0, 5.0),
]


def load(path, cell_name=None):
    """Read a GDS and return its layout and the cell to measure."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name the one to measure")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    """Merged shapes of one GDS layer, through the hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# Latch-up: N+ active in the p-well against substrate ties

def tie_distances(layout, cell):
    """Largest distance from each N+ area in the p-well to the nearest substrate tie, in um."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    everything = kdb.Region(cell.bbox().enlarged(to_dbu(layout, 1.0), to_dbu(layout, 1.0)))

    # derive the implant and well layers as the kit defines them
    pwell = (everything - (region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK))) + region(layout, cell, PWELL)
    nsd = (everything - (psd + region(layout, cell, NSD_BLOCK))) + region(layout, cell, NSD)
    n_active = (activ & nsd & pwell).merged()
    ties = (activ & psd).merged().inside(pwell)

    segments = []
    for tie in ties.each():
        for edge in tie.each_edge():
            segments.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    segments = np.array(segments, dtype=float).reshape(-1, 4) * layout.dbu

    distances = []
    for area in n_active.each():
        points = sample_points(area, layout.dbu)
        if len(segments) == 0:
            distances.append(math.inf)
            continue
        # N+ and pSD never overlap, so no point lies inside a tie
        distances.append(float(point_to_segments(points, segments).max()))
    return distances


def sample_points(polygon, dbu):
    """Vertices and a fine grid inside one polygon, in um."""
    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
    box = polygon.bbox()
    step = max(1, int(round(SAMPLE_STEP_UM / dbu)))
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(kdb.Point(x, y)):
                points.append((x * dbu, y * dbu))
    return np.array(points, dtype=float)


def point_to_segments(points, segments, chunk=1024):
    """Distance from each point to the nearest of the segments."""
    start = segments[:, 0:2][None, :, :]
    end = segments[:, 2:4][None, :, :]
    direction = end - start
    length = np.maximum((direction ** 2).sum(axis=2), 1e-30)
    distances = []
    for first in range(0, len(points), chunk):
        point = points[first:first + chunk, None, :]
        along = np.clip(((point - start) * direction).sum(axis=2) / length, 0.0, 1.0)
        nearest = start + along[:, :, None] * direction
        distances.append(np.sqrt(((point - nearest) ** 2).sum(axis=2)).min(axis=1))
    return np.concatenate(distances)


def check_ties(layout, cell):
    distances = tie_distances(layout, cell)
    violations = sum(1 for distance in distances if distance > TIE_DISTANCE_UM)
    worst = max(distances) if distances else None
    return {"rule": "LU.b", "areas": len(distances), "worst_um": worst, "violations": violations}


# Wide-metal spacing

def check_wide_space(layout, cell, rule, layers, wider, run, space):
    """Smallest space beside a wide line over a long run, and the pairs that break it."""
    worst = None
    violations = 0
    search = to_dbu(layout, space + 1.0)
    for _, layer in layers:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = to_dbu(layout, wider) // 2
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(search, False, kdb.Metrics.Projection, None, to_dbu(layout, run) + 1, None)
        for pair in pairs.each():
            touches_wide = any(
                not kdb.Edges([edge]).interacting(wide).is_empty() for edge in (pair.first, pair.second))
            if not touches_wide:
                continue
            distance = pair.distance() * layout.dbu
            worst = distance if worst is None else min(worst, distance)
            if distance < space - 1e-6:
                violations += 1
    return {"rule": rule, "worst_um": worst, "violations": violations, "space_um": space}


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = [check_ties(layout, cell)]
    for rule, layers, wider, run, space in WIDE_SPACE_RULES:
        results.append(check_wide_space(layout, cell, rule, layers, wider, run, space))
    return results


def report(result):
    if result["rule"] == "LU.b":
        if result["areas"] == 0:
            worst = "no N+ area in the p-well"
        elif result["worst_um"] == math.inf:
            worst = "no substrate tie"
        else:
            worst = f"farthest N+ point {result['worst_um']:.2f} um from a tie (at most {TIE_DISTANCE_UM:g})"
    elif result["worst_um"] is None:
        worst = f"no wide line has a neighbour within {result['space_um'] + 1.0:g} um"
    else:
        worst = f"least space {result['worst_um']:.3f} um (at least {result['space_um']:g})"
    return f"{result['rule']}: {worst}, {result['violations']} violations"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, by default the only top cell")
    arguments = parser.parse_args(argv)

    print(f"measuring {arguments.gds}")
    try:
        results = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    failed = 0
    for result in results:
        print(report(result))
        failed += result["violations"]
    print("rules met" if failed == 0 else f"{failed} violations")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
