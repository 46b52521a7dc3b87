# =============================================================================
# common.py   drawing helpers shared by the layout scripts
# =============================================================================

import argparse
import pathlib

import gdstk

GRID = 0.005
VIA  = 0.19      # Via1 to Via4 cut
PIN  = 2         # datatype of pin shapes and their port labels
TEXT = 25        # datatype of net-name labels


def grid(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, layer, x, y):
        self.centred(layer, x, y, VIA, VIA)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (grid(x), grid(y))))

    def pin(self, layer, name, x0, y0, x1, y1):
        self.box((layer[0], PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (grid((x0 + x1) / 2), grid((y0 + y1) / 2)),
                                  layer=layer[0], texttype=PIN))

    def name(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=TEXT))


def load_devices(library, folder, names):
    """The kit device cells that KLayout wrote into folder, added to library."""
    devices = {}
    for name in names:
        path = pathlib.Path(folder) / f"{name}.gds"
        cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
        if not cells:
            raise SystemExit(f"{path} has no cell {name}")
        library.add(cells[0])
        devices[name] = cells[0]
    return devices


def main(description, pcell_list, draw):
    """Command line of a layout script: --pcell-list, or --pcells and --out."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--pcell-list", action="store_true",
                        help="print name, PCell and parameters of each device cell")
    parser.add_argument("--pcells", help="folder of the device GDS files")
    parser.add_argument("--out", help="GDS to write")
    args = parser.parse_args()
    if args.pcell_list:
        for row in pcell_list():
            print(*row)
        return
    if not (args.pcells and args.out):
        parser.error("--pcells and --out are needed to draw")
    draw(args.pcells, args.out)
