"""Sheet of the drawn column for the documentation, rendered by KLayout's own viewer (klayout -zz)."""

import os

import pya

gds = globals().get("gds", "build/gds/column.gds")
png = globals().get("png", "doc/column.png")
tech = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

# sheet in micrometres; each close-up is a magnified copy of its window, clipped to it
PIXELS_PER_UM = 12
SA_SCALE = 4.5
PAIR_SCALE = 10
RAIL_SCALE = 8
MARGIN = 2.5
GAP = 10.0
TITLE = 1.6
LABEL_LAYER = (255, 0)
BACKGROUND = 0x000000
INK = 0xFFFFFF
# drawn layers in the legend, by the kit's layer names
LEGEND = ["NWell", "Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
          "MIM", "TopVia1", "TopMetal1"]

if not os.path.exists(tech):
    raise RuntimeError(f"no layer properties of the kit at {tech}; set KLAYOUT_PATH")

# the kit's drawing layers by name, from its layer properties
properties = pya.LayoutView()
properties.load_layer_props(tech)
kit = {}
node = properties.begin_layers()
while not node.at_end():
    if node.current().name.endswith(".drawing"):
        kit[node.current().name.split(".")[0]] = (node.current().source_layer, node.current().source_datatype)
    node.next()

layout = pya.Layout()
layout.read(gds)
dbu = layout.dbu
column = layout.cell("column")
sheet = layout.create_cell("sheet")
ink = sheet.shapes(layout.layer(*LABEL_LAYER))
font = pya.TextGenerator.default_generator()


def units(value):
    return int(round(value / dbu))


def box(x1, y1, x2, y2):
    return pya.Box(units(x1), units(y1), units(x2), units(y2))


def text(string, x, y, height):
    """Text in the label layer with its lower left corner at (x, y), capitals height um tall."""
    ink.insert(font.text(string, dbu, height / 0.7).moved(units(x), units(y)))


def frame(window, width):
    outer = pya.Region(window)
    ink.insert(outer - outer.sized(-units(width)))


def panel(window, scale, x, y, title):
    """Copies every layer of the column inside window (um) to the sheet at (x, y), scale times larger."""
    clip = box(*window)
    shift = pya.ICplxTrans(scale, 0, False, units(x) - clip.left * scale, units(y) - clip.bottom * scale)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == LABEL_LAYER:
            continue
        shapes = pya.Region(column.begin_shapes_rec(index)) & pya.Region(clip)
        sheet.shapes(index).insert(shapes.transformed(shift))
    width, height = clip.width() * dbu * scale, clip.height() * dbu * scale
    frame(box(x, y, x + width, y + height), 0.08)
    text(title, x, y + height + 0.8, TITLE)
    return width, height


def scale_bar(x, y, length, scale, name):
    ink.insert(box(x, y, x + length * scale, y + 0.3))
    text(name, x, y + 0.7, 1.2)


# windows: the whole column, its sense amplifier, the two lowest rows of the array, and the footer and
# clamp of the array's source rail
instances = {inst.cell.name: inst for inst in column.each_inst()}
whole = column.dbbox()
amplifier = instances["sense_amp"].dbbox().enlarged(0.25, 0.25)
array = instances["array"].dcplx_trans
rows = sorted(inst.dcplx_trans.disp.y for inst in layout.cell("array").each_inst())
cell_box = layout.cell("bitcell").dbbox()
pair = pya.DBox(cell_box.left - 0.1, rows[0] - 0.25, cell_box.right + 0.1, rows[1] + 0.25).transformed(array)
rail = instances["array_rail"].dbbox().enlarged(0.1, 0.1)

# column upright, with the close-up windows marked
x = MARGIN
column_width, column_height = panel((whole.left, whole.bottom, whole.right, whole.top), 1, x, MARGIN,
                                    "a  column")
for window, letter in ((amplifier, "b"), (pair, "c"), (rail, "d")):
    marked = pya.DBox(window.left - whole.left + x, window.bottom - whole.bottom + MARGIN,
                      window.right - whole.left + x, window.top - whole.bottom + MARGIN)
    frame(box(marked.left, marked.bottom, marked.right, marked.top), 0.15)
    text(letter, marked.right + 0.6, marked.center().y - 0.75, 1.5)
scale_bar(x + column_width + 2.5, MARGIN, 5, 1, "5 um")

# sense amplifier, top-aligned with the column
top = MARGIN + column_height
x += column_width + GAP
amplifier_height = amplifier.height() * SA_SCALE
amplifier_width, _ = panel((amplifier.left, amplifier.bottom, amplifier.right, amplifier.top), SA_SCALE,
                           x, top - amplifier_height, "b  sense amplifier")
scale_bar(x, top - amplifier_height - 2.2, 1, SA_SCALE, "1 um")

# bitcell pair, legend below it
x += amplifier_width + GAP
pair_height = pair.height() * PAIR_SCALE
pair_width, _ = panel((pair.left, pair.bottom, pair.right, pair.top), PAIR_SCALE, x, top - pair_height,
                      "c  bitcell pair, rows 0 and 1")
scale_bar(x, top - pair_height - 2.6, 1, PAIR_SCALE, "1 um")
legend_x = x

# footer and clamp, beside the pair
x += pair_width + GAP
rail_height = rail.height() * RAIL_SCALE
panel((rail.left, rail.bottom, rail.right, rail.top), RAIL_SCALE, x, top - rail_height, "d  footer and clamp")
scale_bar(x, top - rail_height - 2.6, 1, RAIL_SCALE, "1 um")
x = legend_x

y = top - pair_height - 7.0
for name in LEGEND:
    if layout.find_layer(*kit[name]) is None:
        continue
    sheet.shapes(layout.find_layer(*kit[name])).insert(box(x, y, x + 1.8, y + 1.8))
    text(name, x + 2.6, y + 0.3, 1.2)
    y -= 2.6

# render in the kit's colours, labels in white
view = pya.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.cellview(index).set_cell_name(sheet.name)
view.load_layer_props(tech)
props = pya.LayerPropertiesNode()
props.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@1"
props.name = "labels"
props.fill_color = props.frame_color = INK
props.dither_pattern = 0
view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", f"#{BACKGROUND:06x}")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
bounds = sheet.dbbox().enlarged(MARGIN, MARGIN)
view.zoom_box(bounds)
view.save_image(png, int(bounds.width() * PIXELS_PER_UM), int(bounds.height() * PIXELS_PER_UM))
print(f"wrote {png}")
