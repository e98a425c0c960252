#------------------------------------------------------------------------------
# igen.py  current generator layout from the kit's device cells
#------------------------------------------------------------------------------
# Run by `make layout`: klayout -n sg13g2 -zz -r layout/igen.py
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "igen.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("igen")
library = pya.Library.library_by_name("SG13_dev")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "NWell": (31, 0), "TopMetal1": (126, 0),
    "Metal5": (67, 0), "Metal4.text": (50, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y):
    declaration = library.layout().pcell_declaration(pcell)
    cell = layout.add_pcell_variant(library, declaration.id(), params)
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))
    return layout.cell(cell)


def via(lower, x, y):
    """Via from Metal<lower> to Metal<lower+1>, with pads on both."""
    cut = {1: "Via1", 2: "Via2", 3: "Via3"}[lower]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (f"Metal{lower}", f"Metal{lower + 1}"):
        box(metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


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
    ports = cells[name]["ports"]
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
        if model in ("sg13_lv_pmos", "sg13_lv_nmos"):
            self.fingers = int(params.get("ng", 1))
            self.finger_w = microns(params["w"]) / self.fingers
            self.length = microns(params["l"])
            self.pitch = self.length + 0.38 if self.length > 0.13 else 0.51
            self.active = self.fingers * self.pitch + 0.3 if self.length > 0.13 else 0.81 + (self.fingers - 1) * 0.51
            self.width = self.active + 3.2
            self.height = TAP + 1.3 + self.finger_w + 1.65
        elif model in ("rhigh", "rsil"):
            self.width = self.resistor_width()
            self.height = self.resistor_height()
        elif model == "cap_cmim":
            self.side = microns(params["w"])
            self.width = self.side + 6.0
            self.height = self.side + 2.0

    def resistor_width(self):
        w = microns(self.params["w"])
        if self.model == "rsil":
            return self.segments * (w + 2.0) + 2.0
        return (int(self.params.get("b", 0)) + 1) * (w + 0.18) + 2.4

    def resistor_height(self):
        return microns(self.params["l"]) + 2.5

    def draw(self, x, y):
        """Draw with the lower left corner of the footprint at (x, y)."""
        if self.model in ("sg13_lv_pmos", "sg13_lv_nmos"):
            self.draw_mos(x + 1.2, y + TAP + 1.3)
        elif self.model in ("rhigh", "rsil"):
            self.draw_resistor(x + 1.0, y + 1.2)
        else:
            self.draw_cap(x + 3.0, y + 1.0)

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
        top_bus = bar + 0.65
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
        tap_cell = place("ntap1" if pmos else "ptap1",
                         {"w": f"{self.active + 1.0:.3f}u", "l": f"{TAP:.3f}u"}, x - 0.5, tap_y)
        if pmos:
            box("NWell", x - 0.9, tap_y - 0.4, x + self.active + 0.9, y + w + 0.45)
        if bulk == source:
            box("Metal1", sources[0] - 0.08, tap_y + 0.5, sources[0] + 0.08, y - 0.35)
        else:
            self.stubs.append((x + self.active + 1.5, tap_y + 0.5, bulk, 1))
            box("Metal1", x + self.active + 0.2, tap_y + 0.17, x + self.active + 1.69, tap_y + 0.83)

    def draw_resistor(self, x, y):
        first, second = self.nets[0], self.nets[1]
        w, l = microns(self.params["w"]), microns(self.params["l"])
        if self.model == "rsil":
            cell = place("rsil", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "NumberOfSegments": self.segments,
                                  "SegmentConnection": "Serial"}, x, y)
        else:
            cell = place("rhigh", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": int(self.params.get("b", 0))}, x, y)
        pads = [s.bbox() for s in cell.shapes(layout.layer(8, 0)).each()]
        dbu = layout.dbu
        left = min(p.left for p in pads)
        right = max(p.right for p in pads if p.width() < (w + 0.3) / dbu)
        ends = [min((p for p in pads if p.left == left), key=lambda p: p.bottom),
                min((p for p in pads if p.right == right), key=lambda p: p.bottom)]
        for pad, net in zip(ends, (first, second)):
            cx, cy = x + pad.center().x * dbu, y + pad.center().y * dbu
            self.stubs.append((cx, cy, net, 1))

    def draw_cap(self, x, y):
        first, second = self.nets
        side = self.side
        place("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"}, x, y)
        # bottom plate tab to the left, top plate tab to the right
        box("Metal5", x - 2.6, y, x, y + 1.2)
        place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1},
              x - 2.0, y + 0.6)
        box("TopMetal1", x + side - 1.0, y - 0.04, x + side + 3.0, y + side + 0.04)
        place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1},
              x + side + 1.8, y + side / 2)
        for metal in ("Metal3", "Metal4"):
            box(metal, x - 2.3, y + 0.3, x - 1.7, y + 0.9)
            box(metal, x + side + 1.5, y + side / 2 - 0.3, x + side + 2.1, y + side / 2 + 0.3)
        self.stubs.append((x + side + 1.8, y + side / 2, first, 2))
        self.stubs.append((x - 2.0, y + 0.6, second, 2))


