# Writes one device from IHP's KLayout PCell library to its own GDS, for Magic
# to read read-only. Run as: klayout -b -r layout/pcell.py -rd device=rppd
# -rd name=CELL -rd out=FILE.gds -rd params="w=1u l=1.65u b=0"

import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402, registers SG13_dev

library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration(device)  # noqa: F821
if declaration is None:
    sys.exit(f"error: SG13_dev has no PCell {device}")  # noqa: F821

values = {}
for parameter in declaration.get_parameters():
    values[parameter.name] = parameter.default
for pair in params.split():  # noqa: F821
    key, value = pair.split("=", 1)
    if key not in values:
        sys.exit(f"error: PCell {device} has no parameter {key}")  # noqa: F821
    values[key] = value

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(device, "SG13_dev", values)  # noqa: F821
if variant is None:
    sys.exit(f"error: PCell {device} could not be made")  # noqa: F821
top = layout.create_cell(name)  # noqa: F821
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index():
        cell.delete()
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)  # noqa: F821
