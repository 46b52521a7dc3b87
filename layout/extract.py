#!/usr/bin/env python3
# =============================================================================
# extract.py   flat Magic extraction with isolated-well junctions added
# =============================================================================
# Magic's IHP rules give an isolated p-well neither a device nor its junction
# capacitance, so the netlist of a cell that holds one is Magic's flat
# extraction with that capacitance added, under the schematic's port order.

import argparse
import os
import pathlib
import re
import subprocess

import gdstk

MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
NBULAY  = (32, 0)
NWELL   = (31, 0)
BURIED_MIN_UM = 4.0   # nBuLay of a tap is smaller; an isolated well is larger

# Well to ring junction per um2 of the well inside the ring: an .ac run of the
# kit's isolbox at 19.03 by 8.8 um (113.4 um2 inside) gave 92.6, 100.2 and
# 111.1 fF with the well at 0, 0.4 and 0.8 V and the ring at 1.2 V. The
# capacitor takes the middle of that range. The isolbox itself stopped two
# of 33 model runs on 'timestep too small' in its junction diode.
RING_UM = 1.05
WELL_F_PER_UM2 = 100.2e-15 / 113.43

SCRIPT = """\
gds readonly true
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract path .
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p . -o {cell}.spice
quit -noprompt
"""


def schematic_ports(schematic, cell):
    text = pathlib.Path(schematic).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SystemExit(f"extract.py: {schematic} has no subcircuit {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def run_magic(gds, cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=pathlib.Path(gds).resolve(), cell=cell))
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    log = folder / "magic.log"
    with open(log, "w") as out:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                cwd=folder, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    netlist = folder / f"{cell}.spice"
    if result.returncode != 0 or not netlist.exists():
        raise SystemExit(f"extract.py: Magic failed on {gds}, see {log}")
    return netlist.read_text()


def isolation_boxes(gds, cell):
    """Outer size (l, w) in um of each NWell ring that closes an isolated well."""
    library = gdstk.read_gds(str(gds))
    top = [c for c in library.cells if c.name == cell]
    if not top:
        raise SystemExit(f"extract.py: {gds} has no cell {cell}")
    buried = [p.bounding_box() for p in top[0].get_polygons(layer=NBULAY[0], datatype=NBULAY[1])]
    wells = [p.bounding_box() for p in top[0].get_polygons(layer=NWELL[0], datatype=NWELL[1])]
    sizes = []
    for (bx0, by0), (bx1, by1) in buried:
        if min(bx1 - bx0, by1 - by0) < BURIED_MIN_UM:
            continue
        ring = [w for w in wells if w[0][0] < bx1 and w[1][0] > bx0 and w[0][1] < by1 and w[1][1] > by0]
        x0 = min(w[0][0] for w in ring)
        y0 = min(w[0][1] for w in ring)
        x1 = max(w[1][0] for w in ring)
        y1 = max(w[1][1] for w in ring)
        sizes.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    return sizes


def rewrite(text, cell, ports, devices):
    """Magic's flat subcircuit under the cell's name and ports, with the added devices."""
    lines = []
    inside = False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            found = line.split()[2:]
            if sorted(found) != sorted(ports):
                raise SystemExit(f"extract.py: extracted ports {found} differ from {ports}")
            lines.append(f".subckt {cell} {' '.join(ports)}")
            inside = True
        elif line.lower().startswith(".ends") and inside:
            lines.extend(devices)
            lines.append(f".ends {cell}")
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise SystemExit("extract.py: Magic wrote no subcircuit")
    return f"* {cell}, Magic's flat extraction with devices added by layout/extract.py\n" + "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Extract a drawn cell and add the devices Magic leaves out.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="SPICE file whose subcircuit gives the port order")
    parser.add_argument("--isolation", metavar="NETS",
                        help="well and ring nets of the drawn isolated wells")
    parser.add_argument("--work", required=True, help="folder for Magic's files")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    ports = schematic_ports(args.schematic, args.cell)
    devices = []
    if args.isolation:
        boxes = isolation_boxes(args.gds, args.cell)
        if not boxes:
            raise SystemExit(f"extract.py: {args.gds} holds no isolated well")
        for index, (length, width) in enumerate(boxes):
            inside = (length - 2 * RING_UM) * (width - 2 * RING_UM)
            farads = WELL_F_PER_UM2 * inside
            devices.append(f"Cisolation{index} {args.isolation} {farads * 1e15:.2f}f"
                           f" $ isolated well of {length:g} by {width:g} um")
    text = run_magic(args.gds, args.cell, pathlib.Path(args.work))
    pathlib.Path(args.out).write_text(rewrite(text, args.cell, ports, devices))


if __name__ == "__main__":
    main()
