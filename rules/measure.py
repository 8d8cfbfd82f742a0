import argparse
import bisect
import hashlib
import heapq
import math
import os
import sys

import klayout.db as db
import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402

LATCHUP_LAYERS = ["Activ", "pSD", "nSD:block", "NWell", "Cont"]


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
    """Every layer of the table, merged, and for each layer with a non-Manhattan shape the place of
    one. Only the rules that read such a layer are refused; the others are still measured."""
    ghosts = [layout.cell(index).name for index in cell.called_cells() if layout.cell(index).is_ghost_cell()]
    if ghosts:
        raise Unmeasured(f"placed but not defined in the file: {', '.join(sorted(ghosts))}")
    found, slanted = {}, {}
    for name, (number, datatype) in sg13g2.LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        for polygon in region.each():
            if not polygon.is_rectilinear():
                box = polygon.bbox()
                slanted[name] = f"{name} is not Manhattan near {units.at((box.left * units.scale, box.bottom * units.scale))} um"
                break
        found[name] = region
    return found, slanted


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
    # Activ under nSD:block gets no N+ implant, so it is no N+ Activ (nSD = NOT (pSD OR nSD:block))
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD:block"] - layers["NWell"]
    tie = (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    # A tie needs a Cont that overlaps its own pSD Activ. A tie butted to N+ Activ whose only Cont
    # sits on the N+ side is no tie here, although the silicide joins the two and the kit's LU.c1
    # counts that Cont: the N+ side may be a drain as well as a grounded source, which the layout
    # alone does not tell, and SalBlock would cut the joint. Fewer ties can only lengthen the
    # distance, so this reading never passes what a tie-counting reading fails.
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

def edges_by_line(edges):
    """The edges of one direction by the line they lie on: {(axis, coordinate): [(low, high), ...]},
    sorted, axis 0 for an edge along y."""
    found = {}
    for edge in edges.each():
        if edge.dx() == 0:
            key, span = (0, edge.p1.x), sorted((edge.p1.y, edge.p2.y))
        elif edge.dy() == 0:
            key, span = (1, edge.p1.y), sorted((edge.p1.x, edge.p2.x))
        else:
            continue
        found.setdefault(key, []).append(tuple(span))
    for spans in found.values():
        spans.sort()
    return found


def own_parts(own, axis, coordinate, low, high):
    """The parts of [low, high] on one line that are edges of the wide line's own metal."""
    spans = own.get((axis, coordinate), [])
    parts = []
    for start, end in spans[max(bisect.bisect_left(spans, (low, low)) - 1, 0):]:
        if start >= high:
            break
        if min(end, high) > max(start, low):
            parts.append((max(start, low), min(end, high)))
    return parts


def gaps(pairs, own):
    """Each stretch of space beside a wide line: (axis, low, high, near, far, space) in the layout's
    units, axis 0 for a gap across x (a run along y). A wide line's edge that faces another edge
    only in part gives the part."""
    found = []
    for pair in pairs.each():
        for mine, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if mine.dx() == 0 and other.dx() == 0:
                axis, along, across = 0, (lambda p: p.y), (lambda p: p.x)
            elif mine.dy() == 0 and other.dy() == 0:
                axis, along, across = 1, (lambda p: p.x), (lambda p: p.y)
            else:
                continue
            other_low, other_high = sorted((along(other.p1), along(other.p2)))
            mine_low, mine_high = sorted((along(mine.p1), along(mine.p2)))
            for part_low, part_high in own_parts(own, axis, across(mine.p1), mine_low, mine_high):
                low, high = max(part_low, other_low), min(part_high, other_high)
                if high > low:
                    near, far = sorted((across(mine.p1), across(other.p1)))
                    found.append((axis, low, high, near, far, far - near))
    return found


def neighbours(found):
    """For each gap, the gaps of its axis that meet it along the run and overlap it across."""
    joined = [[] for _ in found]
    for axis in (0, 1):
        members = sorted((index for index in range(len(found)) if found[index][0] == axis), key=lambda index: found[index][1])
        active = []
        for index in members:
            _, low, high, near, far, _ = found[index]
            active = [other for other in active if found[other][2] >= low]
            for other in active:
                if min(far, found[other][4]) > max(near, found[other][3]):
                    joined[index].append(other)
                    joined[other].append(index)
            active.append(index)
    return joined


def bottleneck(found, run):
    """The least space s for which the gaps no wider than s join into one run longer than `run`.
    Gaps join where they meet along the run and overlap across it, so a jog or a bump in either
    line does not cut the run in two."""
    # The run at a space s is the length over which the lines are no farther apart than s. A
    # neighbour at 0.215 um for 0.6 um and then at 0.25 um for 0.6 um beside a wide Metal1 line
    # therefore gives 0.25 um over 1.2 um, and passes M1.e: the stretch below 0.22 um is shorter
    # than the run. The kit's deck reads the rule so too, since its pair of edges closer than the
    # limit must itself project over more than the run.
    joined = neighbours(found)
    # equal spaces in the order of their place, so that the place printed does not hang on the
    # order in which the space check gives its pairs
    order = sorted(range(len(found)), key=lambda index: (found[index][5], found[index][0], found[index][1], found[index][3]))
    parent = list(range(len(found)))
    extent = {index: (found[index][1], found[index][2]) for index in range(len(found))}
    added = [False] * len(found)

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for index in order:
        added[index] = True
        for other in joined[index]:
            if not added[other]:
                continue
            first, second = root(index), root(other)
            if first != second:
                parent[second] = first
                extent[first] = (min(extent[first][0], extent[second][0]), max(extent[first][1], extent[second][1]))
        low_end, high_end = extent[root(index)]
        if high_end - low_end > run:
            return index
    return None


class WideLines:
    """The wide lines of one rule's class on one layer: their own metal, and its edges by line."""

    def __init__(self, metal, width, scale, rule):
        half = width / 2 / scale
        if half != int(half):
            raise Unmeasured(f"{rule}: half of the width {width} nm is off the layout's grid")
        half = int(half)
        wide = metal.sized(-half).sized(half)
        self.empty = wide.is_empty()
        if self.empty:
            return
        # Only the wide part of a line counts into its run, and a bump or a short stub that the
        # opening takes away from its side still belongs to it: the wide part is grown by half the
        # width across its edges, never along them, so a narrow continuation of the line stays out.
        touching = metal.interacting(wide)
        across_x = touching & wide.sized(half, 0, 2)
        across_y = touching & wide.sized(0, half, 2)
        self.region = across_x + across_y
        self.edges = {key: spans for key, spans in edges_by_line(touching.edges() & across_x).items() if key[0] == 0}
        self.edges.update({key: spans for key, spans in edges_by_line(touching.edges() & across_y).items() if key[0] == 1})


def spacings(metal, layer, classes, units):
    """(rule, (text, past)) for each rule of one layer. One space check serves every rule, and only
    the metal within its reach of a wide line takes part, so small shapes away from the wide lines
    cost nothing."""
    scale = units.scale
    # The check reaches twice the layer's largest limit. Its time grows steeply with the reach in
    # an array of pads, and a space beyond the reach is given as a margin above it.
    reach = 2 * max(limit for _, _, _, limit in classes)
    if metal.is_empty():
        return [(rule, (f"none: no {layer} in the cell; limit {units.um(limit)} um min", False)) for rule, _, _, limit in classes]
    wide = {rule: WideLines(metal, width, scale, rule) for rule, width, _, _ in classes}
    present = [part.region for part in wide.values() if not part.empty]
    pairs = None
    if present:
        own = db.Region()
        for region in present:
            own += region
        near = metal.interacting(own.sized(round(reach / scale)))
        # One layer's space check shields properly; a two-layer check against the wide part lost
        # pairs whose wide edge lies on the metal's own edge.
        pairs = near.space_check(round(reach / scale), False, db.Region.Projection)

    out = []
    for rule, width, run, limit in classes:
        described = f"limit {units.um(limit)} um min"
        if wide[rule].empty:
            out.append((rule, (f"none: no {layer} line wider than {units.um(width)} um; {described}", False)))
            continue
        found = gaps(pairs, wide[rule].edges)
        index = bottleneck(found, run / scale)
        if index is None:
            out.append((rule, (f"none: no run above {units.um(run)} um beside a {layer} line wider than {units.um(width)} um "
                               f"with a space under {units.um(reach)} um; {described}; margin above {units.um(reach - limit)} um", False)))
            continue
        axis, low, high, near_side, far_side, space = found[index]
        middle = (near_side + far_side) / 2 * scale, (low + high) / 2 * scale
        if axis == 1:
            middle = middle[::-1]
        space *= scale
        out.append((rule, (f"{units.um(space)} um at {units.at(middle)}; {described}; margin {units.um(space - limit)} um", space < limit)))
    return out


# CELLS

def figures(layers, slanted, units):
    """(rule, (text, past)) for each rule that could be measured, and (rule, reason) for the others."""
    measured, refused = [], []
    blocked = [slanted[name] for name in LATCHUP_LAYERS if name in slanted]
    if blocked:
        refused.append(("LU.b", blocked[0]))
    else:
        measured.append(("LU.b", latchup(layers, units)))

    for layer in dict.fromkeys(layer for _, layer, _, _, _ in sg13g2.SPACINGS):
        classes = [(rule, width, run, limit) for rule, name, width, run, limit in sg13g2.SPACINGS if name == layer]
        if layer in slanted:
            refused += [(rule, slanted[layer]) for rule, _, _, _ in classes]
        else:
            measured += spacings(layers[layer], layer, classes, units)
    return measured, refused


def measure(path):
    """The lines of every top cell of one file, the figures past their rule, and the cells or rules
    that could not be measured."""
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
            layers, slanted = regions(layout, cell, units)
            measured, refused = figures(layers, slanted, units)
        except Unmeasured as error:
            lines.append(f"unmeasured = {path}: cell {cell.name}: {error}")
            unmeasured.append(cell.name)
            continue
        lines.append(f"{cell.name}.file = {path}")
        lines.append(f"{cell.name}.sha256 = {digest}")
        for rule, (text, past) in measured:
            lines.append(f"{cell.name}.{rule} = {text}")
            if past:
                broken.append(f"{cell.name}.{rule} ({path})")
        for rule, reason in refused:
            lines.append(f"unmeasured = {path}: cell {cell.name}: {rule}: {reason}")
            unmeasured.append(f"{cell.name}.{rule}")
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
