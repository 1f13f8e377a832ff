"""Picture of the multiplier's layout: doc/robeh_mult_layout.png is written by this script.

    python3 layout/robeh_mult_png.py [build/layout/robeh_mult.gds] [doc/robeh_mult_layout.png]

Needs the klayout Python module (the machine's $PYTHON_EXE has it) and the kit's layer colours.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/robeh_mult.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/robeh_mult_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# the layers worth seeing at this scale: wells, diffusion, poly, li, metals 1-4, the MIM
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (64, 5), (68, 5), (69, 5), (70, 5), (71, 5)}

view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "1")
view.set_config("default-text-size", "1.2")
box = view.cellview(0).cell.dbbox()
view.zoom_box(box.enlarged(db.DVector(0.08 * box.width(), 0.06 * box.height())))
view.save_image(png, 900, 640)
print(f"wrote {png}")
