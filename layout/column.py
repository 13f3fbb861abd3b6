"""Draw one column of sram16x16 from the kit's PCells: build/gds/column.gds and build/gds/sense_amp.gds."""

import argparse
import os
import sys

import klayout.db as db

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN_LAYERS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}

CELL_WIDTH = 4.10
CELL_HEIGHT = 1.53
ROWS = 16


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, pcell, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, 0, 0)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans(x, y) * trans))
        return db.DCplxTrans(x, y) * trans

    def shapes_of(self, pcell, layer):
        index = self.layout.layer(*LAYERS[layer])
        found = []
        iterator = pcell.begin_shapes_rec(index)
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return found

    def mos(self, kind, w, l, x, y, rotation=0, ng=1, mirror=False):
        """Place a MOS so that its diffusion's lower left corner lands on (x, y); return its terminals."""
        pcell = self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        trans = db.DCplxTrans(1.0, rotation, mirror, 0, 0)
        activ = db.DBox()
        for shape in self.shapes_of(pcell, "activ"):
            activ += shape
        corner = activ.transformed(trans).p1
        placed = self.place(pcell, x - corner.x, y - corner.y, rotation, mirror)
        contacts = {}
        for shape in self.shapes_of(pcell, "cont"):
            contacts.setdefault(round(shape.center().x, 3), []).append(shape)
        columns = []
        for key in sorted(contacts):
            column = db.DBox()
            for shape in contacts[key]:
                column += shape
            columns.append(column.transformed(placed))
        gates = [shape.transformed(placed) for shape in sorted(self.shapes_of(pcell, "gatpoly"), key=lambda s: s.left)]
        return Device(activ.transformed(placed), columns, gates)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)

    def via1(self, x, y, vertical=False, metal1=None, metal2=None):
        """Via1 with end caps along x, or along y when vertical; metal1 and metal2 give larger pads (width, height)."""
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        along, across = 0.145, 0.105
        if vertical:
            self.box("metal1", x - across, y - along, x + across, y + along)
            self.box("metal2", x - 0.1, y - along, x + 0.1, y + along)
        else:
            self.box("metal1", x - along, y - across, x + along, y + across)
            self.box("metal2", x - along, y - 0.1, x + along, y + 0.1)
        if metal1:
            self.box("metal1", x - metal1[0] / 2, y - metal1[1] / 2, x + metal1[0] / 2, y + metal1[1] / 2)
        if metal2:
            self.box("metal2", x - metal2[0] / 2, y - metal2[1] / 2, x + metal2[0] / 2, y + metal2[1] / 2)

    def via2(self, x, y, vertical=False):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if vertical:
            self.box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
            self.box("metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        else:
            self.box("metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
            self.box("metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def poly_contact(self, x, y):
        self.via("GatPoly", "Metal1", x, y)

    def label(self, layer, name, x, y):
        index = self.layout.layer(*PIN_LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


class Device:
    def __init__(self, activ, columns, gates):
        self.activ = activ
        self.columns = columns
        self.gates = gates

    def contact(self, index):
        return self.columns[index].center()

    def gate(self, index=0):
        return self.gates[index]


def draw_bitcell_half(drawing):
    """Q side of the cell; the QB side is this half turned about the cell's centre."""
    draw = drawing.box
    drawing.mos("nmos", 0.45, 0.13, 0.27, -0.15, rotation=90)
    drawing.mos("nmos", 0.30, 0.13, 0.345, 0.87, rotation=90)
    drawing.mos("pmos", 0.15, 0.13, 1.34, -0.15, rotation=90)

    # gate of the Q-side inverter, carried over to the contact that the QB side places
    draw("gatpoly", 0.85, 0.19, 1.26, 0.35)
    draw("gatpoly", 1.70, 0.22, 2.23, 0.35)
    drawing.poly_contact(1.87, 1.245)

    # node Q
    draw("metal1", 0.345, 0.43, 0.645, 1.10)
    draw("metal1", 0.27, 0.43, 0.72, 0.845)
    draw("metal1", 0.345, 0.685, 1.95, 0.845)
    draw("metal1", 1.79, 0.685, 1.95, 1.325)
    draw("metal1", 1.36, 0.49, 1.62, 0.845)

    # wordline
    draw("gatpoly", 0.80, 1.21, 1.03, 1.34)
    drawing.poly_contact(1.03, 1.275)
    drawing.via1(1.03, 1.275, metal1=(0.30, 0.32))
    drawing.box("metal2", 0.805, 1.0, 1.18, 1.40)
    drawing.via2(1.03, 1.275)
    draw("metal3", 0.0, 1.175, 2.15, 1.375)
    draw("metal3", 1.95, 0.155, 2.15, 1.375)

    # supplies and bitline
    draw("metal1", -0.145, -0.08, 0.27, 0.08)
    drawing.via1(0.0, 0.0, vertical=True)
    drawing.via1(0.495, CELL_HEIGHT, vertical=True, metal1=(0.30, 0.32))
    drawing.via1(1.49, 0.0, vertical=True, metal1=(0.30, 0.32))
    draw("metal2", -0.10, 0.0, 0.10, CELL_HEIGHT)
    draw("metal2", 0.395, 0.0, 0.595, CELL_HEIGHT)
    draw("metal2", 1.39, 0.0, 1.59, CELL_HEIGHT)
    draw("nwell", 1.03, 0.0, CELL_WIDTH / 2, CELL_HEIGHT)


def make_bitcell(layout):
    half = layout.create_cell("bitcell_half")
    draw_bitcell_half(Drawing(layout, half))
    bitcell = layout.create_cell("bitcell")
    bitcell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans()))
    bitcell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1.0, 180, False, CELL_WIDTH, CELL_HEIGHT)))
    return bitcell


