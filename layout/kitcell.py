# One of the kit's KLayout PCells, written to GDS for a layout script to read. Magic draws no
# npn13G2 that the kit's DRC deck accepts and leaves EXTBlock off its rppd and rhigh, so those
# devices come from the kit's own PCell library, which is Python.
# klayout -b -r layout/kitcell.py -rd device=rhigh -rd params=w=0.5u,l=7.044u,b=0 -rd name=CELL -rd out=FILE
import os
import sys

python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, python)
sys.path.insert(0, os.path.join(python, "pycell4klayout-api/source/python"))

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

values = {}
for pair in filter(None, params.split(",")):
    key, value = pair.split("=", 1)
    values[key] = int(value) if key in ("Nx", "b", "ng") else value

layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell(device, "SG13_dev", values)
if device is None:
    sys.exit("kitcell: the kit has no PCell of that name")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
