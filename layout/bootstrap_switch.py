#!/usr/bin/env python3
# =============================================================================
# bootstrap_switch.py   bootstrapped sampling switch drawn with gdstk
# =============================================================================

import pathlib
import re

import gdstk

from common import VIA, Drawing, grid, load_devices, main as run

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks" / "bootstrap_switch.sp"
CELL = "bootstrap_switch"

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
NBULAY    = (32, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------
PITCH        = 0.51     # Metal2 columns, one per device terminal
CAP          = 0.05     # via endcap enclosure
COLUMN_WIDTH = 0.2
TRACK_WIDTH  = 0.2
TRACK_PITCH  = 0.8
TRACK_GAP    = 0.6      # between two nets on one track
TRACK_FIRST  = 1.2
MAX_TRACKS   = 10
GATE_BAR     = (0.45, 0.65)   # poly bar, beyond the active edge that faces the channel
GATE_PAD     = 0.55
VSS_RAIL     = (-2.6, -1.6)
WELL_RAIL    = (-4.5, -3.5)
SUPPLY_GAP   = 2.9      # PMOS active bottom to the VDDA rail
RAIL_HEIGHT  = 1.0
TAP_WIDTH    = 2.0      # rails are tiled with taps of this width
TAP_PITCH    = 2.3
ROW_GAP      = 1.2      # highest track to the PMOS active

# Isolated p-well: nBuLay under the hole and 0.65 um into an NWell ring of
# 1.05 um, with an N+ tie along the ring, as the kit's isolbox draws it.
RING         = 1.05
RING_NBULAY  = 0.65
RING_ACTIV   = (0.24, 0.81)
RING_METAL   = (0.40, 0.68)
HOLE_TOP     = 1.2
HOLE_BOTTOM  = WELL_RAIL[0] - 1.0
HOLE_MARGIN  = (0.8, 0.5)     # before the first and after the last column

BOOST_UM     = 10.0

# Channel neighbours: weak or boosted nets against the switching ones
QUIET     = {"VDDA", "VSS"}
SENSITIVE = {"pgate", "pdb", "bottom", "gate", "top", "well", "delay3", "early1", "VIN", "VOUT"}

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}

# Left to right. Each device falls into its row by model and bulk; the
# entries in parentheses are columns without a device.
ORDER = [
    "XPI1", "XNI1",
    "XPE1", "XPE2", "XCE1", "XNE1", "XNE2",
    "XPD1", "XND1", "XMC1", "XPD2", "XND2", "XPD3", "XND3", "XMCD", "XPD4", "XND4",
    "XPH1", "XPH2", "XNH1", "XNH2",
    "XPP1", "XPP2", "XNP1", "XNP2", "XPL1", "XNL1",
    "XPC1", "XPC2", "XPC3", "XNC1", "XNC2", "XNC3",
    "XMBN", "XMBP", "XMD2", "XMKP", "XMW2", "XMW3", "XPT1", "XNT1", "XMZP", "(vdda drop)",
    "(island gap)", "XMCP", "XMS", "(top tap)",
    "(well gap)", "(well drop)", "XMW1", "XMZ1", "XMZ2", "XMD1", "(ring)", "XMIN", "XM1",
]

ISLAND_GAP = 3.5    # VDDA NWell to the NWell on top (NW.b1, NBL.d)
WELL_GAP   = 4.5    # island nBuLay to the isolated well's nBuLay (NBL.c)
THICK_GAP  = 0.6    # around the thick-oxide device (TGO.b)
TAP_GAP    = 0.5    # island tap nBuLay to unrelated P+ (NBL.f)


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
def read_schematic():
    """Devices of the subcircuit: name to nets, model and sizes.

    The isolbox is the drawn isolation itself (draw_isolation), not a device
    to place, so it is left out.
    """
    text = SCHEMATIC.read_text()
    body = re.search(rf"^\.subckt {CELL} .*?^\.ends", text, re.M | re.S | re.I).group(0)
    devices = {}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if positional[-1] == "isolbox":
            continue
        devices[words[0]] = {"nets": positional[:-1], "model": positional[-1], **params}
    return devices


