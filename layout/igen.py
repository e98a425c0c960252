#------------------------------------------------------------------------------
# igen.py  current generator layout from the kit's device cells
#------------------------------------------------------------------------------
import math
import os
import random
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "igen.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("igen")
library = pya.Library.library_by_name("SG13_dev")

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "TopVia1":     (125, 0),
    "NWell":       (31, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y):
    declaration = library.layout().pcell_declaration(pcell)
    cell = layout.add_pcell_variant(library, declaration.id(), params)
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))
    return layout.cell(cell)


def place_turned(pcell, params, x, y):
    """Place a cell turned by 90 degrees with its bounding box's lower left at (x, y)."""
    declaration = library.layout().pcell_declaration(pcell)
    cell = layout.cell(layout.add_pcell_variant(library, declaration.id(), params))
    turned = cell.dbbox().transformed(pya.DTrans(pya.DTrans.R90, 0, 0))
    trans = pya.DTrans(pya.DTrans.R90, x - turned.left, y - turned.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def cut(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(lower, x, y):
    """Via from Metal<lower> to Metal<lower+1>, with square pads on both."""
    cut(f"Via{lower}", x, y)
    for metal in (f"Metal{lower}", f"Metal{lower + 1}"):
        box(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# ---------------------------------------------------------------- schematic

def read_subcircuits(paths):
    cells = {}
    for path in paths:
        text = open(os.path.join(ROOT, path)).read()
        text = re.sub(r"\n\+", " ", text)
        name = None
        for line in text.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name, cells[name] = words[1], {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                cells[name]["lines"].append(words)
    return cells


def flatten(cells, name, nets, prefix, devices):
    for words in cells[name]["lines"]:
        pins = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=") for w in words[1:] if "=" in w)
        model, pins = pins[-1], pins[:-1]
        mapped = [nets.get(p, p if p in ("VDD", "VSS") else prefix + p) for p in pins]
        if model in cells:
            flatten(cells, model, dict(zip(cells[model]["ports"], mapped)), prefix + words[0] + "_", devices)
        else:
            devices.append({"name": prefix + words[0], "model": model, "nets": mapped, "params": params})


def microns(value):
    return float(value.rstrip("u"))


cells = read_subcircuits(["blocks/igen.spice", "blocks/vtoi.spice", "blocks/mirror.spice"])
PORTS = cells["igen"]["ports"]
devices = []
flatten(cells, "igen", {p: p for p in PORTS}, "", devices)
by_name = {d["name"]: d for d in devices}

# ---------------------------------------------------------------- devices
# A device is drawn with its source stripes tied below the channel (S bus),
# its drain stripes tied above the poly gate bar (D bus) and its gate bar
# contacted at its left end. Every terminal then rises on Metal2 to a
# Metal3 track of its net in the channel above the row.

STUB = 0.3
TAP = 1.0


class Drawn:
    def __init__(self, model, params, nets, label):
        self.model, self.params, self.nets, self.label = model, params, nets, label
        self.stubs = []
        self.segments = int(params.get("segments", 1))
        self.well = nets[3] if model == "sg13_lv_pmos" else None
        self.downward = False
        if model in ("sg13_lv_pmos", "sg13_lv_nmos"):
            self.fingers = int(params.get("ng", 1))
            self.finger_w = microns(params["w"]) / self.fingers
            self.length = microns(params["l"])
            self.pitch = self.length + 0.38 if self.length > 0.13 else 0.51
            self.active = self.fingers * self.pitch + 0.3 if self.length > 0.13 else 0.81 + (self.fingers - 1) * 0.51
            self.width = self.active + (3.2 if nets[3] != nets[2] else 2.3) + (0.4 if self.well else 0.0)
            self.lift = 1.0 if nets[0] == "IOUT" else 0.0
            self.height = TAP + 1.3 + self.finger_w + 1.25 + self.lift
        elif model in ("rhigh", "rsil"):
            self.width = self.resistor_width()
            self.height = self.resistor_height()

    def resistor_params(self):
        w, l = microns(self.params["w"]), microns(self.params["l"])
        if self.model == "rsil":
            return {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "NumberOfSegments": self.segments,
                    "SegmentConnection": "Serial", "SegmentSpacing": f"{RSIL_PITCH:.2f}u"}
        return {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": int(self.params.get("b", 0))}

    def resistor_width(self):
        return self.resistor_box().height() + 1.8

    def resistor_height(self):
        return self.resistor_box().width() + 0.8

    def resistor_box(self):
        declaration = library.layout().pcell_declaration(self.model)
        return layout.cell(layout.add_pcell_variant(library, declaration.id(), self.resistor_params())).dbbox()

    def draw(self, x, y):
        """Draw with the lower left corner of the footprint at (x, y)."""
        if self.model in ("sg13_lv_pmos", "sg13_lv_nmos"):
            self.draw_mos(x + 1.2, y + TAP + 1.3)
        else:
            self.draw_resistor(x + 0.4, y + 0.4)

    def draw_mos(self, x, y):
        drain, gate, source, bulk = self.nets
        pmos = self.model == "sg13_lv_pmos"
        w, n = self.finger_w, self.fingers
        cell = place("pmos" if pmos else "nmos",
                     {"w": f"{w * n:.3f}u", "l": f"{self.length:.3f}u", "ng": n}, x, y)
        stripes = sorted((s.bbox().left, s.bbox().right) for s in
                         cell.shapes(layout.layer(8, 0)).each())
        stripes = sorted(set(stripes))
        gates = sorted(set((s.bbox().left, s.bbox().right) for s in
                           cell.shapes(layout.layer(5, 0)).each()))
        dbu = layout.dbu
        centres = [x + (a + b) / 2 * dbu for a, b in stripes]
        sources, drains = centres[0::2], centres[1::2]

        # gate bar above the active, contacted at its left end
        bar = y + w + 0.30
        for a, b in gates:
            box("GatPoly", x + a * dbu, y + w, x + b * dbu, bar + 0.30)
        box("GatPoly", x - 0.75, bar, x + gates[-1][1] * dbu, bar + 0.30)
        box("Cont", x - 0.68, bar + 0.07, x - 0.52, bar + 0.23)
        box("Metal1", x - 0.79, bar - 0.04, x - 0.41, bar + 0.34)
        self.stubs.append((x - 0.60, bar + 0.15, gate, 1))

        # source stripes to the S bus below, drain stripes to the D bus above
        for c in sources:
            box("Metal1", c - 0.08, y - 0.65, c + 0.08, y + w)
        box("Metal1", sources[0] - 0.08, y - 0.65, sources[-1] + 0.08, y - 0.35)
        # IOUT's drain bus is lifted off the VC bar
        top_bus = bar + 0.65 + self.lift
        for c in drains:
            box("Metal1", c - 0.08, y, c + 0.08, top_bus + 0.30)
        right = x + self.active + 0.75
        box("Metal1", drains[0] - 0.08, top_bus, right + 0.19, top_bus + 0.30)
        self.stubs.append((sources[0], y - 0.50, source, 1))
        if drains[0] - sources[0] > 0.8:
            self.stubs.append((drains[0], top_bus + 0.15, drain, 1))
        else:
            self.stubs.append((right, top_bus + 0.15, drain, 1))

        # well or substrate tap along the device
        tap_y = y - 0.65 - 0.35 - TAP
        place("ntap1" if pmos else "ptap1", {"w": f"{self.active + 1.0:.3f}u", "l": f"{TAP:.3f}u"}, x - 0.5, tap_y)
        if pmos:
            box("NWell", x - 0.9, tap_y - 0.4, x + self.active + 0.9, y + w + 0.45)
        if bulk == source:
            box("Metal1", sources[0] - 0.08, tap_y + 0.5, sources[0] + 0.08, y - 0.35)
        else:
            self.stubs.append((x + self.active + 1.5, tap_y + 0.5, bulk, 1))
            box("Metal1", x + self.active + 0.2, tap_y + 0.17, x + self.active + 1.69, tap_y + 0.83)

    def draw_resistor(self, x, y):
        """Draw the resistor turned, its legs along x."""
        first, second = self.nets[0], self.nets[1]
        w = microns(self.params["w"])
        cell, trans = place_turned(self.model, self.resistor_params(), x, y)
        shapes = [s.bbox() for s in cell.shapes(layout.layer(8, 0)).each()]
        dbu = layout.dbu
        joints = [p for p in shapes if p.width() > (w + 0.3) / dbu]
        pads = [p for p in shapes if p not in joints and not any(j.contains(p.center()) for j in joints)]
        ends = [min(pads, key=lambda p: p.left), max(pads, key=lambda p: p.right)]
        points = [trans * pya.DPoint(pad.center().x * dbu, pad.center().y * dbu) for pad in ends]

        # Both ends of a resistor with an even number of legs lie on one
        # side; the end nearer the channel steps out on Metal2 so that the
        # other's stub clears its pad.
        order = sorted(range(2), key=lambda k: points[k].y)
        nearer = order[0] if not self.downward else order[1]
        for k, (point, net) in enumerate(zip(points, (first, second))):
            if abs(points[0].x - points[1].x) < 0.7 and k == nearer:
                via(1, point.x, point.y)
                box("Metal2", point.x, point.y - 0.15, point.x + 0.95, point.y + 0.15)
                self.stubs.append((point.x + 0.8, point.y, net, 2))
            else:
                self.stubs.append((point.x, point.y, net, 1))



def pack(items, widths, width):
    """Fill rows in order, row k being widths[k] wide, or width past the list."""
    packed, row, used = [], [], 0.0
    for item in items:
        if row and used + item.width > (widths[len(packed)] if len(packed) < len(widths) else width):
            packed.append(row)
            row, used = [], 0.0
        row.append(item)
        used += item.width + GAP
    if row:
        packed.append(row)
    return packed


def pack_blocks(blocks, widths, width, seed):
    """First fit of blocks into rows as in pack: the wide ones widest first, then
    the narrow ones in an order that the seed shuffles."""
    size = {id(block): sum(item.width + GAP for item in block) for block in blocks}
    narrow = [block for block in blocks if size[id(block)] < 100.0]
    if seed:
        random.Random(seed).shuffle(narrow)
    rows, used = [], []
    for block in sorted((block for block in blocks if size[id(block)] >= 100.0), key=lambda b: -size[id(b)]) + narrow:
        size = sum(item.width + GAP for item in block)
        for k in range(len(rows)):
            if used[k] + size <= (widths[k] if k < len(widths) else width) + GAP:
                rows[k] += block
                used[k] += size
                break
        else:
            rows.append(list(block))
            used.append(size)
    return rows


# ================================================================ unit array
# The 0.4u/30u units of every mirror group sit in rows of 17 between two
# dummy fingers. Two rows form a pair that shares one gate bar in the
# 0.5 um gap between their actives; sources run outward to a Metal1 bus
# that the next pair shares, drains rise to a Metal3 line along the row,
# clear of the gate line (VX) on Metal2.
# A full row of master, base or bias leg carries its 17 cascodes at its
# right end, on a bar of their own (VC).

UNIT_PITCH    = 30.38
UNIT_ACTIVE   = 30.68
CASCODE_PITCH = 2.38
ROW_B         = 0.9
PAIR_HEIGHT   = 1.3
OUTER         = 0.54
TAP_SPACE     = 0.48
UNITS         = 17
RAIL          = (-1.2, -0.6)
LEFT_EDGE     = -2.0

RIGHT_DUMMY = (UNITS + 1) * UNIT_PITCH + 0.3 + 0.21
CASCODE_X   = RIGHT_DUMMY + UNIT_ACTIVE + 1.0
CASCODE_END = CASCODE_X + UNITS * CASCODE_PITCH + 0.3
ARRAY_RIGHT = CASCODE_END + 1.2

CASCODE_OF = {"xmirror_xmm": "xmirror_xmc", "xmirror_xbu": "xmirror_xbc",
              "xmirror_xcu": "xmirror_xcc", "xmirror_xou": "xmirror_xoc"}

# mixed rows, each left group even so that the groups meet on a source
MIXED = [
    [("xmirror_xbf", 16), ("xmirror_xu0", 1)],
    [("xmirror_xu4", 16), ("xmirror_xmm", 1)],
    [("xmirror_xmm", 14), ("xmirror_xou", 3)],
    [("xmirror_xu1", 2), ("xmirror_xu5", 15)],
    [("xmirror_xbu", 14), ("xmirror_xou", 3)],
    [("xmirror_xu2", 4), ("xmirror_xu6", 13)],
    [("xmirror_xu3", 8), ("xmirror_xcu", 9)],
]


def full(name):
    return [(name, UNITS)]


MASTER, BASE = full("xmirror_xmm"), full("xmirror_xbu")
XOU, XCU, XU6, XU5 = full("xmirror_xou"), full("xmirror_xcu"), full("xmirror_xu6"), full("xmirror_xu5")
DUMMY = [("dummy", UNITS)]

# Pairs of the lower half, from the bottom. The upper half mirrors it about
# the centre pair, so that every group's centroid sits near the array's
# centre.
LOWER = [
    (MASTER, MASTER), (BASE, BASE), (MASTER, MASTER), (MIXED[5], MIXED[6]),
    (MASTER, MASTER), (MASTER, XU6), (MASTER, MASTER), (XOU, XOU),
    (MASTER, MASTER), (BASE, BASE), (MASTER, MASTER), (MIXED[2], XU5),
    (MASTER, MASTER), (MASTER, MASTER),
]
UPPER = [
    (MASTER, MASTER), (BASE, BASE), (MASTER, MASTER), (MIXED[0], MIXED[1]),
    (MASTER, MASTER), (BASE, XU6), (MASTER, MASTER), (XOU, XU6),
    (MASTER, MASTER), (BASE, BASE), (MASTER, MASTER), (MIXED[3], MIXED[4]),
    (MASTER, MASTER), (MASTER, MASTER),
]
PAIRS = [(DUMMY, DUMMY)] + LOWER + [(XCU, XCU)] + list(reversed(UPPER)) + [(DUMMY, DUMMY)]
TAPS_AFTER = {len(LOWER) + 1}

unit_groups = {d["name"]: d for d in devices if d["name"].startswith("xmirror_") and d["params"].get("l") == "30u"}
cascode_groups = {d["name"]: d for d in devices if d["name"].startswith("xmirror_") and d["params"].get("l") == "2u"}
placed_units = {}
for pair in PAIRS:
    for row in pair:
        for name, n in row:
            placed_units[name] = placed_units.get(name, 0) + n
for name, d in unit_groups.items():
    assert placed_units.get(name) == int(d["params"]["ng"]), (name, placed_units.get(name))

left_links = []    # (net, y, layer) of lines that end on a left spine
right_links = []   # the same for the right spines


def stripe_x(index):
    return index * UNIT_PITCH + 0.15


def row_units(row):
    units = []
    for name, n in row:
        units += [name] * n
    return units


def stripe_nets(row):
    """Nets of stripes 0 to 18: sources and dummies on VDD, drains on their group's net."""
    units = row_units(row)
    nets = []
    for index in range(UNITS + 2):
        if index % 2 or index == 0 or units[index - 2] == "dummy":
            nets.append("VDD")
        else:
            nets.append(unit_groups[units[index - 2]]["nets"][0])
    return nets


def cascode_of(row):
    """The cascode device at the row's right end and its number of fingers, if any."""
    if len(row) == 1 and row[0][0] in CASCODE_OF:
        return CASCODE_OF[row[0][0]], UNITS
    for name, n in REMAINDERS.items():
        if row is REMAINDER_ROWS.get(name):
            return name, n
    return None


# The cascodes left over from the full rows sit in a mixed row whose second
# group drives them, which takes that group's line to their sources.
REMAINDERS, REMAINDER_ROWS = {}, {}
for unit, cascode in CASCODE_OF.items():
    full_rows = sum(row == full(unit) for pair in PAIRS for row in pair)
    hosts = [row for pair in PAIRS for row in pair if len(row) == 2 and row[1][0] == unit]
    if hosts:
        REMAINDERS[cascode] = int(cascode_groups[cascode]["params"]["ng"]) - UNITS * full_rows
        REMAINDER_ROWS[cascode] = hosts[0]


def drain_pad(x, y):
    box("Metal1", x - 0.125, y, x + 0.125, y + 0.4)
    cut("Via1", x, y + 0.2)
    box("Metal2", x - 0.38, y + 0.1, x + 0.38, y + 0.3)
    cut("Via2", x, y + 0.2)


def draw_row(row, y):
    """Draw one row with its active at y; return its mixed groups past the first."""
    units = row_units(row)
    place("pmos", {"w": "0.4u", "l": "30u", "ng": 1}, 0.0, y)
    start = 1
    for name, n in row:
        place("pmos", {"w": f"{0.4 * n:.1f}u", "l": "30u", "ng": n}, start * UNIT_PITCH, y)
        start += n
    place("pmos", {"w": "0.4u", "l": "30u", "ng": 1}, RIGHT_DUMMY, y)
    if units[0] == "dummy":
        return []

    # drains onto one Metal2 line per group
    nets = stripe_nets(row)
    cascode = cascode_of(row)
    groups = []
    for index in range(2, UNITS + 2, 2):
        drain_pad(stripe_x(index), y)
        if groups and groups[-1][0] == nets[index]:
            groups[-1][2] = index
        else:
            groups.append([nets[index], index, index])
    ends = [stripe_x(group[2]) + 0.145 for group in groups]
    if cascode:
        name, count = cascode
        place("pmos", {"w": f"{0.4 * count:.1f}u", "l": "2u", "ng": count}, CASCODE_X, y)
        for index in range(0, count + 1, 2):
            drain_pad(CASCODE_X + index * CASCODE_PITCH + 0.15, y)
        ends[-1] = CASCODE_X + (count - count % 2) * CASCODE_PITCH + 0.15 + 0.145
    box("Metal3", LEFT_EDGE, y + 0.1, ends[0], y + 0.3)
    left_links.append((groups[0][0], y + 0.2, 3))
    return [group + [end] for group, end in zip(groups[1:], ends[1:])]


def draw_second_group(group, y, outer):
    """The second group of a mixed row leaves on Metal3 through an outer region."""
    net, first, last, end = group
    jog = stripe_x(first) - 1.0
    box("Metal3", jog - 0.145, y + 0.1, end, y + 0.3)
    box("Metal3", jog - 0.1, min(y + 0.2, outer) - 0.1, jog + 0.145, max(y + 0.2, outer) + 0.1)
    box("Metal3", LEFT_EDGE, outer - 0.1, jog + 0.145, outer + 0.1)
    left_links.append((net, outer, 3))


def draw_gap(lower, upper, y):
    """Gate bars, their contacts and the cascodes' drains in the gap of the pair at y."""
    bar = (y + 0.5, y + 0.8)
    dummy = lower[0][0] == "dummy"
    if dummy:
        box("GatPoly", 0.34, bar[0], RIGHT_DUMMY + 30.34, bar[1])
    else:
        box("GatPoly", 0.34, bar[0], 30.34, bar[1])
        box("GatPoly", UNIT_PITCH + 0.34, bar[0], UNITS * UNIT_PITCH + 30.34, bar[1])
        box("GatPoly", RIGHT_DUMMY + 0.34, bar[0], RIGHT_DUMMY + 30.34, bar[1])

    # dummy gates tied to their outer stripes, which cross the gap
    for stripe, contact in ((0.15, 0.68), (RIGHT_DUMMY + 30.53, RIGHT_DUMMY + 30.0)):
        box("Metal1", stripe - 0.08, y, stripe + 0.08, y + PAIR_HEIGHT)
        box("Cont", contact - 0.08, y + 0.57, contact + 0.08, y + 0.73)
        box("Metal1", min(stripe - 0.08, contact - 0.13), y + 0.57, max(stripe + 0.08, contact + 0.13), y + 0.73)
    if dummy:
        for index in range(1, UNITS + 2):
            box("Metal1", stripe_x(index) - 0.08, y, stripe_x(index) + 0.08, y + PAIR_HEIGHT)
        box("Metal1", RIGHT_DUMMY + 0.07, y, RIGHT_DUMMY + 0.23, y + PAIR_HEIGHT)
        return

    # one contact in the middle of every unit's gate, onto the VX line
    gate = unit_groups[row_units(lower)[0]]["nets"][1]
    for unit in range(1, UNITS + 1):
        cx = unit * UNIT_PITCH + 15.34
        box("Cont", cx - 0.08, y + 0.57, cx + 0.08, y + 0.73)
        box("Metal1", cx - 0.13, y + 0.545, cx + 0.495, y + 0.755)
        cut("Via1", cx + 0.35, y + 0.65)
    box("Metal2", LEFT_EDGE, y + 0.55, UNITS * UNIT_PITCH + 15.34 + 0.495, y + 0.75)
    left_links.append((gate, y + 0.65, 2))

    # Cascode drains come into the gap, onto one line on Metal2. IOUT's line
    # runs on Metal4 instead, clear of the VC bar and of the neighbouring
    # pairs' lines, and drops to Metal3 to pass the spines.
    cascodes = [cascode_of(lower), cascode_of(upper)]
    if not any(cascodes):
        return
    outputs = {cascode_groups[c[0]]["nets"][0] for c in cascodes if c}
    counts = {c[1] for c in cascodes if c}
    assert len(outputs) == 1 and len(counts) == 1, cascodes
    output, count = outputs.pop(), counts.pop()
    line = y + 0.61 if cascodes[0] else y + 0.69
    box("GatPoly", CASCODE_X + 0.34, bar[0], CASCODE_END + 0.6, bar[1])
    drains = [CASCODE_X + index * CASCODE_PITCH + 0.15 for index in range(1, count + 1, 2)]
    for x in drains:
        low = y + 0.4 if cascodes[0] else line - 0.105
        high = y + ROW_B if cascodes[1] else line + 0.105
        box("Metal1", x - 0.08, low, x + 0.08, high)
        box("Metal1", x - 0.145, line - 0.105, x + 0.145, line + 0.105)
        cut("Via1", x, line)
        if output == "IOUT":
            for metal in ("Metal2", "Metal3"):
                box(metal, x - 0.38, line - 0.1, x + 0.38, line + 0.1)
            for cuts in ("Via2", "Via3"):
                cut(cuts, x, line)
    if output == "IOUT":
        box("Metal4", drains[0] - 0.145, line - 0.1, drains[-1] + 0.145, line + 0.1)
        box("Metal3", drains[-1] - 0.145, line - 0.1, RIGHT_SPINE[output] + 0.145, line + 0.1)
    else:
        box("Metal2", drains[0] - 0.145, line - 0.1, drains[-1] + 0.145, line + 0.1)
        jog = drains[-1] - 1.19
        cut("Via2", jog, line)
        box("Metal3", jog - 0.145, line - 0.1, RIGHT_SPINE[output] + 0.145, line + 0.1)
    right_links.append((output, line, 3))

    # VC contact past the last cascode, out on Metal2 to its right spine
    vc = cascode_groups[[c for c in cascodes if c][0][0]]["nets"][1]
    box("Cont", CASCODE_END + 0.27, y + 0.57, CASCODE_END + 0.43, y + 0.73)
    box("Metal1", CASCODE_END + 0.22, y + 0.545, CASCODE_END + 0.995, y + 0.755)
    cut("Via1", CASCODE_END + 0.85, y + 0.65)
    box("Metal2", CASCODE_END + 0.705, y + 0.55, RIGHT_SPINE[vc] + 0.145, y + 0.75)
    right_links.append((vc, y + 0.65, 2))


def draw_outer(lower, upper, y_low, y_high, tap):
    """Source straps and their bus, or a tap, between one pair and the next."""
    low_nets = stripe_nets(lower) + ["VDD", "VDD"] if lower else None
    high_nets = stripe_nets(upper) + ["VDD", "VDD"] if upper else None
    xs = [stripe_x(i) for i in range(UNITS + 2)] + [RIGHT_DUMMY + 0.15, RIGHT_DUMMY + 30.53]
    centre = (y_low + y_high) / 2
    if tap:
        place("ntap1", {"w": f"{CASCODE_END + 0.2 - RAIL[0]:.3f}u", "l": "1u"}, RAIL[0], centre - 0.5)
    else:
        box("Metal1", RAIL[0], centre - 0.08, RIGHT_DUMMY + 30.61, centre + 0.08)
    for index, x in enumerate(xs):
        if low_nets is not None and low_nets[index] == "VDD":
            box("Metal1", x - 0.08, y_low, x + 0.08, centre)
        if high_nets is not None and high_nets[index] == "VDD":
            box("Metal1", x - 0.08, centre, x + 0.08, y_high)

    # VDD wall over the cascodes, between one pair's output line and the next
    if lower and upper and cascode_of(lower) and cascode_of(upper):
        if not tap:
            box("Metal1", RIGHT_DUMMY + 30.5, centre - 0.08, CASCODE_END, centre + 0.08)
        for metal in ("Metal2", "Metal3", "Metal4"):
            box(metal, CASCODE_X, centre - 0.1, CASCODE_END, centre + 0.1)
        for index in (1, 8, 15):
            x = CASCODE_X + index * CASCODE_PITCH + 1.34
            box("Metal1", x - 0.15, centre - 0.15, x + 0.15, centre + 0.15)
            for cuts in ("Via1", "Via2", "Via3"):
                cut(cuts, x, centre)


# right spines: the cascodes' outputs with IOUT last, then VC. IOUT is
# spaced 1.5 um or more from its neighbours to keep the ramp off VX and VC.
RIGHT_NETS = [cascode_groups[name]["nets"][0] for name in
              ("xmirror_xmc", "xmirror_xcc", "xmirror_xoc", "xmirror_xbc")]
RIGHT_NETS.append(cascode_groups["xmirror_xmc"]["nets"][1])
RIGHT_SPINE = {net: ARRAY_RIGHT + offset for net, offset in zip(RIGHT_NETS, (0.0, 0.5, 1.0, 2.5, 5.7))}


def draw_array(y0):
    """Draw the unit array with its bottom tap at y0; return the top of its top tap."""
    y = y0 + 1.0 + TAP_SPACE
    below = y0 + 0.5
    draw_outer(None, PAIRS[0][0], y0 - TAP_SPACE, y, True)
    left_links.append(("VDD", below, 1))
    for number, (lower, upper) in enumerate(PAIRS):
        seconds_low = draw_row(lower, y)
        seconds_high = draw_row(upper, y + ROW_B)
        draw_gap(lower, upper, y)
        tap = number in TAPS_AFTER or number == len(PAIRS) - 1
        following = y + PAIR_HEIGHT + (2 * TAP_SPACE + 1.0 if tap else OUTER)
        above = (y + PAIR_HEIGHT + following) / 2
        draw_outer(upper, PAIRS[number + 1][0] if number + 1 < len(PAIRS) else None, y + PAIR_HEIGHT, following, tap)
        if tap:
            left_links.append(("VDD", above, 1))
        for group in seconds_low:
            draw_second_group(group, y, below)
        for group in seconds_high:
            draw_second_group(group, y + ROW_B, above)
        below = above
        y = following
    top_edge = y - TAP_SPACE
    box("Metal1", RAIL[0], y0, RAIL[1], top_edge)
    box("NWell", RAIL[0] - 0.4, y0 - 0.4, CASCODE_END + 0.9, top_edge + 0.4)
    return top_edge


# ================================================================ other devices
# The remaining cascodes, the legs' switches and inverters and the V-to-I
# loop are placed in rows below the array, each row with a channel of
# Metal3 tracks above it. The OTA's input pair and its loads are
# interdigitated finger by finger (ABBA).

GAP        = 0.3
FINGER_MAX = 2.5
in_row = {}
for pair in PAIRS:
    for row in pair:
        if cascode_of(row):
            name, count = cascode_of(row)
            in_row[name] = in_row.get(name, 0) + count
placed = set(unit_groups)


def drawn(name, **changes):
    d = by_name[name]
    placed.add(name)
    params = dict(d["params"], **changes)
    if d["model"] in ("sg13_lv_pmos", "sg13_lv_nmos"):
        fingers = math.ceil(microns(params["w"]) / FINGER_MAX - 1e-6)
        params["ng"] = max(int(params.get("ng", 1)), fingers)
    return Drawn(d["model"], params, d["nets"], name)


def fingers(name):
    d = by_name[name]
    n = int(d["params"].get("ng", 1))
    w = microns(d["params"]["w"]) / n
    placed.add(name)
    return [Drawn(d["model"], {"w": f"{w:.3f}u", "l": d["params"]["l"], "ng": 1}, d["nets"], name)
            for _ in range(n)]


blocks = []
for name in ("xmirror_xmc", "xmirror_xbc", "xmirror_xcc", "xmirror_xoc"):
    rest = int(by_name[name]["params"]["ng"]) - in_row.get(name, 0)
    placed.add(name)
    if rest:
        blocks.append([drawn(name, w=f"{0.4 * rest:.1f}u", ng=rest)])
for bit in range(6, -1, -1):
    blocks.append([drawn(f"xmirror_{name}{bit}") for name in ("xip", "xin", "xs", "xd", "xc", "xe")])

# ABBA, with each pair of neighbouring fingers of one device drawn as one
for first, second in [("xvtoi_xi1", "xvtoi_xi2"), ("xvtoi_xl1", "xvtoi_xl2")]:
    n = int(by_name[first]["params"]["ng"])
    order = "".join("abba"[k % 4] for k in range(2 * n))
    block = []
    for run in re.findall(r"a+|b+", order):
        d = by_name[first if run[0] == "a" else second]
        w = microns(d["params"]["w"]) / n * len(run)
        block.append(Drawn(d["model"], {"w": f"{w:.3f}u", "l": d["params"]["l"], "ng": len(run)}, d["nets"], d["name"]))
    placed |= {first, second}
    blocks.append(block)

# rsil as serial segments of the kit's cell. Every joint adds two contact
# heads of rzspec/w (9 ohm), worth 1.311 um of body, so the segments are
# shortened to keep the schematic's resistance. LVS sums the bodies alone,
# which must stay within 1 % of the schematic's length, so the joints are
# held under 1 % of it too.
RSIL_PITCH = 0.8
JOINT = 1.311
RSIL_SEGMENTS = 93
passives = []
for d in devices:
    if d["model"] == "rsil":
        total = microns(d["params"]["l"])
        assert (RSIL_SEGMENTS - 1) * JOINT < 0.0095 * total
        length = (total - (RSIL_SEGMENTS - 1) * JOINT) / RSIL_SEGMENTS
        passives.append(drawn(d["name"], l=f"{round(length / 0.005) * 0.005:.3f}u", segments=RSIL_SEGMENTS))
for d in devices:
    if d["model"] == "rhigh":
        if microns(d["params"]["w"]) >= 2.0:
            passives.append(drawn(d["name"]))
        else:
            blocks.append([drawn(d["name"])])
capacitors = [d for d in devices if d["model"] == "cap_cmim"]
placed |= {d["name"] for d in capacitors}
blocks += [[drawn(d["name"])] for d in devices if d["name"] not in placed]

# ================================================================ floor plan
# Rows of devices below the array, the turned resistors in a column at the
# right of the array, and one channel above both for the column and the
# array's right spines. Rows below the column take the full width.

TRACK = 0.41
CLEARANCE = 2
SPINE_PITCH = 0.42
COLUMN_X = max(RIGHT_SPINE.values()) + 1.5
ROW_WIDTH = COLUMN_X - 3.0
column = pack(sorted(passives, key=lambda item: -item.width), [], max(item.width for item in passives) + GAP)
for item in passives:
    item.downward = True
column_height = sum(max(item.height for item in line) + 0.4 for line in column)
full_width = COLUMN_X + max(item.width for item in passives)


def array_height():
    height = 1.0 + 2 * TAP_SPACE
    for number in range(len(PAIRS)):
        tap = number in TAPS_AFTER or number == len(PAIRS) - 1
        height += PAIR_HEIGHT + (2 * TAP_SPACE + 1.0 if tap else OUTER)
    return height - 2 * TAP_SPACE


# spines for the array's and capacitors' nets and every net of more than one
# channel; a port in one channel alone is labelled on its track
capacitors = [by_name[name] for name in sorted(placed) if by_name[name]["model"] == "cap_cmim"]
array_nets = {d["nets"][0] for d in unit_groups.values()} | {"VX", "VDD"}
array_nets |= {net for d in capacitors for net in d["nets"]}
channels = []


def spine_order(rows, host, extra):
    """Left spines for the array's nets; any other net of more than one
    channel gets a short spine of its own at one of its stubs, where its
    tracks are shortest."""
    global top, spine_x
    spine_x = {net: LEFT_EDGE - 0.3 - SPINE_PITCH * k for k, net in enumerate(sorted(array_nets))}
    drawing, top = top, layout.create_cell("trial")
    draw_rows(rows, 0.0, host, extra)
    layout.delete_cell(top.cell_index())
    top = drawing
    found = []
    for _, stubs in channels:
        xs = {}
        for x, _, net, level in stubs:
            xs.setdefault(net, []).append(x)
        found.append(xs)
    channels.clear()
    reach = {}
    for xs in found:
        for net in xs:
            reach[net] = reach.get(net, 0) + 1
    taken = list(RIGHT_SPINE.values())
    for net in sorted((net for net in reach if reach[net] > 1 and net not in array_nets), key=lambda net: -reach[net]):
        spans = [xs[net] for xs in found if net in xs]
        candidates = sorted({x + step for xs in spans for x in xs for step in (0.0, -0.7, 0.7, -1.4, 1.4)
                             if all(abs(x + step - t) > 0.6 for t in taken)})
        cost = lambda c: sum(max(xs + [c]) - min(xs + [c]) for xs in spans)
        x = min(candidates, key=cost)
        spine_x[net] = x
        taken.append(x)
    return spine_x


QUIET = ("VG", "xvtoi_n1", "xvtoi_ncz")


def assign_tracks(stubs, base, upper=()):
    """Give a channel its tracks, one net to a track where their spans overlap.

    The nets in upper take tracks above all the others.
    """
    spans = {}
    for x, _, net, _ in stubs:
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    for net in spans:
        if net in spine_x:
            spans[net] = (min(spine_x[net], spans[net][0]), max(spine_x[net], spans[net][1]))
    # Switching nets take the lowest tracks, followed by VSS, IOUT with
    # empty tracks either side, and VDD. The supply tracks then separate
    # the ramp and the switches from the loop's nodes higher up.
    switching = {net for net in spans if net.startswith(("TRIM", "xmirror_tb")) or net in ("EN", "ENB")}
    guard = ("VSS",) + (None,) * CLEARANCE + ("IOUT",) + (None,) * CLEARANCE + ("VDD",) if "IOUT" in spans else ("VSS", "VDD")
    guard = [net for net in guard if net is None or net in spans]
    # The OTA's high-impedance nodes take tracks of their own with an empty
    # track on either side, above the shared ones.
    quiet = [None]
    for net in QUIET:
        if net in spans and net not in upper:
            quiet += [net, None]
    quiet = quiet if len(quiet) > 1 else []
    ends, track = [], {}
    zones = [switching - set(upper), guard, set(spans) - switching - set(guard) - set(upper) - set(quiet),
             quiet, set(upper) - set(guard) - set(quiet)]
    for zone in zones:
        first = len(ends)
        if zone is guard or zone is quiet:
            for net in zone:
                ends.append(None)
                if net:
                    track[net] = base + TRACK * (len(ends) - 1) + 0.2
            continue
        for net in sorted(zone, key=lambda net: spans[net]):
            left, right = spans[net]
            free = [k for k, end in enumerate(ends) if k >= first and end + 1.2 < left]
            k = free[0] if free else len(ends)
            if k == len(ends):
                ends.append(right)
            ends[k] = right
            track[net] = base + TRACK * k + 0.2
    channels.append((track, stubs))
    return base + TRACK * len(ends) + 0.2


def draw_rows(rows, y, host, extra):
    """Draw the rows from y up; the channel of row host also takes the extra stubs."""
    tops = []
    for number, row in enumerate(rows):
        x = 0.0
        stubs = list(extra) if number == host else []
        for item, following in zip(row, row[1:] + [None]):
            item.stubs = []
            item.draw(x, y)
            stubs += item.stubs
            x += item.width + GAP
            if following and item.well and following.well and item.well != following.well:
                x += 1.7
        own = {stub[2] for stub in stubs[len(extra) if number == host else 0:]}
        upper = {stub[2] for stub in extra} - own if number == host else ()
        y = assign_tracks(stubs, y + max(item.height for item in row), upper)
        tops.append(y)
    return tops


def draw_column(y):
    stubs = []
    for line in column:
        x = COLUMN_X
        for item in line:
            item.stubs = []
            item.draw(x, y)
            stubs += item.stubs
            x += item.width + GAP
        y += max(item.height for item in line) + 0.4
    return stubs


# The column's ends go down to the channel of a row below it, with the
# array's right spines that have a left spine too. Rows under that one run
# at full width. Every choice is tried in a scratch cell first, and of
# those within 2 um of the lowest, the one whose tracks of IOUT and the
# loop's nodes are shortest is drawn.
SEEDS = 24
SENSITIVE = ("IOUT", "VA", "VG", "VX", "xvtoi_n1", "xvtoi_vps")
drawing = top
top = layout.create_cell("trial")
column_stubs = draw_column(0.0)
layout.delete_cell(top.cell_index())
bridges = [(RIGHT_SPINE[net], None, net, 4) for net in RIGHT_NETS if net in array_nets
           or any(net in item.nets for block in blocks for item in block)]
trials = []
for wide in range(3):
    for seed in range(SEEDS):
        rows = pack_blocks(blocks, [full_width] * wide, ROW_WIDTH, seed)
        if len(rows) <= wide:
            continue
        spine_x = spine_order(rows, max(wide - 1, 0), column_stubs + bridges)
        top = layout.create_cell("trial")
        tops = draw_rows(rows, 0.0, max(wide - 1, 0), column_stubs + bridges)
        layout.delete_cell(top.cell_index())
        length = 0.0
        for _, stubs in channels:
            for sensitive in SENSITIVE:
                xs = [x for x, _, net, _ in stubs if net == sensitive]
                if xs:
                    xs.append(spine_x.get(sensitive, xs[0]))
                    length += max(xs) - min(xs)
        channels.clear()
        height = max(tops[-1] + 1.0 + array_height(), tops[max(wide - 1, 0)] + column_height)
        trials.append((height, length, wide, seed))
top = drawing
lowest = min(trial[0] for trial in trials)
_, _, wide, seed = min((trial for trial in trials if trial[0] < lowest + 2.0), key=lambda trial: trial[1])
rows = pack_blocks(blocks, [full_width] * wide, ROW_WIDTH, seed)
spine_x = spine_order(rows, max(wide - 1, 0), column_stubs + bridges)
tops = draw_rows(rows, 0.0, max(wide - 1, 0), column_stubs + bridges)
rows_top = tops[-1]

# unit array over the rows, the resistor column beside it, its ends put in
# place of the trial's
array_bottom = rows_top + 1.0
array_top = draw_array(array_bottom)
host = channels[max(wide - 1, 0)][1]
for stub in column_stubs:
    host.remove(stub)
host += draw_column(max(array_top - column_height, tops[max(wide - 1, 0)]))

# MIM capacitors over the array, side by side below its top, the smaller at
# the left, their plates brought out on Metal5 and TopMetal1 to the spines at
# the left. The straps run near each capacitor's bottom, which keeps the
# larger one's clear of the smaller one.
x = 20.0
for d in sorted(capacitors, key=lambda d: microns(d["params"]["w"])):
    first, second = d["nets"]
    side = microns(d["params"]["w"])
    cx, cy = x, array_top - side
    place("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"}, cx, cy)
    plate_y, bottom_y = cy + 3.5, cy + 2.0
    box("TopMetal1", spine_x[first] - 0.9, plate_y - 0.9, cx + 3.0, plate_y + 0.9)
    box("TopVia1", spine_x[first] - 0.21, plate_y - 0.21, spine_x[first] + 0.21, plate_y + 0.21)
    box("Metal5", spine_x[first] - 0.31, plate_y - 0.31, spine_x[first] + 0.31, plate_y + 0.31)
    cut("Via4", spine_x[first], plate_y)
    box("Metal5", spine_x[second] - 0.3, bottom_y - 0.5, cx, bottom_y + 0.5)
    cut("Via4", spine_x[second], bottom_y)
    left_links.append((first, plate_y, 4))
    left_links.append((second, bottom_y, 4))
    x = cx + side + 6.0

# ================================================================ channels and spines

spine_span = {}
right_span = {}


def extend(spans, net, y):
    low, high = spans.get(net, (y, y))
    spans[net] = (min(low, y), max(high, y))


for track, stubs in channels:
    runs = sorted((x, min(ys, track[net]), max(ys, track[net])) for x, ys, net, level in stubs if level < 4)
    for k, (x, low, high) in enumerate(runs):
        for other, other_low, other_high in runs[k + 1:]:
            if other - x >= 0.63:
                break
            assert other_low > high + 0.4 or low > other_high + 0.4, f"stubs cross at x={x:.2f}, y={low:.2f}"
    for x, ys, net, level in stubs:
        if level == 4:
            cut("Via3", x, track[net])
            extend(right_span, net, track[net])
            continue
        if level == 1:
            via(1, x, ys)
        box("Metal2", x - STUB / 2, ys, x + STUB / 2, track[net])
        box("Metal2", x - 0.15, track[net] - 0.15, x + 0.15, track[net] + 0.15)
        cut("Via2", x, track[net])
    for net in track:
        xs = [s[0] for s in stubs if s[2] == net]
        ends = xs + [spine_x[net]] if net in spine_x else xs
        middle = (min(ends) + max(ends)) / 2
        left, right = min(min(ends) - 0.15, middle - 0.4), max(max(ends) + 0.15, middle + 0.4)
        box("Metal3", left, track[net] - 0.1, right, track[net] + 0.1)
        if net in PORTS and net not in spine_x:
            top.shapes(layer["Metal3.text"]).insert(pya.DText(net, (min(xs) + max(xs)) / 2, track[net]))
        if net in spine_x:
            cut("Via3", spine_x[net], track[net])
            extend(spine_span, net, track[net])

# the array's lines onto their spines
for net, y, level in left_links:
    x = spine_x[net]
    if level == 4:
        extend(spine_span, net, y)
        continue
    if level == 1:
        via(1, RAIL[0] + 0.3, y)
        box("Metal2", x - 0.145, y - 0.1, RAIL[0] + 0.3, y + 0.1)
    if level <= 2:
        box("Metal2", x - 0.145, y - 0.1, LEFT_EDGE, y + 0.1)
        cut("Via2", x, y)
    box("Metal3", x - 0.38, y - 0.1, max(x + 0.38, LEFT_EDGE if level == 3 else x), y + 0.1)
    cut("Via3", x, y)
    extend(spine_span, net, y)
for net, y, level in right_links:
    x = RIGHT_SPINE[net]
    if level == 2:
        cut("Via2", x, y)
        box("Metal3", x - 0.1, y - 0.38, x + 0.1, y + 0.38)
    cut("Via3", x, y)
    extend(right_span, net, y)

labelled = set()
for spans, xs in ((spine_span, spine_x), (right_span, RIGHT_SPINE)):
    for net, (low, high) in spans.items():
        middle = (low + high) / 2
        low, high = min(low - 0.2, middle - 0.4), max(high + 0.2, middle + 0.4)
        box("Metal4", xs[net] - 0.1, low, xs[net] + 0.1, high)
        if net in PORTS and net not in labelled:
            top.shapes(layer["Metal4.text"]).insert(pya.DText(net, xs[net], middle))
            labelled.add(net)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"igen: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")
