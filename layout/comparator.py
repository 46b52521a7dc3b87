#!/usr/bin/env python3
# =============================================================================
# comparator.py   dynamic comparator drawn with gdstk
# =============================================================================

import pathlib

import gdstk

from common import VIA, Drawing, grid, load_devices, main as run

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks" / "comparator.sp"

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)

# -----------------------------------------------------------------------------
# Dimensions (um)
# -----------------------------------------------------------------------------
GAP           = 0.4      # active to active in a row
TAP_GAP       = 0.8
STUB          = 0.16
VIA_PAD       = (0.21, 0.29)
CONTACT       = 0.16
CONTACT_RISE  = 0.35     # active edge to the gate contact
POLY_PAD      = 0.3
GATE_PAD      = 0.26     # Metal1 over the gate contact
TRACK_WIDTH   = 0.2
TRACK_PITCH   = 0.5      # via pads of two stubs in one column stay 0.21 apart
TRACK_END     = 0.15
TRACK_MIN     = 0.8      # M2.d
SEGMENT_GAP   = 0.5
MARGIN        = 0.35     # channel edge to its nearest track
COLUMN_WIDTH  = 0.2
COLUMN_PITCH  = 0.5
EDGE          = 1.0      # pin columns past the last channel

# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------
MIRROR = {"SP": "SN", "SPB": "SNB", "SPD": "SND", "OUTP": "OUTN", "OPM": "ONM", "INP": "INN"}
MIRROR.update({b: a for a, b in MIRROR.items()})
SUPPLIES = {"VDDA", "VSS"}

PINS = {"INP": "top", "INN": "top", "VDDA": "top", "VSS": "bottom",
        "CLK": "bottom", "OUTP": "bottom", "OUTN": "bottom"}

# The latch nodes and the inputs keep 1 um to any other column. A shared net
# gets a column on either side of the axis, so every column has its mirror.
CLEARANCE = {"SP": 1.0, "SN": 1.0, "INP": 1.0, "INN": 1.0}

# The columns of the latch nodes stand over the first buffers. Left near the
# axis they crossed the asymmetric tracks of the DONE and tail-gate logic.
PREFERRED = {"SP": -5.0, "SN": 5.0}

# Edges of TG and CLKB that couple into one latch node only are an offset of
# about 6 mV per fF, so their columns run outside every SP and SN track, and
# CLKB reaches the resets as two pieces, one from each column.
OUTSIDE = ("TG", "CLKB")
SPLIT = {"latch_gates_1": ("CLKB",)}

# The tail is drawn as two fingers about a shared drain, so it is its own
# mirror image in the middle of the pair. LVS merges the fingers.
FINGERS = {"XMT": 2}


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Each section is a set of rows on one grid of slots, symmetric about x = 0.
# A slot left of the axis holds the P side and its mirror the N side. DUMMY
# is an input-pair device with every terminal on VDDA.
PAIR = [
    ["NTAP", "DUMMY", "XMIP1", "XMIN1", "XMIN2", "XMIP2", "XMT",
     "XMIN3", "XMIP3", "XMIP4", "XMIN4", "DUMMY", "NTAP"],
    ["NTAP", "DUMMY", "XMIN5", "XMIP5", "XMIP6", "XMIN6", "DUMMY",
     "XMIP7", "XMIN7", "XMIN8", "XMIP8", "DUMMY", "NTAP"],
]
LATCH = [
    ["PTAP", "XMRSP", "XMLN1", "XMLN5", "XMLN2", "XMLN6", "XMRSN", "PTAP"],
    ["PTAP", None, "XMLN7", "XMLN3", "XMLN8", "XMLN4", None, "PTAP"],
]
LOGIC = [
    ["PTAP", "XMONA", "XMONB", "XMB2PN", "XMB1PN", None, "XMGN1", "XMCKN", "XMDR",
     "XMDHN", "XMGN2", "XMDIN", "XMB1NN", "XMB2NN", "XMOPB", "XMOPA", "PTAP"],
    ["NTAP", "XMOND", "XMONC", "XMB2PP", "XMB1PP", "XMDS1", "XMGP1", "XMCKP", "XMDIP",
     "XMDHP", "XMGP2", "XMDS2", "XMB1NP", "XMB2NP", "XMOPC", "XMOPD", "NTAP"],
]
SECTIONS   = {"pair": PAIR, "latch": LATCH, "logic": LOGIC}
TAP_HEIGHT = {"pair": 2.6, "latch": 3.0, "logic": 1.0}

