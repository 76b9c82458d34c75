#!/usr/bin/env python3
# DAWRA column layout

import argparse
import atexit
import os
import shutil
import sys
import tempfile
from types import SimpleNamespace

# The kit's PCell library writes and removes a preprocessed module under the temporary
# folder as it loads, so two drawings at once race on that file. Give each its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="dawra-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

PYCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "boundary": (189, 4),
}
PIN = 2
TEXT = 25
METALS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}

# column pitch, and the lines that run along the column at the same place in every leaf cell
WIDTH = 12.0
THROUGH = [("BL", "metal2", 0.6, 0.3), ("VSS", "metal4", 2.0, 0.6), ("VDD", "metal4", 6.0, 0.6),
           ("VSS", "metal4", 10.0, 0.6), ("BLB", "metal2", 11.4, 0.3)]
# Q leaves the sense amplifier downwards and crosses the write driver; D enters the write driver from below.
OUTPUT = ("Q", "metal4", 4.0, 0.3)
INPUT = ("D", "metal4", 8.0, 0.3)

# cell resistor, total drawn length of one serpentine and its bends
CELL_RESISTOR = 40.0
BENDS = 3


class Cell:
    """A leaf cell of the column, WIDTH wide, drawn bottom up in its own um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.lines = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layer(layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layer(layer, TEXT)).insert(pya.DText(text, x, y))

    def pin(self, layer, x, y, text):
        index = self.layer(layer, PIN)
        self.cell.shapes(index).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.cell.shapes(index).insert(pya.DText(text, x, y))

    def via(self, cut, x, y, wide=False):
        """One cut with a pad on each metal, 0.05 um around it, or 0.1 um long in x where wide."""
        half = 0.095
        self.box(cut, x - half, y - half, x + half, y + half)
        for metal in METALS[cut]:
            grow = 0.15 if wide else 0.05
            self.box(metal, x - half - grow, y - half - 0.05, x + half + grow, y + half + 0.05)

    def contact(self, x, y):
        """One contact with its Metal1 pad."""
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        """A kit PCell, parameters as strings ("0.2u"), placed at x, y."""
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return variant, trans

    def shapes_of(self, placed, layer):
        """The boxes of one layer of a placed PCell, in the cell's coordinates, left to right."""
        variant, trans = placed
        shapes = variant.begin_shapes_rec(self.layer(layer))
        boxes = [it.shape().dbbox().transformed(it.dtrans()).transformed(trans) for it in shapes.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def stack(self, x, y, top, bottom="metal1", along="x"):
        """Vias from one metal up to another at one point, with pads of 0.5 x 0.3 um for the area rules."""
        names = ["metal1", "metal2", "metal3", "metal4"]
        first, last = names.index(bottom), names.index(top)
        wide, tall = (0.25, 0.15) if along == "x" else (0.15, 0.25)
        for lower, upper in zip(names[first:last], names[first + 1:last + 1]):
            cut = next(c for c, pair in METALS.items() if pair == (lower, upper))
            self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in names[first:last + 1]:
            self.box(metal, x - wide, y - tall, x + wide, y + tall)

    def poly_contact(self, x, y):
        """A contact on a GatPoly pad, with its Metal1 pad."""
        self.box("gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)

    def tie(self, x, y, well):
        """A drawn tie of 0.36 um active under one contact; a well tie takes its NWell from the caller."""
        self.box("activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
        if not well:
            self.box("psd", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.contact(x, y)

    def mirror(self):
        """Add the mirror image about the centre line of every shape and instance drawn so far."""
        flip = pya.DCplxTrans(1.0, 180, True, WIDTH, 0.0)
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            for shape in list(shapes.each()):
                if shape.is_box():
                    shapes.insert(shape.dbox.transformed(flip))
                elif not shape.is_text():
                    shapes.insert(shape.dpolygon.transformed(flip))
        for instance in list(self.cell.each_inst()):
            self.cell.insert(pya.DCellInstArray(instance.cell_index, flip * instance.dcplx_trans))

    def chain(self, kind, x, y, devices, top=False, bare=()):
        """Devices in series on one diffusion, each (w, l), the first contacted at x, their bottoms at y, or their
        tops where top. Columns listed in bare keep no contact. The devices are flattened into the cell. Returns
        the x of each diffusion column and each gate's poly box."""
        origin = x - 0.15
        columns = []
        gates = []
        placed_cells = []
        previous = None
        for w, l in devices:
            height = max(w, 0.3)
            # Lengthen the diffusion at a change of width, so that the narrow gate's end keeps its space to
            # the wider neighbour's diffusion.
            if previous is not None and previous != height:
                origin += 0.05
            bottom = y - height if top else y
            placed = self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, origin, bottom)
            placed_cells.append(placed[0].cell_index())
            cuts = self.shapes_of(placed, "cont")
            gates.append(self.shapes_of(placed, "gatpoly")[0])
            right = max(cut.center().x for cut in cuts)
            sides = (pya.DBox(origin, bottom, origin + 0.3, bottom + height),
                     pya.DBox(right - 0.15, bottom, right + 0.15, bottom + height))
            if columns:
                columns[-1].append(sides[0])
            else:
                columns.append([sides[0]])
            columns.append([sides[1]])
            origin = right - 0.15
            previous = height

        # Contact each column again, in its taller side, as the two devices' contacts do not line up.
        for inst in list(self.cell.each_inst()):
            if inst.cell_index in placed_cells:
                inst.flatten()
        centres = []
        for index, sides in enumerate(columns):
            region = sides[0] + sides[-1]
            for layer, purpose, grow in (("cont", 0, 0.01), ("metal1", 0, 0.06), ("metal1", PIN, 0.06)):
                shapes = self.cell.shapes(self.layer(layer, purpose))
                for shape in list(shapes.each_overlapping(region.enlarged(grow, grow))):
                    if shape.dbbox().inside(region.enlarged(grow, grow)):
                        shapes.erase(shape)
            tall = max(sides, key=lambda side: side.height())
            cx = round(tall.center().x, 3)
            centres.append(cx)
            if index in bare:
                continue
            count = max(1, int((tall.height() - 0.3) / 0.34 + 1e-6) + 1)
            pitch = int((tall.height() - 0.3) / (count - 1) / 0.005 + 1e-6) * 0.005 if count > 1 else 0
            first = round((tall.center().y - (count - 1) * pitch / 2) / 0.005) * 0.005
            for k in range(count):
                cy = first + k * pitch
                self.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
            self.box("metal1", cx - 0.08, first - 0.13, cx + 0.08, first + (count - 1) * pitch + 0.13)
        return centres, gates

    def gate(self, x, y):
        """A poly contact with a Metal1 pad large enough for the least Metal1 area on its own."""
        self.poly_contact(x, y)
        self.box("metal1", x - 0.15, y - 0.155, x + 0.15, y + 0.155)

    def via_stack(self, x, y, top="metal2", stretch=""):
        """Vias from Metal1 up to the metal named top. Each metal between them is stretched to 0.5 um for its
        minimum area, along the axis that stretch gives for it ("x" or "y", Metal2 first; "-" keeps the pad)."""
        cuts = ("via1", "via2", "via3")
        for index, cut in enumerate(cuts):
            self.via(cut, x, y)
            if METALS[cut][1] == top:
                break
            axis = stretch[index] if index < len(stretch) else "y"
            if axis == "-":
                continue
            dx, dy = (0.25, 0.145) if axis == "x" else (0.145, 0.25)
            self.box(METALS[cut][1], x - dx, y - dy, x + dx, y + dy)

    def insert(self, other, mirror=False):
        """Another cell's shapes, or their mirror image about the centre line of the pitch."""
        trans = pya.DCplxTrans(1.0, 180, True, WIDTH, 0) if mirror else pya.DCplxTrans()
        self.cell.insert(pya.DCellInstArray(other.cell.cell_index(), trans))

    def mos(self, kind, w, l, x, y, fingers=1, right=None):
        """A MOS PCell of fingers of w each, its active's lower left corner at x, y (or its right edge
        at right). Returns the x of its diffusion columns and gates, left to right, and its active."""
        params = {"w": f"{round(w * fingers, 3)}u", "l": f"{l}u", "ng": fingers}
        variant = self.layout.create_cell(kind, "SG13_dev", params)
        active = variant.dbbox_per_layer(self.layer("activ"))
        if right is not None:
            x = right - active.width()
        placed = self.place(kind, params, x - active.left, y - active.bottom)
        columns = sorted({round(b.center().x, 3) for b in self.shapes_of(placed, "cont")})
        poly = self.shapes_of(placed, "gatpoly")
        gates = sorted({round(b.center().x, 3) for b in poly})
        return SimpleNamespace(columns=columns, gates=gates, length=l, left=x, right=x + active.width(),
                               bottom=y, top=y + active.height(), poly=(min(b.bottom for b in poly), max(b.top for b in poly)))

    def gate_poly(self, device, index, y):
        """A contact on one gate of a device, its poly carried up or down to a pad centred at y."""
        x = device.gates[index]
        half = device.length / 2
        end = device.poly[1] if y > device.top else device.poly[0]
        self.box("gatpoly", x - half, end, x + half, y)
        self.poly_contact(x, y)
        return x

    def wire(self, layer, *points, width=None):
        """A Manhattan wire through points, as boxes of width that overlap at the corners."""
        half = (width or (0.16 if layer == "metal1" else 0.2)) / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def tie_bar(self, x, y, length, well):
        """A substrate (ptap) or well (ntap) tie: an active bar from x, centred on y, contacted
        along its length on Metal1. An ntap needs an n-well drawn around it."""
        self.box("activ", x, y - 0.18, x + length, y + 0.18)
        if not well:
            self.box("psd", x - 0.1, y - 0.28, x + length + 0.1, y + 0.28)
        count = int((length - 0.16) // 0.34) + 1
        start = x + (length - 0.16 - (count - 1) * 0.34) / 2 + 0.08
        for index in range(count):
            self.box("cont", start + index * 0.34 - 0.08, y - 0.08, start + index * 0.34 + 0.08, y + 0.08)
        self.box("metal1", x, y - 0.15, x + length, y + 0.15)

    def line(self, net, y, width=0.2, layer="metal3"):
        """A line across the whole pitch, which joins the cells beside it, with its pin at the left edge."""
        self.box(layer, 0.0, y - width / 2, WIDTH, y + width / 2)
        self.pin(layer, 0.3, y, net)
        self.lines[net] = y

    def finish(self, height, through=(), pins=(), skip=()):
        """Draw the column's lines over the whole height, but those of nets in skip, the boundary, and flatten."""
        for net, layer, x, width in [line for line in THROUGH if line[0] not in skip] + list(through):
            self.box(layer, x - width / 2, 0.0, x + width / 2, height)
            self.pin(layer, x, 0.3, net)
        for net, layer, x, width, y0, y1 in pins:
            self.box(layer, x - width / 2, y0, x + width / 2, y1)
            self.pin(layer, x, y0 + 0.3, net)
        self.box("boundary", 0.0, 0.0, WIDTH, height)
        self.height = round(height, 3)
        self.cell.flatten(True)
        return self


def bitcell(layout):
    cell = Cell(layout, "bitcell")
    nmos = {"w": "0.2u", "l": "0.13u", "ng": 1}
    pmos = {"w": "0.8u", "l": "0.5u", "ng": 1}

    # Draw the Q half left of the centre line; mirror() copies it onto the QB half. The access
    # and pull-down devices stand on end beside BL and share the Q diffusion, and the pull-up
    # gate is on one poly line with the pull-down gate.
    pull_down = cell.place("nmos", nmos, 1.35, 0.7, 90)
    access = cell.place("nmos", nmos, 1.35, 1.27, 90)
    pull_up = cell.place("pmos", pmos, 5.0, 0.545, 90)
    gate = cell.shapes_of(pull_down, "gatpoly")[0]
    word = cell.shapes_of(access, "gatpoly")[0]
    up_gate = cell.shapes_of(pull_up, "gatpoly")[0]
    up_pads = cell.shapes_of(pull_up, "metal1")
    drain = max(up_pads, key=lambda b: b.top)
    source = min(up_pads, key=lambda b: b.bottom)

    # join the gates, contact beside the centre
    cell.box("gatpoly", gate.right - 0.01, gate.bottom, up_gate.left + 0.01, gate.top)
    cell.box("gatpoly", up_gate.right - 0.01, up_gate.bottom, 5.55, up_gate.top)
    cell.contact(5.4, gate.center().y)
    cell.via("via1", 5.4, gate.center().y)
    cell.box("metal1", 5.255, gate.center().y - 0.2, 5.545, gate.center().y + 0.2)

    # take the access gate up to the word line
    cell.box("gatpoly", word.right - 0.01, word.bottom, 2.015, word.top)
    cell.box("gatpoly", 1.885, word.bottom, 2.015, 2.2)
    cell.poly_contact(1.95, 2.3)
    cell.stack(1.95, 2.3, "metal3")

    # connect the bit line
    cell.box("metal1", 0.455, 1.89, 1.33, 2.09)
    cell.via("via1", 0.6, 1.99)

    # tie substrate and pull-down source to VSS
    cell.tie(2.0, 0.55, well=False)
    cell.box("metal1", 1.07, 0.5, 2.15, 0.93)
    cell.stack(2.0, 0.85, "metal4")

    # drop the pull-up source to the row supply
    cell.box("metal1", source.left, 0.2, source.right, source.top)
    cell.stack(4.6, 0.3, "metal3")

    # join the storage node and take it up to its resistor head
    left = 2.61
    riser = left + 0.25
    cell.box("metal1", 1.07, 1.40, drain.right, 1.60)
    cell.box("metal1", drain.left, 1.40, drain.right, drain.top)
    cell.box("metal1", riser - 0.1, 1.40, riser + 0.1, 3.0)

    # cover both pull-ups with one well, tied at the centre under VDD
    cell.box("nwell", 3.89, 0.235, WIDTH / 2, 2.035)
    cell.mirror()
    cell.tie(6.0, 1.0, well=True)
    cell.stack(6.0, 1.0, "metal4", along="y")

    # Place the resistors after the mirror, so that both keep one orientation: XR2 (Q to QBG)
    # on the left, XR1 (QB to QG) on the right.
    stripe = CELL_RESISTOR / (BENDS + 1)
    resistor = {"w": "0.5u", "l": f"{stripe:.3f}u", "b": BENDS}
    base = 3.25
    heads = []
    for x in (left, WIDTH - left - 2.54):
        placed = cell.place("rhigh", resistor, x, base)
        heads.append(cell.shapes_of(placed, "metal1"))
    top = placed[0].dbbox().transformed(placed[1]).top

    # Cross the gate nodes over the centre, QBG on Metal1 above and QG on Metal1 below. Each
    # drops to its gate on Metal2, so both carry the same layers and vias.
    inner_left, inner_right = heads[0][1].center().x, heads[1][0].center().x
    cell.box("metal1", inner_left - 0.1, 2.35, inner_left + 0.1, 3.0)
    cell.box("metal1", inner_left - 0.1, 2.35, WIDTH - 5.4, 2.55)
    cell.via("via1", WIDTH - 5.4, 2.45)
    cell.box("metal2", WIDTH - 5.5, gate.center().y, WIDTH - 5.3, 2.45)
    cell.box("metal1", inner_right - 0.1, 1.85, inner_right + 0.1, 3.0)
    cell.box("metal1", 5.4, 1.85, inner_right + 0.1, 2.05)
    cell.via("via1", 5.4, 1.95)
    cell.box("metal2", 5.3, gate.center().y, 5.5, 1.95)

    # label the nodes that benches strike
    cell.label("metal1", riser, 2.2, "Q")
    cell.label("metal1", WIDTH - riser, 2.2, "QB")
    cell.label("metal2", 5.4, 1.5, "QG")
    cell.label("metal2", WIDTH - 5.4, 1.5, "QBG")

    cell.line("VDDC", 0.3)
    cell.line("WL", 2.3)
    return cell.finish(round(top + 0.35, 1))


def precharge(layout):
    cell = Cell(layout, "precharge")
    centre = WIDTH / 2
    chain, above = 1.15, 2.05

    # place the pull-ups on one VDD diffusion at the centre, the equaliser above them
    pull_bl = cell.place("pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}, centre - 0.66, chain)
    pull_blb = cell.place("pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}, centre - 0.15, chain)
    equalise = cell.place("pmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, centre - 0.405, above)
    gates = [cell.shapes_of(placed, "gatpoly")[0] for placed in (pull_bl, pull_blb, equalise)]

    # join the gates between the rows, contact above the equaliser
    cell.box("gatpoly", gates[0].left, 1.82, gates[1].right, 1.95)
    cell.box("gatpoly", gates[2].left, gates[2].top - 0.01, gates[2].right, 2.6)
    cell.poly_contact(centre, 2.72)
    cell.stack(centre, 2.72, "metal3")

    # join each pull-up drain to the equaliser and to its bit line on Metal2
    for side in (-1, 1):
        outer, inner = centre + side * 0.51, centre + side * 0.255
        cell.box("metal1", outer - 0.08, chain, outer + 0.08, above + 0.3)
        cell.box("metal1", min(outer, inner) - 0.08, above, max(outer, inner) + 0.08, above + 0.3)
        cell.via("via1", outer, chain + 0.3)
        line = 0.6 if side < 0 else WIDTH - 0.6
        cell.box("metal2", min(line, outer), chain + 0.2, max(line, outer), chain + 0.4)

    # tie the well under the shared source
    cell.box("nwell", centre - 0.97, 0.18, centre + 0.97, above + 0.61)
    cell.tie(centre, 0.6, well=True)
    cell.box("metal1", centre - 0.08, 0.6, centre + 0.08, chain + 0.6)
    cell.stack(centre, 0.6, "metal4", along="y")

    cell.line("PCH_N", 2.72)
    return cell.finish(3.1, skip=("VSS",))


def write_driver(layout):
    cell = Cell(layout, "write_driver")
    half = Cell(layout, "write_driver_half")
    mirror = lambda x: round(WIDTH - x, 3)  # noqa: E731

    # set the rows and horizontal lines, bottom up, the well tie of the enables 0.3 um above the edge
    tie_bottom = 0.55
    enable_top, enable_y = tie_bottom + 1.5, tie_bottom + 1.35
    wen_y, d_y, dlen_y = enable_top + 0.45, enable_top + 1.25, enable_top + 2.05
    n_bottom = dlen_y + 0.35
    vss_y, track, dle_y = n_bottom + 0.45, n_bottom + 1.0, n_bottom + 1.5
    p_top = n_bottom + 3.6
    vdd_y, wenn_y, dlen_top_y = p_top - 0.35, p_top + 0.35, p_top + 1.15
    lqg_y, lqbg_y = dlen_top_y + 0.8, dlen_top_y + 1.5
    resistor_y = lqbg_y + 0.85

    # place the local enables: DLE stack, the two pMOS, WEN stack
    dle_n, dle_ngates = cell.chain("nmos", 3.01, enable_top, [(0.2, 0.13)] * 2, top=True, bare=(1,))
    en_p, en_pgates = cell.chain("pmos", 5.12, enable_top, [(0.3, 0.5), (0.4, 0.13)], top=True)
    wen_n, wen_ngates = cell.chain("nmos", en_p[2] + 0.97, enable_top, [(0.4, 0.13)] * 2, top=True, bare=(1,))

    # Draw the BL driver, the LQB half of the latch, its pass gates and the D inverter left of the centre
    # line. Its mirror image holds the BLB driver, the LQ half and the DT inverter.
    n, ngates = half.chain("nmos", 0.6, n_bottom, [(0.6, 0.13), (0.6, 0.13), (0.3, 0.13)] + [(0.2, 0.13)] * 5,
                           bare=(1, 3, 5, 7))
    bl, _, vss, _, lqb, _, db, _, vss_mid = n
    p, pgates = half.chain("pmos", ngates[0].left - 0.34 + 0.15, p_top,
                           [(0.6, 0.13), (0.6, 0.13), (1.6, 0.13), (0.8, 0.5), (0.3, 0.5), (0.5, 0.5)], top=True,
                           bare=(1, 3))
    assert abs(p[0] - bl) < 0.01
    vdd, p_lqb, p_db, vdd_mid = p[2], p[4], p[5], p[6]

    # join the gates shared by both rows
    for lower, upper in ((ngates[0], pgates[0]), (ngates[3], pgates[3]), (ngates[6], pgates[5])):
        middle = (lower.top + upper.bottom) / 2
        half.box("gatpoly", lower.left, lower.top - 0.01, lower.right, middle + 0.1)
        half.box("gatpoly", min(lower.left, upper.left), middle, max(lower.right, upper.right), upper.bottom + 0.01)

    # contact WEN, DLEN and the DLE and D pairs below the nMOS row
    wen_x, dlen_x, dle_x = ngates[1].center().x, ngates[2].center().x, 3.1
    for gate in ngates[1:3]:
        half.box("gatpoly", gate.left, dlen_y, gate.right, gate.bottom + 0.01)
        half.gate(gate.center().x, dlen_y)
    for first, second in ((ngates[4], ngates[5]), (ngates[6], ngates[7])):
        half.box("gatpoly", first.left, dlen_y - 0.15, second.right, first.bottom + 0.01)
    half.box("gatpoly", dle_x - 0.15, dlen_y - 0.15, ngates[4].left + 0.01, dlen_y + 0.15)
    half.gate(dle_x, dlen_y)
    half.via("via1", wen_x, dlen_y)
    half.box("metal2", wen_x - 0.1, wen_y, wen_x + 0.1, dlen_y)
    half.via("via2", wen_x, wen_y)
    half.via_stack(dlen_x, dlen_y, "metal3", stretch="-")
    half.box("metal2", dlen_x - 0.145, dlen_y - 0.5, dlen_x + 0.145, dlen_y + 0.145)

    # Run DLE between the rows, so that the pass gates below and the supply switch above reach it
    # without a second line.
    half.via("via1", dle_x, dlen_y)
    half.box("metal2", dle_x - 0.1, dlen_y, dle_x + 0.1, dle_y)
    half.via("via2", dle_x, dle_y)
    p_wenn_x, p_dle_x, lqbg_x, p_dlen_x = (gate.center().x for gate in pgates[1:5])
    half.box("gatpoly", pgates[2].left, dle_y, pgates[2].right, pgates[2].bottom + 0.01)
    half.gate(p_dle_x, dle_y)
    half.via_stack(p_dle_x, dle_y, "metal3", stretch="x")

    # contact WENN, LQBG and DLEN above the pMOS row
    for gate in (pgates[1], pgates[3], pgates[4]):
        half.box("gatpoly", gate.left, gate.top - 0.01, gate.right, wenn_y)
        half.gate(gate.center().x, wenn_y)
    half.via("via1", p_wenn_x, wenn_y)
    half.box("metal2", p_wenn_x - 0.145, wenn_y - 0.145, p_wenn_x + 0.145, wenn_y + 0.355)
    half.via("via2", p_wenn_x, wenn_y)
    half.via("via1", p_dlen_x, wenn_y)
    half.box("metal2", p_dlen_x - 0.1, wenn_y, p_dlen_x + 0.1, dlen_top_y)
    half.via("via2", p_dlen_x, dlen_top_y)

    # connect BL and the supplies
    half.via("via1", bl, vss_y)
    half.via("via1", bl, p_top - 0.3)
    half.box("metal1", bl - 0.145, p_top - 0.6, bl + 0.145, p_top - 0.15)
    half.via_stack(vss, vss_y, "metal3", stretch="x")
    half.via("via3", 2.0, vss_y)
    half.box("metal3", vss - 0.145, vss_y - 0.145, 2.145, vss_y + 0.145)
    half.via_stack(vdd, vdd_y, "metal3", stretch="x")

    # join LQB across the gap, to the BL driver gates and up to its resistor
    jog = track + 0.39
    half.box("metal1", lqb - 0.08, n_bottom + 0.05, lqb + 0.08, jog + 0.16)
    half.box("metal1", lqb - 0.08, jog, p_lqb + 0.08, jog + 0.16)
    half.box("metal1", p_lqb - 0.08, jog, p_lqb + 0.08, resistor_y - 0.3)
    half.gate(ngates[0].center().x, track)
    half.box("metal1", ngates[0].center().x, track - 0.1, lqb + 0.08, track + 0.1)

    # join DB across the gap
    half.box("metal1", min(db, p_db) - 0.08, n_bottom + 0.05, max(db, p_db) + 0.08, p_top - 0.35)

    # take LQBG up from its gate
    half.box("metal1", lqbg_x - 0.1, wenn_y, lqbg_x + 0.1, lqbg_y)

    cell.insert(half)
    cell.insert(half, mirror=True)

    # draw the well of the pMOS row, joined to the neighbouring columns
    cell.box("nwell", 0.0, p_top - 1.6 - 0.31, WIDTH, p_top + 0.31)

    # tie the substrate between the inverters' sources, the well between their pMOS
    tie_y = n_bottom + 0.15
    cell.place("ptap1", {"w": "0.78u", "l": "0.36u"}, 5.61, tie_y - 0.18)
    cell.box("metal1", vss_mid - 0.08, tie_y - 0.13, mirror(vss_mid) + 0.08, tie_y + 0.13)
    cell.box("metal1", 5.855, tie_y, 6.145, vss_y + 0.145)
    cell.via_stack(6.0, vss_y, "metal3")
    cell.place("ntap1", {"w": "1u", "l": "0.54u"}, 5.5, vdd_y - 0.27)
    cell.box("metal1", vdd_mid - 0.08, p_top - 0.4, mirror(vdd_mid) + 0.08, p_top - 0.2)
    cell.via_stack(6.0, vdd_y, "metal4", stretch="yx")

    # Strap VSS to the left supply line only. A strap across the pitch added 0.4 fF to DLEN and DLE.
    cell.box("metal3", vss, vss_y - 0.145, 6.145, vss_y + 0.145)
    cell.box("metal3", vdd, vdd_y - 0.145, mirror(vdd), vdd_y + 0.145)

    # tie and supply the enables
    cell.box("nwell", en_p[0] - 0.46, tie_bottom - 0.24, en_p[2] + 0.46, enable_top + 0.31)
    cell.place("ntap1", {"w": "1u", "l": "0.54u"}, 5.5, tie_bottom)
    cell.box("metal1", en_p[1] - 0.08, tie_bottom + 0.05, en_p[1] + 0.08, enable_y)
    cell.via_stack(en_p[1], enable_y, "metal4", stretch="yx")
    for x, left, right in ((2.0, 2.0, dle_n[0]), (wen_n[2] + 0.45, wen_n[2], 10.0)):
        cell.place("ptap1", {"w": "0.6u", "l": "0.36u"}, x, enable_y - 0.18)
        cell.box("metal1", left - 0.145, enable_y - 0.13, right + 0.145, enable_y + 0.13)
    cell.via_stack(2.0, enable_y, "metal4", stretch="xx")
    cell.via_stack(10.0, enable_y, "metal4", stretch="xx")

    # join the enable gates, DLE up to the pass gates and WEN onto its line
    for gate in dle_ngates + en_pgates + wen_ngates:
        cell.box("gatpoly", gate.left, gate.top - 0.01, gate.right, wen_y)
    cell.box("gatpoly", dle_x - 0.15, wen_y - 0.15, en_pgates[0].right, wen_y + 0.15)
    cell.box("gatpoly", en_pgates[1].left, wen_y - 0.15, wen_ngates[1].right, wen_y + 0.15)
    cell.gate(dle_x, wen_y)
    cell.via("via1", dle_x, wen_y)
    cell.box("metal2", dle_x - 0.1, wen_y, dle_x + 0.1, dlen_y)
    cell.gate(8.0, wen_y)
    cell.via_stack(8.0, wen_y, "metal3")

    # take DLEN and WENN out of the enables and up to the pMOS gates
    cell.box("metal1", dle_n[2] - 0.08, enable_y - 0.13, en_p[0] + 0.08, enable_y + 0.13)
    cell.box("metal1", en_p[2] - 0.08, enable_y - 0.13, wen_n[0] + 0.08, enable_y + 0.13)
    cell.via("via1", dle_n[2], enable_y)
    cell.box("metal2", dle_n[2] - 0.1, enable_y, dle_n[2] + 0.1, dlen_y)
    cell.via("via2", dle_n[2], dlen_y)
    cell.via("via1", 6.55, enable_y)
    cell.box("metal2", 6.45, enable_y, 6.65, wenn_y)
    cell.via("via2", 6.55, wenn_y)
    cell.via("via2", 5.45, dlen_y)
    cell.box("metal2", 5.35, dlen_y, 5.55, dlen_top_y)
    cell.via("via2", 5.45, dlen_top_y)

    # draw DLE and WEN across the pitch, the local enables between their gates
    cell.line("DLE", dle_y)
    cell.line("WEN", wen_y)
    for y, x in ((dlen_y, dlen_x), (wenn_y, p_wenn_x), (dlen_top_y, p_dlen_x)):
        cell.box("metal3", x, y - 0.1, mirror(x), y + 0.1)

    # bring D from the column's input line to its inverter
    d_x = 4.72
    cell.box("gatpoly", ngates[7].right - 0.01, dlen_y - 0.15, d_x + 0.15, dlen_y + 0.15)
    cell.gate(d_x, dlen_y)
    cell.via("via1", d_x, dlen_y)
    cell.box("metal2", d_x - 0.1, d_y, d_x + 0.1, dlen_y)
    cell.via("via2", d_x, d_y)
    cell.box("metal3", d_x, d_y - 0.1, INPUT[2], d_y + 0.1)
    cell.via("via3", INPUT[2], d_y)

    # bring DB to the DT inverter
    db_gate = mirror(ngates[6].center().x)
    db_x = db_gate - 0.4
    cell.box("gatpoly", db_x - 0.15, track - 0.15, db_gate + 0.065, track + 0.15)
    cell.gate(db_x, track)
    cell.box("metal1", db - 0.08, track - 0.1, db_x, track + 0.1)

    # place the latch resistors, LQB and LQ at their inner ends
    length = CELL_RESISTOR / (BENDS + 1)
    resistors = []
    for x in (p_lqb - 2.29, mirror(p_lqb) - 0.25):
        resistors.append(cell.place("rhigh", {"w": "0.5u", "l": f"{length:.4g}u", "b": BENDS}, x, resistor_y))
    outer = [cell.shapes_of(placed, "metal1")[side] for placed, side in zip(resistors, (0, -1))]
    top = max(box.top for placed in resistors for box in cell.shapes_of(placed, "psd"))

    # cross LQG and LQBG over to the outer ends, clear of BL and BLB
    lqg_x, far = mirror(lqbg_x), outer[0].right - 0.05
    cell.box("metal1", lqg_x - 0.1, wenn_y, lqg_x + 0.1, lqg_y)
    cell.via("via1", lqg_x, lqg_y)
    cell.box("metal2", far - 0.145, lqg_y - 0.1, lqg_x + 0.145, lqg_y + 0.1)
    cell.via("via1", far, lqg_y)
    cell.box("metal1", far - 0.15, lqg_y, far + 0.15, outer[0].top)
    cell.via("via1", lqbg_x, lqbg_y)
    cell.box("metal2", lqbg_x - 0.145, lqbg_y - 0.1, mirror(far) + 0.145, lqbg_y + 0.1)
    cell.via("via1", mirror(far), lqbg_y)
    cell.box("metal1", mirror(far) - 0.15, lqbg_y, mirror(far) + 0.15, outer[1].top)

    # label the nodes that benches strike and probe
    cell.label("metal1", lqb, n_bottom + 0.4, "LQB")
    cell.label("metal1", mirror(lqb), n_bottom + 0.4, "LQ")
    cell.label("metal1", lqbg_x, lqg_y - 0.6, "LQBG")
    cell.label("metal1", lqg_x, lqg_y - 0.6, "LQG")
    cell.label("metal1", db, track + 0.5, "DB")
    cell.label("metal1", mirror(db), track + 0.5, "DT")
    cell.label("metal3", 5.0, dlen_y, "DLEN")
    cell.label("metal3", 5.0, wenn_y, "WENN")

    return cell.finish(round(top + 0.35, 2), through=[OUTPUT], pins=[INPUT + (0.0, d_y + 0.145)])


def sense_amp(layout):
    cell = Cell(layout, "sense_amp")
    stripe = CELL_RESISTOR / (BENDS + 1)

    def m1(*points):
        cell.wire("metal1", *points, width=0.32)

    def m2(*points):
        cell.wire("metal2", *points)

    def via1(x, y):
        # A Metal1 pad a little larger than the via's, so that a pad on a gate contact alone
        # still has the least Metal1 area.
        cell.via("via1", x, y)
        cell.box("metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def rail(y, x0=0.3, x1=WIDTH - 0.3):
        cell.box("metal1", x0, y - 0.15, x1, y + 0.15)

    def pair(kind, w, l, x, y, fingers=1):
        """A device and its mirror image about the centre line."""
        return cell.mos(kind, w, l, x, y, fingers), cell.mos(kind, w, l, 0, y, fingers, right=WIDTH - x)

    def sides(left, right):
        """For each half: the half's x of a left-half x, and its nets."""
        yield 0, (lambda x: x), left
        yield 1, (lambda x: WIDTH - x), right

    def pick(pair_, side, index, what="columns"):
        """A column or gate of one half's device, counted from the outer edge of the cell."""
        items = getattr(pair_[side], what)
        return items[index] if side == 0 else items[-1 - index]

    def gate(pair_, side, index, y):
        count = len(pair_[side].gates)
        return cell.gate_poly(pair_[side], index if side == 0 else count - 1 - index, y)

    # output latch resistors, flipped so that both ends point up
    top = 0.35 + stripe + 1.045
    ends = []
    for x in (2.75, WIDTH - 2.54 - 2.75):
        placed = cell.place("rhigh", {"w": "0.5u", "l": f"{stripe:g}u", "b": BENDS}, x, top, mirror=True)
        ends.append(sorted((round(b.center().x, 3), round(b.center().y, 3)) for b in cell.shapes_of(placed, "metal1")))
    (oq_end, oqbg_end), (oqg_end, oqb_end) = ends

    # gate nodes cross over to the other half below the output latch
    # The two crossings are 0.28 um wide, so that they keep 0.22 um apart over their 2.2 um of parallel run.
    cross = top + 0.95
    cross2 = cross + 0.5
    cell.wire("metal1", oqg_end, (oqg_end[0], cross), (2.45, cross), width=0.28)
    via1(2.45, cross)
    via1(*oqbg_end)
    m2(oqbg_end, (oqbg_end[0], cross2))
    via1(oqbg_end[0], cross2)
    cell.wire("metal1", (oqbg_end[0], cross2), (WIDTH - 2.45, cross2), width=0.28)
    via1(WIDTH - 2.45, cross2)
    via1(*oq_end)
    via1(*oqb_end)

    # ground rail under the output latch
    rail1 = cross2 + 0.95
    rail(rail1)
    for x in (1.85, WIDTH - 1.85):
        cell.via_stack(x, rail1, "metal4")
    for x in (0.35, 5.6, WIDTH - 1.15):
        cell.tie_bar(x, rail1, 0.8, well=False)

    # output latch pull-downs, write pull-downs and the tail between them
    base1 = rail1 + 0.9
    one = pair("nmos", 0.3, 0.13, 1.0, base1)
    on = pair("nmos", 0.2, 0.13, 2.02, base1)
    wn = pair("nmos", 0.5, 0.13, 3.1, base1, 2)
    tail = cell.mos("nmos", 0.4, 0.13, 4.83, base1, 4)
    middle1 = base1 + 0.15

    # The enable inverter's stack stands on the tail, and every SAE gate of the two meets on one poly bar
    # between them, right under the SAE line.
    bar = base1 + 0.75
    en = cell.mos("nmos", 0.6, 0.13, 5.34, base1 + 1.1, 2)

    # output latch pull-ups, write pull-ups, the enable inverter's pull-up and the detector header
    gate1 = base1 + 0.95
    sae_y = bar
    gate2 = base1 + 2.25
    saeb_y = gate2
    base2 = gate2 + 0.35
    ope = pair("pmos", 1.6, 0.13, 0.74, base2)
    op = pair("pmos", 0.8, 0.5, 1.76, base2)
    wp = pair("pmos", 0.6, 0.2, 3.15, base2, 2)
    (saeb_x, vdd_x, dh_x), (ep_gate, header_gate) = cell.chain("pmos", 5.49, base2, [(0.4, 0.13), (0.8, 0.2)])
    middle2 = base2 + 0.15
    rail2 = base2 + 1.6 + 0.45

    for side, at, (out, gate_node) in sides(("OQ", "OQG"), ("OQB", "OQBG")):
        # joins in the rows and supply stubs
        m1((pick(one, side, 1), middle1), (pick(on, side, 0), middle1))
        m1((pick(on, side, 1), middle1), (pick(wn, side, 0), middle1))
        m1((pick(one, side, 0), middle1), (pick(one, side, 0), rail1))
        m1((pick(wn, side, 2), middle1), (pick(wn, side, 2), rail1))
        m1((pick(ope, side, 1), middle2), (pick(op, side, 0), middle2))
        m1((pick(op, side, 1), middle2), (pick(wp, side, 0), middle2))
        m1((pick(ope, side, 0), middle2), (pick(ope, side, 0), rail2))
        m1((pick(wp, side, 2), middle2), (pick(wp, side, 2), rail2))

        # latch node from its resistor end up through both rows
        x = at(3.0)
        via1(x, middle1)
        via1(x, middle2)
        m2((x, (oq_end, oqb_end)[side][1]), (x, middle2))
        cell.label("metal2", x, middle1 + 0.6, out)

        # gate node
        x = at(2.45)
        gate(on, side, 0, gate1)
        gate(op, side, 0, gate2)
        m1((pick(on, side, 0, "gates"), gate1), (x, gate1))
        m1((pick(op, side, 0, "gates"), gate2), (x, gate2))
        via1(x, gate1)
        via1(x, gate2)
        m2((x, (cross, cross2)[side]), (x, gate2))
        cell.label("metal2", x, gate1 + 0.5, gate_node)

        # Enables. Each gate of one enable is contacted clear of the other enable's line, so the
        # two lines see only the short crossings of their taps.
        gate(one, side, 0, gate1 + 0.35)
        m1((pick(one, side, 0, "gates"), gate1 + 0.35), (at(1.95), gate1 + 0.35))
        via1(at(1.95), gate1 + 0.35)
        m2((at(1.95), gate1 + 0.35), (at(1.95), saeb_y))
        cell.via("via2", at(1.95), saeb_y)
        gate(wn, side, 0, sae_y + 0.1)
        via1(pick(wn, side, 0, "gates"), sae_y + 0.1)
        cell.via_stack(pick(wn, side, 0, "gates"), sae_y + 0.1, "metal3")
        gate(ope, side, 0, gate2 - 0.45)
        x = pick(ope, side, 0, "gates")
        via1(x, gate2 - 0.45)
        m2((x, gate2 - 0.45), (x, sae_y))
        cell.via("via2", x, sae_y)
        gate(wp, side, 0, gate2)
        via1(pick(wp, side, 0, "gates"), gate2)
        cell.via_stack(pick(wp, side, 0, "gates"), gate2, "metal3")

        # detector output into the write pull-down, sense node into the write pull-up
        gate(wn, side, 1, gate1 + 0.35)
        m1((pick(wn, side, 1, "gates"), gate1 + 0.35), (at(4.1), gate1 + 0.35))
        via1(at(4.1), gate1 + 0.35)
        x = pick(wn, side, 1)
        cell.box("metal1", x - 0.1, base1, x + 0.1, base1 + 0.5)
        gate(wp, side, 1, gate2)
        m1((pick(wp, side, 1, "gates"), gate2), (at(4.7), gate2))
        via1(at(4.7), gate2)

    # tail, two series devices each split in two parallel fingers, its feet joined below
    for x in (tail.columns[0], tail.columns[4]):
        m1((x, base1 + 0.2), (x, rail1))
    m1((tail.columns[1], base1 + 0.2), (tail.columns[1], base1 - 0.35), (tail.columns[3], base1 - 0.35),
       (tail.columns[3], base1 + 0.2))

    # SAE bar: tail gates up, inverter gates down, and the pull-up's gate on through to its own row
    cell.box("gatpoly", tail.gates[0] - 0.065, bar - 0.08, tail.gates[-1] + 0.065, bar + 0.08)
    for x in tail.gates:
        cell.box("gatpoly", x - 0.065, tail.poly[1] - 0.05, x + 0.065, bar)
    for x in en.gates:
        cell.box("gatpoly", x - 0.065, bar, x + 0.065, en.poly[0] + 0.05)
    cell.box("gatpoly", ep_gate.left, en.poly[1] - 0.05, ep_gate.right, ep_gate.bottom + 0.05)
    cell.poly_contact(tail.gates[0], bar)
    via1(tail.gates[0], bar)
    cell.via_stack(tail.gates[0], bar, "metal3")

    # inverter output up its shared column to the SAEB line, its stack's foot over to the tail's
    via1(en.columns[0], en.bottom + 0.4)
    m2((en.columns[0], en.bottom + 0.4), (saeb_x, saeb_y))
    cell.via("via2", saeb_x, saeb_y)
    cell.wire("metal1", (saeb_x, saeb_y), (saeb_x, base2 + 0.2), width=0.2)
    via1(saeb_x, saeb_y)
    cell.wire("metal1", (en.columns[2], en.bottom + 0.3), (en.columns[2], bar), (tail.columns[4], bar),
              (tail.columns[4], base1 + 0.2), width=0.2)

    # header gate onto the SAEB line, supply and DH up
    x = header_gate.center().x
    cell.gate(x, gate2)
    cell.box("gatpoly", header_gate.left, gate2, header_gate.right, header_gate.bottom + 0.05)
    m1((x, gate2), (6.6, gate2))
    cell.via("via1", 6.6, gate2)
    cell.via("via2", 6.6, gate2)
    # Stretch this pad down, away from the DH lane above it.
    cell.box("metal2", 6.6 - 0.145, gate2 - 0.4, 6.6 + 0.145, gate2 + 0.1)
    cell.box("metal1", vdd_x - 0.1, middle2, vdd_x + 0.1, rail2)
    cell.line("SAE", sae_y)
    cell.box("metal3", 1.95 - 0.145, saeb_y - 0.1, WIDTH - 1.95 + 0.145, saeb_y + 0.1)
    cell.label("metal3", 3.0, saeb_y, "SAEB")

    # supply rail of both p rows, tied to VDD through a Metal3 jog
    rail(rail2)
    cell.via_stack(3.6, rail2, "metal3")
    cell.box("metal3", 3.6 - 0.145, rail2 - 0.1, 6.0 + 0.145, rail2 + 0.1)
    cell.via("via3", 6.0, rail2)
    for x in (2.2, WIDTH - 3.0):
        cell.tie_bar(x, rail2, 0.8, well=True)

    # loser detectors, output buffer pull-up and the enable inverter's pull-up
    base3 = rail2 + 0.85
    dp = pair("pmos", 0.4, 0.2, 4.89, base3)
    qp = cell.mos("pmos", 0.6, 0.3, 8.51, base3)
    cell.box("nwell", 0.43, base2 - 0.31, WIDTH - 0.43, base3 + 0.6 + 0.31)
    cell.box("psd", 0.56, base2 - 0.3, WIDTH - 0.56, base2 + 1.1)
    cell.box("psd", dp[0].left - 0.18, base3 - 0.3, qp.right + 0.18, base3 + 0.9)

    # loser detector pull-downs and the output buffer pull-down
    base4 = base3 + 1.35
    dn = pair("nmos", 0.2, 0.13, 4.89, base4)
    qn = cell.mos("nmos", 0.2, 0.13, 8.51, base4)
    jog = base3 + 0.95
    rail3 = base4 + 0.8

    # detector header node, with a stub on the left as long as its lane on the right
    m1((dp[0].columns[1], base3 + 0.2), (dp[1].columns[0], base3 + 0.2))
    via1(6.5, middle2 + 0.1)
    m1((dh_x, middle2 + 0.1), (6.5, middle2 + 0.1))
    for x in (5.5, 6.5):
        # Narrow Metal1 enclosure, to keep the space to the detector outputs' columns.
        cell.box("via1", x - 0.095, base3 + 0.105, x + 0.095, base3 + 0.295)
        cell.box("metal1", x - 0.105, base3 + 0.055, x + 0.105, base3 + 0.345)
        cell.box("metal2", x - 0.145, base3 + 0.055, x + 0.145, base3 + 0.345)
        m2((x, middle2 + 0.1), (x, base3 + 0.2))

    # Each detector reads the sense node whose lane passes on its own side (SNB on the left), so
    # the sense nodes never cross below the latch. The detector outputs cross over instead, on Metal3.
    for side, at, detect in sides("SNX", "SNBX"):
        x = gate(dp, side, 0, base3 - 0.35)
        m1((x, base3 - 0.35), (at(4.7), base3 - 0.35))
        via1(at(4.7), base3 - 0.35)
        cell.box("gatpoly", x - 0.1, dp[side].poly[1], x + 0.1, dn[side].poly[0])

        # detector output over to the other half's write pull-down
        column = pick(dp, side, 0)
        strap = base3 + 0.8
        crossing = (strap, strap + 0.48)[side]
        m1((column, base3 + 0.2), (column, base4 + 0.15))
        m1((column, strap), (at(5.5), strap))
        via1(at(5.5), strap)
        cell.via("via2", at(5.5), crossing)
        cell.box("metal2", at(5.5) - 0.145, strap - 0.145, at(5.5) + 0.145, strap + 0.355)
        cell.wire("metal3", (at(5.5), crossing), (at(WIDTH - 4.1), crossing))
        cell.via("via2", at(WIDTH - 4.1), crossing)
        m2((at(4.1), (strap + 0.48, strap)[side]), (at(4.1), gate1 + 0.35))
        cell.label("metal2", at(4.1), jog - 0.6, detect)
        m1((pick(dn, side, 1), base4 + 0.15), (pick(dn, side, 1), rail3))

    # output buffer, its input on a poly branch beside the pull-down
    m1((qp.columns[1], base3 + 0.3), (qp.columns[1], rail2))
    m1((qp.columns[0], base3 + 0.3), (qp.columns[0], base4 + 0.15))
    cell.box("gatpoly", 9.0 - 0.15, qp.poly[1], 9.0 + 0.15, qn.poly[0])
    cell.box("gatpoly", 9.0, jog - 0.15, 9.65, jog + 0.15)
    cell.contact(9.5, jog)
    via1(9.5, jog)
    m2((9.0, middle2), (9.0, jog), (9.5, jog))
    # OQ gets a stub as long as OQB's run to the buffer, to keep the two latch nodes equal.
    m2((3.0, middle2), (3.0, jog), (1.1, jog))
    m1((qn.columns[1], base4 + 0.15), (qn.columns[1], rail3))
    output = base4 + 0.45
    via1(qn.columns[0], base4 + 0.15)
    cell.box("metal2", qn.columns[0] - 0.145, base4 + 0.005, qn.columns[0] + 0.145, output + 0.145)
    cell.via("via2", qn.columns[0], output)
    cell.box("metal3", 4.0 - 0.145, output - 0.1, qn.columns[0] + 0.145, output + 0.1)
    cell.via("via3", 4.0, output)

    # ground rail under the sense latch
    rail(rail3)
    for x in (2.0, WIDTH - 2.0):
        cell.via_stack(x, rail3, "metal4")
    for x in (1.0, WIDTH - 1.8):
        cell.tie_bar(x, rail3, 0.8, well=False)

    # sense latch pull-downs, two rows of two fingers, crossed for a common centroid
    row1 = rail3 + 0.9
    row2 = row1 + 1.04
    lower = cell.mos("nmos", 0.5, 0.26, 5.21, row1, 2)
    upper = cell.mos("nmos", 0.5, 0.26, 5.21, row2, 2)
    m1((6.0, row1 + 0.25), (6.0, row2 + 0.25))
    via1(6.0, row1 + 0.25)
    # TAIL up the centre line from the tail, between the sense lanes and as wide as the DH lanes allow
    via1(6.0, base1 + 0.2)
    cell.wire("metal2", (6.0, base1 + 0.2), (6.0, row1 + 0.25), width=0.28)
    cell.label("metal2", 6.0, row1 - 0.3, "TAIL")
    rail4 = row2 + 2.5

    # sense latch pull-ups, crossed in the same way
    row3 = rail4 + 0.9
    row4 = row3 + 0.9
    pull3 = cell.mos("pmos", 0.25, 0.26, 5.15, row3, 2)
    pull4 = cell.mos("pmos", 0.25, 0.26, 5.15, row4, 2)
    m1((6.0, row3 + 0.15), (6.0, row4 + 0.15))
    cell.via_stack(6.0, (row3 + 0.3 + row4) / 2, "metal4")

    for (bottom, top_row, height, kind, width, supply_rail, rows) in (
            (lower, upper, 0.5, "nmos", 0.5, rail3, (row1, row2)),
            (pull3, pull4, 0.3, "pmos", 0.25, rail4, (row3, row4))):
        first, second = rows
        # bottom row: SN on the left, SNB on the right
        via1(5.33, first + 0.15)
        via1(6.67, first + 0.15)
        for index, x in ((0, 4.7), (1, 7.3)):
            cell.gate_poly(bottom, index, first - 0.35)
            m1((bottom.gates[index], first - 0.35), (x, first - 0.35))
            via1(x, first - 0.35)
        # top row: SNB on the left, SN on the right
        m1((bottom.columns[0], second + 0.15), (4.7, second + 0.15))
        via1(4.7, second + 0.15)
        m1((bottom.columns[2], second + 0.15), (7.3, second + 0.15))
        via1(7.3, second + 0.15)
        for index, x in ((0, 5.33), (1, 6.67)):
            cell.gate_poly(top_row, index, second + height + 0.35)
            m1((top_row.gates[index], second + height + 0.35), (x, second + height + 0.35))
            via1(x, second + height + 0.35)

        # dummies at both ends of both rows, every terminal on the supply
        for left_side in (True, False):
            edge = 4.395 if left_side else WIDTH - 4.395
            comb = WIDTH - 9.23 if left_side else 9.23
            if left_side:
                dummies = [cell.mos(kind, width, 0.26, 0, y, right=edge) for y in rows]
            else:
                dummies = [cell.mos(kind, width, 0.26, edge, y) for y in rows]
            for dummy, y in zip(dummies, rows):
                if left_side:
                    cell.box("metal1", comb - 0.16, y, dummy.columns[1] + 0.08, y + 0.3)
                else:
                    cell.box("metal1", dummy.columns[0] - 0.08, y, comb + 0.16, y + 0.3)
            gate_x = dummies[0].gates[0]
            cell.box("gatpoly", gate_x - 0.13, dummies[0].poly[1], gate_x + 0.13, dummies[1].poly[0])
            cell.gate_poly(dummies[0], 0, first - 0.35)
            # 0.26 um wide, to keep 0.22 um from the comb's bar above it over their run of more than 1 um.
            cell.wire("metal1", (gate_x, first - 0.35), (comb, first - 0.35), width=0.26)
            m1((comb, supply_rail), (comb, second + 0.15))

    # supply rail and well ties under the pull-ups
    rail(rail4, 2.3, WIDTH - 2.3)
    cell.via_stack(6.0, rail4, "metal4")
    for x in (2.6, WIDTH - 3.4):
        cell.tie_bar(x, rail4, 0.8, well=True)

    # bitline isolation
    row5 = row4 + 1.0
    iso = pair("pmos", 0.5, 0.13, 4.67, row5)
    for side, at, _ in sides("BL", "BLB"):
        via1(pick(iso, side, 0), row5 + 0.25)
        m2((pick(iso, side, 0), row5 + 0.25), (at(0.6), row5 + 0.25))
        via1(pick(iso, side, 1), row5 + 0.25)
        x = pick(iso, side, 0, "gates")
        gate(iso, side, 0, row5 + 0.95)
        via1(x, row5 + 0.95)
        cell.via("via2", x, row5 + 0.95)
        cell.box("metal2", x - 0.145, row5 + 0.7, x + 0.145, row5 + 1.2)
    cell.line("ISO", row5 + 0.95)
    cell.box("nwell", 2.3, rail4 - 0.45, WIDTH - 2.3, row5 + 0.5 + 0.31)
    cell.box("psd", 3.215, row3 - 0.3, WIDTH - 3.215, row5 + 0.8)

    # sense nodes, each on two Metal2 lanes joined over the pull-down rows
    for x in (5.33, 6.67):
        m2((x, row1 + 0.15), (x, row5 + 0.25))
    for (left, right), y in (((5.33, 7.3), row2 + 1.35), ((4.7, 6.67), row2 + 1.9)):
        m1((left, y), (right, y))
        via1(left, y)
        via1(right, y)
    m2((7.3, gate2), (7.3, row4 + 0.15))
    m2((4.7, gate2), (4.7, row4 + 0.15))
    cell.label("metal2", 5.33, row2 - 0.3, "SN")
    cell.label("metal2", 6.67, row2 - 0.3, "SNB")

    return cell.finish(row5 + 1.35, pins=[OUTPUT + (0.0, output)])


def column(layout, leaves):
    """Write driver, sense amplifier, 16 bitcells and the precharge, abutted bottom up."""
    top = layout.create_cell("column")
    stack = ["write_driver", "sense_amp"] + ["bitcell"] * 16 + ["precharge"]
    y = 0.0
    row = 0
    for name in stack:
        leaf = leaves[name]
        top.insert(pya.DCellInstArray(leaf.cell.cell_index(), pya.DTrans(0, y)))

        # ports of the column on the lines of its cells
        for net, line in leaf.lines.items():
            text = f"{net}{row}" if name == "bitcell" else net
            index = layout.layer(LAYERS["metal3"][0], PIN)
            top.shapes(index).insert(pya.DBox(0.2, y + line - 0.1, 0.4, y + line + 0.1))
            top.shapes(index).insert(pya.DText(text, 0.3, y + line))
        if name == "bitcell":
            row += 1
        y += leaf.height
    for net, layer, x, _ in THROUGH[1:4] + [OUTPUT, INPUT]:
        index = layout.layer(LAYERS[layer][0], PIN)
        top.shapes(index).insert(pya.DBox(x - 0.1, 0.2, x + 0.1, 0.4))
        top.shapes(index).insert(pya.DText(net, x, 0.3))
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(pya.DBox(0, 0, WIDTH, y))
    return top


def main():
    parser = argparse.ArgumentParser(description="Draw the DAWRA column and its leaf cells as GDS.")
    parser.add_argument("out", nargs="?", default="build/layout")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    leaves = {}
    for draw in (bitcell, precharge, write_driver, sense_amp):
        leaf = draw(layout)
        leaf.cell.write(os.path.join(args.out, f"{leaf.name}.gds"))
        leaves[leaf.name] = leaf
        print(f"{leaf.name}: {WIDTH} x {leaf.height:.2f} um")
    top = column(layout, leaves)
    top.write(os.path.join(args.out, "column.gds"))
    print(f"column: {WIDTH} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
