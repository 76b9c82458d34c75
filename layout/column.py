#!/usr/bin/env python3
# DAWRA column layout

import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes and removes a preprocessed module under the temporary
# folder as it loads, so two drawings at once race on that file. Give each its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="dawra-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

PYCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "boundary": (189, 4),
}
PIN = 2
TEXT = 25

# Each latch resistor is two bars of RESISTOR um end to end across the column. The pitch
# follows them, with room for the sense amplifier's widest band.
RESISTOR = 10.0
EDGE = 2.5
WIDTH = 2 * RESISTOR + 2 * EDGE + 7.6

# Metal4 lines at fixed x that join the cells of a column
LINES = {"BLB": (3.4, 0.26), "VDD": (11.0, 0.6), "VSS": (17.0, 0.6), "Q": (21.0, 0.26), "D": (24.0, 0.26),
         "BL": (28.6, 0.26)}

# routing grid
TRACK = 0.44
VIA = 0.19
STUB = 0.2
STRAP = 0.26
FIRST = 3.0
BAR = 0.72
STRAPS = [x / 10 for x in range(40, int(WIDTH * 10) - 30, 10) if all(abs(x / 10 - line) > 0.5 for line, _ in LINES.values())]


def pin(layout, cell, layer, x, y, text):
    """A port: a small pin box with its name, on the metal's pin purpose."""
    index = layout.layer(LAYERS[layer][0], PIN)
    cell.shapes(index).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(index).insert(pya.DText(text, x, y))


