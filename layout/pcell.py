# =============================================================================
# pcell.py   one IHP PCell written to GDS, run by KLayout
# =============================================================================

import pya

# Errors are raised as RuntimeError because KLayout exits with 0 after SystemExit.
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("pcell.py: library SG13_dev is missing; set KLAYOUT_PATH to the kit's klayout folder")

values = dict(item.split("=", 1) for item in params.split(","))
declaration = library.layout().pcell_declaration(device)
if declaration is None:
    raise RuntimeError(f"pcell.py: no PCell named {device}")
unknown = set(values) - {p.name for p in declaration.get_parameters()}
if unknown:
    raise RuntimeError(f"pcell.py: {device} has no parameter {', '.join(sorted(unknown))}")

# Static copy under its own name, without KLayout's PCell context
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(device, "SG13_dev", values)
static = layout.create_cell(name)
static.copy_tree(variant)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(static.cell_index())
layout.write(out, options)
