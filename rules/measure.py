import argparse
import hashlib
import heapq
import math
import os
import sys

import klayout.db as db
import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402

REQUIRED = ["Activ", "pSD", "Cont", "Metal1"]
PROBE_NM = 10_000  # spaces are looked for up to the limit plus this


class Unmeasured(Exception):
    pass


class Units:
    """Lengths are kept in nm; printed in um to the layout's grid."""

    def __init__(self, dbu_um):
        self.scale = dbu_um * 1000
        self.decimals = 3 if self.scale >= 1 else 4

    def um(self, nm):
        return f"{nm / 1000:.{self.decimals}f}"

    def at(self, point):
        return f"({self.um(point[0])}, {self.um(point[1])})"


# LAYOUT

def regions(layout, cell, units):
    ghosts = [layout.cell(index).name for index in cell.called_cells() if layout.cell(index).is_ghost_cell()]
    if ghosts:
        raise Unmeasured(f"placed but not defined in the file: {', '.join(sorted(ghosts))}")
    found = {}
    for name, (number, datatype) in sg13g2.LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        for polygon in region.each():
            if not polygon.is_rectilinear():
                box = polygon.bbox()
                raise Unmeasured(f"{name} is not Manhattan near {units.at((box.left * units.scale, box.bottom * units.scale))} um")
        found[name] = region
    lacking = [name for name in REQUIRED if found[name].is_empty()]
    if lacking:
        raise Unmeasured("no shape on " + ", ".join(f"{name} {sg13g2.LAYERS[name][0]}/{sg13g2.LAYERS[name][1]}" for name in lacking))
    return found


def boxes(region, scale):
    out = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            out.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    return numpy.array(out, dtype=float).reshape(-1, 4)


# LU.b

def nearest_tie(points, ties):
    dx = numpy.maximum(numpy.maximum(ties[None, :, 0] - points[:, None, 0], 0.0), points[:, None, 0] - ties[None, :, 2])
    dy = numpy.maximum(numpy.maximum(ties[None, :, 1] - points[:, None, 1], 0.0), points[:, None, 1] - ties[None, :, 3])
    return numpy.hypot(dx, dy).min(axis=1)


def farthest_point(nplus, ties, tolerance):
    """The largest distance from a point of the N+ boxes to its nearest tie box, by branch and bound:
    the distance moves by at most the half diagonal of a box from the box's centre."""
    best, where = -1.0, None
    heap = []

    def visit(x0, y0, x1, y1):
        nonlocal best, where
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        points = numpy.array([[x0, y0], [x0, y1], [x1, y0], [x1, y1], [xc, yc]])
        distances = nearest_tie(points, ties)
        index = int(distances.argmax())
        if distances[index] > best:
            best, where = float(distances[index]), (float(points[index, 0]), float(points[index, 1]))
        bound = distances[4] + math.hypot(x1 - x0, y1 - y0) / 2
        if bound > best + tolerance:
            heapq.heappush(heap, (-bound, x0, y0, x1, y1))

    for box in nplus:
        visit(*box)
    while heap:
        bound, x0, y0, x1, y1 = heapq.heappop(heap)
        if -bound <= best + tolerance:
            break
        if x1 - x0 >= y1 - y0:
            xm = (x0 + x1) / 2
            visit(x0, y0, xm, y1)
            visit(xm, y0, x1, y1)
        else:
            ym = (y0 + y1) / 2
            visit(x0, y0, x1, ym)
            visit(x0, ym, x1, y1)
    return best, where


def latchup(layers, units):
    nplus = layers["Activ"] - layers["pSD"] - layers["NWell"]
    tie = (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    # a Cont that only touches the tie's outline does not tie it
    ties = tie.interacting(layers["Cont"] & tie)
    limit = sg13g2.LU_B
    described = f"limit {units.um(limit)} um max"
    if nplus.is_empty():
        return "none: no N+ Activ outside NWell; " + described, False
    if ties.is_empty():
        return "no substrate tie (pSD Activ outside NWell with a Cont inside) for the N+ Activ; " + described, True
    distance, where = farthest_point(boxes(nplus, units.scale), boxes(ties, units.scale), units.scale / 10)
    return f"{units.um(distance)} um at {units.at(where)}; {described}; margin {units.um(limit - distance)} um", distance > limit


# WIDE-LINE SPACING

def gaps(metal, wide, half, reach):
    """Each stretch of space beside a wide line: (axis, low, high, near, far, space) in the layout's
    units, axis 0 for a gap across x (a run along y). A wide line's edge that faces another edge
    only in part gives the part."""
    # the line's own metal up to half the width out of its wide part, so that a bump or a short
    # stub, which the opening takes away, still belongs to the line
    own_metal = metal.interacting(wide) & wide.sized(half)
    found = []
    for pair in metal.space_check(reach, False, db.Region.Projection).each():
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges([own]) & own_metal).each():
                if piece.dx() == 0 and other.dx() == 0:
                    axis, along, across = 0, (lambda p: p.y), (lambda p: p.x)
                elif piece.dy() == 0 and other.dy() == 0:
                    axis, along, across = 1, (lambda p: p.x), (lambda p: p.y)
                else:
                    continue
                low = max(min(along(piece.p1), along(piece.p2)), min(along(other.p1), along(other.p2)))
                high = min(max(along(piece.p1), along(piece.p2)), max(along(other.p1), along(other.p2)))
                if high > low:
                    near, far = sorted((across(piece.p1), across(other.p1)))
                    found.append((axis, low, high, near, far, far - near))
    return found


