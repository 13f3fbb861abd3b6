"""Placement and via helpers shared by the layout scripts, on the kit's PCells (SG13_dev)."""

import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

# The kit's library writes its preprocessed modules under fixed names in the temporary folder, so
# two builds at once remove each other's files; each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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
PIN_LAYERS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


class Device:
    def __init__(self, activ, columns, gates):
        self.activ = activ
        self.columns = columns
        self.gates = gates

    def contact(self, index):
        return self.columns[index].center()

    def gate(self, index=0):
        return self.gates[index]


class Drawing:
    def __init__(self, layout, cell, labels=True):
        self.layout = layout
        self.cell = cell
        self.labels = labels
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(x, y) * db.DCplxTrans(1.0, rotation, mirror, 0, 0)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        found = []
        iterator = cell.begin_shapes_rec(index)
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
        unique = {(round(s.left, 3), round(s.bottom, 3)): s for s in self.shapes_of(pcell, "gatpoly")}
        gates = [unique[key].transformed(placed) for key in sorted(unique)]
        return Device(activ.transformed(placed), columns, gates)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)

    def cut(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via1(self, x, y, vertical=False, metal1=None, metal2=None):
        """Via1 with end caps along x, or along y when vertical; metal1 and metal2 give larger pads (width, height)."""
        self.cut("via1", x, y)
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
        self.cut("via2", x, y)
        if vertical:
            self.box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
            self.box("metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        else:
            self.box("metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
            self.box("metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via3(self, x, y, vertical=False):
        self.cut("via3", x, y)
        if vertical:
            self.box("metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
            self.box("metal4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        else:
            self.box("metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
            self.box("metal4", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def poly_contact(self, x, y):
        self.via("GatPoly", "Metal1", x, y)

    def label(self, layer, name, x, y):
        if not self.labels:
            return
        index = self.layout.layer(*PIN_LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
