#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of SG13G2, measured on a flattened GDS cell."""

import argparse
import functools
import math
import sys
from pathlib import Path

import klayout.db as db

UM = 1000  # working unit is 1 nm

# GDS layer and datatype, SG13G2 Layout Rules, section 2 (Layer Table)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# LU.b, SG13G2 Layout Rules, section 7.2.2. Section 7.2 says that latch-up rules are not
# checked by default, so it is measured here. A tie is the geometric one of section 4.2 (Activ
# under pSD in PWell); whether it is contacted and grounded is left to LVS.
TIE_DISTANCE = 20.0

# wide-line spacing: rule, metal, wider than, run above, space at least (um)
# SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR).
# TM2.bR is measured inside IND regions too, which the rule's note exempts.
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [("Mn.e", metal, 0.39, 1.0, 0.24), ("Mn.f", metal, 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# cut layers that land on each metal from below and above
VIAS = {
    "Metal1": ("Cont", "Via1"),
    "Metal2": ("Via1", "Via2"),
    "Metal3": ("Via2", "Via3"),
    "Metal4": ("Via3", "Via4"),
    "Metal5": ("Via4", "TopVia1"),
    "TopMetal2": ("TopVia2",),
}

# the smallest-space figure looks this many times the limit away
SEARCH = 4

# arc points per full turn
CIRCLE_POINTS = 512


class CannotRun(Exception):
    pass


def nm(value_um):
    return int(round(value_um * UM))


def um(value_nm):
    return f"{value_nm / UM:.3f}"


def where(box):
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) um"


def layer_name(name):
    layer, datatype = LAYERS[name]
    return f"{name} {layer}/{datatype}"


# layout access
def open_cell(path, cell_name):
    if not Path(path).is_file():
        raise CannotRun(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotRun(f"{path} has no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise CannotRun(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CannotRun(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


class Flat:
    """Flattened shapes of one cell, scaled to 1 nm units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.scale = db.ICplxTrans(layout.dbu * UM)
        self.extent = db.Region(cell.bbox().transformed(self.scale)).sized(UM)

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        shapes = self.cell.begin_shapes_rec(index)
        return db.Region(shapes, self.scale).merged()

    def count_on_layer(self, layer):
        """Shapes of every kind, texts included, on any datatype of one GDS layer."""
        total = 0
        for index in self.layout.layer_indexes():
            if self.layout.get_info(index).layer != layer:
                continue
            iterator = self.cell.begin_shapes_rec(index)
            while not iterator.at_end():
                total += 1
                iterator.next()
        return total


# LU.b
def contours(polygon):
    """Each contour of a merged polygon with the side on which the polygon lies."""
    yield list(polygon.each_point_hull()), False
    for hole in range(polygon.holes()):
        yield list(polygon.each_point_hole(hole)), True


def grown(ties, radius):
    """Every point within radius of a tie, built as ties, edge bands and corner sectors.

    KLayout's sizing gives a square or an octagon around a corner, which would pass N+ up to
    41 % (square) or 8 % (octagon) beyond the rule's Euclidean 20 um, and its Minkowski sum with
    a disc took seconds on a guard ring. Offsets are cut toward zero, so the region errs the safe
    way: exact along the axes and short of the circle by under 2 nm at 20 um elsewhere.
    """
    if radius <= 0:
        return ties.dup()
    pieces = db.Region()
    pieces += ties
    for polygon in ties.each():
        for points, hole in contours(polygon):
            count = len(points)
            twice_area = sum(points[k - 1].x * points[k].y - points[k].x * points[k - 1].y
                             for k in range(count))
            # the polygon lies to the left of a counter-clockwise hull and right of a counter-clockwise hole
            turn = 1 if (twice_area > 0) != hole else -1

            def outward(a, b):
                dx, dy = b.x - a.x, b.y - a.y
                length = math.hypot(dx, dy)
                return turn * dy / length, -turn * dx / length

            for k in range(count):
                a, b, c = points[k - 1], points[k], points[(k + 1) % count]
                nx, ny = outward(b, c)
                shift = db.Vector(int(radius * nx), int(radius * ny))
                pieces.insert(db.Polygon([b, c, c + shift, b + shift]))

                cross = (b.x - a.x) * (c.y - b.y) - (b.y - a.y) * (c.x - b.x)
                if cross * turn <= 0:
                    continue
                start = math.atan2(*reversed(outward(a, b)))
                sweep = (math.atan2(ny, nx) - start + math.pi) % (2 * math.pi) - math.pi
                pieces.insert(sector(radius, start, sweep).moved(b.x, b.y))
    return pieces.merged()


@functools.lru_cache(maxsize=256)
def sector(radius, start, sweep):
    """Circular sector at the origin, its arc points cut toward the centre."""
    steps = max(1, math.ceil(abs(sweep) / (2 * math.pi / CIRCLE_POINTS)))
    arc = [db.Point(0, 0)]
    for step in range(steps + 1):
        angle = start + sweep * step / steps
        arc.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(arc)


def covered(nplus, ties, radius):
    return (nplus - grown(ties, radius)).is_empty()


def largest_distance(nplus, ties, low, high):
    """Smallest radius in nm above low, and at most high, whose grown ties cover all of nplus."""
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high


def area_bound(polygon, ties):
    """Upper bound in nm on the distance from any part of an N+ area to the ties."""
    # every point of the area's box lies within the farthest box corner's distance of the
    # tie point nearest to the box centre
    box = polygon.bbox()
    centre = box.center()
    nearest, gap = None, math.inf
    for tie in ties.each():
        if tie.inside(centre):
            nearest, gap = (centre.x, centre.y), 0.0
            break
        for edge in tie.each_edge():
            point = closest_point(edge, centre)
            distance = math.hypot(point[0] - centre.x, point[1] - centre.y)
            if distance < gap:
                nearest, gap = point, distance
    corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]
    return int(max(math.hypot(x - nearest[0], y - nearest[1]) for x, y in corners)) + 2


def closest_point(edge, point):
    dx, dy = edge.dx(), edge.dy()
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return edge.p1.x, edge.p1.y
    fraction = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2
    fraction = min(1.0, max(0.0, fraction))
    return edge.p1.x + fraction * dx, edge.p1.y + fraction * dy


def check_latchup(flat):
    activ = flat.region("Activ")
    if activ.is_empty():
        raise CannotRun(f"{layer_name('Activ')} has no shapes, so N+ areas and ties are undefined")

    # derived layers, SG13G2 Layout Rules, section 4.2
    chip = flat.extent
    nsd = (chip - (flat.region("pSD") + flat.region("nSD:block"))) + flat.region("nSD")
    pwell = (chip - (flat.region("NWell") + flat.region("PWell:block"))) + flat.region("PWell")
    nplus = (activ & nsd & pwell).merged()
    ties = (activ & flat.region("pSD") & pwell).merged()

    limit = nm(TIE_DISTANCE)
    head = (f"LU.b N+Activ in PWell within {TIE_DISTANCE:.3f} um of a substrate tie "
            f"(Activ 1/0, nSD 7/0 and 7/21, pSD 14/0, NWell 31/0, PWell 46/0 and 46/21): "
            f"{nplus.count()} N+ areas, {ties.count()} substrate ties; ")

    if nplus.is_empty():
        print(head + "no N+ area outside a well, nothing to measure; pass")
        return 0

    violations = []
    if ties.is_empty():
        print(head + "largest distance to a tie: none, the layout has no substrate tie; FAIL")
        for polygon in nplus.each():
            violations.append(f"  violation: N+ area at {where(polygon.bbox())} has no substrate tie")
        print("\n".join(violations))
        return len(violations)

    # the sectors fall short of the circle by up to 2e-5 of the radius, hence the margin
    span = (nplus + ties).bbox()
    upper = int(1.01 * math.hypot(span.width(), span.height())) + 10
    if not covered(nplus, ties, upper):
        raise CannotRun("LU.b: ties grown by the layout's diagonal do not cover the N+ areas")
    if covered(nplus, ties, limit):
        largest = largest_distance(nplus, ties, -1, limit)
    else:
        largest = largest_distance(nplus, ties, limit, upper)
        beyond = nplus - grown(ties, limit)
        for polygon in nplus.interacting(beyond).each():
            area = db.Region(polygon)
            # ties farther than the bound from the area's box never decide its distance
            bound = min(largest, area_bound(polygon, ties))
            near = ties & db.Region(polygon.bbox().enlarged(bound, bound))
            distance = largest_distance(area, near, limit, bound)
            part = (beyond & area).bbox()
            violations.append(f"  violation: N+ area at {where(polygon.bbox())} reaches "
                              f"{um(distance)} um from the nearest tie; the part beyond "
                              f"{TIE_DISTANCE:.3f} um lies in {where(part)}")

    verdict = "FAIL" if violations else "pass"
    print(head + f"largest distance to a tie: {um(largest)} um (at most {TIE_DISTANCE:.3f} um); {verdict}")
    if violations:
        print("\n".join(violations))
    return len(violations)


# wide-metal spacing
def overlap(part, other):
    """Length of part that faces the edge other, measured along part."""
    dx, dy = part.dx(), part.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0

    def along(point):
        return (point.x * dx + point.y * dy) / length

    a = sorted((along(part.p1), along(part.p2)))
    b = sorted((along(other.p1), along(other.p2)))
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


def wide_pairs(lines, wide_edges, distance, run):
    """Spaces under distance where a wide line's edge faces another edge over more than run."""
    # A separation check of the lines against their own wide part finds nothing between two wide
    # lines, because each wide edge is shielded by its copy in the lines. So the shielded
    # space check of the lines is taken, keeping the pairs in which one edge runs along a wide part.
    pairs = lines.space_check(distance, False, db.Region.Euclidian, None, run + 1, None)
    found = []
    for pair in pairs.each():
        facing = 0.0
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([own]) & wide_edges).each():
                facing = max(facing, overlap(part, other))
        if facing > run:
            found.append((pair, facing))
    return found


def metal_usage(flat, metal):
    """'used', 'not used' or the reason why an empty drawing layer is in doubt."""
    layer, datatype = LAYERS[metal]
    if not flat.region(metal).is_empty():
        return "used"
    others = flat.count_on_layer(layer)
    if others:
        return f"no shapes on {layer}/{datatype} but {others} on other datatypes of layer {layer}"
    for via in VIAS[metal]:
        if not flat.region(via).is_empty():
            return f"no shapes on {layer}/{datatype} but {layer_name(via)} has shapes"
    return "not used"


def check_wide(flat, rule, metal, width, run, space):
    layer, datatype = LAYERS[metal]
    head = (f"{rule} {metal} {layer}/{datatype} space at least {space:.3f} um beside lines wider "
            f"than {width:.3f} um over a run above {run:.3f} um")

    usage = metal_usage(flat, metal)
    if usage == "not used":
        print(f"{head}: not used (no shapes on layer {layer} nor on "
              f"{' or '.join(layer_name(via) for via in VIAS[metal])}); pass")
        return 0
    if usage != "used":
        raise CannotRun(f"{rule} {metal}: {usage}, so the layer map is in doubt")

    lines = flat.region(metal)
    half = nm(width) // 2
    wide = lines.sized(-half).sized(half)
    counts = f"{lines.count()} shapes, {wide.count()} parts wider than {width:.3f} um"
    if wide.is_empty():
        print(f"{head}: {counts}; no wide line; pass")
        return 0

    limit, run_limit = nm(space), nm(run)
    violations = wide_pairs(lines, wide.edges(), limit, run_limit)
    nearby = wide_pairs(lines, wide.edges(), SEARCH * limit, run_limit)
    if nearby:
        smallest = min(pair.distance() for pair, _ in nearby)
        figure = f"smallest space over such a run: {um(smallest)} um"
    else:
        figure = f"no such space under {um(SEARCH * limit)} um"

    verdict = "FAIL" if violations else "pass"
    print(f"{head}: {counts}; {figure} (at least {space:.3f} um); {verdict}")
    for pair, facing in sorted(violations, key=lambda found: (found[0].distance(), found[0].bbox().left)):
        print(f"  violation: space {um(pair.distance())} um over a {um(round(facing))} um "
              f"run at {where(pair.bbox())}")
    return len(violations)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, epilog="exit status: 0 all rules held, 1 a violation, 2 a check could not run")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to flatten (default: the only top cell)")
    options = parser.parse_args(argv)

    try:
        layout, cell = open_cell(options.gds, options.cell)
    except CannotRun as error:
        print(f"rules: cannot run: {error}", file=sys.stderr)
        print("result: cannot run")
        return 2

    flat = Flat(layout, cell)
    print(f"layout {options.gds}, cell {cell.name}, flattened, database unit {layout.dbu:g} um")
    if flat.cell.bbox().empty():
        print(f"rules: cannot run: cell {cell.name} is empty", file=sys.stderr)
        print("result: cannot run")
        return 2

    violations = 0
    failures = []
    checks = [lambda: check_latchup(flat)]
    checks += [lambda entry=entry: check_wide(flat, *entry) for entry in WIDE_RULES]
    for check in checks:
        try:
            violations += check()
        except CannotRun as error:
            print(f"cannot run: {error}")
            failures.append(str(error))

    if failures:
        for failure in failures:
            print(f"rules: cannot run: {failure}", file=sys.stderr)
        print(f"result: cannot run ({len(failures)} checks), {violations} violations")
        return 2
    if violations:
        print(f"result: FAIL, {violations} violations")
        return 1
    print("result: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
