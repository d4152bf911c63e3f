# A picture of one drawn block for the datasheet, from its built GDS with the kit's layer colours.
# KLayout renders only from Python or Ruby, so this one step is not Tcl.
# klayout -b -r doc/layout_png.py -rd gds=build/layout/germ_gm.gds -rd out=doc/img/germ_gm.png
import os

import pya

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(out, 480, 480)