def bottleneck(found, run):
    """The least space s for which the gaps no wider than s join into one run longer than `run`.
    Gaps join where they meet along the run and overlap across it, so a jog or a bump in either
    line does not cut the run in two."""
    order = sorted(range(len(found)), key=lambda index: found[index][5])
    parent = list(range(len(found)))
    extent = {index: (found[index][1], found[index][2]) for index in range(len(found))}

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    added = []
    for index in order:
        axis, low, high, near, far, space = found[index]
        for other in added:
            o_axis, o_low, o_high, o_near, o_far, _ = found[other]
            if o_axis == axis and o_low <= high and low <= o_high and min(far, o_far) > max(near, o_near):
                first, second = root(index), root(other)
                if first != second:
                    parent[second] = first
                    extent[first] = (min(extent[first][0], extent[second][0]), max(extent[first][1], extent[second][1]))
        added.append(index)
        low_end, high_end = extent[root(index)]
        if high_end - low_end > run:
            return index
    return None


def spacing(layers, rule, layer, width, run, limit, units):
    metal = layers[layer]
    scale = units.scale
    described = f"limit {units.um(limit)} um min"
    if metal.is_empty():
        return f"none: no {layer} in the cell; {described}", False
    half = width / 2 / scale
    if half != int(half):
        raise Unmeasured(f"{rule}: half of the width {width} nm is off the layout's grid")
    wide = metal.sized(-int(half)).sized(int(half))
    if wide.is_empty():
        return f"none: no {layer} line wider than {units.um(width)} um; {described}", False

    # One layer's space check shields properly; a two-layer check against the wide part lost pairs
    # whose wide edge lies on the metal's own edge.
    found = gaps(metal, wide, int(half), round((limit + PROBE_NM) / scale))
    index = bottleneck(found, run / scale)
    if index is None:
        return (f"none: no run above {units.um(run)} um beside a {layer} line wider than {units.um(width)} um "
                f"with a space under {units.um(limit + PROBE_NM)} um; {described}; margin above {units.um(PROBE_NM)} um"), False
    axis, low, high, near, far, space = found[index]
    middle = ((near + far) / 2 * scale, (low + high) / 2 * scale) if axis == 0 else ((low + high) / 2 * scale, (near + far) / 2 * scale)
    space *= scale
    return f"{units.um(space)} um at {units.at(middle)}; {described}; margin {units.um(space - limit)} um", space < limit


# CELLS

def measure(path):
    """The lines of every top cell of one file, the figures past their rule, and the cells that
    could not be measured."""
    if not os.path.isfile(path):
        raise Unmeasured(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasured(f"{path}: not readable as GDS ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if not tops:
        raise Unmeasured(f"{path}: holds no cell")
    units = Units(layout.dbu)
    with open(path, "rb") as stream:
        digest = hashlib.sha256(stream.read()).hexdigest()

    lines, broken, unmeasured = [], [], []
    for cell in tops:
        try:
            layers = regions(layout, cell, units)
            figures = [("LU.b", latchup(layers, units))]
            for rule, layer, width, run, limit in sg13g2.SPACINGS:
                figures.append((rule, spacing(layers, rule, layer, width, run, limit, units)))
        except Unmeasured as error:
            lines.append(f"unmeasured = {path}: cell {cell.name}: {error}")
            unmeasured.append(cell.name)
            continue
        lines.append(f"{cell.name}.file = {path}")
        lines.append(f"{cell.name}.sha256 = {digest}")
        for rule, (text, past) in figures:
            lines.append(f"{cell.name}.{rule} = {text}")
            if past:
                broken.append(f"{cell.name}.{rule} ({path})")
    return lines, broken, unmeasured, len(tops)


def run(arguments):
    lines, broken, unmeasured, cells = [], [], [], 0
    for path in arguments.gds:
        try:
            measured, past, failed, count = measure(path)
            lines += measured
            broken += past
            unmeasured += failed
            cells += count
        except Unmeasured as error:
            lines.append(f"unmeasured = {error}")
            unmeasured.append(path)
    if unmeasured:
        lines.append(f"rules = ERROR: not measured: {' '.join(unmeasured)}")
    elif broken:
        lines.append(f"rules = FAIL: past the rule: {', '.join(broken)}")
    else:
        lines.append(f"rules = PASS: {cells} cells in {len(arguments.gds)} files, every figure within its rule")
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if arguments.out:
        with open(arguments.out, "w") as out:
            out.write(text)
    return 2 if unmeasured else 1 if broken else 0


def main():
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacing rules of SG13G2, measured on GDS files")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", help="also write the lines to this file")
    arguments = parser.parse_args()
    # exit 1 means a figure past its rule, so any other failure must not end with it
    try:
        return run(arguments)
    except Exception as error:
        sys.stdout.flush()
        print(f"rules = ERROR: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
