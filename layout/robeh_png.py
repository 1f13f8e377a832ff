"""Picture of a drawn cell's layout: writes doc/CELL_layout.png (doc/robeh_mult_layout.png,
doc/robeh_match_layout.png).

    $PYTHON_EXE layout/robeh_png.py CELL [--gds build/layout/CELL.gds] [--png doc/CELL_layout.png]
                                         [--size 900x640] [--text 1.2]
    $PYTHON_EXE layout/robeh_png.py robeh_mult
    $PYTHON_EXE layout/robeh_png.py robeh_match --size 360x320 --text 0.4

--text is the labels' height in um. Needs the klayout Python module (the machine's $PYTHON_EXE
has it) and the kit's layer colours.
"""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
ap.add_argument("cell")
ap.add_argument("--gds")
ap.add_argument("--png")
ap.add_argument("--size", default="900x640", help="image width x height, pixels")
ap.add_argument("--text", default="1.2", help="label height, um")
a = ap.parse_args()
gds = a.gds or f"build/layout/{a.cell}.gds"
png = a.png or f"doc/{a.cell}_layout.png"
width, height = (int(v) for v in a.size.split("x"))
if not os.path.isfile(gds):
    raise SystemExit(f"robeh_png: {gds} is missing (make layout)")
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
view.set_config("default-text-size", a.text)
cell = view.cellview(0).cell
if cell.name != a.cell:
    raise SystemExit(f"robeh_png: the top cell of {gds} is {cell.name}, not {a.cell}")
box = cell.dbbox()
# a margin, wide enough for a label at the right edge
text = float(a.text)
view.zoom_box(box.enlarged(db.DVector(max(0.08 * box.width(), 2.5 * text), max(0.06 * box.height(), text))))
view.save_image(png, width, height)
print(f"wrote {png}")
