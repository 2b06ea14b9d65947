#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing checks on a flattened GDS."""

import argparse
import math
import sys

import klayout.db as db

from layers import ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL2

TIE_REACH = 20.0
DISC_SIDES = 64

# layer, GDS layer, rule, line wider than, parallel run above, minimum space (um)
WIDE_RULES = [
    ("Metal1", METAL1, "M1.f", 10.0, 10.0, 0.6),
    ("Metal1", METAL1, "M1.e", 0.3, 1.0, 0.22),
    ("Metal2", METAL2, "Mn.f", 10.0, 10.0, 0.6),
    ("Metal2", METAL2, "Mn.e", 0.39, 1.0, 0.24),
    ("Metal3", METAL3, "Mn.f", 10.0, 10.0, 0.6),
    ("Metal3", METAL3, "Mn.e", 0.39, 1.0, 0.24),
    ("Metal4", METAL4, "Mn.f", 10.0, 10.0, 0.6),
    ("Metal4", METAL4, "Mn.e", 0.39, 1.0, 0.24),
    ("Metal5", METAL5, "Mn.f", 10.0, 10.0, 0.6),
    ("Metal5", METAL5, "Mn.e", 0.39, 1.0, 0.24),
    ("TopMetal2", TOPMETAL2, "TM2.bR", 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def load(path, cell_name=None):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError(f"cannot open {path}: {error.strerror}") from None
    if not head:
        raise CheckError(f"{path} is empty")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"{path} has no cell {cell_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    # Corners are truncated toward the centre, so the polygon stays inside the circle
    # and a tie can only look farther away than it is.
    points = []
    for step in range(DISC_SIDES):
        angle = 2 * math.pi * step / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup_violations(layout, top):
    """N+ polygons outside NWell with any part beyond TIE_REACH of every substrate tie."""
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)

    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    reach = ties.minkowski_sum(disc(round(TIE_REACH / layout.dbu)))
    far = nplus - reach

    found = []
    for polygon in nplus.overlapping(far).each():
        beyond = (far & db.Region(polygon)).bbox()
        found.append((polygon.bbox(), beyond))
    return sorted(found, key=lambda item: (item[0].bottom, item[0].left))


def edge_key(edge):
    return (edge.x1, edge.y1, edge.x2, edge.y2)


def wide_space_violations(layout, top):
    """Edge pairs closer than a wide-line spacing rule allows, one per pair."""
    dbu = layout.dbu
    metals = {}
    found = {}
    for name, spec, rule, width, run, space in WIDE_RULES:
        if name not in metals:
            metals[name] = shapes(layout, top, spec)
        metal = metals[name]

        # opening by half the limit keeps only the parts strictly wider than it
        half = round(width / dbu) // 2
        wide = metal.sized(-half).sized(half)
        edges = metal.edges()
        wide_edges = edges & wide.edges()

        # min_projection counts a run equal to the bound, so it is raised by one grid step
        pairs = wide_edges.separation_check(
            edges, round(space / dbu), False, db.Edges.Projection, None, round(run / dbu) + 1, None
        )

        # Two wide lines report their pair from both sides, and a pair below
        # both rules of a layer is kept once under the larger space.
        for pair in pairs.each():
            key = (name,) + tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
            if key not in found:
                found[key] = (rule, name, space, pair)
    return sorted(found.values(), key=lambda item: (item[1], item[3].bbox().bottom, item[3].bbox().left))


def point_text(x, y):
    return f"({x:.3f}, {y:.3f})"


def box_text(box, dbu):
    return f"{point_text(box.left * dbu, box.bottom * dbu)} to {point_text(box.right * dbu, box.top * dbu)}"


def describe(layout, latchup, spacing, detail=False):
    dbu = layout.dbu
    lines = []
    for area, beyond in latchup:
        line = f"LU.b Activ: N+ area {box_text(area, dbu)} is not within {TIE_REACH:g} um of a substrate tie"
        if detail:
            line += f", uncovered part {box_text(beyond, dbu)}"
        lines.append(line)

    for rule, name, space, pair in spacing:
        centre = pair.bbox().center()
        run = min(pair.first.length(), pair.second.length()) * dbu
        line = (
            f"{rule} {name}: space {pair.distance() * dbu:.3f} um beside a wide line over a "
            f"{run:.3f} um run at {point_text(centre.x * dbu, centre.y * dbu)}, needs {space:g} um"
        )
        if detail:
            first, second = pair.first, pair.second
            line += (
                f", edges {point_text(first.x1 * dbu, first.y1 * dbu)}-{point_text(first.x2 * dbu, first.y2 * dbu)}"
                f" and {point_text(second.x1 * dbu, second.y1 * dbu)}-{point_text(second.x2 * dbu, second.y2 * dbu)}"
            )
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the file has more than one")
    parser.add_argument("--report", help="write every violation with its edges to this file")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
    except CheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    latchup = latchup_violations(layout, top)
    spacing = wide_space_violations(layout, top)
    figures = [f"lu_b_violations = {len(latchup)}", f"wide_space_violations = {len(spacing)}"]

    for line in describe(layout, latchup, spacing) + figures:
        print(line)
    if args.report:
        with open(args.report, "w") as report:
            for line in describe(layout, latchup, spacing, detail=True) + figures:
                report.write(line + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