def cell_name(device):
    size = f"w{device['w']}_l{device['l']}_ng{device.get('ng', '1')}".replace(".", "p").replace("u", "")
    return f"{MODELS[device['model']]}_{size}"


def row_of(device):
    model, bulk = device["model"], device["nets"][-1]
    if model == "sg13_lv_pmos":
        return "island" if bulk == "top" else "p"
    if bulk == "well":
        return "iso"
    assert bulk == "VSS", device
    return "n"


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
def pcell_list():
    """Name, kit PCell and parameters of every device cell that KLayout writes."""
    rows = {}
    for device in read_schematic().values():
        if device["model"] == "cap_cmim":
            continue
        params = f"w={device['w']},l={device['l']},ng={device.get('ng', '1')}"
        rows[cell_name(device)] = (cell_name(device), MODELS[device["model"]], params)
    rows = [rows[name] for name in sorted(rows)]
    rows.append(("boost", "cmim", f"w={BOOST_UM:g}u,l={BOOST_UM:g}u"))
    rows.append(("ptap", "ptap1", f"w={TAP_WIDTH:g}u,l={RAIL_HEIGHT:g}u"))
    rows.append(("ntap", "ntap1", f"w={TAP_WIDTH:g}u,l={RAIL_HEIGHT:g}u"))
    return rows


def boxes(cell, layer):
    """Distinct bounding boxes of one layer in a device cell, left to right."""
    found = {tuple(round(v, 4) for corner in p.bounding_box() for v in corner)
             for p in cell.get_polygons(layer=layer[0], datatype=layer[1])}
    return sorted(found)