# ---------------------------------------------------------------- mirror array
# Units (0.4u/30u) of master, base, legs and bias legs, in rows of 16
# fingers between dummies. Rows of one group alternate about the array's
# centre; the remainders share three mixed rows in the middle.

UNITS_PER_ROW = 16
mirror = [d for d in devices if d["name"].startswith("xmirror_") and d["model"] == "sg13_lv_pmos"]
unit_groups = {d["name"]: d for d in mirror if d["params"]["l"] == "30u"}
cascode_groups = {d["name"]: d for d in mirror if d["params"]["l"] == "2u"}
count = {name: int(d["params"]["ng"]) for name, d in unit_groups.items()}
full_rows = {name: n // UNITS_PER_ROW for name, n in count.items()}
remainder = {name: n % UNITS_PER_ROW for name, n in count.items() if n % UNITS_PER_ROW}


def spread(groups):
    """Order rows so that each group's rows are spread evenly."""
    total = sum(groups.values())
    slots = []
    for name, n in groups.items():
        slots += [((k + 0.5) / n, name) for k in range(n)]
    return [name for _, name in sorted(slots)][:total]


lower, upper, centre = {}, {}, []
for name, n in full_rows.items():
    lower[name], upper[name] = n // 2, n // 2
    if n % 2:
        centre.append(name)
mixed = [[], [], []]
for name in sorted(remainder, key=lambda name: -remainder[name]):
    n = remainder[name]
    if n > 4:
        mixed[0].append((name, n // 2))
        mixed[2].insert(0, (name, n // 2))
        if n % 2:
            mixed[1].append((name, 1))
    else:
        mixed[1].append((name, n))
for row in mixed:
    gap = UNITS_PER_ROW - sum(n for _, n in row)
    if gap:
        row.insert(0, ("dummy", gap - gap // 2))
        row.append(("dummy", gap // 2))

unit_rows = [[("dummy", UNITS_PER_ROW)]]
unit_rows += [[(name, UNITS_PER_ROW)] for name in reversed(spread(lower))]
unit_rows += [[(name, UNITS_PER_ROW)] for name in centre[0::2]]
unit_rows += mixed
unit_rows += [[(name, UNITS_PER_ROW)] for name in centre[1::2]]
unit_rows += [[(name, UNITS_PER_ROW)] for name in spread(upper)]
unit_rows += [[("dummy", UNITS_PER_ROW)]]
assert all(sum(n for _, n in row) == UNITS_PER_ROW for row in unit_rows), unit_rows
assert sum(n for row in unit_rows for name, n in row if name != "dummy") == sum(count.values())


def unit_piece(name, n):
    if name == "dummy":
        nets = ["VDD", "VDD", "VDD", "VDD"]
    else:
        nets = unit_groups[name]["nets"]
    return Drawn("sg13_lv_pmos", {"w": f"{0.4 * n:.1f}u", "l": "30u", "ng": n}, nets, name)


rows = []
for row in unit_rows:
    pieces = [unit_piece("dummy", 1)] + [unit_piece(name, n) for name, n in row] + [unit_piece("dummy", 1)]
    rows.append(pieces)

# cascodes, in pieces of at most 192 fingers, packed into rows
# Each binary leg's cascode sits beside its steering switches and its
# inverter in a row of its own, because the switched drain node loads the
# ramp whenever the leg is on. The bias legs' and the base leg's cascodes
# come first in the next rows, so that IBO, IBC and IOUT stay short.
ROW_WIDTH = 520.0
FIRST = ["xmirror_xoc", "xmirror_xcc", "xmirror_xbc"]
legs_row = []
for bit in range(6, -1, -1):
    for name in (f"xmirror_xip{bit}", f"xmirror_xin{bit}", f"xmirror_xd{bit}", f"xmirror_xs{bit}"):
        legs_row.append(Drawn(by_name[name]["model"], by_name[name]["params"], by_name[name]["nets"], name))
    cascode = cascode_groups[f"xmirror_xc{bit}"]
    legs_row.append(Drawn("sg13_lv_pmos", cascode["params"], cascode["nets"], cascode["name"]))
pieces = []
for name, d in sorted(cascode_groups.items(), key=lambda item: (item[0] not in FIRST, FIRST.index(item[0])
                      if item[0] in FIRST else 0, -int(item[1]["params"]["ng"]))):
    if any(item.label == name for item in legs_row):
        continue
    n = int(d["params"]["ng"])
    while n:
        take = min(n, 192)
        pieces.append(Drawn("sg13_lv_pmos", {"w": f"{0.4 * take:.1f}u", "l": "2u", "ng": take}, d["nets"], name))
        n -= take


def pack(items):
    packed, row, used = [], [], 0.0
    for item in items:
        if row and used + item.width > ROW_WIDTH:
            packed.append(row)
            row, used = [], 0.0
        row.append(item)
        used += item.width + 1.0
    if row:
        packed.append(row)
    return packed


rows = [legs_row] + pack(pieces) + rows

# ---------------------------------------------------------------- V-to-I loop and logic
# The OTA's input pair and its loads are interdigitated finger by finger
# (ABBA); the rest is placed device by device.

placed = set(unit_groups) | set(cascode_groups) | {item.label for item in legs_row}
interdigitated = [("xvtoi_xi1", "xvtoi_xi2"), ("xvtoi_xl1", "xvtoi_xl2")]


def fingers(name):
    d = by_name[name]
    n = int(d["params"].get("ng", 1))
    w = microns(d["params"]["w"]) / n
    return [Drawn(d["model"], {"w": f"{w:.3f}u", "l": d["params"]["l"], "ng": 1}, d["nets"], name)
            for _ in range(n)]


loop_rows = []
for first, second in interdigitated:
    a, b = fingers(first), fingers(second)
    order = []
    while a or b:
        order += [a.pop()] if a else []
        order += [b.pop()] if b else []
        order += [b.pop()] if b else []
        order += [a.pop()] if a else []
    loop_rows.append(order)
    placed |= {first, second}

# rsil as serial segments of the kit's cell. Every joint adds two contact
# heads of rzspec/w (9 ohm), worth 1.311 um of body, so the segments are
# shortened to keep the schematic's resistance.
SEGMENTS = 80
JOINT = 1.311
passives = []
for d in devices:
    if d["model"] == "rsil":
        length = (microns(d["params"]["l"]) - (SEGMENTS - 1) * JOINT) / SEGMENTS
        passives.append(Drawn("rsil", {"w": d["params"]["w"], "l": f"{round(length / 0.005) * 0.005:.3f}u",
                                       "segments": SEGMENTS}, d["nets"], d["name"]))
        placed.add(d["name"])
for d in devices:
    if d["model"] in ("rhigh", "cap_cmim") and d["name"] not in placed:
        passives.append(Drawn(d["model"], d["params"], d["nets"], d["name"]))
        placed.add(d["name"])

others = [Drawn(d["model"], d["params"], d["nets"], d["name"]) for d in devices if d["name"] not in placed]
rows = pack(passives) + loop_rows + pack(others) + rows

# ---------------------------------------------------------------- rows and channels
# Each row has a channel above it with one Metal3 track for every net that
# the row touches. Nets that reach more than one channel, and the ports,
# have a Metal4 spine at the left of the rows.

GAP = 1.0
PITCH = 0.8
channels = []
y = 0.0
for row in rows:
    x = 0.0
    stubs = []
    for item in row:
        item.draw(x, y)
        stubs += item.stubs
        x += item.width + GAP
    height = max(item.height for item in row)
    base = y + height + 0.6
    channels.append((base, stubs))
    y = base + len({s[2] for s in stubs}) * PITCH + 0.6

reach = {}
for base, stubs in channels:
    for net in {s[2] for s in stubs}:
        reach[net] = reach.get(net, 0) + 1
spined = sorted(net for net in reach if reach[net] > 1 or net in PORTS)
spine_x = {net: -2.0 - PITCH * k for k, net in enumerate(spined)}
spine_span = {}

# Nets local to a row take the tracks nearest to it, so that their stubs
# stay short.
for base, stubs in channels:
    nets = sorted({s[2] for s in stubs}, key=lambda net: (net in spine_x, min(s[0] for s in stubs if s[2] == net)))
    track = {net: base + PITCH * k + 0.15 for k, net in enumerate(nets)}
    xs = sorted(s[0] for s in stubs)
    for a, b in zip(xs, xs[1:]):
        assert b - a >= 0.63, f"stubs too close at x={a:.2f} in row at y={base:.2f}: {[s for s in stubs if abs(s[0] - a) < 2]}"
    for x, ys, net, level in stubs:
        if level == 1:
            via(1, x, ys)
        box("Metal2", x - STUB / 2, ys, x + STUB / 2, track[net])
        via(2, x, track[net])
    for net in nets:
        xs = [s[0] for s in stubs if s[2] == net]
        left = spine_x[net] if net in spine_x else min(xs)
        box("Metal3", left - 0.19, track[net] - 0.15, max(xs) + 0.19, track[net] + 0.15)
        if net in spine_x:
            via(3, spine_x[net], track[net])
            low, high = spine_span.get(net, (track[net], track[net]))
            spine_span[net] = (min(low, track[net]), max(high, track[net]))

for net, (low, high) in spine_span.items():
    box("Metal4", spine_x[net] - 0.15, low - 0.19, spine_x[net] + 0.15, high + 0.19)
    if net in PORTS:
        top.shapes(layer["Metal4.text"]).insert(pya.DText(net, spine_x[net], (low + high) / 2))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
area = top.dbbox().width() * top.dbbox().height()
print(f"igen: {len(rows)} rows, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {area:.0f} um2")
