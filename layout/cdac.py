#!/usr/bin/env python3
# =============================================================================
# cdac.py   one cdac side drawn with gdstk
# =============================================================================

import importlib.util
import pathlib

import gdstk

from common import VIA, Drawing, grid, load_devices, main as run

ROOT = pathlib.Path(__file__).resolve().parent.parent

# blocks/cdac.py shares this file's name, so load it by path
_spec = importlib.util.spec_from_file_location("cdac_schematic", ROOT / "blocks" / "cdac.py")
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

JUMPS = schematic.JUMPS
UNIT_UM = schematic.UNIT_UM
WEIGHTS = [f"B{k}" for k in range(1, len(JUMPS) + 1)]
NETS = WEIGHTS + ["VREF"]

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------
COLUMNS       = 32
ROWS          = 16
PITCH         = 2.6      # 2.35 um bottom plate, 0.25 um to the next (M5.e 0.24)
PLATE_HALF    = 1.175
RING_PITCH    = 4.0      # ring 2.74 um off the top-plate sheet (TM1.b 1.64), for less TOP to VSS
PAD_HALF      = 0.63     # TopMetal1 of a unit reaches 0.63 um from its centre
TRACKS        = 6
TRACK_PITCH   = 0.41
TRACK_WIDTH   = 0.2
TRACK_FIRST   = -0.66    # lowest track, from the unit centre
SKIRT         = (-0.86, 1.5)   # Metal4 under a unit, from its centre, in x and in y
CAP           = 0.05     # via endcap enclosure
BUS_PITCH     = 0.55
BUS_WIDTH     = 0.3
BUS_MARGIN    = 0.75
SUPPLY_WIDTH  = 0.38
DRIVER_SLOT   = 8.0
FINGER_PITCH  = 0.51


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
def unit_centre(row, column):
    return ((column - (COLUMNS - 1) / 2) * PITCH, (row - (ROWS - 1) / 2) * PITCH)


def mirror(row, column):
    return ROWS - 1 - row, COLUMNS - 1 - column


