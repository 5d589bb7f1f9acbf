#!/usr/bin/env python3
import os
import sys

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "metal4_pin": (50, 2), "metal4_text": (50, 25),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

# TRACKS
VIA = 0.19
STUB = 0.2  # Metal2 riser from a pin up to its track
TRACK = 0.24  # Metal3 track and Metal4 bus
PITCH = 0.8
CLEAR = 0.6  # first track above the highest pin of a row

# PTAT ARRAY
# Q1 sits at these (column, row) places of the 9 x 8 inner array, point-symmetric about its centre (4, 3.5).
Q1_PLACES = [(1, 1), (7, 6), (7, 1), (1, 6), (3, 3), (5, 4), (5, 3), (3, 4)]
NPN_COLUMN = 7.1
NPN_ROW = 8.3
NPN_PITCH = 0.8  # wider track pitch on the array's nets, which carry the loops' fast poles


class Item:
    """A placed device or strap, kept in the coordinates of its row until the row is placed."""

    def __init__(self, cell=None, x=0.0, y=0.0, rotation=0):
        self.cell = cell
        self.x = x
        self.y = y
        self.rotation = rotation
        self.shapes = []
        self.pins = []

    def shape(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pin(self, x, y, net, style, strap=None):
        self.pins.append([x, y, net, style, strap])


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bipolar_core")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}
        self.buses = {}
        self.tracks = []
        self.straps = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def extent(self, cell, rotation):
        return cell.dbbox().transformed(db.DCplxTrans(1, rotation, False, 0, 0))

    # DEVICES
    def mos(self, kind, w, l, strips, gates, x=0.0):
        """One PCell with its schematic w, l and ng; strips and gates name the net of every diffusion and finger."""
        ng = len(gates)
        assert len(strips) == ng + 1
        cell = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        item = Item(cell, x, 0.0)
        finger = w / ng
        pitch = l + 0.38
        for index, net in enumerate(strips):
            item.pin(x + 0.15 + index * pitch, finger / 2, net, "m1")
        for index, net in enumerate(gates):
            item.pin(x + 0.34 + l / 2 + index * pitch, finger + 0.38, net, "poly")
        right = x + ng * pitch + 0.3
        item.tgo = (x - 0.62, -0.62, right + 0.62, finger + 0.9)
        item.right = right + 0.62
        return item

    def tap(self, kind, length, net, x, y):
        cell = self.pcell(kind, w=f"{length}u", l="1u")
        item = Item(cell, x, y)
        item.pin(x + 0.5, y + 0.5, net, "m1")
        item.right = x + length + 0.3
        return item

    def npn(self, x, y, collector, base, emitter):
        item = Item(self.pcell("npn13G2"), x, y)
        if collector == base == emitter:
            item.shape("metal1", x - 0.35, y - 1.26, x + 0.35, y + 1.25)
        else:
            item.pin(x, y + 1.13, collector, "via1")
            item.pin(x + 0.6, y, emitter, "m2")
        item.shape("metal1", x - 1.65, y - 1.26, x - 0.9, y - 1.02)
        item.pin(x - 1.5, y - 1.14, base, "m1")
        return item

    def resistor(self, l, b, ends, left):
        """An rppd PCell turned so that both ends face up, its bounding box starting at left."""
        cell = self.pcell("rppd", w="0.5u", l=f"{l}u", b=b)
        box = self.extent(cell, 180)
        x = left - box.left
        item = Item(cell, x, 0.0, rotation=180)
        terminals = []
        pin_layer = self.layout.layer(8, 2)
        for shape in cell.shapes(pin_layer).each():
            centre = shape.dbbox().center()
            terminals.append((-centre.x, -centre.y))
        terminals.sort()
        for (px, py), net in zip(terminals, ends):
            item.pin(x + px, py, net, "m1")
        item.right = x + box.right
        return item

    def capacitor(self, side, top_net, bottom_net, x):
        """A cmim whose two plates come up through via stacks at its upper edge."""
        s = side
        item = Item(self.pcell("cmim", w=f"{s}u", l=f"{s}u"), x, 0.0)
        item.shape("topmetal1", x + 1.0, s - 2.5, x + 3.6, s + 3.6)
        item.shape("metal5", x + 1.3, s + 1.5, x + 3.3, s + 3.4)
        item.topvia = (x + 2.3, s + 2.8)
        item.pin(x + 1.8, s + 1.9, top_net, "m5")
        item.shape("metal5", x + s - 3.0, s, x + s + 0.6, s + 3.4)
        item.pin(x + s - 1.2, s + 2.5, bottom_net, "m5")
        item.high, item.right = s + 3.6, x + s + 0.6
        return item

    # PLACEMENT
    def place(self, item, dy):
        if item.cell is not None:
            trans = db.DCplxTrans(1, item.rotation, False, item.x, item.y + dy)
            self.top.insert(db.DCellInstArray(item.cell.cell_index(), trans))
        for layer, x1, y1, x2, y2 in item.shapes:
            self.box(layer, x1, y1 + dy, x2, y2 + dy)
        if hasattr(item, "topvia"):
            self.square("topvia1", item.topvia[0], item.topvia[1] + dy, 0.42)
        for pin in item.pins:
            pin[1] += dy
            self.draw_pin(*pin[:4])

    def draw_pin(self, x, y, net, style):
        if style == "poly":
            self.box("gatpoly", x - 0.17, y - 0.3, x + 0.17, y + 0.17)
            self.square("cont", x, y, 0.16)
            self.box("metal1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
        if style == "m1":
            self.box("metal1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
        if style in ("poly", "m1", "via1"):
            self.square("via1", x, y, VIA)
        if style == "m5":
            for via, metal in (("via4", "metal4"), ("via3", "metal3"), ("via2", "metal2")):
                self.square(via, x, y, VIA)
                self.square(metal, x, y, 0.5)

    def row(self, items, base, pitch=PITCH):
        """Place a row of items at base and run every pin up to a track of its own net above the row."""
        for item in items:
            self.place(item, base)
        oxide = [item.tgo for item in items if hasattr(item, "tgo")]
        if oxide:
            self.box("tgo", min(o[0] for o in oxide), base + min(o[1] for o in oxide),
                     max(o[2] for o in oxide), base + max(o[3] for o in oxide))
        pins = [pin for item in items for pin in item.pins]
        nets = []
        for pin in pins:
            if pin[4] is None and pin[2] not in nets:
                nets.append(pin[2])
        first = max(pin[1] for pin in pins) + CLEAR
        local = any(pin[4] is not None for pin in pins)
        track_y = {net: first + (index + local) * pitch for index, net in enumerate(nets)}
        for x, y, net, style, strap in pins:
            ty = first if strap is not None else track_y[net]
            bottom = y if style in ("m2", "m5") else y - VIA / 2 - 0.05
            self.box("metal2", x - STUB / 2, bottom, x + STUB / 2, ty + VIA / 2 + 0.05)
            self.square("via2", x, ty, VIA)
            if strap is not None:
                self.box("metal3", min(x, strap) - 0.145, ty - TRACK / 2, max(x, strap) + 0.145, ty + TRACK / 2)
                self.square("via3", strap, ty, VIA)
                self.straps.setdefault((net, strap), []).append(ty)
        for net, ty in track_y.items():
            self.tracks.append((net, ty, min(pin[0] for pin in pins if pin[2] == net and pin[4] is None)))
        return first + (len(nets) - 1 + local) * pitch + VIA / 2 + 0.05

    def tie(self, y, pitch):
        """Metal4 straps up to one track per net above them, which runs on to the bus."""
        nets = []
        for net, _ in self.straps:
            if net not in nets:
                nets.append(net)
        for index, net in enumerate(nets):
            ty = y + index * pitch
            xs = [x for (strap_net, x) in self.straps if strap_net == net]
            for x in xs:
                low = min(self.straps[(net, x)])
                self.box("metal4", x - TRACK / 2, low - 0.145, x + TRACK / 2, ty + 0.145)
                self.square("via3", x, ty, VIA)
            self.tracks.append((net, ty, min(xs)))
        return y + (len(nets) - 1) * pitch + VIA / 2 + 0.05

    def bay(self, edge):
        """One Metal4 bus per net right of everything; every track ends on its own net's bus."""
        nets = []
        for net, *_ in self.tracks:
            if net not in nets:
                nets.append(net)
        half = TRACK / 2
        spans = {}
        for index, net in enumerate(nets):
            self.buses[net] = edge + 1.0 + index * PITCH
        for net, ty, x in self.tracks:
            bx = self.buses[net]
            self.box("metal3", x - 0.145, ty - half, bx + 0.145, ty + half)
            self.square("via3", bx, ty, VIA)
            low, high = spans.get(net, (ty, ty))
            spans[net] = (min(low, ty), max(high, ty, min(low, ty) + 2.0))
        for net, (low, high) in spans.items():
            bx = self.buses[net]
            self.box("metal4", bx - half, low - 0.145, bx + half, high + 0.145)
        return spans

    def label(self, net, spans):
        bx = self.buses[net]
        low, high = spans[net]
        self.box("metal4_pin", bx - TRACK / 2, high - 1.0, bx + TRACK / 2, high)
        text = db.DText(net, db.DTrans(db.DVector(bx, high - 0.5)))
        self.top.shapes(self.layers["metal4_text"]).insert(text)


def spread(groups):
    """Order units so that every group is spread evenly over the sequence (centroids near the middle)."""
    keyed = []
    for name, count in groups:
        for index in range(count):
            keyed.append(((index + 0.5) / count, name))
    keyed.sort()
    return [name for _, name in keyed]


def build(path):
    core = Core()

    # PMOS MIRROR UNITS
    # 0.5u x 40u units in rows of two drain pairs (S D S D S). A drain diffusion serves the two units beside it,
    # so units go in pairs of one drain; gates may differ within a pair.
    pairs = [
        ("ptat_sum", "pg2", "pg2", 16), ("ptat_sum", "pg3", "pg3", 5),
        ("ref_sum", "pg2", "pg2", 3), ("ref_sum", "pg3", "pg3", 1), ("ref_sum", "pg4", "pg4", 5),
        ("bias_sum", "pg2", "pg2", 1), ("bias_sum", "pg2", "pg4", 1), ("bias_sum", "pg4", "pg4", 2),
        ("p1d", "pg2", "pg2", 4), ("p2d", "pg2", "pg2", 4), ("p6d", "pg2", "pg2", 4), ("p7d", "pg2", "pg2", 2),
        ("p5d", "pg2", "pg2", 4), ("p3d", "pg3", "pg3", 2), ("p4d", "pg4", "pg4", 5),
    ]
    # The order sets the rows; within each row the two pairs take the sides that keep every drain's count of
    # left and right pairs level, so that each device's centroid also sits on the block's vertical axis.
    order = spread([((drain, left, right), count) for drain, left, right, count in pairs])
    balance = {}
    rows = []
    while order:
        row = order[:2]
        order = order[2:]
        if len(row) == 2:
            first, second = (balance.get(key[0], 0) for key in row)
            if abs(first + 1) + abs(second - 1) > abs(first - 1) + abs(second + 1):
                row.reverse()
            balance[row[0][0]] = balance.get(row[0][0], 0) + 1
            balance[row[1][0]] = balance.get(row[1][0], 0) - 1
        rows.append(row)

    # Every gate and drain of the block drops onto a Metal4 strap of its net that runs up the block beside
    # its finger or drain diffusion. Routing them along each row to the buses instead put about 1.5 pF on
    # pg2 and slowed the start-up past its row. Sources go down to the row's well tap on Metal1.
    y = 0.0
    x0 = 2.0
    unit = 40.38
    drain_nets = []
    for drain, *_ in pairs:
        if drain not in drain_nets:
            drain_nets.append(drain)
    gate_straps = {net: [x0 + 20.34 + k * unit + 1.2 + i for k in range(4)]
                   for i, net in enumerate(["pg2", "pg3", "pg4"])}
    drain_straps = {net: [x0 + 0.15 + j * unit + 1.5 + i for j in (1, 3)] for i, net in enumerate(drain_nets)}
    nwell_low = y - 2.2
    for pair_row in rows:
        strips = ["avdd"]
        gates = []
        for drain, left, right in pair_row:
            strips += [drain, "avdd"]
            gates += [left, right]
        tap = core.tap("ntap1", 222, "avdd", x0 - 23.0, -1.9)
        mirrors = [core.mos("pmosHV", 0.5 * len(gates), 40, strips, gates, x=x0)]
        if len(pair_row) == 1:
            # the one odd unit, Pbias_ib, beside the last pair
            mirrors.append(core.mos("pmosHV", 0.5, 40, ["avdd", "bias_sum"], ["pg3"], x=x0 + 85.0))
        for item in mirrors:
            for pin in list(item.pins):
                x, _, net, style, _ = pin
                if net == "avdd":
                    item.pins.remove(pin)
                    item.shape("metal1", x - 0.1, -1.2, x + 0.1, 0.3)
                else:
                    straps = gate_straps[net] if style == "poly" else drain_straps[net]
                    pin[4] = min(straps, key=lambda strap: abs(strap - x))
        top = core.row([tap] + mirrors, y)
        y = top + 2.0
    y = core.tie(y, 1.0) + 2.6

    # START-UP PULL-UP
    pullup = core.mos("pmosHV", 0.5, 200, ["kick", "avdd"], ["vss"], x=x0)
    top = core.row([core.tap("ntap1", 222, "avdd", x0 - 23.0, -1.9), pullup], y)
    y = top + 2.6

    # CASCODES
    cascodes = [
        ("ptat_sum", "ptat", 42), ("ref_sum", "ref", 18), ("bias_sum", "bias", 9), ("p1d", "d1", 8),
        ("p2d", "pg2", 8), ("p3d", "pg3", 4), ("p6d", "gcas", 8), ("p7d", "ns", 4), ("p5d", "d3", 8),
        ("p4d", "pg4", 10),
    ]
    items = [core.tap("ntap1", 222, "avdd", x0 - 23.0, -1.9)]
    x = x0
    for source, drain, ng in cascodes:
        strips = [source if index % 2 == 0 else drain for index in range(ng + 1)]
        item = core.mos("pmosHV", float(ng), 1, strips, ["pcg"] * ng, x=x)
        items.append(item)
        x = item.right + 1.0
    items.append(core.mos("pmosHV", 0.5, 28, ["avdd", "pcg"], ["pcg"], x=x))
    pcb = items[-1]
    top = core.row(items, y, 1.0)
    nwell_high = y + 2.2
    right_most = max(pcb.right, x0 + 202.0)
    core.box("nwell", x0 - 24.0, nwell_low, right_most + 1.0, nwell_high)
    y = max(top, nwell_high) + 3.0

    # BIPOLAR ARRAY
    # 9 x 8 Q1/Q2 array in a ring of dummies, Q3 in the column beside it with its own dummies. The array
    # sits at the right, next to the buses, to keep base, collector and emitter wiring short.
    array_left = right_most - 13 * NPN_COLUMN
    array_base = y + 6.0
    items = []
    for row in range(10):
        for column in range(13):
            inner = (column - 1, row - 1)
            x = array_left + 3.5 + column * NPN_COLUMN
            if column <= 10:
                if 1 <= column <= 9 and 1 <= row <= 8:
                    if inner in Q1_PLACES:
                        items.append((row, core.npn(x, 0.0, "c1", "base", "vss")))
                    else:
                        items.append((row, core.npn(x, 0.0, "c2", "base", "e2")))
                else:
                    items.append((row, core.npn(x, 0.0, "vss", "vss", "vss")))
            elif 2 <= row <= 7:
                if column == 11 and 3 <= row <= 6:
                    items.append((row, core.npn(x, 0.0, "c3", "base3", "vss")))
                else:
                    items.append((row, core.npn(x, 0.0, "vss", "vss", "vss")))
    core.row([core.tap("ptap1", 92, "vss", array_left, -1.0)], array_base - 6.0)
    for row in range(10):
        array_top = core.row([item for r, item in items if r == row], array_base + row * NPN_ROW, NPN_PITCH)

    # RESISTORS AND CAPACITORS
    # They hang from one pin line above the array, left of it, both ends of every resistor facing up.
    # Dummy segments of each resistor's own length flank it. A 0.5 um gap between PCell boxes (0.9 um of
    # poly gap) keeps the salicide and implant blocks of neighbours apart.
    cap_d1 = core.capacitor(28, "d1", "vss", 0.0)
    cap_d3 = core.capacitor(14, "d3", "vss", cap_d1.right + 3.0)
    for cap in (cap_d1, cap_d3):
        shift = -(cap.high - 0.6)
        cap.y = shift
        cap.shapes = [(layer, x1, y1 + shift, x2, y2 + shift) for layer, x1, y1, x2, y2 in cap.shapes]
        cap.topvia = (cap.topvia[0], cap.topvia[1] + shift)
        for pin in cap.pins:
            pin[1] += shift
    x = cap_d3.right + 4.0
    res_items = []
    for l, b, ends in ((62.7, 39, ("base3", "vss")), (34.85, 7, ("e2", "vss"))):
        for segments, nets in ((0, ("vss", "vss")), (b, ends), (0, ("vss", "vss"))):
            item = core.resistor(l, segments, nets, x)
            res_items.append(item)
            x = item.right + 0.5
        x += 3.0
    assert x < array_left
    y = core.row([cap_d1, cap_d3] + res_items, array_top + 1.5) + 3.0

    # NMOS
    # Right-aligned, so that the devices on the array's nets come last, next to the buses.
    nmos = [
        (1, 1, ["vss", "pg2"], ["kick"]),  # MK1
        (1, 1, ["vss", "pcg"], ["kick"]),  # MK2
        (4, 1, ["vss", "kick"], ["nb"]),  # MKILL
        (1, 4, ["vss", "pcg"], ["nb"]),  # MY
        (1, 2, ["vss", "nb"], ["nb"]),  # MNB
        (2, 1, ["nb", "gcas"], ["gcas", "gcas"]),  # MG
        (2, 40, ["vss", "ns"], ["ns"]),  # MSD
        (2, 40, ["vss", "base"], ["ns"]),  # MS
        (2, 1, ["base3", "pg4"], ["d3", "d3"]),  # MF3
        (2, 1, ["c3", "d3"], ["gcas", "gcas"]),  # MN3
        (2, 1, ["base", "pg3"], ["d1", "d1"]),  # MF
        (2, 1, ["c1", "d1"], ["gcas", "gcas"]),  # MN1
        (2, 1, ["c2", "pg2"], ["gcas", "gcas"]),  # MN2
    ]
    width = 0.0
    for w, l, strips, gates in nmos:
        width += len(gates) * (l + 0.38) + 0.3 + 1.5 + 0.62 * 2
    x = right_most - width
    items = [core.tap("ptap1", round(width + 22.0), "vss", x - 23.0, -2.4)]
    for w, l, strips, gates in nmos:
        if len(gates) == 2:
            strips = [strips[0], strips[1], strips[0]]
        item = core.mos("nmosHV", float(w), l, strips, gates, x=x)
        items.append(item)
        x = item.right + 1.5
    core.row(items, y + 2.4)

    spans = core.bay(right_most + 1.0)
    for net in ("avdd", "vss", "ptat", "ref", "bias"):
        core.label(net, spans)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    core.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/bipolar_core.gds")
