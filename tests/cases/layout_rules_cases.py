# =============================================================================
# layout_rules_cases.py   small drawn cases for layout/rules.py
# =============================================================================

import gdstk

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, boxes):
    library = gdstk.Library("cases", unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for (layer, datatype), (x0, y0), (x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
def latchup_boxes(reach, x=0.0, y=0.0):
    """A 1 um substrate tie and an N+ area whose far edge lies reach um from it.

    An N+ tap in an n-well 60 um away must be ignored.
    """
    return [
        (ACTIV, (x, y), (x + 1.0, y + 1.0)),
        (PSD, (x - 0.03, y - 0.03), (x + 1.03, y + 1.03)),
        (ACTIV, (x + 1.0 + reach - 0.5, y), (x + 1.0 + reach, y + 0.5)),
        (NWELL, (x + 60.0, y - 1.0), (x + 63.0, y + 2.0)),
        (ACTIV, (x + 61.0, y), (x + 62.0, y + 1.0)),
    ]


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
def pair_boxes(layer, width, run, space, x=0.0, y=0.0):
    """A line of the given width and, beside it, a 0.2 um line over the given run."""
    narrow = 0.2 if layer != TOPMETAL2 else 2.0
    return [
        (layer, (x, y), (x + run + 2.0, y + width)),
        (layer, (x + 1.0, y + width + space), (x + 1.0 + run, y + width + space + narrow)),
    ]


# name          layer       width   run    clean space  broken space
PAIRS = {
    "M1.e":   (METAL1,     0.31,   1.5,   0.22,        0.215),
    "M3.e":   (METAL3,     0.40,   1.5,   0.24,        0.235),
    "M2.f":   (METAL2,    10.05,  10.5,   0.60,        0.595),
    "TM2.bR": (TOPMETAL2,  5.05,  50.5,   5.00,        4.95),
}

# Just short of a threshold: width or run not above it, at a space under the wide rule
BELOW = [
    (METAL1, 0.30, 1.5, 0.19),
    (METAL1, 0.31, 1.0, 0.19),
    (METAL3, 0.39, 1.5, 0.22),
    (METAL2, 10.0, 10.5, 0.30),
    (METAL2, 10.05, 10.0, 0.30),
    (TOPMETAL2, 5.0, 60.0, 3.0),
    (TOPMETAL2, 6.0, 50.0, 3.0),
]

LATCHUP_CLEAN = 19.95
LATCHUP_BROKEN = 20.05


def clean(path):
    """Every rule met, most of them within 5 nm."""
    boxes = latchup_boxes(LATCHUP_CLEAN)
    y = 10.0
    for layer, width, run, space, _ in PAIRS.values():
        boxes += pair_boxes(layer, width, run, space, y=y)
        y += width + 15.0
    for layer, width, run, space in BELOW:
        boxes += pair_boxes(layer, width, run, space, y=y)
        y += width + 15.0
    return write(path, boxes)


def broken(path, rule):
    """One rule broken by 5 nm or 0.05 um, next to a clean LU.b case."""
    if rule == "LU.b":
        return write(path, latchup_boxes(LATCHUP_BROKEN))
    layer, width, run, _, space = PAIRS[rule]
    return write(path, latchup_boxes(LATCHUP_CLEAN) + pair_boxes(layer, width, run, space, y=10.0))


def broken_place(rule):
    """Lower-left corner (um) of the shape that the check should name."""
    if rule == "LU.b":
        return (1.0 + 20.0, 0.0)
    layer, width, _, _, space = PAIRS[rule]
    return (1.0, 10.0 + width + space)
