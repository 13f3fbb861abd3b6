"""Picture of the drawn column for the documentation, written with KLayout's own viewer (klayout -zz)."""

import os

import pya

gds = globals().get("gds", "build/gds/column.gds")
png = globals().get("png", "doc/column.png")
tech = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

layout = pya.Layout()
layout.read(gds)
column = layout.cell("column")

# laid on its side so that the picture is wide rather than tall
shown = layout.create_cell("column_on_side")
shown.insert(pya.DCellInstArray(column.cell_index(), pya.DCplxTrans(1.0, 90, False, 0, 0)))

view = pya.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.cellview(index).set_cell_name(shown.name)
if os.path.exists(tech):
    view.load_layer_props(tech)
else:
    view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 140)
print(f"wrote {png}")