# Top to bottom. A row is (section, index, side its gates face).
STACK = [
    ("channel", "pair_gates_1"),
    ("row",     "pair", 0, "up"),
    ("channel", "pair_drains_1"),
    ("channel", "pair_drains_2"),
    ("row",     "pair", 1, "down"),
    ("channel", "pair_gates_2"),
    ("channel", "latch_gates_1"),
    ("row",     "latch", 0, "up"),
    ("channel", "latch_drains_1"),
    ("channel", "latch_drains_2"),
    ("row",     "latch", 1, "down"),
    ("channel", "latch_gates_2"),
    ("channel", "logic_drains_n"),
    ("row",     "logic", 0, "down"),
    ("channel", "logic_gates"),
    ("row",     "logic", 1, "up"),
    ("channel", "logic_drains_p"),
]

# Track order, top to bottom, where matching depends on it. A pair or latch
# node is on the track next to one row and on a far track for the other row,
# and its partner the other way round.
TRACKS = {
    "pair_gates_1":   [["TG"], ["VDDA"], ["INN"], ["INP"]],
    "pair_drains_1":  [["SP"], ["TAIL"], ["SN"], ["VDDA"]],
    "pair_drains_2":  [["VDDA"], ["SP"], ["TAIL"], ["SN"]],
    "pair_gates_2":   [["INN"], ["INP"], ["VDDA"]],
    "latch_gates_1":  [["SP"], ["CLKB"], ["SN"]],
    "latch_drains_1": [["SP"], ["VSS"], ["SN"]],
    "latch_drains_2": [["SP"], ["VSS"], ["SN"]],
    "latch_gates_2":  [["SP"], ["SN"]],
    "logic_gates":    [["OUTP"], ["OUTN"], ["CLKB"], ["DONE"], ["SPD", "SND"], ["SP", "SN"],
                       ["SPB", "SNB"], ["CLK"], ["DONEB"]],
}


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
def read_schematic():
    """Nets, kit device, width and length of each instance of blocks/comparator.sp."""
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("XM"):
            continue
        name, drain, gate, source, bulk, model, *params = line.split()
        values = dict(p.split("=") for p in params)
        devices[name] = {
            "kind": {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model],
            "w": float(values["w"].rstrip("u")),
            "l": float(values["l"].rstrip("u")),
            "nets": {"D": drain, "G": gate, "S": source, "B": bulk},
        }
    return devices


def cell_name(kind, w, l, fingers=1):
    size = f"{w:g}x{l:g}".replace(".", "p")
    return f"{kind}_{size}" + (f"_f{fingers}" if fingers > 1 else "")


def device_cell(instance, device):
    return cell_name(device["kind"], device["w"], device["l"], FINGERS.get(instance, 1))


def tap_cell(kind, section):
    return cell_name(kind, 1.0, TAP_HEIGHT[section])


def pcell_list():
    """Name, kit PCell and parameters of every device cell that KLayout writes."""
    rows = {}
    for instance, device in read_schematic().items():
        name = device_cell(instance, device)
        fingers = FINGERS.get(instance, 1)
        rows[name] = (name, device["kind"], f"w={device['w']:g}u,l={device['l']:g}u,ng={fingers}")
    for section, plan in SECTIONS.items():
        for kind, pcell in (("ntap", "ntap1"), ("ptap", "ptap1")):
            if any(kind.upper() in row for row in plan):
                name = tap_cell(kind, section)
                # an ntap1 under 1 um breaks NBL.a
                rows[name] = (name, pcell, f"w=1u,l={TAP_HEIGHT[section]:g}u")
    return sorted(rows.values())


