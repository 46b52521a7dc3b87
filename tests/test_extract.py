# =============================================================================
# test_extract.py   isolated-well sizing and netlist rewrite of layout/extract.py
# =============================================================================

import importlib.util
import pathlib

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("layout_extract", ROOT / "layout" / "extract.py")
extract = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(extract)

MAGIC_NETLIST = """\
* NGSPICE file created from flat.ext - technology: ihp-sg13g2

.subckt block_flat VSS OUT VDDA IN
X0 OUT IN VSS well sg13_lv_nmos w=1u l=0.13u
C0 OUT VSS 0.5f
.ends
"""


def ringed_well(path, x0, y0, x1, y1, ring=1.05, buried=0.65):
    """A cell with one isolated well and, apart from it, the small nBuLay of a tap."""
    library = gdstk.Library()
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((x0 - buried, y0 - buried), (x1 + buried, y1 + buried), layer=32))
    cell.add(gdstk.rectangle((x0 - ring, y0 - ring), (x1 + ring, y0), layer=31))
    cell.add(gdstk.rectangle((x0 - ring, y1), (x1 + ring, y1 + ring), layer=31))
    cell.add(gdstk.rectangle((x0 - ring, y0), (x0, y1), layer=31))
    cell.add(gdstk.rectangle((x1, y0), (x1 + ring, y1), layer=31))
    cell.add(gdstk.rectangle((50, 50), (52.48, 51.48), layer=32))
    cell.add(gdstk.rectangle((49.76, 49.76), (52.72, 51.72), layer=31))
    library.write_gds(str(path))
    return path


# -----------------------------------------------------------------------------
# Isolated wells
# -----------------------------------------------------------------------------
def test_isolation_takes_the_ring_outline(tmp_path):
    path = ringed_well(tmp_path / "well.gds", 0, 0, 16.93, 6.7)
    assert extract.isolation_boxes(path, "block") == [(19.03, 8.8)]


def test_tap_buried_layer_is_no_isolated_well(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (2.48, 1.48), layer=32))
    library.write_gds(str(tmp_path / "tap.gds"))
    assert extract.isolation_boxes(tmp_path / "tap.gds", "block") == []


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def test_rewrite_orders_ports_and_adds_devices():
    text = extract.rewrite(MAGIC_NETLIST, "block", ["VDDA", "VSS", "IN", "OUT"],
                           ["Cisolation0 well VDDA 100.20f"])
    lines = text.splitlines()
    assert ".subckt block VDDA VSS IN OUT" in lines
    assert lines[-2] == "Cisolation0 well VDDA 100.20f"
    assert lines[-1] == ".ends block"
    assert "C0 OUT VSS 0.5f" in lines


def test_rewrite_refuses_other_ports():
    with pytest.raises(SystemExit):
        extract.rewrite(MAGIC_NETLIST, "block", ["VDDA", "VSS", "IN", "OUT", "PD"], [])


def test_schematic_ports_skip_parameters(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text(".subckt block VDDA VSS IN OUT fingers=1\n.ends block\n")
    assert extract.schematic_ports(path, "block") == ["VDDA", "VSS", "IN", "OUT"]
