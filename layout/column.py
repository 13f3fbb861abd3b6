"""Draw one column of sram16x16 from the kit's PCells: build/gds/column.gds and build/gds/sense_amp.gds."""

import argparse
import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

# The kit's library writes its preprocessed modules under fixed names in the temporary folder, so
# two builds at once remove each other's files; each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="column-layout-")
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
        unique = {(round(s.left, 3), round(s.bottom, 3)): s for s in self.shapes_of(pcell, "gatpoly")}
        gates = [unique[key].transformed(placed) for key in sorted(unique)]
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


NMOS_LEFT = 0.65
GAP_MIDDLE = 1.96
PMOS_LEFT = 2.27
WELL_LEFT = 1.96
SNB_X = 1.16
TAIL_X = 1.57
SN_X = 1.98
# the tail strips reach under SN's track as they do under SNB's, so TAIL couples alike to both
TAIL_REACH = 2.09


def inverter(drawing, y, wn, wp, input_x):
    """Output inverter across the well edge, devices upright; returns the output strip's y."""
    draw = drawing.box
    nmos = drawing.mos("nmos", wn, 0.13, 1.65 - 0.81, y)
    pmos = drawing.mos("pmos", wp, 0.13, PMOS_LEFT, y, rotation=180, mirror=True)
    top = y + max(wn, wp)
    bridge = top + 0.30
    ngate, pgate = nmos.gate(), pmos.gate()
    draw("gatpoly", ngate.left, ngate.top - 0.05, ngate.right, bridge + 0.065)
    draw("gatpoly", pgate.left, pgate.top - 0.05, pgate.right, bridge + 0.065)
    draw("gatpoly", ngate.left, bridge - 0.065, pgate.right, bridge + 0.065)
    drawing.poly_contact(GAP_MIDDLE, bridge)
    draw("metal1", min(GAP_MIDDLE, input_x) - 0.13, bridge - 0.08, max(GAP_MIDDLE, input_x) + 0.13, bridge + 0.08)
    drawing.via1(input_x, bridge, vertical=True, metal1=(0.30, 0.32))

    # output strip at mid height of the n device
    out = y + wn / 2
    drain_n, drain_p = nmos.contact(1), pmos.contact(1)
    draw("metal1", drain_n.x - 0.08, out - 0.08, drain_p.x + 0.08, out + 0.08)
    source_n, source_p = nmos.contact(0), pmos.contact(0)
    draw("metal1", -0.145, out - 0.08, source_n.x + 0.08, out + 0.08)
    drawing.via1(0.0, out, vertical=True)
    draw("metal1", source_p.x - 0.08, out - 0.08, CELL_WIDTH + 0.145, out + 0.08)
    drawing.via1(CELL_WIDTH, out, vertical=True)
    return out, bridge


def dummy_pair(drawing, y, n_to_tail=False):
    """Shorted dummies at one end of the latch: p side tied to VDDP on the right, n side to VSS on the left
    or, with n_to_tail, to TAIL."""
    draw = drawing.box
    n = drawing.mos("nmos", 1.0, 0.3, NMOS_LEFT, y, rotation=90)
    p = drawing.mos("pmos", 1.0, 0.3, PMOS_LEFT, y, rotation=90)
    gate = n.gate().center().y
    draw("gatpoly", 0.19, gate - 0.15, NMOS_LEFT, gate + 0.15)
    drawing.poly_contact(0.34, gate)
    if n_to_tail:
        draw("metal1", 0.21, y + 0.07, NMOS_LEFT + 0.1, y + 1.05)
        drawing.via1(TAIL_X, n.contact(0).y, vertical=True)
    else:
        draw("metal1", -0.145, y + 0.07, NMOS_LEFT + 0.1, y + 1.05)
        drawing.via1(0.0, gate, vertical=True)
    draw("gatpoly", PMOS_LEFT + 1.0, gate - 0.15, 3.73, gate + 0.15)
    drawing.poly_contact(3.58, gate)
    draw("metal1", PMOS_LEFT + 0.9, y + 0.07, CELL_WIDTH + 0.145, y + 1.05)
    drawing.via1(CELL_WIDTH, gate, vertical=True)
    return n, p