class Geometry:
    """Boxes of one kit device cell, in its own frame."""

    def __init__(self, cell):
        def boxes(layer):
            found = set()
            for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
            return sorted(found)

        active = boxes(ACTIV)
        self.width = max(b[2] for b in active)
        self.top = max(b[3] for b in active)
        self.strips = boxes(METAL1)
        self.gates = boxes(GATPOLY)
        implant = boxes(PSD)
        self.implant = None
        if implant:
            self.implant = (min(b[0] for b in implant), min(b[1] for b in implant),
                            max(b[2] for b in implant), max(b[3] for b in implant))
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
class Placed:
    """A device cell in a row, its active's S/D edge on the row line.

    With gates "up" the device grows upwards from the line, with "down"
    downwards. Devices right of the axis are mirrored in x.
    """

    def __init__(self, name, cell, geometry, nets, x, mirrored):
        self.name, self.cell, self.geometry, self.nets = name, cell, geometry, nets
        self.x, self.mirrored = x, mirrored
        self.gates = self.line = None

    def map_x(self, x):
        return self.x + (self.geometry.width - x if self.mirrored else x)

    def map_y(self, y):
        return self.line + (y if self.gates == "up" else -y)

    def map_box(self, x0, y0, x1, y1):
        return self.map_x(x0), self.map_y(y0), self.map_x(x1), self.map_y(y1)

    def reference(self):
        flipped = self.gates == "down"
        if self.mirrored:
            origin, rotation, reflection = self.x + self.geometry.width, 3.141592653589793, not flipped
        else:
            origin, rotation, reflection = self.x, 0, flipped
        return gdstk.Reference(self.cell, (grid(origin), grid(self.line)),
                               rotation=rotation, x_reflection=reflection)

    def terminals(self):
        """Net, x and y of the stub start (own frame) and kind of each terminal."""
        g = self.geometry
        if not g.gates:
            strip = g.strips[0]
            return [(self.nets["T"], (strip[0] + strip[2]) / 2, strip[1], "drain")]
        found = []
        for k, strip in enumerate(g.strips):
            found.append((self.nets["SD"[k % 2]], (strip[0] + strip[2]) / 2, strip[1], "drain"))
        centre = (g.gates[0][0] + g.gates[-1][2]) / 2
        found.append((self.nets["G"], centre, g.top + CONTACT_RISE, "gate"))
        return found

    def extent(self):
        if not self.geometry.gates:
            return self.geometry.top
        return self.geometry.top + CONTACT_RISE + POLY_PAD / 2


def place_section(section, plan, schematic, devices, geometries):
    """Placed devices of each row of a section, on slots shared by its rows."""
    def item(name):
        if name is None:
            return None
        if name in ("NTAP", "PTAP"):
            return name, tap_cell(name.lower(), section), {"T": "VDDA" if name == "NTAP" else "VSS"}
        if name == "DUMMY":
            return name, device_cell("XMIP1", schematic["XMIP1"]), dict.fromkeys("DGSB", "VDDA")
        return name, device_cell(name, schematic[name]), dict(schematic[name]["nets"])

    items = [[item(name) for name in row] for row in plan]
    widths = []
    for k in range(len(plan[0])):
        members = [row[k] for row in items if row[k] is not None]
        gap = TAP_GAP if any(m[0] in ("NTAP", "PTAP") for m in members) else GAP
        widths.append(max(geometries[m[1]].width for m in members) + gap)
    widths = [max(width, widths[-1 - k]) for k, width in enumerate(widths)]

    placed = []
    for row in items:
        left, out = -sum(widths) / 2, []
        for entry, width in zip(row, widths):
            if entry is not None:
                name, cell, nets = entry
                centre = left + width / 2
                x = grid(centre - geometries[cell].width / 2)
                out.append(Placed(name, devices[cell], geometries[cell], nets, x, centre > 1e-6))
            left += width
        placed.append(out)
    return placed


# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------
class Channel:
    """Metal2 tracks between rows, reached by Metal1 stubs from above and below."""

    def __init__(self, name, index):
        self.name, self.index = name, index
        self.stubs = []          # net, x, from "above" or "below", device, y in the device
        self.spans = {}          # net: track pieces (x0, x1)
        self.tracks = []         # nets of each track, top to bottom
        self.top = None

    def track_index(self, net):
        for index, group in enumerate(self.tracks):
            if net in group:
                return index
        raise KeyError(net)

    def track_y(self, net):
        return grid(self.top - MARGIN - self.track_index(net) * TRACK_PITCH)

    def height(self):
        return 2 * MARGIN + (len(self.tracks) - 1) * TRACK_PITCH

    def crossings(self):
        """Pairs of nets whose stubs meet in one column, the one from above first."""
        for net_a, x_a, side_a, *_ in self.stubs:
            for net_b, x_b, side_b, *_ in self.stubs:
                if side_a == "above" and side_b == "below" and net_a != net_b \
                        and abs(x_a - x_b) < TRACK_PITCH:
                    yield net_a, net_b


def overlaps(a, b, gap):
    return any(p[0] < q[1] + gap and q[0] < p[1] + gap for p in a for q in b)


def piece(xs):
    low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
    if high - low < TRACK_MIN:
        middle = (low + high) / 2
        low, high = middle - TRACK_MIN / 2, middle + TRACK_MIN / 2
    return low, high


def order_tracks(channel):
    """Nets of each track, listed in TRACKS or else by a constrained left edge."""
    spans = channel.spans
    if channel.name in TRACKS:
        tracks = [list(group) for group in TRACKS[channel.name]]
        listed = {net for group in tracks for net in group}
        if listed != set(spans):
            raise SystemExit(f"comparator.py: {channel.name} holds {sorted(spans)}, "
                             f"its track order lists {sorted(listed)}")
    else:
        # a P-side net shares its track with its partner where they do not meet
        groups, seen = [], set()
        for net in sorted(spans, key=lambda n: spans[n][0]):
            if net in seen:
                continue
            partner = MIRROR.get(net)
            if partner in spans and not overlaps(spans[net], spans[partner], SEGMENT_GAP):
                groups.append((net, partner))
            else:
                groups.append((net,))
            seen.update(groups[-1])
        group_of = {net: group for group in groups for net in group}
        above = {group: set() for group in groups}
        for upper, lower in channel.crossings():
            above[group_of[lower]].add(group_of[upper])

        # supplies first, so they shield the channel above
        tracks, remaining = [], list(groups)
        while remaining:
            ready = [g for g in remaining if not above[g] & set(remaining)]
            if not ready:
                raise SystemExit(f"comparator.py: stubs in {channel.name} ask for a cycle of tracks")
            ready.sort(key=lambda g: (not set(g) & SUPPLIES, min(spans[n][0] for n in g)))
            track, taken = [], []
            for group in ready:
                pieces = [p for net in group for p in spans[net]]
                if not overlaps(pieces, taken, SEGMENT_GAP):
                    track.extend(group)
                    taken.extend(pieces)
                    remaining.remove(group)
            tracks.append(track)
    channel.tracks = tracks

    for group in tracks:
        for k, a in enumerate(group):
            for b in group[k + 1:]:
                if overlaps(spans[a], spans[b], SEGMENT_GAP):
                    raise SystemExit(f"comparator.py: {a} and {b} collide in {channel.name}")
    for upper, lower in channel.crossings():
        if channel.track_index(upper) >= channel.track_index(lower):
            raise SystemExit(f"comparator.py: {upper} must run above {lower} in {channel.name}")


# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------
class Column:
    def __init__(self, net, x, first, last):
        self.net, self.x, self.first, self.last = net, x, first, last


def clearance(net):
    return CLEARANCE.get(net, COLUMN_PITCH)


def is_free(columns, net, x, first, last):
    for column in columns:
        if column.last < first - 1 or column.first > last + 1:
            continue
        if abs(x - column.x) < max(clearance(net), clearance(column.net)) - 1e-6:
            return False
    return True