class Shape:
    """Strips, fingers and active of a MOS cell, in its own coordinates."""

    def __init__(self, cell):
        active = boxes(cell, ACTIV)
        self.bottom = min(b[1] for b in active)
        self.top = max(b[3] for b in active)
        self.left = min(b[0] for b in active)
        self.right = max(b[2] for b in active)
        self.strips = boxes(cell, METAL1)
        self.fingers = boxes(cell, GATPOLY)


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
class Floor:
    """Devices along x, rows in y, and the Metal2 column of every terminal.

    No two slots share an x range, whatever their row, so every column is
    alone at its x and the channel needs only one Metal3 track per net.
    """

    def __init__(self, drawing, cells):
        self.drawing = drawing
        self.cells = cells
        self.cursor = 0.0
        self.columns = []       # (x, y, net), y where the column leaves its terminal
        self.extent = {}        # row to (left, right) of its slots
        self.actives = {}       # row to [(left, right)] of device actives
        self.pmos_y = None

    def claim(self, row, left, right):
        low, high = self.extent.get(row, (left, right))
        self.extent[row] = (min(low, left), max(high, right))

    def rail(self, row):
        if row == "n":
            return VSS_RAIL, "VSS"
        if row == "iso":
            return WELL_RAIL, "well"
        return (self.pmos_y + SUPPLY_GAP, self.pmos_y + SUPPLY_GAP + RAIL_HEIGHT), "VDDA"

    def mos(self, name, device):
        row = row_of(device)
        cell = self.cells[cell_name(device)]
        shape = Shape(cell)
        if device["model"] == "sg13_hv_nmos":
            self.cursor += THICK_GAP
        ox = self.cursor - (shape.strips[0][0] + shape.strips[0][2]) / 2
        upward = row in ("n", "iso")
        oy = -shape.top if upward else self.pmos_y - shape.bottom
        self.drawing.place(cell, ox, oy)
        edge = oy + (shape.top if upward else shape.bottom)
        side = 1 if upward else -1
        self.actives.setdefault(row, []).append((ox + shape.left, ox + shape.right))

        # diffusions: source and drain in turn from the left, rail nets straight down or up
        drain, gate, source = device["nets"][:3]
        (rail_low, rail_high), rail_net = self.rail(row)
        for index, strip in enumerate(shape.strips):
            net = source if index % 2 == 0 else drain
            x = ox + (strip[0] + strip[2]) / 2
            y0, y1 = oy + strip[1], oy + strip[3]
            if net == rail_net:
                toward = rail_high if upward else rail_low
                middle = (y0 + y1) / 2
                self.drawing.box(METAL1, x - 0.08, toward, x + 0.08, middle)
                continue
            count = 1 if y1 - y0 < 1.2 else int((y1 - y0) / 0.8)
            step = (y1 - y0) / count
            for k in range(count):
                y = y0 + step * (k + 0.5)
                self.drawing.centred(METAL1, x, y, 0.29, 0.36)
                self.drawing.via(VIA1, x, y)
            far = y0 + step * 0.5 if upward else y1 - step * 0.5
            self.columns.append((x, far, net))

        # fingers joined by a poly bar, contacted one column right of the last strip
        last = ox + (shape.strips[-1][0] + shape.strips[-1][2]) / 2
        gate_x = last + PITCH
        for finger in shape.fingers:
            self.drawing.box(GATPOLY, ox + finger[0], edge, ox + finger[2], edge + side * GATE_BAR[1])
        first = ox + shape.fingers[0][0]
        self.drawing.box(GATPOLY, first, edge + side * GATE_BAR[0], gate_x + 0.15, edge + side * GATE_BAR[1])
        gate_y = edge + side * GATE_PAD
        self.drawing.centred(GATPOLY, gate_x, gate_y, 0.3, 0.3)
        self.drawing.centred(CONT, gate_x, gate_y, 0.16, 0.16)
        self.drawing.centred(METAL1, gate_x, gate_y, 0.29, 0.35)
        self.drawing.via(VIA1, gate_x, gate_y)
        assert gate != rail_net, name
        self.columns.append((gate_x, gate_y, gate))

        self.claim(row, ox + shape.left, gate_x + 0.15)
        self.cursor = gate_x + PITCH
        if device["model"] == "sg13_hv_nmos":
            self.cursor += THICK_GAP

    def drop(self, row):
        """A column from the row's rail into the channel."""
        (low, high), net = self.rail(row)
        x = self.cursor
        self.drawing.via(VIA1, x, (low + high) / 2)
        self.columns.append((x, (low + high) / 2, net))
        self.claim(row, x - 0.15, x + 0.15)
        self.cursor += PITCH

    def island_tap(self):
        """NWell tie of the PMOS pair whose well is the top plate."""
        self.cursor += TAP_GAP
        left = self.cursor
        self.drawing.place(self.cells["ntap"], left, self.pmos_y)
        x = left + TAP_WIDTH / 2
        y = self.pmos_y + RAIL_HEIGHT / 2
        self.drawing.via(VIA1, x, y)
        self.columns.append((x, y, "top"))
        self.claim("island", left, left + TAP_WIDTH)
        self.cursor = left + TAP_WIDTH + PITCH

    def ring(self):
        """Column from the isolation ring's Metal1 to VDDA."""
        x = self.cursor
        y = HOLE_TOP + sum(RING_METAL) / 2
        self.drawing.via(VIA1, x, y)
        self.columns.append((x, y, "VDDA"))
        self.cursor += PITCH


# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
def assign_tracks(columns, extra):
    """One Metal3 span per net, packed onto tracks so that weak or boosted
    nets do not run beside switching ones, on tracks or on Metal2 columns.

    Nets are placed left to right on the cheapest free track, then each is
    moved again while that lowers the cost of what runs beside it.
    """
    spans = {}
    for x, _, net in columns + extra:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans = {net: (low, max(high, low + 0.8)) for net, (low, high) in spans.items()}
    order = sorted(spans, key=lambda net: (spans[net][0], net))
    beside = {net: [] for net in spans}
    for x, y, net in columns:
        for other_x, other_y, other in columns:
            gap = abs(x - other_x) - COLUMN_WIDTH
            if other != net and gap < 1.0:
                beside[net].append((y, other_y, other, 0.3 / gap))
    tracks = {}

    def overlap(a, b):
        return min(spans[a][1], spans[b][1]) - max(spans[a][0], spans[b][0])

    def free(net, index):
        return all(overlap(net, other) < -TRACK_GAP for other, k in tracks.items()
                   if k == index and other != net)

    # run beside another net, in um, weighted by 0.3 um over the gap
    def cost(net, index):
        total = 0.01 * index
        for other, k in tracks.items():
            if other != net and abs(k - index) == 1 and overlap(net, other) > 0:
                total += overlap(net, other) * weight(net, other) * 0.3 / (TRACK_PITCH - TRACK_WIDTH)
        here = track_y(index)
        for y, other_y, other, factor in beside[net]:
            if other in tracks:
                there = track_y(tracks[other])
                run = min(max(y, here), max(other_y, there)) - max(min(y, here), min(other_y, there))
                total += max(run, 0.0) * weight(net, other) * factor
        return total

    for _ in range(4):
        for net in order:
            tracks.pop(net, None)
            choices = [index for index in range(MAX_TRACKS) if free(net, index)]
            if not choices:
                raise SystemExit(f"bootstrap_switch.py: no track left for {net}")
            tracks[net] = min(choices, key=lambda index: cost(net, index))
    used = max(tracks.values()) + 1
    return {net: (tracks[net], *spans[net]) for net in order}, used


def weight(a, b):
    if a in QUIET or b in QUIET:
        return 0
    if (a in SENSITIVE) != (b in SENSITIVE):
        return 10
    return 1


def track_y(index):
    return grid(TRACK_FIRST + index * TRACK_PITCH)


def draw_channel(drawing, columns, tracks):
    half = VIA / 2 + CAP
    for net, (index, low, high) in tracks.items():
        y = track_y(index)
        drawing.box(METAL3, low - half, y - TRACK_WIDTH / 2, high + half, y + TRACK_WIDTH / 2)
    for x, y, net in columns:
        ty = track_y(tracks[net][0])
        drawing.box(METAL2, x - COLUMN_WIDTH / 2, min(y, ty) - half, x + COLUMN_WIDTH / 2, max(y, ty) + half)
        drawing.via(VIA2, x, ty)


# -----------------------------------------------------------------------------
# Wells, rails and taps
# -----------------------------------------------------------------------------
def tile(drawing, tap, left, right, y):
    """Taps of TAP_WIDTH along a rail, with gaps that keep contacts apart."""
    count = max(1, int((right - left - TAP_WIDTH) / TAP_PITCH) + 1)
    start = (left + right) / 2 - ((count - 1) * TAP_PITCH + TAP_WIDTH) / 2
    for k in range(count):
        drawing.place(tap, start + k * TAP_PITCH, y)
    if tap.name == "ptap":
        # one implant over the row, since the tiles' own pSD would break pSD.b
        end = start + (count - 1) * TAP_PITCH + TAP_WIDTH
        drawing.box(PSD, start - 0.03, y - 0.03, end + 0.03, y + RAIL_HEIGHT + 0.03)


def draw_isolation(drawing, x0, y0, x1, y1):
    """NWell ring on nBuLay around the hole (x0, y0) to (x1, y1), tied by N+."""
    drawing.box(NBULAY, x0 - RING_NBULAY, y0 - RING_NBULAY, x1 + RING_NBULAY, y1 + RING_NBULAY)
    for layer, (inner, outer) in ((NWELL, (0.0, RING)), (ACTIV, RING_ACTIV), (METAL1, RING_METAL)):
        drawing.box(layer, x0 - outer, y0 - outer, x1 + outer, y0 - inner)
        drawing.box(layer, x0 - outer, y1 + inner, x1 + outer, y1 + outer)
        drawing.box(layer, x0 - outer, y0 - outer, x0 - inner, y1 + outer)
        drawing.box(layer, x1 + inner, y0 - outer, x1 + outer, y1 + outer)

    # one row of contacts along the middle of the tie, corners included once
    middle = sum(RING_ACTIV) / 2
    across = spread(x0 - middle, x1 + middle)
    along = spread(y0 - middle, y1 + middle)
    for x in across:
        for y in (y0 - middle, y1 + middle):
            drawing.centred(CONT, x, y, 0.16, 0.16)
    for y in along[1:-1]:
        for x in (x0 - middle, x1 + middle):
            drawing.centred(CONT, x, y, 0.16, 0.16)