def draw_sense_amp(drawing):
    draw = drawing.box

    # output inverters: SO from SNB, SOB from SN
    y_so = 0.10
    so, so_input = inverter(drawing, y_so, 0.5, 1.0, SNB_X)
    drawing.via1(SN_X, so, vertical=True)
    draw("metal2", SN_X - 0.1, 0.0, SN_X + 0.1, y_so + 0.9)
    y_sob = y_so + 1.85
    sob, sob_input = inverter(drawing, y_sob, 0.5, 1.0, SN_X)
    drawing.via1(2.40, sob, vertical=True)
    draw("metal2", 2.30, 0.0, 2.50, sob + 0.1)
    draw("psd", PMOS_LEFT - 0.18, y_so + 0.9, PMOS_LEFT + 0.99, y_sob + 0.1)

    # tail, enabled by SAE
    y_tail = y_sob + 1.75
    tail = drawing.mos("nmos", 2.0, 0.13, NMOS_LEFT, y_tail, rotation=90, ng=2)
    for index in (0, 2):
        c = tail.contact(index)
        draw("metal1", -0.145, c.y - 0.08, NMOS_LEFT, c.y + 0.08)
        drawing.via1(0.0, c.y, vertical=True)
    drawing.via1(TAIL_X, tail.contact(1).y, vertical=True)
    draw("metal1", NMOS_LEFT, tail.contact(1).y - 0.08, TAIL_REACH, tail.contact(1).y + 0.08)
    g1, g2 = tail.gate(0), tail.gate(1)
    sae_y = y_tail + 1.57
    draw("gatpoly", 1.83, g1.bottom, 2.13, sae_y + 0.065)
    draw("gatpoly", 1.83, sae_y - 0.065, 2.55, sae_y + 0.065)
    drawing.poly_contact(2.55, sae_y)
    draw("metal1", 2.42, sae_y - 0.08, 2.945, sae_y + 0.08)
    drawing.via1(2.80, sae_y, metal2=(0.40, 0.40))
    drawing.via2(2.80, sae_y)
    draw("metal3", 0.0, sae_y - 0.1, CELL_WIDTH, sae_y + 0.1)
    well_tie = drawing.pcell("ntap1", w="1u", l="0.78u")
    drawing.place(well_tie, 2.93, y_tail + 0.05)
    draw("metal1", 3.5, y_tail + 0.29, CELL_WIDTH + 0.145, y_tail + 0.59)
    drawing.via1(CELL_WIDTH, y_tail + 0.44, vertical=True)

    # latch between its dummies, fingers ABBA in one orientation, source below and drain above;
    # A drains SN and takes SNB, B the reverse. Every finger has diffusion of its own, so both
    # latch nodes carry the same junction.
    y_dummy = y_tail + 1.80
    dummy_pair(drawing, y_dummy)
    y_latch = y_dummy + 1.33
    sources, drains, gates = [], [], []
    for index, kind in enumerate("ABBA"):
        y = y_latch + 1.33 * index
        n = drawing.mos("nmos", 1.0, 0.3, NMOS_LEFT, y, rotation=90)
        drawing.mos("pmos", 1.0, 0.3, PMOS_LEFT, y, rotation=90)
        source, drain, gate = n.contact(0).y, n.contact(1).y, n.gate().center().y
        sources.append(source)
        drains.append(drain)
        gates.append(gate)
        draw("gatpoly", 1.80, gate - 0.15, 2.12, gate + 0.15)
        draw("metal1", NMOS_LEFT, drain - 0.08, PMOS_LEFT + 1.0, drain + 0.08)
        drawing.via1(TAIL_X, source, vertical=True)
        draw("metal1", NMOS_LEFT, source - 0.08, TAIL_REACH, source + 0.08)
        drawing.via1(2.77, source, vertical=True)
        if kind == "A":
            draw("gatpoly", 0.19, gate - 0.15, NMOS_LEFT, gate + 0.15)
            drawing.poly_contact(0.34, gate)
            draw("metal1", PMOS_LEFT + 1.0, drain - 0.08, 3.71, drain + 0.08)
            drawing.via1(SN_X, drain, vertical=True)
        else:
            draw("gatpoly", PMOS_LEFT + 1.0, gate - 0.15, 3.73, gate + 0.15)
            drawing.poly_contact(3.58, gate)
            draw("metal1", 0.21, drain - 0.08, NMOS_LEFT, drain + 0.08)
            drawing.via1(SNB_X, drain, vertical=True)

    # SNB on the left, SN on the right
    draw("metal1", 0.21, gates[0] - 0.08, 0.47, gates[3] + 0.08)
    draw("metal1", 3.45, drains[0] - 0.08, 3.71, drains[3] + 0.08)

    # tail and supply of the pairs
    draw("metal2", TAIL_X - 0.1, tail.contact(1).y, TAIL_X + 0.1, sources[3])
    draw("metal2", 2.67, sources[0], 2.87, sources[3])
    draw("metal2", 2.67, sources[0] - 0.1, CELL_WIDTH + 0.1, sources[0] + 0.1)
    latch_top = y_latch + 1.33 * 3 + 1.12

    # the upper n dummy sits on TAIL, so the top drain (SN) has a TAIL strip above it as the others do
    y_dummy2 = latch_top + 0.21
    upper, _ = dummy_pair(drawing, y_dummy2, n_to_tail=True)
    draw("metal2", TAIL_X - 0.1, sources[3], TAIL_X + 0.1, upper.contact(0).y + 0.145)

    # isolation, same orientation: bitline below, latch node above, SAI on the right
    y_iso = y_dummy2 + 1.33
    iso_bl = drawing.mos("pmos", 0.5, 0.13, PMOS_LEFT, y_iso, rotation=90)
    iso_blb = drawing.mos("pmos", 0.5, 0.13, PMOS_LEFT, y_iso + 1.02, rotation=90)
    top = y_iso + 1.02 + 0.81 + 0.70
    for device, node_x in ((iso_bl, SN_X), (iso_blb, SNB_X)):
        source, drain, gate = device.contact(0), device.contact(1), device.gate()
        draw("metal1", node_x - 0.13, drain.y - 0.08, PMOS_LEFT, drain.y + 0.08)
        drawing.via1(node_x, drain.y, vertical=True)
        draw("gatpoly", PMOS_LEFT + 0.5, gate.bottom, 3.30, gate.top)
        drawing.poly_contact(3.15, gate.center().y)
    substrate_tie = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    drawing.place(substrate_tie, 0.0, y_iso + 1.62)
    draw("metal1", -0.145, y_iso + 1.85, 0.30, y_iso + 2.15)
    drawing.via1(0.0, y_iso + 2.0, vertical=True)
    sai_low, sai_high = iso_bl.gate().center().y, iso_blb.gate().center().y
    draw("metal1", 3.05, sai_low - 0.08, 3.25, sai_high + 0.08)
    sai_y = sai_low
    drawing.via1(3.15, sai_y, vertical=True, metal2=(0.20, 0.76))
    drawing.via2(3.15, sai_y, vertical=True)
    draw("metal3", 0.0, sai_y - 0.1, CELL_WIDTH, sai_y + 0.1)

    # latch nodes and bitlines
    draw("metal2", SN_X - 0.1, sob_input, SN_X + 0.1, iso_bl.contact(1).y + 0.145)
    draw("metal2", SNB_X - 0.1, so_input, SNB_X + 0.1, iso_blb.contact(1).y + 0.145)
    source = iso_bl.contact(0)
    draw("metal1", BL_X - 0.105, source.y - 0.08, PMOS_LEFT, source.y + 0.08)
    drawing.via1(BL_X, source.y, vertical=True)
    draw("metal2", BL_X - 0.1, source.y - 0.145, BL_X + 0.1, top)
    source = iso_blb.contact(0)
    drawing.via1(2.52, source.y)
    draw("metal2", 2.375, source.y - 0.1, BLB_X + 0.1, source.y + 0.1)
    draw("metal2", BLB_X - 0.1, source.y - 0.1, BLB_X + 0.1, top)

    # rails and wells
    draw("metal2", -0.10, 0.0, 0.10, top)
    draw("metal2", CELL_WIDTH - 0.10, 0.0, CELL_WIDTH + 0.10, top)
    draw("nwell", WELL_LEFT, 0.0, CELL_WIDTH, top)
    return top, {"SAE": sae_y, "SAI": sai_y}