TAP_HEIGHT = 3.18


def row_base(row):
    return row * CELL_HEIGHT + (TAP_HEIGHT if row >= ROWS // 2 else 0.0)


def draw_array(drawing, bitcell):
    """Sixteen cells, mirrored in pairs so that neighbours share their contacts, and a tap row in the middle."""
    for row in range(ROWS):
        base = row_base(row)
        if row % 2:
            trans = db.DCplxTrans(1.0, 0, True, 0, base + CELL_HEIGHT)
        else:
            trans = db.DCplxTrans(0, base)
        drawing.cell.insert(db.DCellInstArray(bitcell.cell_index(), trans))

    # well and substrate taps between rows 7 and 8
    bottom = row_base(ROWS // 2 - 1) + CELL_HEIGHT
    top = row_base(ROWS // 2)
    middle = bottom + 1.20 + 0.39
    tap = drawing.pcell("ntap1", w="1u", l="0.78u")
    drawing.place(tap, 1.55, bottom + 1.20)
    substrate = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    drawing.place(substrate, 0.0, bottom + 1.20)
    drawing.place(substrate, CELL_WIDTH - 0.78, bottom + 1.20)
    drawing.box("metal1", -0.145, middle - 0.25, 0.30, middle + 0.25)
    drawing.box("metal1", CELL_WIDTH - 0.30, middle - 0.25, CELL_WIDTH + 0.145, middle + 0.25)
    drawing.via1(0.0, middle)
    drawing.via1(CELL_WIDTH, middle)
    drawing.via2(0.0, middle)
    drawing.via2(CELL_WIDTH, middle)
    drawing.box("metal3", 0.0, middle - 0.15, CELL_WIDTH, middle + 0.15)
    drawing.via1(1.49, middle)
    drawing.via1(2.61, middle)
    for x in (0.0, CELL_WIDTH):
        drawing.box("metal2", x - 0.10, bottom, x + 0.10, top)
    for x in (0.495, 1.49, 2.61, CELL_WIDTH - 0.495):
        drawing.box("metal2", x - 0.10, bottom, x + 0.10, top)
    drawing.box("nwell", 1.03, bottom, CELL_WIDTH - 1.03, top)


def scratch_array(path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    bitcell = make_bitcell(layout)
    top = layout.create_cell("arr")
    drawing = Drawing(layout, top)
    draw_array(drawing, bitcell)
    height = row_base(ROWS - 1) + CELL_HEIGHT
    drawing.label("metal2", "BL", 0.495, height - 0.3)
    drawing.label("metal2", "BLB", CELL_WIDTH - 0.495, height - 0.3)
    drawing.label("metal2", "VDD", 1.49, height - 0.3)
    drawing.label("metal2", "VSS", 0.0, height - 0.3)
    for row in range(ROWS):
        y = row_base(row) + (CELL_HEIGHT - 1.275 if row % 2 else 1.275)
        drawing.label("metal3", f"WL{row}", 0.1, y)
    layout.write(path)


if __name__ == "__main__":
    scratch_array(sys.argv[1])