def mirrored_x(columns, left, right, preferred, first, last):
    """Nearest place left of the axis that is free, with its mirror free as well."""
    start = max(1, round(abs(preferred) / COLUMN_PITCH))
    for step in range(400):
        for k in ((start + step, start - step) if step else (start,)):
            x = -k * COLUMN_PITCH
            if k < 1 or 2 * abs(x) < max(clearance(left), clearance(right)) - 1e-6:
                continue
            if is_free(columns, left, x, first, last) and is_free(columns, right, -x, first, last):
                return x
    raise SystemExit(f"comparator.py: no room for a column of {left}")


def assign_columns(channels, depth):
    """Metal3 columns over the stack for every net found in two or more channels."""
    where = {}
    for channel in channels.values():
        for net, x, *_ in channel.stubs:
            where.setdefault(net, {}).setdefault(channel.index, []).append(x)

    reach = {}
    for net, found in where.items():
        first, last = min(found), max(found)
        if PINS.get(net) == "top":
            first = -1
        elif PINS.get(net) == "bottom":
            last = depth
        if first != last:
            reach[net] = (first, last)

    widest = max(abs(x) for found in where.values() for xs in found.values() for x in xs)
    columns, done = [], set()
    for net in sorted(reach, key=lambda n: (n not in CLEARANCE, reach[n][0] - reach[n][1], n)):
        if net in done:
            continue
        xs = sorted(x for found in where[net].values() for x in found)
        preferred = PREFERRED.get(net, widest if net in OUTSIDE else xs[len(xs) // 2])
        partner = MIRROR.get(net, net)
        left, right = (net, partner) if preferred <= 0 else (partner, net)
        first = min(reach[left][0], reach[right][0])
        last = max(reach[left][1], reach[right][1])
        x = mirrored_x(columns, left, right, preferred, first, last)
        columns += [Column(left, x, *reach[left]), Column(right, -x, *reach[right])]
        done.update((left, right))
    return columns


def route(channels, columns):
    """Track pieces of each net in each channel, out to its columns, and track order."""
    for channel in channels.values():
        xs, joins = {}, {}
        for net, x, *_ in channel.stubs:
            xs.setdefault(net, []).append(x)
        for column in columns:
            if column.first <= channel.index <= column.last and column.net in xs:
                joins.setdefault(column.net, []).append(column.x)
        for net, found in xs.items():
            found = found + joins.get(net, [])
            if net in SPLIT.get(channel.name, ()):
                parts = [[x for x in found if x < 0], [x for x in found if x >= 0]]
                if not all(set(part) & set(joins.get(net, [])) for part in parts):
                    raise SystemExit(f"comparator.py: half of {net} in {channel.name} has no column")
            else:
                parts = [found]
            channel.spans[net] = [piece(part) for part in parts if part]
        order_tracks(channel)


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
def draw_gate(drawing, device):
    """Poly bar and contact past the end of the gates, away from the row line."""
    g = device.geometry
    x0, x1 = g.gates[0][0], g.gates[-1][2]
    centre = (x0 + x1) / 2
    contact_y = g.top + CONTACT_RISE
    half = max(x1 - x0, POLY_PAD) / 2
    for gate_x0, _, gate_x1, end in g.gates:
        drawing.box(GATPOLY, *device.map_box(gate_x0, end - 0.05, gate_x1, contact_y))
    drawing.box(GATPOLY, *device.map_box(centre - half, contact_y - POLY_PAD / 2,
                                         centre + half, contact_y + POLY_PAD / 2))
    drawing.box(CONT, *device.map_box(centre - CONTACT / 2, contact_y - CONTACT / 2,
                                      centre + CONTACT / 2, contact_y + CONTACT / 2))
    drawing.box(METAL1, *device.map_box(centre - STUB / 2, contact_y - GATE_PAD / 2,
                                        centre + STUB / 2, contact_y + GATE_PAD / 2))


def draw_stub(drawing, x, start, end):
    drawing.box(METAL1, x - STUB / 2, start, x + STUB / 2, end)
    drawing.centred(METAL1, x, end, *VIA_PAD)
    drawing.centred(VIA1, x, end, VIA, VIA)


def draw(devices_folder, out):
    library = gdstk.Library("descentsar", unit=1e-6, precision=1e-9)
    devices = load_devices(library, devices_folder, [row[0] for row in pcell_list()])
    geometries = {name: Geometry(cell) for name, cell in devices.items()}
    top = library.new_cell("comparator")
    drawing = Drawing(top)
    schematic = read_schematic()

    sections = {name: place_section(name, plan, schematic, devices, geometries)
                for name, plan in SECTIONS.items()}
    missing = set(schematic) - {d.name for plan in sections.values() for row in plan for d in row}
    if missing:
        raise SystemExit(f"comparator.py: not placed: {', '.join(sorted(missing))}")

    # stubs into the channels on either side of each row
    channels = {entry[1]: Channel(entry[1], index)
                for index, entry in enumerate(STACK) if entry[0] == "channel"}
    rows = {}
    for index, entry in enumerate(STACK):
        if entry[0] != "row":
            continue
        _, section, number, gates = entry
        above, below = STACK[index - 1][1], STACK[index + 1][1]
        gate_channel, drain_channel = (above, below) if gates == "up" else (below, above)
        for device in sections[section][number]:
            device.gates = gates
            for net, x, y, kind in device.terminals():
                name = gate_channel if kind == "gate" else drain_channel
                side = "below" if name == above else "above"
                channels[name].stubs.append((net, device.map_x(x), side, device, y))
        rows[index] = sections[section][number]

    columns = assign_columns(channels, len(STACK))
    route(channels, columns)

    # heights, top down
    y = 0.0
    for index, entry in enumerate(STACK):
        if entry[0] == "channel":
            channels[entry[1]].top = y
            y -= channels[entry[1]].height()
        else:
            extent = max(device.extent() for device in rows[index])
            for device in rows[index]:
                device.line = y if entry[3] == "down" else y - extent
            y -= extent
    bottom = y

    # devices
    for row in rows.values():
        for device in row:
            top.add(device.reference())
            if device.geometry.gates:
                draw_gate(drawing, device)

    # one well and one pSD over each PMOS row, which close the gaps between devices
    for row in rows.values():
        wells = [d.map_box(d.geometry.x0, d.geometry.y0, d.geometry.x1, d.geometry.y1)
                 for d in row if d.cell.name.startswith(("pmos", "ntap"))]
        implants = [d.map_box(*d.geometry.implant) for d in row if d.cell.name.startswith("pmos")]
        for layer, boxes in ((NWELL, wells), (PSD, implants)):
            if boxes:
                xs = [v for b in boxes for v in (b[0], b[2])]
                ys = [v for b in boxes for v in (b[1], b[3])]
                drawing.box(layer, min(xs), min(ys), max(xs), max(ys))

    # stubs and tracks
    for channel in channels.values():
        for net, x, _, device, y in channel.stubs:
            draw_stub(drawing, x, device.map_y(y), channel.track_y(net))
        for net, pieces in channel.spans.items():
            track = channel.track_y(net)
            for low, high in pieces:
                drawing.box(METAL2, low, track - TRACK_WIDTH / 2, high, track + TRACK_WIDTH / 2)

    # columns and pins
    labelled = set()
    for column in columns:
        tracks = [channel.track_y(column.net) for channel in channels.values()
                  if column.first <= channel.index <= column.last and column.net in channel.spans]
        for track in tracks:
            drawing.centred(VIA2, column.x, track, VIA, VIA)
        low, high = min(tracks) - TRACK_END, max(tracks) + TRACK_END
        side = PINS.get(column.net)
        if side == "top":
            high = EDGE
        elif side == "bottom":
            low = bottom - EDGE
        x0, x1 = column.x - COLUMN_WIDTH / 2, column.x + COLUMN_WIDTH / 2
        drawing.box(METAL3, x0, low, x1, high)
        if side and column.net not in labelled:
            labelled.add(column.net)
            end = high - 0.5 if side == "top" else low
            drawing.pin(METAL3, column.net, x0, end, x1, end + 0.5)

    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    count = sum(len(row) for row in rows.values())
    print(f"comparator: {count} devices and ties, {len(columns)} columns, "
          f"{x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    run("Draw the comparator.", pcell_list, draw)


if __name__ == "__main__":
    main()
