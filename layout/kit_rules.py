#!/usr/bin/env python3
import argparse
import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db  # run with $PYTHON_EXE, since .venv has no klayout module

from layers import LAYERS

# LAYERS
ACTIV = LAYERS["Activ"]
NSD_BLOCK = LAYERS["nSD.block"]
PSD = LAYERS["pSD"]
NWELL = LAYERS["NWell"]
PWELL_BLOCK = LAYERS["PWell.block"]
METALS = {name: LAYERS[name] for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")}

TIE_REACH = 20.0           # LU.b, um
CIRCLE_POINTS = 128        # inscribed, so the reach drawn is short of 20 um by 1.2 nm at most


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space: float           # least space beside a wide line
    width: float           # a line strictly wider than this is wide
    run: float             # over a parallel run strictly longer than this


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.22, 0.30, 1.0),
    SpacingRule("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *[SpacingRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[SpacingRule(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0) for n in range(2, 6)],
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class Unreadable(Exception):
    pass


@dataclass
class Finding:
    rule: str
    where: str
    detail: str


@dataclass
class Side:
    """A stretch of merged boundary, axis-parallel, with the metal on one side."""
    vertical: bool
    at: int                # x of a vertical side, y of a horizontal one (dbu)
    low: int
    high: int
    outward: int           # +1 or -1 along the axis across the side


def load(path, cell_name):
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: cannot read as GDS ({str(error).splitlines()[0]})")
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unreadable(f"{path}: no cell named {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def sides(metal, layer_name):
    found = []
    for edge in metal.edges().each():
        dx, dy = edge.dx(), edge.dy()
        if dx and dy:
            raise Unreadable(f"{layer_name} has an edge off the axes at {edge}; the spacing measure takes Manhattan shapes only")
        if dx == 0:
            # Merged hulls run clockwise, so the metal lies right of the edge.
            found.append(Side(True, edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y), -1 if dy > 0 else 1))
        else:
            found.append(Side(False, edge.p1.y, min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x), 1 if dx > 0 else -1))
    return found


def wide_sides(metal, width, layer_name, dbu):
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    return sides(wide, layer_name)


def free_run(metal, box, vertical, dbu):
    """Longest stretch along a gap box with no metal anywhere across it."""
    start, stop = (box.bottom, box.top) if vertical else (box.left, box.right)
    blocked = []
    for piece in (metal & db.Region(box)).each():
        span = piece.bbox()
        if span.area() > 0:
            blocked.append((span.bottom, span.top) if vertical else (span.left, span.right))
    best, position = 0, start
    for low, high in sorted(blocked):
        best = max(best, low - position)
        position = max(position, high)
    best = max(best, stop - position)
    return best * dbu


def check_spacing(metal, rule, dbu):
    """Pairs of facing sides closer than rule.space, one of them on a wide line, over a run above rule.run."""
    space = int(round(rule.space / dbu))
    window = 2 * space
    wide = wide_sides(metal, rule.width, rule.layer, dbu)
    every = sides(metal, rule.layer)
    facing = {}
    for side in every:
        facing.setdefault((side.vertical, side.outward), []).append(side)
    for group in facing.values():
        group.sort(key=lambda side: side.at)
    keys = {key: [side.at for side in group] for key, group in facing.items()}

    findings = []
    closest = None
    for side in wide:
        key = (side.vertical, -side.outward)
        group, ats = facing.get(key, []), keys.get(key, [])
        if side.outward > 0:
            start, stop = bisect.bisect_right(ats, side.at), bisect.bisect_right(ats, side.at + window)
        else:
            start, stop = bisect.bisect_left(ats, side.at - window), bisect.bisect_left(ats, side.at)
        for other in group[start:stop]:
            gap = abs(other.at - side.at)
            low, high = max(side.low, other.low), min(side.high, other.high)
            if gap == 0 or high - low <= 0:
                continue
            near, far = sorted((side.at, other.at))
            box = db.Box(near, low, far, high) if side.vertical else db.Box(low, near, high, far)
            run = free_run(metal, box, side.vertical, dbu)
            if run <= rule.run + 1e-9:
                continue
            closest = gap if closest is None else min(closest, gap)
            if gap < space:
                where = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"
                findings.append(Finding(rule.name, where, f"space {gap * dbu:.3f} um beside a line wider than {rule.width:g} um over {run:.3f} um, needs {rule.space:g} um"))
    unique = {(finding.where, finding.detail): finding for finding in findings}
    return list(unique.values()), (None if closest is None else closest * dbu)


def check_latchup(layout, cell, dbu):
    activ = region(layout, cell, ACTIV)
    outside = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = (activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK) - outside).merged()
    ties = ((activ & region(layout, cell, PSD)) - outside).merged()
    if nplus.is_empty():
        return [], "no N+ area outside a well"
    if ties.is_empty():
        return [Finding("LU.b", "whole cell", "N+ area outside a well and no substrate tie")], "no substrate tie"

    radius = TIE_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach += db.Region(tie).minkowski_sum(circle)
    far = (nplus - reach.merged()).merged()
    findings = []
    for piece in far.each():
        box = piece.bbox()
        findings.append(Finding("LU.b", f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})",
                                f"N+ area {piece.area() * dbu * dbu:.3f} um2 beyond {TIE_REACH:g} um of every substrate tie"))
    return findings, f"{nplus.count()} N+ areas, {ties.count()} ties"


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    lines = []
    findings = []

    found, summary = check_latchup(layout, cell, dbu)
    findings += found
    lines.append(f"{cell.name} LU.b: {len(found)} violations ({summary})")

    metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
    for rule in SPACING_RULES:
        metal = metals[rule.layer]
        if metal.is_empty():
            lines.append(f"{cell.name} {rule.name}: no {rule.layer}")
            continue
        found, closest = check_spacing(metal, rule, dbu)
        findings += found
        near = "no wide facing pair within reach" if closest is None else f"closest wide facing pair {closest:.3f} um"
        lines.append(f"{cell.name} {rule.name}: {len(found)} violations ({near}, needs {rule.space:g} um)")
    return lines, findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on drawn GDS.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", help="cell to measure (default: the file's only top cell)")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            lines, findings = check(path, args.cell)
        except Unreadable as error:
            print(f"kit_rules: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
        for finding in findings:
            print(f"  {finding.rule} at {finding.where}: {finding.detail}")
        failed |= bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