def make_sense_amp(layout):
    cell = layout.create_cell("sense_amp")
    drawing = Drawing(layout, cell)
    top, lines = draw_sense_amp(drawing)
    drawing.label("metal2", "BL", 0.495, top - 0.1)
    drawing.label("metal2", "BLB", CELL_WIDTH - 0.495, top - 0.1)
    drawing.label("metal3", "SAE", 0.1, lines["SAE"])
    drawing.label("metal3", "SAI", 0.1, lines["SAI"])
    drawing.label("metal2", "SO", SN_X, 0.1)
    drawing.label("metal2", "SOB", 2.40, 0.1)
    drawing.label("metal2", "VDDP", CELL_WIDTH, 0.2)
    drawing.label("metal2", "VSS", 0.0, 0.2)
    return cell, top, lines


TRACKS = (1.15, 1.57, 1.98, 2.40, 2.82)
BL_X = 0.495
BLB_X = CELL_WIDTH - 0.495
CAP_SIDE = 1.64


class Rows:
    """Placing helpers for the periphery, n devices left of the well edge, p devices right of it."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.draw = drawing.box

    def pair(self, y, wn, wp, ng_n=1, ng_p=1):
        n = p = None
        if wn:
            n = self.drawing.mos("nmos", wn, 0.13, 1.65 - (0.30 + 0.51 * ng_n), y, ng=ng_n)
        if wp:
            p = self.drawing.mos("pmos", wp, 0.13, PMOS_LEFT, y, rotation=180, mirror=True, ng=ng_p)
        return n, p

    def contact_via(self, x, y, track):
        """Poly contact at (x, y), Metal1 over to the track and Via1 there."""
        self.drawing.poly_contact(x, y)
        self.draw("metal1", min(x, track) - 0.13, y - 0.08, max(x, track) + 0.13, y + 0.08)
        self.drawing.via1(track, y, vertical=True, metal1=(0.30, 0.32))

    def bridge(self, gates, y):
        """Join gate fingers with poly above them at y."""
        left = min(g.left for g in gates)
        right = max(g.right for g in gates)
        for g in gates:
            self.draw("gatpoly", g.left, g.top - 0.05, g.right, y + 0.065)
        self.draw("gatpoly", left, y - 0.065, right, y + 0.065)

    def to_vss(self, point, height=0.16):
        self.draw("metal1", -0.145, point.y - height / 2, point.x + 0.08, point.y + height / 2)
        self.drawing.via1(0.0, point.y, vertical=True)

    def to_vddp(self, point, height=0.16):
        self.draw("metal1", point.x - 0.08, point.y - height / 2, CELL_WIDTH + 0.145, point.y + height / 2)
        self.drawing.via1(CELL_WIDTH, point.y, vertical=True)

    def join_below(self, first, second, bottom):
        """Tie two contact columns of one device under its diffusion."""
        y = bottom - 0.26
        self.draw("metal1", first.x - 0.08, y - 0.08, first.x + 0.08, bottom + 0.05)
        self.draw("metal1", second.x - 0.08, y - 0.08, second.x + 0.08, bottom + 0.05)
        self.draw("metal1", min(first.x, second.x) - 0.08, y - 0.08, max(first.x, second.x) + 0.08, y + 0.08)

    def inverter(self, y, wn, wp, input_track, output_track):
        n, p = self.pair(y, wn, wp)
        top = y + max(wn, wp)
        bridge = top + 0.38
        self.bridge([n.gate(), p.gate()], bridge)
        self.contact_via(GAP_MIDDLE, bridge, input_track)
        out = y + min(wn, wp) / 2
        self.draw("metal1", n.contact(1).x - 0.08, out - 0.08, p.contact(1).x + 0.08, out + 0.08)
        self.drawing.via1(output_track, out, vertical=True)
        self.to_vss(db.DPoint(n.contact(0).x, out))
        self.to_vddp(db.DPoint(p.contact(0).x, out))
        return bridge + 0.45

    def nand(self, y, wn, wp, inner_track, outer_track, output_track):
        """Series n pair (inner input next to the output), parallel p pair with its drain in the middle."""
        n, p = self.pair(y, 2 * wn, 2 * wp, 2, 2)
        top = y + max(wn, wp)
        self.to_vss(db.DPoint(n.contact(0).x, y + wn / 2))
        self.to_vddp(db.DPoint(p.contact(0).x, y + wp / 2))
        self.join_below(p.contact(0), p.contact(2), y)

        # output over the devices, clear of the gate bridges
        out = top + 0.36
        drain_n, drain_p = n.contact(2), p.contact(1)
        self.draw("metal1", drain_n.x - 0.08, y + 0.1, drain_n.x + 0.08, out + 0.08)
        self.draw("metal1", drain_p.x - 0.08, y + 0.1, drain_p.x + 0.08, out + 0.08)
        self.draw("metal1", drain_n.x - 0.08, out - 0.08, drain_p.x + 0.08, out + 0.08)
        self.drawing.via1(output_track, out, vertical=True, metal1=(0.30, 0.32))

        inner = out + 0.50
        outer = inner + 0.55
        self.bridge([n.gate(1), p.gate(1)], inner)
        self.bridge([n.gate(0), p.gate(0)], outer)
        self.contact_via(GAP_MIDDLE, inner, inner_track)
        self.drawing.poly_contact(outer_track, outer)
        self.drawing.via1(outer_track, outer, vertical=True, metal1=(0.30, 0.32))
        return outer + 0.45


def draw_write_driver(drawing):
    rows = Rows(drawing)
    draw = drawing.box
    t1, t2, t3, t4, t5 = TRACKS
    spans = {}

    def track(name, x, y):
        low, high, _ = spans.get(name, (y, y, x))
        spans[name] = (min(low, y), max(high, y), x)

    # boost chain: BOOST_N, BOOST_D, then the plate driver
    y = 0.15
    top = rows.inverter(y, 0.60, 1.20, t1, t3)
    boost_y = top - 0.45
    drawing.via2(t1, boost_y, vertical=True)
    draw("metal2", t1 - 0.1, boost_y - 0.38, t1 + 0.1, boost_y + 0.38)
    lines = {"BOOST": boost_y}
    track("BOOST_N", t3, y + 0.30)
    y = top + 0.25
    top = rows.inverter(y, 0.60, 1.20, t3, t4)
    track("BOOST_N", t3, top - 0.45)
    track("BOOST_D", t4, y + 0.30)
    y = top + 0.25
    n, p = rows.pair(y, 2.0, 2.0, 2, 2)
    mid = y + 0.5
    rows.to_vss(db.DPoint(n.contact(0).x, mid))
    rows.join_below(n.contact(0), n.contact(2), y)
    rows.to_vddp(db.DPoint(p.contact(0).x, mid))
    rows.join_below(p.contact(0), p.contact(2), y)
    bridge = y + 1.0 + 0.38
    rows.bridge([n.gate(0), n.gate(1), p.gate(0), p.gate(1)], bridge)
    rows.contact_via(GAP_MIDDLE, bridge, t4)
    track("BOOST_D", t4, bridge)
    plate = []
    for device in (n, p):
        c = device.contact(1)
        drawing.via1(c.x, mid, vertical=True, metal2=(0.20, 0.76))
        drawing.via2(c.x, mid, vertical=True)
        plate.append(c.x)
    plate_y = mid
    draw("metal3", plate[0] - 0.1, plate_y - 0.1, plate[1] + 0.1, plate_y + 0.1)
    y = bridge + 0.45

    # footer, n only, gate from BOOST_N
    y += 0.25
    n, _ = rows.pair(y, 2.0, 0, 2)
    mid = y + 0.5
    rows.to_vss(db.DPoint(n.contact(0).x, mid))
    rows.join_below(n.contact(0), n.contact(2), y)
    bridge = y + 1.0 + 0.30
    rows.bridge([n.gate(0), n.gate(1)], bridge)
    draw("gatpoly", n.gate(1).right - 0.05, bridge - 0.065, GAP_MIDDLE, bridge + 0.065)
    rows.contact_via(GAP_MIDDLE, bridge, t3)
    track("BOOST_N", t3, bridge)
    footer_nbl = n.contact(1)
    drawing.via1(footer_nbl.x, mid, vertical=True)
    substrate_tie = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    drawing.place(substrate_tie, -0.39, 2.35)
    well_tie = drawing.pcell("ntap1", w="1u", l="0.78u")
    drawing.place(well_tie, 2.93, y + 0.11)
    draw("metal1", 3.5, mid - 0.15, CELL_WIDTH + 0.145, mid + 0.15)
    drawing.via1(CELL_WIDTH, mid, vertical=True)
    footer_y = mid
    y = bridge + 0.45

    # pass devices, gates from GBL and GBLB
    y += 0.05
    n, _ = rows.pair(y, 3.0, 0, 2)
    mid = y + 0.75
    drawing.via1(n.contact(0).x + 0.015, mid, vertical=True)
    drawing.via1(n.contact(1).x, mid, vertical=True)
    draw("metal2", footer_nbl.x - 0.1, footer_y, footer_nbl.x + 0.1, mid)
    nbl = (footer_nbl.x, footer_y, mid)
    c = n.contact(2)
    draw("metal1", c.x - 0.08, mid - 0.08, BLB_X + 0.1, mid + 0.08)
    drawing.via1(BLB_X, mid, vertical=True)
    top = y + 1.5
    g1, g2 = n.gate(0), n.gate(1)
    draw("gatpoly", g1.left, g1.top - 0.05, g1.right, top + 0.95)
    draw("gatpoly", g2.left, g2.top - 0.05, g2.right, top + 0.45)
    rows.contact_via(g1.center().x, top + 0.80, t2)
    rows.contact_via(g2.center().x, top + 0.30, t3)
    track("GBL", t2, top + 0.80)
    track("GBLB", t3, top + 0.30)
    y = top + 1.20

    # gate drivers of the pass devices
    y += 0.05
    top = rows.inverter(y, 0.50, 1.00, t5, t2)
    track("GBL", t2, y + 0.25)
    track("SELBL_N", t5, top - 0.45)
    y = top + 0.25
    top = rows.inverter(y, 0.50, 1.00, t4, t3)
    track("GBLB", t3, y + 0.25)
    track("SELBLB_N", t4, top - 0.45)
    y = top + 0.25

    # data selects
    top = rows.nand(y, 0.60, 0.60, t1, t2, t5)
    track("SELBL_N", t5, y + 0.86)
    track("WEN", t1, top - 1.0)
    track("DWN", t2, top - 0.45)
    y = top + 0.25
    top = rows.nand(y, 0.60, 0.60, t1, t3, t4)
    track("SELBLB_N", t4, y + 0.86)
    track("WEN", t1, top - 1.0)
    drawing.via2(t1, top - 1.0, vertical=True)
    lines["WEN"] = top - 1.0
    track("DW", t3, top - 0.45)
    y = top + 0.25
    top = rows.inverter(y, 0.30, 0.60, t3, t2)
    track("DWN", t2, y + 0.15)
    track("DW", t3, top - 0.45)
    drawing.via2(t3, top - 0.45, vertical=True)
    lines["DW"] = top - 0.45
    y = top + 0.25

    # keepers of the high bitline: keep_bl drains to BL on the left, keep_blb to BLB on the right
    y += 0.30
    _, p = rows.pair(y, 0, 0.30)
    mid = y + 0.15
    drain, source = p.contact(1), p.contact(0)
    draw("metal1", BL_X - 0.1, mid - 0.08, drain.x + 0.08, mid + 0.08)
    drawing.via1(BL_X, mid, vertical=True)
    rows.to_vddp(source)
    g = p.gate()
    draw("gatpoly", g.left, g.bottom - 0.30, g.right, g.bottom + 0.05)
    rows.contact_via(g.center().x, y - 0.40, t4)
    track("SELBLB_N", t4, y - 0.40)
    y += 0.30 + 1.10

    p = drawing.mos("pmos", 0.30, 0.13, PMOS_LEFT, y)
    mid = y + 0.15
    source, drain = p.contact(0), p.contact(1)
    draw("metal1", drain.x - 0.08, mid - 0.08, BLB_X + 0.1, mid + 0.08)
    drawing.via1(BLB_X, mid, vertical=True)
    drawing.via1(source.x, mid, vertical=True, metal1=(0.30, 0.32))
    draw("metal2", source.x - 0.1, mid - 0.1, source.x + 0.1, mid + 0.62)
    drawing.via2(source.x, mid, vertical=True)
    draw("metal3", source.x - 0.1, mid - 0.1, CELL_WIDTH + 0.1, mid + 0.1)
    drawing.via2(CELL_WIDTH, mid, vertical=True)
    g = p.gate()
    draw("gatpoly", g.left, g.bottom - 0.30, g.right, g.bottom + 0.05)
    rows.contact_via(g.center().x, y - 0.40, t5)
    track("SELBL_N", t5, y - 0.40)
    substrate_tie = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    drawing.place(substrate_tie, 0.0, y - 0.40)
    draw("metal1", -0.145, y - 0.16, 0.30, y + 0.14)
    drawing.via1(0.0, y - 0.01, vertical=True)
    top = y + 0.30 + 0.30

    for name, (low, high, x) in spans.items():
        draw("metal2", x - 0.1, low - 0.1, x + 0.1, high + 0.1)
    draw("metal2", -0.10, 0.0, 0.10, top)
    draw("metal2", CELL_WIDTH - 0.10, 0.0, CELL_WIDTH + 0.10, top)
    draw("metal2", BL_X - 0.10, 0.0, BL_X + 0.10, top)
    draw("metal2", BLB_X - 0.10, 0.0, BLB_X + 0.10, top)
    for y in lines.values():
        draw("metal3", 0.0, y - 0.1, CELL_WIDTH, y + 0.1)
    draw("nwell", WELL_LEFT, 0.0, CELL_WIDTH, top)
    return top, lines, plate, plate_y, nbl


def draw_cap(drawing, plate, plate_y, nbl):
    """Boost capacitor over the boost chain: bottom plate on the driver's output, top plate to NBL."""
    draw = drawing.box
    cap = drawing.pcell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
    x0 = CELL_WIDTH / 2 - CAP_SIDE / 2
    y0 = plate_y - CAP_SIDE / 2
    drawing.place(cap, x0, y0)
    for x in plate:
        drawing.box("via3", x - 0.095, plate_y - 0.095, x + 0.095, plate_y + 0.095)
        drawing.box("metal4", x - 0.2, plate_y - 0.2, x + 0.2, plate_y + 0.2)
        drawing.box("via4", x - 0.095, plate_y - 0.095, x + 0.095, plate_y + 0.095)
    draw("metal3", plate[0] - 0.145, plate_y - 0.145, plate[1] + 0.145, plate_y + 0.145)
    draw("metal5", min(plate[0], x0 - 0.6) - 0.145, plate_y - 0.3, max(plate[1], x0 + CAP_SIDE + 0.6) + 0.145, plate_y + 0.3)

    # NBL from the pass devices up to TopMetal1 and over the capacitor
    x, low, high = nbl
    landing = (low + high) / 2
    drawing.via("Metal2", "TopMetal1", x, landing)
    draw("metal3", x - 0.2, landing - 0.2, x + 0.2, landing + 0.2)
    draw("metal4", x - 0.2, landing - 0.2, x + 0.2, landing + 0.2)
    top_left = CELL_WIDTH / 2 - 0.82
    draw("topmetal1", top_left, y0 + 0.12, top_left + 1.64, landing + 0.82)