def placement():
    """Net of every core unit, keyed by (row, column).

    The left half is laid out and the right half is its point mirror, so
    every even share has its centroid on the array centre. The six odd
    units sit on three mirrored pairs of cells around the centre.
    """
    half = COLUMNS // 2
    left = {}

    # odd units on the three centre pairs; the mirror cell takes the partner
    left[(7, 15)] = "B9"
    left[(8, 15)] = "VREF"
    left[(7, 14)] = "B1"
    partner = {(7, 15): "B10", (8, 15): "B8", (7, 14): "B2"}

    # small weights in the four middle half-rows
    for column in (13, 12, 11):
        left[(7, column)] = "B7"
    left[(8, 14)] = "B8"
    for row in (6, 9):
        for column in (15, 14, 13, 12, 11):
            left[(row, column)] = "B5"
        for column in (10, 9):
            left[(row, column)] = "B6"

    # large weights interleaved by distance from the centre
    share = {net: units // 2 for net, units in zip(WEIGHTS[:4], JUMPS[:4])}
    free = [(row, column) for row in range(ROWS) for column in range(half)
            if (row, column) not in left]
    assert len(free) == sum(share.values())
    free.sort(key=lambda cell: (sum(v * v for v in unit_centre(*cell)), cell))
    given = dict.fromkeys(share, 0)
    for index, cell in enumerate(free, start=1):
        net = max(share, key=lambda n: (share[n] * index / len(free) - given[n], share[n]))
        left[cell] = net
        given[net] += 1

    nets = dict(left)
    for cell, net in left.items():
        nets[mirror(*cell)] = partner.get(cell, net)
    return nets


def half_row(cell):
    row, column = cell
    return row, "left" if column < COLUMNS // 2 else "right"


def track_tables(nets):
    """Track index of each net in each half-row, lowest weight index at the bottom."""
    present = {}
    for cell, net in nets.items():
        present.setdefault(half_row(cell), set()).add(net)
    tables = {}
    for key, members in present.items():
        ordered = [net for net in NETS if net in members]
        if len(ordered) > TRACKS:
            raise SystemExit(f"cdac.py: half-row {key} holds {len(ordered)} nets, {TRACKS} tracks")
        tables[key] = {net: index for index, net in enumerate(ordered)}
    return tables


def track_y(row, index):
    return grid(unit_centre(row, 0)[1] + TRACK_FIRST + index * TRACK_PITCH)


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
def driver_fingers():
    return [schematic.driver_fingers(units) for units in JUMPS]


def pcell_list():
    """Name, kit PCell and parameters of every device cell that KLayout writes."""
    rows = [("unit", "cmim", f"w={UNIT_UM}u,l={UNIT_UM}u")]
    for fingers in sorted(set(driver_fingers())):
        active = active_width(fingers)
        rows.append((f"nmos_f{fingers}", "nmos", f"w={fingers * NMOS_FINGER:g}u,l=0.13u,ng={fingers}"))
        rows.append((f"pmos_f{fingers}", "pmos", f"w={fingers * PMOS_FINGER:g}u,l=0.13u,ng={fingers}"))
        rows.append((f"ptap_f{fingers}", "ptap1", f"w={tap_width(active):g}u,l=1u"))
        rows.append((f"ntap_f{fingers}", "ntap1", f"w={tap_width(active):g}u,l=1u"))
    return rows


def active_width(fingers):
    return grid(FINGER_PITCH * fingers + 0.3)


def tap_width(active):
    # an ntap1 under 1 um breaks NBL.a
    return max(1.0, active)


# -----------------------------------------------------------------------------
# Capacitor core, ring and bottom-plate tracks
# -----------------------------------------------------------------------------
def draw_core(drawing, unit, nets, tables, buses):
    """Units, their skirts and the half-row tracks out to the side buses.

    Each bottom plate drops onto a Metal4 skirt of its own, offset so that
    it fills the plate gaps to the right and above. The top-plate sheet then
    sees only bottom plates through the gaps, the same for every unit, and
    the Metal3 tracks below stay out of the weights.
    """
    low, high = SKIRT
    for cell, net in sorted(nets.items()):
        row, column = cell
        x, y = unit_centre(row, column)
        drawing.place(unit, x - UNIT_UM / 2, y - UNIT_UM / 2)
        drawing.box(METAL4, x + low, y + low, x + high, y + high)
        track = track_y(row, tables[half_row(cell)][net])
        for offset in (-0.205, 0.205):
            drawing.via(VIA4, x + offset, y + 0.32)
            drawing.via(VIA3, x + offset, track)

    for (row, side), table in tables.items():
        for net, index in table.items():
            y = track_y(row, index)
            bus = buses[side][net]
            inner = -0.105 if side == "left" else 0.105
            outer = bus - VIA / 2 - CAP if side == "left" else bus + VIA / 2 + CAP
            drawing.box(METAL3, outer, y - TRACK_WIDTH / 2, inner, y + TRACK_WIDTH / 2)
            drawing.via(VIA3, bus, y)

    # shared top plate
    x0, y0 = unit_centre(0, 0)
    x1, y1 = unit_centre(ROWS - 1, COLUMNS - 1)
    drawing.box(TOPMETAL1, x0 - PAD_HALF, y0 - PAD_HALF, x1 + PAD_HALF, y1 + PAD_HALF)
    drawing.pin(TOPMETAL1, "TOP", -1.0, -1.0, 1.0, 1.0)


def ring_extent():
    x0, y0 = unit_centre(0, 0)
    x1, y1 = unit_centre(ROWS - 1, COLUMNS - 1)
    return x0 - RING_PITCH, y0 - RING_PITCH, x1 + RING_PITCH, y1 + RING_PITCH


def draw_ring(drawing, unit):
    """Dummy units around the core, both plates on VSS, tied at the corners."""
    left, bottom, right, top = ring_extent()
    for column in range(COLUMNS):
        x, _ = unit_centre(0, column)
        for y in (bottom, top):
            drawing.place(unit, x - UNIT_UM / 2, y - UNIT_UM / 2)
    for row in range(ROWS):
        _, y = unit_centre(row, 0)
        for x in (left, right):
            drawing.place(unit, x - UNIT_UM / 2, y - UNIT_UM / 2)

    # bottom plates merged into one Metal5 ring
    h = PLATE_HALF
    drawing.box(METAL5, left - h, bottom - h, right + h, bottom + h)
    drawing.box(METAL5, left - h, top - h, right + h, top + h)
    drawing.box(METAL5, left - h, bottom - h, left + h, top + h)
    drawing.box(METAL5, right - h, bottom - h, right + h, top + h)

    # top plates on a TopMetal1 band, 1.64 um wide, widened outwards
    inner, outer = PAD_HALF, 1.64 - PAD_HALF
    drawing.box(TOPMETAL1, left - outer, bottom - outer, right + outer, bottom + inner)
    drawing.box(TOPMETAL1, left - outer, top - inner, right + outer, top + outer)
    drawing.box(TOPMETAL1, left - outer, bottom - outer, left + inner, top + outer)
    drawing.box(TOPMETAL1, right - inner, bottom - outer, right + outer, top + outer)

    # band to ring at the four corners, which hold no MIM
    for x in (left, right):
        for y in (bottom, top):
            drawing.centred(TOPVIA1, x, y, 0.42, 0.42)


# -----------------------------------------------------------------------------
# Driver row
# -----------------------------------------------------------------------------
# Finger widths of blocks/dac_driver.sp. Wide fingers keep the device count
# of the extracted row low: each finger is a device in the extraction, and
# every device costs time at every step of the converter's transient runs.
NMOS_FINGER = 1.0
PMOS_FINGER = 3.0

# Local heights above the NMOS active, which is NMOS_FINGER tall
VSS_RAIL   = (-1.6, -0.6)
GATE_BAR   = (NMOS_FINGER + 0.45, NMOS_FINGER + 0.65)
OUT_Y      = NMOS_FINGER + 1.0
PMOS_Y     = NMOS_FINGER + 1.6
PMOS_TOP   = PMOS_Y + PMOS_FINGER
VREF_RAIL  = (PMOS_TOP + 0.9, PMOS_TOP + 1.9)
CHANNEL_Y  = VREF_RAIL[1] + 0.6
INPUT_END  = -2.6


def strip_x(k):
    return grid(0.07 + FINGER_PITCH * k)


def draw_driver(drawing, devices, fingers, x, y, stub_top):
    """One inverter: NMOS below, PMOS above, gates joined across the gap.

    Returns the x of its input line and of its output stub.
    """
    drawing.place(devices[f"nmos_f{fingers}"], x, y)
    drawing.place(devices[f"pmos_f{fingers}"], x, y + PMOS_Y)
    drawing.place(devices[f"ptap_f{fingers}"], x, y + VSS_RAIL[0])
    drawing.place(devices[f"ntap_f{fingers}"], x, y + VREF_RAIL[0])

    # sources to the rails, drains through the gap
    drains = []
    for k in range(fingers + 1):
        left = x + strip_x(k)
        if k % 2 == 0:
            drawing.box(METAL1, left, y + VSS_RAIL[1], left + 0.16, y + 0.25)
            drawing.box(METAL1, left, y + PMOS_Y + PMOS_FINGER / 2, left + 0.16, y + VREF_RAIL[0])
        else:
            drawing.box(METAL1, left, y, left + 0.16, y + PMOS_TOP)
            drawing.centred(METAL1, left + 0.08, y + OUT_Y, 0.29, 0.29)
            drawing.via(VIA1, left + 0.08, y + OUT_Y)
            drains.append(left + 0.08)

    # gates joined by a poly bar, contacted left of the active
    for j in range(fingers):
        left = x + 0.34 + FINGER_PITCH * j
        drawing.box(GATPOLY, left, y + NMOS_FINGER + 0.18, left + 0.13, y + PMOS_Y - 0.18)
    last_gate = x + 0.47 + FINGER_PITCH * (fingers - 1)
    drawing.box(GATPOLY, x - 0.75, y + GATE_BAR[0], last_gate, y + GATE_BAR[1])
    input_x = x - 0.6
    gate_y = y + sum(GATE_BAR) / 2
    drawing.centred(GATPOLY, input_x, gate_y, 0.3, 0.3)
    drawing.centred(CONT, input_x, gate_y, 0.16, 0.16)
    drawing.centred(METAL1, input_x, gate_y, 0.29, 0.35)
    drawing.via(VIA1, input_x, gate_y)
    drawing.box(METAL2, input_x - 0.1, y + INPUT_END, input_x + 0.1, gate_y + VIA / 2 + CAP)

    # output bar and its stub up to the channel; one drain alone would break M2.d
    bar = (min(drains[0] - 0.145, drains[-1] - 0.3), max(drains[-1] + 0.145, drains[0] + 0.3))
    drawing.box(METAL2, bar[0], y + OUT_Y - 0.145, bar[1], y + OUT_Y + 0.145)
    stub_x = grid((drains[0] + drains[-1]) / 2)
    drawing.via(VIA2, stub_x, y + OUT_Y)
    drawing.box(METAL3, stub_x - BUS_WIDTH / 2, y + OUT_Y - VIA / 2 - CAP,
                stub_x + BUS_WIDTH / 2, stub_top + VIA / 2 + CAP)
    drawing.via(VIA2, stub_x, stub_top)
    return input_x, stub_x


# -----------------------------------------------------------------------------
# Whole side
# -----------------------------------------------------------------------------
def side_buses(nets):
    """x of each net's vertical Metal4 bus on either side of the ring."""
    left, _, right, _ = ring_extent()
    buses = {"left": {}, "right": {}, "vss": {}}
    for side, edge, sign in (("left", left, -1), ("right", right, 1)):
        present = [net for net in NETS if any(half_row(cell)[1] == side and n == net
                                             for cell, n in nets.items())]
        start = edge + sign * (PLATE_HALF + BUS_MARGIN)
        for index, net in enumerate(present):
            buses[side][net] = grid(start + sign * index * BUS_PITCH)
        buses["vss"][side] = grid(start + sign * (len(present) * BUS_PITCH + 0.1))
    return buses


def draw(devices_folder, out):
    library = gdstk.Library("descentsar", unit=1e-6, precision=1e-9)
    devices = load_devices(library, devices_folder, [row[0] for row in pcell_list()])
    top = library.new_cell("cdac")
    drawing = Drawing(top)

    nets = placement()
    tables = track_tables(nets)
    buses = side_buses(nets)
    counts = {net: list(nets.values()).count(net) for net in NETS}
    expected = dict(zip(WEIGHTS, JUMPS), VREF=1)
    assert counts == expected, counts

    draw_core(drawing, devices["unit"], nets, tables, buses)
    draw_ring(drawing, devices["unit"])

    # driver row under the ring
    left, bottom, right, _ = ring_extent()
    channel_lines = {net: index for index, net in enumerate(reversed(WEIGHTS))}
    channel_top = CHANNEL_Y + (len(WEIGHTS) - 1) * BUS_PITCH
    y = grid(bottom - PLATE_HALF - 1.0 - channel_top - BUS_WIDTH)

    def line_y(net):
        if net == "VREF":
            return y + sum(VREF_RAIL) / 2
        return grid(y + CHANNEL_Y + channel_lines[net] * BUS_PITCH)

    stubs = {}
    for k, fingers in enumerate(driver_fingers()):
        net = WEIGHTS[k]
        slot = (k - (len(JUMPS) - 1) / 2) * DRIVER_SLOT
        x = grid(slot - active_width(fingers) / 2)
        input_x, stub_x = draw_driver(drawing, devices, fingers, x, y, line_y(net))
        stubs[net] = stub_x
        drawing.pin(METAL2, f"D{k + 1}", input_x - 0.1, y + INPUT_END,
                    input_x + 0.1, y + INPUT_END + 0.4)

    # channel lines joining the buses and the driver stubs
    for net in WEIGHTS:
        points = [stubs[net]] + [buses[side][net] for side in ("left", "right") if net in buses[side]]
        ly = line_y(net)
        drawing.box(METAL2, min(points) - BUS_WIDTH / 2 - CAP, ly - BUS_WIDTH / 2,
                    max(points) + BUS_WIDTH / 2 + CAP, ly + BUS_WIDTH / 2)
        drawing.name(METAL2, net, min(points), ly)

    # side buses on Metal4 from the channel to their highest track
    for side in ("left", "right"):
        for net, bus in buses[side].items():
            rows = [cell[0] for cell, n in nets.items() if n == net and half_row(cell)[1] == side]
            highest = max(track_y(row, tables[(row, side)][net]) for row in rows)
            low = line_y(net)
            drawing.box(METAL4, bus - BUS_WIDTH / 2, low - VIA / 2 - CAP,
                        bus + BUS_WIDTH / 2, highest + VIA / 2 + CAP)
            drawing.centred(METAL3, bus, low, BUS_WIDTH, 0.5)
            drawing.via(VIA3, bus, low)
            drawing.via(VIA2, bus, low)

    # rails across the row, VREF doubled on Metal2
    west = buses["vss"]["left"] - 0.5
    east = buses["vss"]["right"] + 0.5
    drawing.box(METAL1, west, y + VSS_RAIL[0], east, y + VSS_RAIL[1])
    vref_west = min(buses["left"].get("VREF", 0.0), left) - 0.3
    vref_east = max(buses["right"].get("VREF", 0.0), right) + 0.3
    drawing.box(METAL1, vref_west, y + VREF_RAIL[0], vref_east, y + VREF_RAIL[1])
    drawing.box(METAL2, vref_west, y + VREF_RAIL[0], vref_east, y + VREF_RAIL[1])
    x = vref_west + 0.3
    while x < vref_east - 0.3:
        for offset in (0.25, 0.75):
            drawing.via(VIA1, x, y + VREF_RAIL[0] + offset)
        x += 1.0
    nwell_west = -len(JUMPS) / 2 * DRIVER_SLOT
    nwell_east = len(JUMPS) / 2 * DRIVER_SLOT
    drawing.box(NWELL, nwell_west, y + PMOS_Y - 0.31, nwell_east, y + VREF_RAIL[1] + 0.24)
    drawing.pin(METAL1, "VSS", west, y + VSS_RAIL[0], west + 1.0, y + VSS_RAIL[1])
    drawing.pin(METAL2, "VREF", vref_west, y + VREF_RAIL[0], vref_west + 1.0, y + VREF_RAIL[1])

    # ring to VSS: corner plate down to a Metal3 drop on either side
    for side, corner in (("left", left), ("right", right)):
        drop = buses["vss"][side]
        for offset in (-0.205, 0.205):
            drawing.via(VIA4, corner + offset, bottom)
        drawing.centred(METAL4, corner, bottom, 0.8, 0.6)
        drawing.via(VIA3, corner, bottom)
        drawing.box(METAL3, min(corner, drop) - 0.4, bottom - 0.3, max(corner, drop) + 0.4, bottom + 0.3)
        drawing.box(METAL3, drop - SUPPLY_WIDTH / 2, y + sum(VSS_RAIL) / 2 - 0.4,
                    drop + SUPPLY_WIDTH / 2, bottom + 0.3)
        drawing.centred(METAL2, drop, y + sum(VSS_RAIL) / 2, 0.38, 0.8)
        for offset in (-0.205, 0.205):
            drawing.via(VIA2, drop, y + sum(VSS_RAIL) / 2 + offset)
            drawing.via(VIA1, drop, y + sum(VSS_RAIL) / 2 + offset)

    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cdac: {sum(JUMPS) + 1} units and {2 * (COLUMNS + ROWS)} ring dummies, "
          f"{x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    run("Draw one cdac side.", pcell_list, draw)


if __name__ == "__main__":
    main()
