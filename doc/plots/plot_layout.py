"""Layout picture of one cell in the kit's colours.

klayout -zz -r doc/plots/plot_layout.py -rd gds=build/layout/comp.gds -rd cell=comp -rd out=doc/plots/comp_layout.png
"""

import os

import pya

# gds, cell and out come from -rd on the command line, width optionally (pixels)
layer_colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
top = layout.cell(cell)
if top is None:
    raise RuntimeError(f"no cell {cell} in {gds}")
view.cellview(index).cell = top
view.load_layer_props(layer_colours)
view.max_hier()

# Pin, text and boundary layers clutter the picture, so only drawing layers are shown
for layer in view.each_layer():
    if layer.source_datatype != 0:
        layer.visible = False

view.zoom_fit()
box = top.dbbox()
width = int(globals().get("width", 900))
height = max(200, int(width * box.height() / box.width()))
view.save_image(out, width, height)
print(f"wrote {out} ({width} x {height})")
