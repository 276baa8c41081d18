"""doc/core.png: a picture of the drawn core (build/layout/*.gds), with the kit's
layer colours. Run from the project's root after layout/core.py:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core_png.py
"""
import glob
import os
import pya

LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
CELLS = ["ladder", "bias"]                      # side by side, in this order

ly = pya.Layout()
top = ly.create_cell("core")
x = 0.0
for name in CELLS:
    path = f"build/layout/{name}.gds"
    if not os.path.exists(path):
        continue
    part = pya.Layout()
    part.read(path)
    src = part.cell(name)
    dst = ly.create_cell(name)
    dst.copy_tree(src)
    box = dst.dbbox()
    top.insert(pya.DCellInstArray(dst.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.show_layout(ly, False)
view.active_cellview().cell = top
if os.path.exists(LYP):
    view.load_layer_props(LYP)
# hide the marker and text layers that cover the picture
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if props.source_layer in (63, 52, 51, 40, 128) or props.source_datatype in (2, 25):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/core.png", 520, 1000)
print("wrote doc/core.png")