def spread(start, end, pitch=0.34):
    """Evenly spaced points from start to end, at least pitch apart."""
    count = int((end - start) / pitch) + 1
    step = (end - start) / (count - 1)
    return [start + k * step for k in range(count)]


# -----------------------------------------------------------------------------
# Boost capacitor
# -----------------------------------------------------------------------------
def draw_boost(drawing, boost, x, y):
    """XCB with both plates brought down to Metal4 pads, whose (x, y) it
    returns, bottom plate first."""
    drawing.place(boost, x, y)

    # bottom plate: Metal5 tab below the plate, clear of the MIM
    bottom_x = x + 1.5
    tab_y = y - 1.6
    drawing.box(METAL5, bottom_x - 0.5, tab_y - 0.4, bottom_x + 0.5, y - 0.5)
    for offset in (-0.21, 0.21):
        drawing.via(VIA4, bottom_x + offset, tab_y)
    drawing.box(METAL4, bottom_x - 0.4, tab_y - 0.2, bottom_x + 0.4, tab_y + 0.2)

    # top plate: TopMetal1 tab down to a Metal5 island 1.2 um off the plate
    top_x = x + BOOST_UM - 1.5
    island = (y - 3.5, y - 1.7)
    drawing.box(TOPMETAL1, top_x - 0.82, y - 2.9, top_x + 0.82, y + 0.5)
    drawing.box(METAL5, top_x - 0.5, island[0], top_x + 0.5, island[1])
    drawing.centred(TOPVIA1, top_x, y - 2.2, 0.42, 0.42)
    island_via = y - 3.2
    for offset in (-0.21, 0.21):
        drawing.via(VIA4, top_x + offset, island_via)
    drawing.box(METAL4, top_x - 0.4, island_via - 0.2, top_x + 0.4, island_via + 0.2)
    return (bottom_x, tab_y), (top_x, island_via)


