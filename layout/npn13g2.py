# The kit's npn13G2 PCell drawn at a given Nx. sg13g2_pr.gds only holds Nx = 1, and the
# PCell library is the kit's own Python, so this is the one step of the layout that is not Tcl.
# klayout -b -r layout/npn13g2.py -rd nx=3 -rd out=build/layout/npn13g2_nx3.gds
import os
import sys

python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, python)
sys.path.insert(0, os.path.join(python, "pycell4klayout-api/source/python"))

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
top = layout.create_cell("npn13g2_nx%d" % int(nx))
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
