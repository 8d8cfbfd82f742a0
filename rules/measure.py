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
TOLERANCE_NM = 0.5


class Unmeasured(Exception):
    pass


def um(nm):
    return f"{nm / 1000:.3f}"


def at(point):
    return f"({um(point[0])}, {um(point[1])})"


# LAYOUT

def regions(layout, cell, path):
    found = {}
    for name, (number, datatype) in sg13g2.LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        found[name] = region
    lacking = [name for name in REQUIRED if found[name].is_empty()]
    if lacking:
        numbers = ", ".join(f"{name} {sg13g2.LAYERS[name][0]}/{sg13g2.LAYERS[name][1]}" for name in lacking)
        raise Unmeasured(f"{path}: cell {cell.name} has no shape on {numbers}")
    return found


def boxes(region, what, scale):
    """The region cut into boxes, in nm; a shape that is no union of boxes is refused."""
    out = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                box = piece.bbox()
                raise Unmeasured(f"{what} is not Manhattan near {at((box.left * scale, box.bottom * scale))} um")
            box = piece.bbox()
            out.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    return numpy.array(out, dtype=float).reshape(-1, 4)


# LU.b

def nearest_tie(points, ties):
    dx = numpy.maximum(numpy.maximum(ties[None, :, 0] - points[:, None, 0], 0.0), points[:, None, 0] - ties[None, :, 2])
    dy = numpy.maximum(numpy.maximum(ties[None, :, 1] - points[:, None, 1], 0.0), points[:, None, 1] - ties[None, :, 3])
    return numpy.hypot(dx, dy).min(axis=1)


def farthest_point(nplus, ties):
    """The largest distance from a point of the N+ boxes to its nearest tie box, found by branch and
    bound: the distance moves by at most the half diagonal of a box from the box's centre."""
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
        if bound > best + TOLERANCE_NM:
            heapq.heappush(heap, (-bound, x0, y0, x1, y1))

    for box in nplus:
        visit(*box)
    while heap:
        bound, x0, y0, x1, y1 = heapq.heappop(heap)
        if -bound <= best + TOLERANCE_NM:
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


def latchup(layers, scale):
    nplus = layers["Activ"] - layers["pSD"] - layers["NWell"]
    ties = ((layers["Activ"] & layers["pSD"]) - layers["NWell"]).interacting(layers["Cont"])
    limit = sg13g2.LU_B
    described = f"limit {um(limit)} um max"
    if nplus.is_empty():
        return "none: no N+ Activ outside NWell; " + described, False
    if ties.is_empty():
        return "no substrate tie (contacted pSD Activ outside NWell) for the N+ Activ; " + described, True
    distance, where = farthest_point(boxes(nplus, "N+ Activ", scale), boxes(ties, "a substrate tie", scale))
    distance = round(distance)
    return f"{um(distance)} um at {at(where)}; {described}; margin {um(limit - distance)} um", distance > limit


# WIDE-LINE SPACING

def overlap(first, second):
    """The length over which two parallel Manhattan edges face each other."""
    if first.dx() == 0 and second.dx() == 0:
        low, high = lambda e: min(e.p1.y, e.p2.y), lambda e: max(e.p1.y, e.p2.y)
    elif first.dy() == 0 and second.dy() == 0:
        low, high = lambda e: min(e.p1.x, e.p2.x), lambda e: max(e.p1.x, e.p2.x)
    else:
        return None
    return max(0, min(high(first), high(second)) - max(low(first), low(second)))


def spacing(layers, rule, layer, width, run, limit, scale):
    metal = layers[layer]
    described = f"limit {um(limit)} um min"
    if metal.is_empty():
        return f"none: no {layer} in the cell; {described}", False
    half = width / 2 / scale
    if half != int(half):
        raise Unmeasured(f"{rule}: half of the width {width} nm is off the layout's grid")
    wide = metal.sized(-int(half)).sized(int(half))
    if wide.is_empty():
        return f"none: no {layer} line wider than {um(width)} um; {described}", False

    # One layer's space check shields properly; a two-layer check against the wide part lost pairs
    # whose wide edge lies on the metal's own edge. A pair counts over the part of either edge that
    # runs along a wide line.
    wide_edges = wide.edges()
    reach = round((limit + PROBE_NM) / scale)
    least, where = None, None
    for pair in metal.space_check(reach, False, db.Region.Projection).each():
        facing = 0
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges([own]) & wide_edges).each():
                length = overlap(piece, other)
                if length is None:
                    box = pair.bbox()
                    raise Unmeasured(f"{rule}: an edge that is not Manhattan near {at((box.left * scale, box.bottom * scale))} um")
                facing = max(facing, length)
        if facing * scale <= run:
            continue
        space = pair.distance() * scale
        if least is None or space < least:
            box = pair.bbox()
            least, where = space, (box.center().x * scale, box.center().y * scale)
    if least is None:
        return (f"none within {um(limit + PROBE_NM)} um of a {layer} line wider than {um(width)} um over a run above "
                f"{um(run)} um; {described}; margin above {um(PROBE_NM)} um"), False
    least = round(least)
    return f"{um(least)} um at {at(where)}; {described}; margin {um(least - limit)} um", least < limit


# CELLS

def measure(path):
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
    scale = layout.dbu * 1000
    with open(path, "rb") as stream:
        digest = hashlib.sha256(stream.read()).hexdigest()
    lines, broken = [], []
    for cell in tops:
        layers = regions(layout, cell, path)
        lines.append(f"{cell.name}.file = {path}")
        lines.append(f"{cell.name}.sha256 = {digest}")
        try:
            figures = [("LU.b", latchup(layers, scale))]
            for rule, layer, width, run, limit in sg13g2.SPACINGS:
                figures.append((rule, spacing(layers, rule, layer, width, run, limit, scale)))
        except Unmeasured as error:
            raise Unmeasured(f"{path}: cell {cell.name}: {error}")
        for rule, (text, past) in figures:
            lines.append(f"{cell.name}.{rule} = {text}")
            if past:
                broken.append(f"{cell.name}.{rule}")
    return lines, broken


def main():
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacing rules of SG13G2, measured on GDS files")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", help="also write the lines to this file")
    arguments = parser.parse_args()

    lines, broken, unmeasured = [], [], []
    for path in arguments.gds:
        try:
            measured, past = measure(path)
            lines += measured
            broken += past
        except Unmeasured as error:
            lines.append(f"unmeasured = {error}")
            unmeasured.append(path)
    if unmeasured:
        lines.append(f"rules = ERROR: {len(unmeasured)} of {len(arguments.gds)} files not measured")
    elif broken:
        lines.append(f"rules = FAIL: past the rule: {' '.join(broken)}")
    else:
        lines.append(f"rules = PASS: {len(arguments.gds)} files, every figure within its rule")
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if arguments.out:
        with open(arguments.out, "w") as out:
            out.write(text)
    return 2 if unmeasured else 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
