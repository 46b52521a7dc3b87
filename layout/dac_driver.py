#!/usr/bin/env python3
# =============================================================================
# dac_driver.py   one-finger bottom-plate driver drawn with gdstk
# =============================================================================
# The cell is the driver that layout/cdac.py places under each small weight,
# drawn by the same function, with its rails cut to its own width.

import importlib.util
import pathlib

import gdstk

from common import Drawing, load_devices, main as run

ROOT = pathlib.Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("cdac_layout", ROOT / "layout" / "cdac.py")
cdac = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cdac)

FINGERS = 1
MARGIN  = 1.0      # rails past the devices on either side


def pcell_list():
    return [row for row in cdac.pcell_list() if row[0].endswith(f"_f{FINGERS}")]


def draw(devices_folder, out):
    library = gdstk.Library("descentsar", unit=1e-6, precision=1e-9)
    devices = load_devices(library, devices_folder, [row[0] for row in pcell_list()])
    top = library.new_cell("dac_driver")
    drawing = Drawing(top)

    # inverter, output stub up to a Metal2 landing above the VREF rail
    active = max(cdac.active_width(FINGERS), cdac.tap_width(cdac.active_width(FINGERS)))
    stub_top = cdac.CHANNEL_Y
    input_x, stub_x = cdac.draw_driver(drawing, devices, FINGERS, 0.0, 0.0, stub_top)
    drawing.centred(cdac.METAL2, stub_x, stub_top, cdac.BUS_WIDTH, 0.5)   # M2.d, 0.144 um2 at least

    # rails and well
    west = input_x - MARGIN
    east = active + MARGIN
    drawing.box(cdac.METAL1, west, cdac.VSS_RAIL[0], east, cdac.VSS_RAIL[1])
    drawing.box(cdac.METAL1, west, cdac.VREF_RAIL[0], east, cdac.VREF_RAIL[1])
    drawing.box(cdac.NWELL, west, cdac.PMOS_Y - 0.31, east, cdac.VREF_RAIL[1] + 0.24)

    # ports
    drawing.pin(cdac.METAL1, "VSS", west, cdac.VSS_RAIL[0], west + 1.0, cdac.VSS_RAIL[1])
    drawing.pin(cdac.METAL1, "VREF", west, cdac.VREF_RAIL[0], west + 1.0, cdac.VREF_RAIL[1])
    drawing.pin(cdac.METAL2, "IN", input_x - 0.1, cdac.INPUT_END, input_x + 0.1, cdac.INPUT_END + 0.4)
    drawing.pin(cdac.METAL3, "OUT", stub_x - cdac.BUS_WIDTH / 2, stub_top - 0.5,
                stub_x + cdac.BUS_WIDTH / 2, stub_top)

    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"dac_driver: {FINGERS} finger, {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")


def main():
    run("Draw one bottom-plate driver.", pcell_list, draw)


if __name__ == "__main__":
    main()