# -----------------------------------------------------------------------------
# Whole cell
# -----------------------------------------------------------------------------
def draw(devices_folder, out):
    library = gdstk.Library("descentsar", unit=1e-6, precision=1e-9)
    cells = load_devices(library, devices_folder, [row[0] for row in pcell_list()])
    top = library.new_cell(CELL)
    drawing = Drawing(top)
    schematic = read_schematic()
    placed = [entry for entry in ORDER if not entry.startswith("(")]
    wanted = [name for name, device in schematic.items() if device["model"] != "cap_cmim"]
    assert sorted(placed) == sorted(wanted), set(placed) ^ set(wanted)

    # the PMOS row sits above the channel, so lay out again until its track count settles
    tracks, count = {}, 0
    for _ in range(3):
        drawing.cell.remove(*drawing.cell.polygons, *drawing.cell.references, *drawing.cell.labels)
        floor = Floor(drawing, cells)
        floor.pmos_y = grid(track_y(max(count - 1, 0)) + ROW_GAP)
        marks = {}
        for entry in ORDER:
            if entry == "(vdda drop)":
                floor.drop("p")
            elif entry == "(island gap)":
                marks["vdda_end"] = floor.cursor
                floor.cursor += ISLAND_GAP
            elif entry == "(top tap)":
                floor.island_tap()
            elif entry == "(well gap)":
                floor.cursor += WELL_GAP
                marks["hole_left"] = floor.cursor - HOLE_MARGIN[0]
            elif entry == "(well drop)":
                floor.drop("iso")
            elif entry == "(ring)":
                floor.ring()
            else:
                floor.mos(entry, schematic[entry])
        marks["hole_right"] = floor.cursor - PITCH + HOLE_MARGIN[1] + 0.5

        boost_x = marks["hole_left"]
        boost_y = floor.pmos_y + 4.0
        (bottom_x, bottom_y), (top_x, top_y) = draw_boost(drawing, cells["boost"], boost_x, boost_y)
        plates = [(bottom_x, bottom_y, "bottom"), (top_x, top_y, "top")]
        new_tracks, new_count = assign_tracks(floor.columns, plates)
        if new_count == count and new_tracks == tracks:
            break
        tracks, count = new_tracks, new_count
    else:
        raise SystemExit("bootstrap_switch.py: track count did not settle")

    draw_channel(drawing, floor.columns, tracks)
    half = VIA / 2 + CAP
    for x, y, net in plates:
        ty = track_y(tracks[net][0])
        drawing.box(METAL4, x - 0.15, ty - half, x + 0.15, y + 0.2)
        drawing.via(VIA3, x, ty)

    # VSS rail and substrate ties under the NMOS row
    left, right = floor.extent["n"]
    drawing.box(METAL1, left - 0.3, VSS_RAIL[0], right + 0.3, VSS_RAIL[1])
    tile(drawing, cells["ptap"], left, right, VSS_RAIL[0])
    drawing.pin(METAL1, "VSS", left - 0.3, VSS_RAIL[0], left + 0.7, VSS_RAIL[1])

    # VDDA rail over both PMOS rows, its NWell and ties over the VDDA row only
    (low, high), _ = floor.rail("p")
    p_left, _ = floor.extent["p"]
    _, island_right = floor.extent["island"]
    drawing.box(METAL1, p_left - 0.3, low, island_right, high)
    well_right = marks["vdda_end"]
    drawing.box(NWELL, p_left - 0.6, floor.pmos_y - 0.31, well_right, high + 0.24)
    tile(drawing, cells["ntap"], p_left, well_right - 0.3, low)
    drawing.pin(METAL1, "VDDA", p_left - 0.3, low, p_left + 0.7, high)

    # NWell of the pair on the top plate
    island_left = min(left for left, _ in floor.actives["island"])
    tallest = max(float(schematic[name]["w"].rstrip("u")) for name in ("XMCP", "XMS"))
    drawing.box(NWELL, island_left - 0.31, floor.pmos_y - 0.31, island_right + 0.24,
                floor.pmos_y + tallest + 0.31)

    # isolated p-well: its own rail and ties, ring to VDDA
    hole = (marks["hole_left"], HOLE_BOTTOM, marks["hole_right"], HOLE_TOP)
    draw_isolation(drawing, *hole)
    drawing.box(METAL1, hole[0] + 0.5, WELL_RAIL[0], hole[2] - 0.5, WELL_RAIL[1])
    # taps 1.45 um inside the nBuLay edge (nmosi.b)
    tile(drawing, cells["ptap"], hole[0] + 0.8, hole[2] - 0.8, WELL_RAIL[0])

    # net names on the tracks, ports as pins
    ports = {"TRACK", "PD", "VIN", "VOUT"}
    for net, (index, low, high) in sorted(tracks.items()):
        y = track_y(index)
        if net in ports:
            drawing.pin(METAL3, net, low - half, y - TRACK_WIDTH / 2, low + 0.8, y + TRACK_WIDTH / 2)
        elif net not in ("VDDA", "VSS"):
            drawing.name(METAL3, net, low, y)

    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    devices = len(placed) + 1
    print(f"{CELL}: {devices} devices, {count} tracks, "
          f"{x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    run("Draw the bootstrapped sampling switch.", pcell_list, draw)


if __name__ == "__main__":
    main()