def make_write_driver(layout):
    cell = layout.create_cell("write_driver")
    drawing = Drawing(layout, cell)
    top, lines, plate, plate_y, nbl = draw_write_driver(drawing)
    draw_cap(drawing, plate, plate_y, nbl)
    for name, y in lines.items():
        drawing.label("metal3", name, 0.1, y)
    drawing.label("metal2", "BL", BL_X, 0.1)
    drawing.label("metal2", "BLB", BLB_X, 0.1)
    drawing.label("metal2", "VDDP", CELL_WIDTH, 0.1)
    drawing.label("metal2", "VSS", 0.0, 0.1)
    return cell, top, lines



def draw_precharge(drawing):
    draw = drawing.box
    y = 0.55
    pair = drawing.mos("pmos", 3.0, 0.13, PMOS_LEFT, y, ng=2)
    top = y + 1.5
    bl, vddp, blb = pair.contact(0), pair.contact(1), pair.contact(2)
    draw("metal1", BL_X - 0.1, y + 0.42, bl.x + 0.08, y + 0.58)
    drawing.via1(BL_X, y + 0.5, vertical=True)
    draw("metal1", blb.x - 0.08, y + 0.67, BLB_X + 0.1, y + 0.83)
    drawing.via1(BLB_X, y + 0.75, vertical=True)
    draw("metal1", vddp.x - 0.08, top - 0.2, vddp.x + 0.08, top + 0.42)
    draw("metal1", vddp.x - 0.08, top + 0.26, CELL_WIDTH + 0.145, top + 0.42)
    drawing.via1(CELL_WIDTH, top + 0.34, vertical=True)

    # PRE_N under the pair, carried up to the equaliser's gate
    g1, g2 = pair.gate(0), pair.gate(1)
    pre_y = y - 0.38
    for g in (g1, g2):
        draw("gatpoly", g.left, pre_y - 0.065, g.right, g.bottom + 0.05)
    draw("gatpoly", GAP_MIDDLE, pre_y - 0.065, g2.right, pre_y + 0.065)
    drawing.poly_contact(GAP_MIDDLE, pre_y)
    drawing.via1(GAP_MIDDLE, pre_y, vertical=True, metal1=(0.30, 0.32), metal2=(0.20, 0.76))
    drawing.via2(GAP_MIDDLE, pre_y)
    draw("metal3", 0.0, pre_y - 0.1, CELL_WIDTH, pre_y + 0.1)

    y_eq = top + 0.80
    draw("psd", PMOS_LEFT - 0.18, top, PMOS_LEFT + 0.81 + 0.18, y_eq)
    eq = drawing.mos("pmos", 1.0, 0.13, PMOS_LEFT, y_eq)
    mid = y_eq + 0.5
    draw("metal1", BL_X - 0.1, mid - 0.08, eq.contact(0).x + 0.08, mid + 0.08)
    drawing.via1(BL_X, mid, vertical=True)
    draw("metal1", eq.contact(1).x - 0.08, mid - 0.08, BLB_X + 0.1, mid + 0.08)
    drawing.via1(BLB_X, mid, vertical=True)
    g = eq.gate()
    draw("gatpoly", g.left, g1.top - 0.05, g.right, g.bottom + 0.05)

    well_tie = drawing.pcell("ntap1", w="1u", l="0.78u")
    tie_y = y_eq + 1.0 + 0.45
    drawing.place(well_tie, PMOS_LEFT, tie_y)
    draw("metal1", 3.0, tie_y + 0.24, CELL_WIDTH + 0.145, tie_y + 0.54)
    drawing.via1(CELL_WIDTH, tie_y + 0.39, vertical=True)
    top = tie_y + 0.78 + 0.24
    draw("nwell", WELL_LEFT, 0.0, CELL_WIDTH, top)
    return top, {"PRE_N": pre_y}