class Cell:
    """A leaf cell: bands of devices, each under its own channel of Metal3 tracks."""

    def __init__(self, layout, name, ports, globals_=()):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.ports = ports
        self.globals = globals_
        self.counts = {}
        self.terminals = []
        self.tracks = {}
        self.top = 0.0

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def box(self, layer, x0, y0, x1, y1, purpose=0):
        dbox = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(layer, purpose)).insert(dbox)

    def label(self, layer, x, y, text, port=False):
        if port:
            pin(self.layout, self.cell, layer, x, y, text)
        else:
            self.cell.shapes(self.layer(layer, TEXT)).insert(pya.DText(text, x, y))

    def via(self, cut, x, y):
        half = VIA / 2
        self.box(cut, x - half, y - half, x + half, y + half)
        if cut == "via1":
            self.box("metal1", x - half - 0.05, y - half - 0.07, x + half + 0.05, y + half + 0.07)

    def place(self, pcell, params, x, y, rotation=0):
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return variant, trans

    def shapes_of(self, variant, trans, layer):
        shapes = variant.begin_shapes_rec(self.layer(layer))
        boxes = [it.shape().dbbox().transformed(it.dtrans()).transformed(trans) for it in shapes.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    # devices

    def mos(self, band, kind, w, l, x, y, source, gate, drain, link=None):
        """One finger, its gate contacted above the active and tied left on Metal1 to its via.
        A source shared with the previous drain is joined on Metal1 below the gate and gets
        no via."""
        variant, trans = self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
        pads = [b for b in self.shapes_of(variant, trans, "metal1") if b.height() > 0.1]
        left, right = pads[0], pads[-1]
        active = self.shapes_of(variant, trans, "activ")
        top = max(b.top for b in active)
        poly = self.shapes_of(variant, trans, "gatpoly")[0]
        gx = poly.center().x

        # gate contact
        cy = top + 0.35
        self.box("gatpoly", poly.left, top, poly.right, cy + 0.15)
        self.box("gatpoly", gx - 0.15, cy - 0.15, gx + 0.15, cy + 0.15)
        self.box("cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
        vx = left.center().x - 0.5
        self.box("metal1", vx - 0.145, cy - 0.13, gx + 0.13, cy + 0.13)
        self.via("via1", vx, cy)
        self.terminals.append((band, gate, vx, cy))

        # source and drain
        mid = y + 0.15
        if link is not None:
            self.box("metal1", link.center().x, y + 0.05, left.center().x, y + 0.25)
        else:
            self.via("via1", left.center().x, mid)
            self.terminals.append((band, source, left.center().x, mid))
        if drain is not None:
            self.via("via1", right.center().x, mid)
            self.terminals.append((band, drain, right.center().x, mid))
        return right

    def tap(self, band, net, x, y, well):
        """A tie of 0.36 um active under one contact."""
        self.box("activ", x, y, x + 0.36, y + 0.36)
        if not well:
            self.box("psd", x - 0.18, y - 0.18, x + 0.54, y + 0.54)
        self.box("cont", x + 0.1, y + 0.1, x + 0.26, y + 0.26)
        self.via("via1", x + 0.18, y + 0.18)
        self.terminals.append((band, net, x + 0.18, y + 0.18))

    def bands(self, *bands, resistors=(), orders=None):
        """Rows of devices from left to right, bottom up. Each entry is (kind, w, l, source,
        gate, drain), or ("ptap"|"ntap", net). A drain that only the next source uses is
        joined to it on Metal1."""
        for devices in bands:
            for device in devices:
                for net in (device[3:6] if len(device) == 6 else device[1:2]):
                    self.counts[net] = self.counts.get(net, 0) + 1
        for net in self.ports + [n for pair in resistors for n in pair]:
            self.counts[net] = self.counts.get(net, 0) + 2
        for index, devices in enumerate(bands):
            self.band(devices, (orders or {}).get(index, ()))
        if resistors:
            self.resistors(resistors)

    def stacked(self, lower, upper):
        """True where the drain of one device is the source of the next and nothing else."""
        return (lower is not None and upper is not None and len(lower) == 6 and len(upper) == 6
                and lower[0] == upper[0] and lower[5] == upper[3] and self.counts[lower[5]] == 2)

    def band(self, devices, order=()):
        band = len({t[0] for t in self.terminals})
        y = self.top + (0.45 if any(d[0] in ("pmos", "ntap") for d in devices) else 0.3)

        x = FIRST
        previous = None
        wells = []
        height = 0.36
        for index, device in enumerate(devices):
            kind = device[0]
            if kind == "at":
                x = max(x, device[1])
                continue
            if previous is not None and (kind in ("pmos", "ntap")) != (previous[0] in ("pmos", "ntap")):
                x += 0.75
            if kind in ("ptap", "ntap"):
                self.tap(band, device[1], x + 0.2, y, kind == "ntap")
                if kind == "ntap":
                    wells.append((x + 0.2, x + 0.56))
                x += 0.56 + 0.55
                previous, right = device, None
                continue
            _, w, l, source, gate, drain = device
            following = devices[index + 1] if index + 1 < len(devices) else None
            joined = self.stacked(device, following)
            link = right if self.stacked(previous, device) else None
            right = self.mos(band, kind, w, l, x + 0.35, y, source, gate, None if joined else drain, link)
            if kind == "pmos":
                wells.append((x + 0.35, right.right + 0.07))
            height = max(height, max(w, 0.3) + 0.5)
            x = right.center().x + 0.5
            previous = device
        if x > WIDTH - EDGE - 0.2:
            raise ValueError(f"{self.name}: band {band} is {x:.2f} um wide")

        # one well over the pMOS of the band
        if wells:
            self.box("nwell", wells[0][0] - 0.31, y - 0.31, wells[-1][1] + 0.31, y + height - 0.19)
        nets = list(order)
        for t in self.terminals:
            if t[0] == band and t[1] not in nets:
                nets.append(t[1])
        for index, net in enumerate(nets):
            if net is not None:
                self.tracks[(band, net)] = self.top + 0.25 + index * TRACK
        self.top = max(y + height, self.top + 0.25 + len(nets) * TRACK - 0.05) + 0.15
        return band

    def resistors(self, pairs):
        """One row a resistor, from its left net to its right net: two bars end to end,
        joined in the middle on Metal1. Each outer end jogs outward to a Metal2 stub on its
        own x, down to the highest track of its net."""
        y = self.top + 0.45
        for index, (left_net, right_net) in enumerate(pairs):
            row = y + index * BAR
            bars = []
            for x in (EDGE + RESISTOR, WIDTH - EDGE):
                variant, trans = self.place("rhigh", {"w": "0.5u", "l": f"{RESISTOR}u", "b": 0}, x, row, 90)
                bars.append([b for b in self.shapes_of(variant, trans, "metal1") if b.width() > 0.1])
            inner, outer = (bars[0][1], bars[1][0]), (bars[0][0], bars[1][1])
            self.box("metal1", inner[0].left, inner[0].bottom, inner[1].right, inner[0].top)
            for pad, net, side in ((outer[0], left_net, -1), (outer[1], right_net, 1)):
                vx = pad.center().x + side * 0.9 * index
                self.box("metal1", min(vx - 0.145, pad.left), pad.bottom, max(vx + 0.145, pad.right), pad.top)
                self.via("via1", vx, pad.center().y)
                below = [b for b, n in self.tracks if n == net]
                if not below:
                    raise ValueError(f"{self.name}: {net} has no track under the resistors")
                self.terminals.append((max(below), net, vx, pad.center().y))
        self.top = y + (len(pairs) - 1) * BAR + 0.5 + 0.45

    # routing

    def route(self, lines, straps=(), fixed=None, matched=()):
        """Stub every terminal up or down to its track, join a net's tracks in different
        bands by a Metal4 strap, and run every track over the span it serves."""
        spans = {}
        for band, net, x, y in self.terminals:
            track = self.tracks[(band, net)]
            ext = VIA / 2 + 0.05
            y0, y1 = min(y, track) - ext, max(y, track) + ext
            if y1 - y0 < 0.76:
                y0, y1 = (y0 + y1) / 2 - 0.38, (y0 + y1) / 2 + 0.38
            self.box("metal2", x - STUB / 2, y0, x + STUB / 2, y1)
            self.via("via2", x, track)
            spans.setdefault((band, net), []).append(x)

        # straps
        bands = {}
        for band, net in self.tracks:
            bands.setdefault(net, []).append(band)
        fixed = fixed or {}
        free = iter([x for x in straps if all(abs(x - f) > 1.05 for f in fixed.values())])
        for net, where in bands.items():
            if net.split("#")[0] in lines:
                x = LINES[net.split("#")[0]][0]
            elif len(where) > 1:
                x = fixed[net] if net in fixed else next(free)
                ys = [self.tracks[(band, net)] for band in where]
                self.box("metal4", x - STRAP / 2, min(ys) - 0.145, x + STRAP / 2, max(ys) + 0.145)
            else:
                continue
            for band in where:
                self.via("via3", x, self.tracks[(band, net)])
                spans.setdefault((band, net), []).append(x)

        # run the two tracks of a matched pair over the same span in every band
        for first, second in matched:
            for band in {b for b, _ in self.tracks}:
                if (band, first) in spans and (band, second) in spans:
                    union = spans[(band, first)] + spans[(band, second)]
                    spans[(band, first)] = spans[(band, second)] = union

        # tracks, a signal's full width in its first band only
        labelled = set()
        for (band, net), track in self.tracks.items():
            half = STUB / 2
            # A second supply track in a band is named VDD#2 or VSS#2, and shields a node.
            base = net.split("#")[0]
            full = base in self.globals and (base in ("VDD", "VSS") or min(bands[net]) == band)
            if full:
                x0, x1 = 0.0, WIDTH
            else:
                x0, x1 = min(spans[(band, net)]) - 0.15, max(spans[(band, net)]) + 0.15
                x1 = max(x1, x0 + 0.8)
            self.box("metal3", x0, track - half, x1, track + half)
            if base == net and net not in labelled and net not in lines:
                self.label("metal3", x0 + 0.3 if full else x0 + 0.15, track, net, port=net in self.ports)
                labelled.add(net)

        # column lines
        height = self.height()
        for net in lines:
            x, width = LINES[net]
            self.box("metal4", x - width / 2, 0, x + width / 2, height)
            if net in self.ports:
                self.label("metal4", x, 0.3, net, port=True)

    def height(self):
        return round(self.top + 0.15, 2)

    def finish(self):
        self.box("boundary", 0, 0, WIDTH, self.height())
        self.cell.flatten(True)
        return self


def bitcell(layout):
    cell = Cell(layout, "bitcell", ["BL", "BLB", "WL", "VDDC", "VDD", "VSS"], ("WL", "VDDC", "VSS"))

    # Each inverter sits at the end of the resistor that drives its gate, so both gate
    # nodes stay short.
    cell.bands([
        ("nmos", 0.2, 0.13, "BLB", "WL", "QB"),
        ("nmos", 0.2, 0.13, "QB", "QBG", "VSS"),
        ("ptap", "VSS"),
        ("ntap", "VDD"),
        ("pmos", 0.8, 0.5, "VDDC", "QBG", "QB"),
        ("at", 19.0),
        ("pmos", 0.8, 0.5, "Q", "QG", "VDDC"),
        ("ntap", "VDD"),
        ("ptap", "VSS"),
        ("nmos", 0.2, 0.13, "VSS", "QG", "Q"),
        ("nmos", 0.2, 0.13, "Q", "WL", "BL"),
    ], resistors=[("QB", "QG"), ("QBG", "Q")],
        # Keep the row supply clear of other tracks. Its capacitance, 16 cells of it, slows
        # the recovery of the row in a write.
        orders={0: ["VDDC", None, "BLB", "QB", None, "QBG", None, "VSS", None, "QG", None, "Q", "BL", "VDD", None, "WL"]})
    cell.route(["BL", "BLB", "VDD", "VSS"])
    return cell.finish()


def precharge(layout):
    cell = Cell(layout, "precharge", ["BL", "BLB", "PCH_N", "VDD"], ("PCH_N", "VDD"))
    cell.bands([
        ("pmos", 0.6, 0.13, "VDD", "PCH_N", "BL"),
        ("pmos", 0.3, 0.13, "BL", "PCH_N", "BLB"),
        ("pmos", 0.6, 0.13, "BLB", "PCH_N", "VDD"),
        ("ntap", "VDD"),
    ])
    cell.route(["BL", "BLB", "VDD"])
    return cell.finish()


def write_driver(layout):
    cell = Cell(layout, "write_driver", ["D", "DLE", "WEN", "BL", "BLB", "VDD", "VSS"], ("DLE", "WEN", "VDD", "VSS"))
    cell.bands(
        # enables, data inverters and the pass gates into the latch
        [
            ("nmos", 0.2, 0.13, "VSS", "DLE", "DLN"),
            ("nmos", 0.2, 0.13, "DLN", "DLE", "DLEN"),
            ("nmos", 0.4, 0.13, "VSS", "WEN", "WNN"),
            ("nmos", 0.4, 0.13, "WNN", "WEN", "WENN"),
            ("ptap", "VSS"),
            ("nmos", 0.2, 0.13, "VSS", "D", "NDI"),
            ("nmos", 0.2, 0.13, "NDI", "D", "DB"),
            ("nmos", 0.2, 0.13, "VSS", "DB", "NDT"),
            ("nmos", 0.2, 0.13, "NDT", "DB", "DT"),
            ("nmos", 0.2, 0.13, "DT", "DLE", "NPQ"),
            ("nmos", 0.2, 0.13, "NPQ", "DLE", "LQ"),
            ("nmos", 0.2, 0.13, "DB", "DLE", "NPQB"),
            ("nmos", 0.2, 0.13, "NPQB", "DLE", "LQB"),
        ],
        # latch and bitline pull-downs
        [
            ("nmos", 0.3, 0.13, "VSS", "DLEN", "NL1"),
            ("nmos", 0.2, 0.13, "NL1", "LQG", "LQ"),
            ("nmos", 0.3, 0.13, "VSS", "DLEN", "NL2"),
            ("nmos", 0.2, 0.13, "NL2", "LQBG", "LQB"),
            ("ptap", "VSS"),
            ("nmos", 0.6, 0.13, "VSS", "WEN", "BLN1"),
            ("nmos", 0.6, 0.13, "BLN1", "LQB", "BL"),
            ("nmos", 0.6, 0.13, "VSS", "WEN", "BLBN1"),
            ("nmos", 0.6, 0.13, "BLBN1", "LQ", "BLB"),
        ],
        # enables, data and latch pull-ups
        [
            ("pmos", 0.3, 0.5, "VDD", "DLE", "DLEN"),
            ("pmos", 0.4, 0.13, "VDD", "WEN", "WENN"),
            ("pmos", 0.5, 0.5, "VDD", "D", "DB"),
            ("pmos", 0.5, 0.5, "VDD", "DB", "DT"),
            ("pmos", 0.3, 0.5, "DT", "DLEN", "LQ"),
            ("pmos", 0.3, 0.5, "DB", "DLEN", "LQB"),
            ("ntap", "VDD"),
            ("pmos", 1.6, 0.13, "VDD", "DLE", "PL1"),
            ("pmos", 0.8, 0.5, "PL1", "LQG", "LQ"),
            ("pmos", 1.6, 0.13, "VDD", "DLE", "PL2"),
            ("pmos", 0.8, 0.5, "PL2", "LQBG", "LQB"),
        ],
        # bitline pull-ups
        [
            ("pmos", 0.6, 0.13, "VDD", "WENN", "BLP1"),
            ("pmos", 0.6, 0.13, "BLP1", "LQB", "BL"),
            ("pmos", 0.6, 0.13, "VDD", "WENN", "BLBP1"),
            ("pmos", 0.6, 0.13, "BLBP1", "LQ", "BLB"),
            ("ntap", "VDD"),
        ],
        resistors=[("LQB", "LQG"), ("LQBG", "LQ")])
    cell.route(["BL", "BLB", "VDD", "VSS", "Q", "D"], STRAPS)
    return cell.finish()


def sense_amp(layout):
    cell = Cell(layout, "sense_amp", ["BL", "BLB", "SAE", "ISO", "Q", "VDD", "VSS"], ("SAE", "ISO", "VDD", "VSS"))

    # Split each device of the latch pairs in two, common-centroid between dummies.
    n_pair = ("nmos", 0.5, 0.26, "TAIL", "SNB", "SN"), ("nmos", 0.5, 0.26, "TAIL", "SN", "SNB")
    p_pair = ("pmos", 0.25, 0.26, "VDD", "SNB", "SN"), ("pmos", 0.25, 0.26, "VDD", "SN", "SNB")
    n_dummy = ("nmos", 0.5, 0.26, "VSS", "VSS", "VSS")
    p_dummy = ("pmos", 0.25, 0.26, "VDD", "VDD", "VDD")

    cell.bands(
        # input pair, tail, enable inverter and loser detect pull-downs
        [
            n_dummy, n_pair[0], n_pair[1], n_pair[1], n_pair[0], n_dummy,
            ("ptap", "VSS"),
            ("nmos", 0.8, 0.13, "VSS", "SAE", "FOOT"),
            ("nmos", 0.8, 0.13, "FOOT", "SAE", "TAIL"),
            ("nmos", 0.6, 0.13, "VSS", "SAE", "EN"),
            ("nmos", 0.6, 0.13, "EN", "SAE", "SAEB"),
            ("nmos", 0.2, 0.13, "VSS", "SN", "SNX"),
            ("nmos", 0.2, 0.13, "VSS", "SNB", "SNBX"),
        ],
        # load pair, isolation, enable inverter and loser detect pull-ups
        [
            p_dummy, p_pair[0], p_pair[1], p_pair[1], p_pair[0], p_dummy,
            ("ntap", "VDD"),
            ("pmos", 0.5, 0.13, "BL", "ISO", "SN"),
            ("pmos", 0.5, 0.13, "BLB", "ISO", "SNB"),
            ("pmos", 0.4, 0.13, "VDD", "SAE", "SAEB"),
            ("pmos", 0.8, 0.2, "VDD", "SAEB", "DH"),
            ("pmos", 0.4, 0.2, "DH", "SN", "SNX"),
            ("pmos", 0.4, 0.2, "DH", "SNB", "SNBX"),
        ],
        # output latch pull-downs, its write stacks and the output buffer
        [
            ("nmos", 0.5, 0.13, "VSS", "SNX", "WN1"),
            ("nmos", 0.5, 0.13, "WN1", "SAE", "OQ"),
            ("nmos", 0.5, 0.13, "VSS", "SNBX", "WN3"),
            ("nmos", 0.5, 0.13, "WN3", "SAE", "OQB"),
            ("ptap", "VSS"),
            ("nmos", 0.3, 0.13, "VSS", "SAEB", "ON1"),
            ("nmos", 0.2, 0.13, "ON1", "OQG", "OQ"),
            ("nmos", 0.3, 0.13, "VSS", "SAEB", "ON2"),
            ("nmos", 0.2, 0.13, "ON2", "OQBG", "OQB"),
            ("nmos", 0.2, 0.13, "VSS", "OQB", "Q"),
        ],
        # output latch pull-ups and its write stacks
        [
            ("pmos", 0.6, 0.2, "VDD", "SN", "WP1"),
            ("pmos", 0.6, 0.2, "WP1", "SAEB", "OQB"),
            ("pmos", 0.6, 0.2, "VDD", "SNB", "WP3"),
            ("pmos", 0.6, 0.2, "WP3", "SAEB", "OQ"),
            ("ntap", "VDD"),
            ("pmos", 1.6, 0.13, "VDD", "SAE", "OP1"),
            ("pmos", 0.8, 0.5, "OP1", "OQG", "OQ"),
            ("pmos", 1.6, 0.13, "VDD", "SAE", "OP2"),
            ("pmos", 0.8, 0.5, "OP2", "OQBG", "OQB"),
            ("pmos", 0.6, 0.3, "VDD", "OQB", "Q"),
        ],
        resistors=[("OQB", "OQG"), ("OQBG", "OQ")],
        # Keep the latch nodes on the lowest tracks between supplies, with the tail under them.
        # Coupling to the enables kicked them apart, and their own capacitance sets how fast
        # the latch resolves.
        # Keep SAE from its inverse and each detector output from the other, as they switch
        # in opposite directions together.
        orders={0: ["TAIL", "VSS#2", "SN", "VDD", "SNB", "VSS", None, "SAE", None, "SAEB", None, "SNX", None, "SNBX"],
                1: ["VDD#2", "VSS", "SN", "VDD", "SNB", "VSS#2", None, "SAE", None, "SAEB", None, "SNX", None, "SNBX"],
                2: ["SNX", None, "SNBX", None, "SAE", None, "SAEB"],
                3: ["VSS#2", "VSS", "SN", "VDD", "SNB", "VDD#2", None, "SAE", None, "SAEB"]})
    # Fix the latch straps beside the supply lines, and keep SAE from SAEB and each detector
    # output from the other.
    cell.route(["BL", "BLB", "VDD", "VSS", "Q"], STRAPS,
               fixed={"SN": 12.0, "SNB": 16.0, "SAE": 4.0, "SAEB": 26.5, "SNX": 6.5, "SNBX": 9.0},
               matched=[("SN", "SNB")])
    return cell.finish()


def column(layout, leaves):
    """Write driver, sense amplifier, 16 bitcells and the precharge, abutted bottom up."""
    top = layout.create_cell("column")
    stack = ["write_driver", "sense_amp"] + ["bitcell"] * 16 + ["precharge"]
    y = 0.0
    row = 0
    for name in stack:
        leaf = leaves[name]
        top.insert(pya.DCellInstArray(leaf.cell.cell_index(), pya.DTrans(0, y)))

        # ports of the column on the tracks of its cells
        for (band, net), track in leaf.tracks.items():
            if name == "bitcell" and net in ("WL", "VDDC"):
                text = f"{net}{row}"
            elif name != "bitcell" and net in ("PCH_N", "DLE", "WEN", "SAE", "ISO") and band == min(
                    b for b, n in leaf.tracks if n == net):
                text = net
            else:
                continue
            pin(layout, top, "metal3", 0.3, y + track, text)
        if name == "bitcell":
            row += 1
        y += leaf.height()
    for net in ("D", "Q", "VDD", "VSS"):
        pin(layout, top, "metal4", LINES[net][0], 0.3, net)
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(pya.DBox(0, 0, WIDTH, y))
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    leaves = {}
    for draw in (bitcell, precharge, write_driver, sense_amp):
        leaf = draw(layout)
        leaf.cell.write(os.path.join(out, f"{leaf.name}.gds"))
        leaves[leaf.name] = leaf
        print(f"{leaf.name}: {WIDTH} x {leaf.height():.2f} um")
    top = column(layout, leaves)
    top.write(os.path.join(out, "column.gds"))
    print(f"column: {WIDTH} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
