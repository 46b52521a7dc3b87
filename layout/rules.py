#!/usr/bin/env python3
# =============================================================================
# rules.py   latch-up and wide-metal spacing checks on a GDS
# =============================================================================

import sys
from typing import NamedTuple

import gdstk

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_UM = 20.0

# name      layer        wider than  run above  space
WIDE_RULES = (
    ("M1.e",   "Metal1",     0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",    10.0,   10.0,   0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,   0.24),
    ("M2.f",   "Metal2",    10.0,   10.0,   0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,   0.24),
    ("M3.f",   "Metal3",    10.0,   10.0,   0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,   0.24),
    ("M4.f",   "Metal4",    10.0,   10.0,   0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,   0.24),
    ("M5.f",   "Metal5",    10.0,   10.0,   0.60),
    ("TM2.bR", "TopMetal2",  5.0,   50.0,   5.00),
)

# Boolean grid, a fifth of the kit's 5 nm; EPSILON keeps "wider than" and
# "run above" strict, so a shape exactly at a threshold does not trigger.
PRECISION = 1e-4
EPSILON = 5e-4
SLIVER = 2e-3


class Violation(NamedTuple):
    rule: str
    box: tuple
    text: str

    def __str__(self):
        (x0, y0), (x1, y1) = self.box
        return f"{self.rule}: ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um: {self.text}"


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def read_shapes(path):
    """Flattened polygons of every checked layer in the single top cell."""
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, one is needed")
    top = tops[0]
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        shapes[name] = top.get_polygons(layer=layer, datatype=datatype)
    if not any(shapes.values()):
        raise LayoutError(f"{path} holds no shape on any checked layer")
    return shapes


def merge(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
def check_latchup(shapes):
    active, psd, nwell = shapes["Activ"], shapes["pSD"], shapes["NWell"]
    nplus = gdstk.boolean(active, psd + nwell, "not", precision=PRECISION)
    if not nplus:
        return []
    ties = gdstk.boolean(gdstk.boolean(active, psd, "and", precision=PRECISION),
                         nwell, "not", precision=PRECISION)

    # 2000 points a circle keep the arcs within 0.1 nm of 20 um
    reach = gdstk.offset(ties, LATCHUP_UM, join="round", tolerance=2000,
                         precision=PRECISION, use_union=True) if ties else []
    far = gdstk.boolean(nplus, reach, "not", precision=PRECISION)
    return [Violation("LU.b", piece.bounding_box(),
                      f"N+ Activ farther than {LATCHUP_UM:g} um from a substrate tie")
            for piece in far if piece.area() > 1e-6]


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
def wide_parts(metal, width):
    """Parts of the merged metal wider than width (an opening by width / 2)."""
    half = width / 2 + EPSILON
    core = gdstk.offset(metal, -half, join="miter", precision=PRECISION)
    if not core:
        return []
    return gdstk.offset(core, half, join="miter", precision=PRECISION, use_union=True)


def outline(polygon):
    """Axis-parallel edges with their outward normals, for a Manhattan polygon."""
    points = [tuple(p) for p in polygon.points]
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    turn = 1 if area > 0 else -1
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        dx, dy = x1 - x0, y1 - y0
        if abs(dx) > PRECISION and abs(dy) > PRECISION:
            continue
        length = abs(dx) + abs(dy)
        if length <= PRECISION:
            continue
        tangent = (dx / length, dy / length)
        normal = (turn * tangent[1], -turn * tangent[0])
        yield (x0, y0), tangent, normal, length


def facing_box(start, tangent, normal, lower, upper, near, far):
    """Rectangle in front of an edge: along it from lower to upper, out from near to far."""
    corners = []
    for along in (lower, upper):
        for out in (near, far):
            corners.append((start[0] + tangent[0] * along + normal[0] * out,
                            start[1] + tangent[1] * along + normal[1] * out))
    xs = [c[0] for c in corners]
    ys = [c[1] for c in corners]
    return gdstk.rectangle((min(xs), min(ys)), (max(xs), max(ys)))


def project(polygon, start, tangent, normal):
    along = [(p[0] - start[0]) * tangent[0] + (p[1] - start[1]) * tangent[1] for p in polygon.points]
    out = [(p[0] - start[0]) * normal[0] + (p[1] - start[1]) * normal[1] for p in polygon.points]
    return min(along), max(along), min(out)


class Index:
    """Bounding boxes of the merged metal, to pick the few polygons near an edge."""

    def __init__(self, polygons):
        self.polygons = polygons
        self.boxes = [p.bounding_box() for p in polygons]

    def near(self, box):
        (x0, y0), (x1, y1) = box.bounding_box()
        return [p for p, ((a0, b0), (a1, b1)) in zip(self.polygons, self.boxes)
                if a0 < x1 and a1 > x0 and b0 < y1 and b1 > y0]


def free_spans(start, tangent, normal, length, index):
    """Stretches of an edge with no metal of the same layer right outside it."""
    sliver = facing_box(start, tangent, normal, 0.0, length, 0.0, SLIVER)
    blocked = []
    for piece in gdstk.boolean(sliver, index.near(sliver), "and", precision=PRECISION):
        lower, upper, _ = project(piece, start, tangent, normal)
        blocked.append((max(0.0, lower), min(length, upper)))
    spans, position = [], 0.0
    for lower, upper in sorted(blocked):
        if lower > position + PRECISION:
            spans.append((position, lower))
        position = max(position, upper)
    if position < length - PRECISION:
        spans.append((position, length))
    return spans


def check_wide_spacing(shapes):
    violations = []
    merged = {}
    for rule, layer, width, run, space in WIDE_RULES:
        if layer not in merged:
            merged[layer] = merge(shapes[layer])
        metal = merged[layer]
        if not metal:
            continue
        index = Index(metal)
        for wide in wide_parts(metal, width):
            for start, tangent, normal, length in outline(wide):
                if length <= run + EPSILON:
                    continue
                for lower, upper in free_spans(start, tangent, normal, length, index):
                    if upper - lower <= run + EPSILON:
                        continue
                    front = facing_box(start, tangent, normal, lower, upper, 0.0, space - EPSILON)
                    for piece in gdstk.boolean(front, index.near(front), "and", precision=PRECISION):
                        along_low, along_high, gap = project(piece, start, tangent, normal)
                        overlap = min(along_high, upper) - max(along_low, lower)
                        if overlap > run + EPSILON:
                            violations.append(Violation(
                                rule, piece.bounding_box(),
                                f"{layer} space {gap:.3f} um beside a line wider than {width:g} um "
                                f"over {overlap:.3f} um, {space:g} um needed"))
    return violations


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def check(path):
    shapes = read_shapes(path)
    return check_latchup(shapes) + check_wide_spacing(shapes)


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    path = argv[1]
    try:
        violations = check(path)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for violation in violations:
        print(violation)
    if violations:
        print(f"rules: {len(violations)} violations in {path}")
        return 1
    print(f"rules: LU.b and wide-metal spacing clean in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