PORT_ORDER = (["BL", "BLB"] + [f"WL{row}" for row in range(ROWS)]
              + ["PRE_N", "DW", "WEN", "BOOST", "SAE", "SAI", "SO", "SOB", "VDD", "VDDP", "VSS"])


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def build_column(layout):
    sense_amp, sa_top, sa_lines = make_sense_amp(layout)
    write_driver, wd_top, wd_lines = make_write_driver(layout)
    precharge = layout.create_cell("precharge")
    pre_top, pre_lines = draw_precharge(Drawing(layout, precharge))
    bitcell = make_bitcell(layout)

    column = layout.create_cell("column")
    drawing = Drawing(layout, column)
    draw = drawing.box
    labels = {}

    # periphery from the bottom: sense amplifier, write driver, precharge
    wd_base = sa_top + 0.10
    pre_base = wd_base + wd_top + 0.40
    array_base = pre_base + pre_top + 2.20 + 0.46
    for cell, base in ((sense_amp, 0.0), (write_driver, wd_base), (precharge, pre_base)):
        column.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(0, base)))
    for name, y in sa_lines.items():
        labels[name] = ("metal3", 0.1, y)
    for name, y in wd_lines.items():
        labels[name] = ("metal3", 0.1, wd_base + y)
    for name, y in pre_lines.items():
        labels[name] = ("metal3", 0.1, pre_base + y)

    # array
    array = layout.create_cell("array")
    draw_array(Drawing(layout, array), bitcell)
    column.insert(db.DCellInstArray(array.cell_index(), db.DCplxTrans(0, array_base)))
    top = array_base + row_base(ROWS - 1) + CELL_HEIGHT
    for row in range(ROWS):
        y = array_base + row_base(row) + (CELL_HEIGHT - 1.275 if row % 2 else 1.275)
        labels[f"WL{row}"] = ("metal3", 0.1, y)

    # rails and bitlines through the periphery
    periphery_top = pre_base + pre_top
    for x in (0.0, BL_X, BLB_X):
        draw("metal2", x - 0.1, sa_top - 0.3, x + 0.1, array_base + 0.2)
    draw("metal2", CELL_WIDTH - 0.1, 0.0, CELL_WIDTH + 0.1, periphery_top)
    draw("nwell", WELL_LEFT, 0.0, CELL_WIDTH, periphery_top)
    labels["BL"] = ("metal2", BL_X, top - 0.4)
    labels["BLB"] = ("metal2", BLB_X, top - 0.4)
    labels["VDD"] = ("metal2", 1.49, top - 0.4)
    labels["VSS"] = ("metal2", 0.0, top - 0.4)
    labels["VDDP"] = ("metal2", CELL_WIDTH, 0.2)
    labels["SO"] = ("metal2", SN_X, 0.1)
    labels["SOB"] = ("metal2", 2.40, 0.1)
    for name in PORT_ORDER:
        layer, x, y = labels[name]
        drawing.label(layer, name, x, y)
    return column, sense_amp, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    layout = new_layout()
    column, sense_amp, height = build_column(layout)
    layout.write(os.path.join(args.out, "column.gds"))
    options = db.SaveLayoutOptions()
    options.add_cell(sense_amp.cell_index())
    layout.write(os.path.join(args.out, "sense_amp.gds"), options)
    print(f"bitcell {CELL_WIDTH:.2f} x {CELL_HEIGHT:.2f} um = {CELL_WIDTH * CELL_HEIGHT:.2f} um2")
    print(f"column {CELL_WIDTH:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
