import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import pya  # noqa: F401  (the kit's PCell library imports it)
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "preamp_core.spice")
TOP = "preamp_core"
PORTS = "ina inb outp outn d1 d2 tail vgs vcm gain1 gain0 init avdd vss vfp".split()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL, PIN = 25, 2

# UNIT ARRAY
PITCH = 13.35            # 12.75 um Metal5 plate and 0.6 um gap (M5.f)
PLATE = 12.75
RING_ROWS, RING_COLS = 18, 16
SIDES = "ABBAABBAABBAABBA"  # active rows, bottom up
STRIP_SLOTS = {"vss": 1.2, "main": 2.8, 1: 4.4, 2: 6.0, 3: 7.6}

# WIRING
WIRE = 0.32              # Metal2 to Metal4 stubs, tracks and risers
TRACK = 0.6              # track and riser pitch
PAD = 0.30               # Metal1 landing for Via1
VIA = 0.19
SENSITIVE = {"sa", "sb", "la", "lb"}   # summing nodes and the legs' ends beside them
FEEDBACK = re.compile(r"^(pa\d|pb\d|outn|outp)$")


def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, size=0.4):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, db.DTrans(grid(x), grid(y))))
        self.top.shapes(self.layout.layer(number, PIN)).insert(
            db.DBox(grid(x - size / 2), grid(y - size / 2), grid(x + size / 2), grid(y + size / 2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise RuntimeError(f"no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))

    def shapes_of(self, cell, layer):
        found = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.append(shape.dpolygon.transformed(iterator.dtrans()).bbox())
            iterator.next()
        return found


# SCHEMATIC

def parse_value(text):
    text = text.strip("{}")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_schematic():
    subcircuits, current = {}, None
    for raw in open(SCHEMATIC):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=") for w in words[2:] if "=" in w)
            current = subcircuits[words[1]] = {"ports": ports, "params": params, "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None, params=None):
    """Kit devices of a subcircuit, each copy of m drawn apart: [(name, model, [nets], {param: value})]."""
    body = subcircuits[name]
    nets = nets or {}
    params = dict(body["params"], **(params or {}))
    devices = []
    for words in body["lines"]:
        values = {k: v for k, v in (w.split("=") for w in words if "=" in w)}
        terminals = [w for w in words[1:] if "=" not in w]
        model = terminals.pop()
        local = [nets.get(t, prefix + t) for t in terminals]
        values = {k: params.get(v.strip("{}"), v) for k, v in values.items()}
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], local))
            devices += flatten(subcircuits, model, prefix + words[0] + "/", inner, values)
            continue
        copies = int(parse_value(values.pop("m", "1")))
        for copy in range(copies):
            suffix = f"#{copy}" if copies > 1 else ""
            devices.append((prefix + words[0] + suffix, model, local, values))
    return devices


# DEVICES

class Item:
    """One drawn device or tie: pins [(net, x, y, up)] and extents, all relative to its origin."""

    def __init__(self, kind, name, cell, width, well=None):
        self.kind, self.name, self.cell, self.width, self.well = kind, name, cell, width, well
        self.pins, self.extras = [], []
        self.x = 0.0
        self.low, self.high = 0.0, 0.0


def mos_item(drawing, name, model, nets, values):
    drain, gate, source, bulk = nets
    kind = "pmos" if "pmos" in model else "nmos"
    w, l, ng = parse_value(values["w"]), parse_value(values["l"]), int(values.get("ng", "1"))
    cell = drawing.pcell("pmosHV" if kind == "pmos" else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    active = drawing.shapes_of(cell, "Activ")
    width = max(b.right for b in active)
    finger = max(b.top for b in active)
    poly = sorted((b for b in drawing.shapes_of(cell, "GatPoly") if b.height() > finger), key=lambda b: b.left)
    strips = sorted((b for b in drawing.shapes_of(cell, "Metal1") if b.height() >= finger - 1e-3),
                    key=lambda b: b.left)
    item = Item(kind, name, cell, width, bulk if kind == "pmos" else None)
    item.l, item.finger = l, finger
    for number, strip in enumerate(strips):
        net = source if number % 2 == 0 else drain
        item.pins.append((net, strip.center().x, min(0.15, finger / 2), False))

    # Gate bar above the fingers, contacts over each finger
    bar = (finger + 0.18, finger + 0.58)
    item.extras.append(("GatPoly", poly[0].left, bar[0], poly[-1].right, bar[1]))
    item.extras.append(("Metal1", poly[0].left, finger + 0.25, poly[-1].right, finger + 0.51))
    middle = poly[len(poly) // 2].center().x
    for finger_poly in poly:
        centre = finger_poly.center().x
        count = max(1, min(4, int((finger_poly.width() - 0.14) / 0.36)))
        for k in range(count):
            cx = centre + (k - (count - 1) / 2) * 0.36
            item.extras.append(("Cont", cx - 0.08, finger + 0.30, cx + 0.08, finger + 0.46))
    item.pins.append((gate, middle, finger + 0.38, True))
    item.low, item.high = -0.4, finger + 0.58
    return item


def ntap_item(drawing, net):
    item = Item("ntap", "ntap", drawing.pcell("ntap1", w="1u", l="1u"), 1.0, net)
    item.pins.append((net, 0.5, 0.5, False))
    item.high = 1.0
    return item


def ptap_item(drawing):
    item = Item("ptap", "ptap", drawing.pcell("ptap1", w="0.78u", l="0.78u"), 0.78)
    item.pins.append(("vss", 0.39, 0.39, False))
    item.high = 0.78
    return item


def rppd_item(drawing, name, nets, values):
    w, l = parse_value(values["w"]), parse_value(values["l"])
    item = Item("rppd", name, drawing.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0"), w)
    item.offset = 0.43  # puts the lower contact's Metal1 on the row's baseline
    item.pins.append((nets[0], w / 2, 0.15, False))
    item.pins.append((nets[1], w / 2, l + 0.43 + 0.43 - 0.15, True))
    item.low, item.high = -0.2, l + 0.86
    return item


# ROWS

class Row:
    def __init__(self, name):
        self.name = name
        self.items = []
        self.width = 0.0


def block_items(drawing, kind, devices, well=None, pair=False):
    """A run of devices of one type and one well with its ties."""
    items = []
    since_tie = 0
    for number, device in enumerate(devices):
        name, model, nets, values = device
        if model == "rppd":
            items.append(rppd_item(drawing, name, nets, values))
            continue
        mos = mos_item(drawing, name, model, nets, values)
        items.append(mos)
        since_tie += 1
        last = number == len(devices) - 1
        if kind == "pmos" and pair:
            # Ties under and above each finger keep every point of the pair within LU.a
            mos.ties = []
            pitch = mos.l + 0.38
            for finger in range(0, round((mos.width - 0.3) / pitch)):
                cx = 0.15 + pitch * (finger + 0.5)
                mos.ties.append((cx - 0.5, -1.75, False))
                if abs(cx - mos.pins[-1][1]) > 2:
                    mos.ties.append((cx - 0.5, mos.finger + 0.95, True))
            mos.low, mos.high = -1.75, mos.finger + 1.95
        elif kind == "pmos" and mos.l >= 4:
            # Long devices reach 20 um from a tie at one end, so theirs sits under the middle
            mos.ties = [(mos.width / 2 - 0.5, -1.75, False)]
            mos.low = -1.75
        elif kind == "pmos" and (since_tie == 3 or last or long_next(devices, number)):
            items.append(ntap_item(drawing, well))
            since_tie = 0
        elif kind == "nmos" and (since_tie == 3 or last):
            items.append(ptap_item(drawing))
            since_tie = 0
    for item in items:
        item.block_kind = kind
        item.block_well = well
    return items


def long_next(devices, number):
    return parse_value(devices[number + 1][3]["l"]) >= 4


def gap(left, right):
    if "rppd" in (left.block_kind, right.block_kind):
        return 2.0
    if left.block_kind == right.block_kind == "pmos":
        return 0.7 if left.block_well == right.block_well else 3.2
    if left.block_kind == right.block_kind == "nmos":
        return 0.7
    return 1.8


def build_rows(drawing, blocks, width):
    rows, row, cursor = [], Row("row0"), 0.0
    for block in blocks:
        span = sum(item.width for item in block) + sum(gap(a, b) for a, b in zip(block, block[1:]))
        lead = gap(row.items[-1], block[0]) if row.items else 0.0
        if row.items and cursor + lead + span > width:
            rows.append(row)
            row, cursor, lead = Row(f"row{len(rows)}"), 0.0, 0.0
        cursor += lead
        previous = None
        for item in block:
            if previous is not None:
                cursor += gap(previous, item)
            item.x = cursor
            row.items.append(item)
            cursor += item.width
            previous = item
        row.width = cursor
    rows.append(row)
    return rows


def mirrored(left_rows, right_rows, width):
    """Side B's rows, built like side A's, as the mirror image of side A's about the row's centre."""
    for left_row, right_row in zip(left_rows, right_rows):
        for a, b in zip(left_row.items, right_row.items):
            b.x = width - a.x - a.width
            b.mirrored = True
        left_row.items += right_row.items
    return left_rows


# CAPACITOR ARRAY

def unit_roles():
    """Bottom-plate role of every unit in the ring grid: 'dummy', 'ca', or a CB group 1 to 3; and its side."""
    active = {}
    cb_a = {(7, 7): 1, (8, 6): 2, (7, 6): 3, (8, 7): 3, (7, 8): 3}
    spares_a = [(0, 0), (15, 13), (3, 0), (12, 13), (4, 13), (11, 0), (8, 0)]
    for r, side in enumerate(SIDES):
        for c in range(14):
            active[r, c] = (side, "ca")
    for (r, c), group in cb_a.items():
        active[r, c] = ("A", group)
        active[r ^ 1, 13 - c] = ("B", group)
    for r, c in spares_a:
        active[r, c] = ("A", "dummy")
        active[r ^ 1, 13 - c] = ("B", "dummy")
    roles = {}
    for row in range(RING_ROWS):
        for col in range(RING_COLS):
            inner = (row - 1, col - 1)
            if inner in active:
                roles[row, col] = active[inner]
            else:
                roles[row, col] = (SIDES[row - 1] if 0 < row < RING_ROWS - 1 else None, "dummy")
    return roles


def bottom_net(side, role):
    if role == "dummy":
        return "vss"
    if role == "ca":
        return "ina" if side == "A" else "inb"
    return ("pa" if side == "A" else "pb") + str(role)


def draw_array(drawing):
    """The CA and CB units of both sides with their dummy ring; returns the array's terminals."""
    width = RING_COLS * PITCH - (PITCH - PLATE)
    height = RING_ROWS * PITCH - (PITCH - PLATE)
    roles = unit_roles()
    unit = drawing.pcell("cmim", w="11.55u", l="11.55u")
    for (row, col), (side, role) in roles.items():
        drawing.place(unit, col * PITCH + 0.6, row * PITCH + 0.6)

    # Bus positions, measured outward from the array's left edge and mirrored on the right
    m3 = {"main": 1.2, 3: 2.4, 2: 3.6, 1: 4.8, "vss": 6.0}
    top_bus, vss_bus = 9.0, 13.8

    def outward(side, distance):
        return -distance if side == "A" else width + distance

    # TOP PLATES
    for row in range(RING_ROWS):
        y = row * PITCH + PLATE / 2
        units = [(col, roles[row, col]) for col in range(RING_COLS)]
        active = [col for col, (side, role) in units if role != "dummy"]
        side = units[1][1][0]
        for col, (_, role) in units:
            cx = col * PITCH + PLATE / 2
            drawing.square("TopVia2", cx, y + (2.5 if role != "dummy" else -2.5), 0.9)
        if active:
            if side == "A":
                drawing.box("TopMetal2", -top_bus - 1.0, y + 1.3, active[-1] * PITCH + PLATE / 2 + 1.5, y + 3.7)
            else:
                drawing.box("TopMetal2", active[0] * PITCH + PLATE / 2 - 1.5, y + 1.3, width + top_bus + 1.0, y + 3.7)
            drawing.square("TopVia2", outward(side, top_bus), y + 2.5, 0.9)
            left = [col for col in range(RING_COLS) if col < active[0]]
            right = [col for col in range(RING_COLS) if col > active[-1]]
            drawing.box("TopMetal2", -vss_bus, y - 3.7, left[-1] * PITCH + PLATE / 2 + 1.5, y - 1.3)
            drawing.box("TopMetal2", right[0] * PITCH + PLATE / 2 - 1.5, y - 3.7, width + vss_bus, y - 1.3)
        else:
            drawing.box("TopMetal2", -vss_bus, y - 3.7, width + vss_bus, y - 1.3)
    for side in "AB":
        x = outward(side, top_bus)
        drawing.box("TopMetal1", x - 1.0, -5.0, x + 1.0, height - PLATE / 2 + 3.7)
        x = outward(side, vss_bus)
        drawing.box("TopMetal2", x - 1.2, -4.3, x + 1.2, height - PLATE / 2 - 1.3)

    # BOTTOM PLATES
    for row in range(RING_ROWS):
        y0 = row * PITCH
        runs = {}
        for col in range(RING_COLS):
            side, role = roles[row, col]
            net = bottom_net(side, role)
            if role == "dummy":
                exit_side = "A" if col < RING_COLS / 2 else "B"
                slot = STRIP_SLOTS["vss"]
            else:
                exit_side = side
                slot = STRIP_SLOTS["main" if role == "ca" else role]
            key = (net, exit_side, slot)
            runs.setdefault(key, []).append(col)
            cx = col * PITCH + PLATE / 2
            for dx in (-0.3, 0.3):
                drawing.square("Via4", cx + dx, y0 + slot, VIA)
        for (net, exit_side, slot), cols in runs.items():
            role = "vss" if net == "vss" else ("main" if net in ("ina", "inb") else int(net[-1]))
            bus = outward(exit_side, m3[role])
            far = (max(cols) if exit_side == "A" else min(cols)) * PITCH + PLATE / 2
            far += 0.6 if exit_side == "A" else -0.6
            bus_end = bus - 0.4 if exit_side == "A" else bus + 0.4
            drawing.box("Metal4", bus_end, y0 + slot - 0.4, far, y0 + slot + 0.4)
            drawing.square("Via3", bus, y0 + slot, VIA)

    terminals = {}
    for side in "AB":
        prefix = "pa" if side == "A" else "pb"
        for role, distance in m3.items():
            x = outward(side, distance)
            bottom = -7.0 if role == "vss" else -2.0
            drawing.box("Metal3", x - 0.2, bottom - 0.2, x + 0.2, height - 0.2)
            if role in (1, 2, 3):
                drawing.square("Via3", x, bottom, VIA)
                drawing.box("Metal4", x - 0.3, bottom - 0.3, x + 0.3, bottom + 0.3)
                terminals[f"{prefix}{role}"] = [(x, bottom)]
        net = "ina" if side == "A" else "inb"
        drawing.label("Metal3", net, outward(side, m3["main"]), height / 2)

        # Summing node stack: TopMetal1 bus down to a Metal4 riser
        x = outward(side, top_bus)
        drawing.square("TopVia1", x, -4.0, 0.42)
        drawing.square("Metal5", x, -4.0, 1.0)
        drawing.square("Via4", x, -4.0, VIA)
        drawing.square("Metal4", x, -4.0, 0.6)
        terminals["sa" if side == "A" else "sb"] = [(x, -4.0)]

        # Dummy plates: TopMetal2 bus down to Metal4, joined by Metal3 to the bottom-plate bus
        x = outward(side, vss_bus)
        drawing.square("TopVia2", x, -3.3, 0.9)
        drawing.square("TopMetal1", x, -3.3, 2.0)
        drawing.square("TopVia1", x, -3.3, 0.42)
        drawing.square("Metal5", x, -3.3, 1.0)
        drawing.square("Via4", x, -3.3, VIA)
        drawing.square("Metal4", x, -3.3, 0.6)
        inner = outward(side, m3["vss"])
        drawing.box("Metal3", min(inner, x) - 0.2, -7.2, max(inner, x) + 0.2, -6.8)
        drawing.square("Via3", x, -7.0, VIA)
        drawing.box("Metal4", x - 0.3, -7.3, x + 0.3, -3.0)
        terminals.setdefault("vss", []).append((x, -3.3))

        # A second vss riser from the jog screens the feedback risers from the summing node's
        drawing.square("Via3", inner, -7.0, VIA)
        drawing.box("Metal4", inner - 0.3, -7.3, inner + 0.3, -6.7)
        terminals["vss"].append((inner, -7.0))
    return width, height, terminals


# ROUTING

def mirror(net):
    """The other side's net, or None for a net that both sides share."""
    pairs = {"sa": "sb", "ina": "inb", "outn": "outp", "la": "lb", "d1": "d2"}
    pairs |= {b: a for a, b in pairs.items()}
    if net in pairs:
        return pairs[net]
    if re.fullmatch(r"p[ab]\d", net):
        return net.replace("pa", "pb") if net[1] == "a" else net.replace("pb", "pa")
    if net.startswith("Xleg"):
        return net.replace("Xlega", "Xlegb") if net[4] == "a" else net.replace("Xlegb", "Xlega")
    return None


def side_of(net):
    if mirror(net) is None:
        return None
    return "A" if net in ("sa", "ina", "outn", "la", "d1") or net.startswith(("pa", "Xlega")) else "B"


class Channel:
    """Tracks of one channel. A net and its mirror share one track where each stays in its own half."""

    def __init__(self, name, top):
        self.name, self.top = name, top
        self.pins = {}      # net: [x]
        self.order = []
        self.y = {}

    def add(self, net, x):
        self.pins.setdefault(net, []).append(x)

    def arrange(self, centre):
        keys = {}
        for net in self.pins:
            other = mirror(net)
            key = net
            if other in self.pins and self.halved(net, centre) and self.halved(other, centre):
                key = net if side_of(net) == "A" else other
            keys.setdefault(key, []).append(net)
        # Shields: vss after the summing nodes, avdd before the feedback plates
        sensitive = any(n in SENSITIVE for n in self.pins)
        feedback = any(FEEDBACK.match(n) for n in self.pins)
        for net, wanted in (("vss", sensitive), ("avdd", feedback and len(keys) > 1)):
            if wanted and net not in keys:
                self.pins[net] = []
                keys[net] = [net]

        def rank(key):
            nets = keys[key]
            if any(n in SENSITIVE for n in nets):
                return (0, key)
            if key == "vss" and sensitive:
                return (1, key)
            if any(FEEDBACK.match(n) for n in nets):
                return (4, key)
            if key == "avdd" and feedback:
                return (3, key)
            return (2, key)

        self.order = [net for key in sorted(keys, key=rank) for net in keys[key]]
        for number, key in enumerate(sorted(keys, key=rank)):
            for net in keys[key]:
                self.y[net] = self.top - 0.5 - number * TRACK
        return self.top - 0.5 - (len(keys) - 1) * TRACK - 0.5 if keys else self.top - 1.0

    def halved(self, net, centre):
        xs = self.pins[net]
        return all(x < centre - 0.6 for x in xs) if side_of(net) == "A" else all(x > centre + 0.6 for x in xs)


def draw_stub(drawing, x, y_pad, y_track):
    drawing.square("Metal1", x, y_pad, PAD)
    drawing.square("Via1", x, y_pad, VIA)
    low, high = sorted((y_pad, y_track))
    drawing.box("Metal2", x - WIRE / 2, low - 0.16, x + WIRE / 2, high + 0.16)
    drawing.square("Via2", x, y_track, VIA)


def flip(item, x):
    """An x inside an item, with the item mirrored where it belongs to side B."""
    return item.width - x if getattr(item, "mirrored", False) else x


def draw_rows(drawing, rows, x_start, y_top, centre):
    """Places every row under y_top and draws its stubs; returns the channels."""
    channels = []
    y = y_top
    for row in rows:
        above = Channel(row.name + ".gate", y)
        below = Channel(row.name + ".source", 0)
        pins = []
        for item in row.items:
            base = x_start + item.x
            for net, px, py, up in item.pins:
                pins.append((net, base + flip(item, px), py, up))
            for tx, ty, up in getattr(item, "ties", []):
                pins.append((item.well, base + flip(item, tx + 0.5), ty + 0.5, up))
        for net, px, py, up in pins:
            (above if up else below).add(net, px)
        bottom_of_gate = above.arrange(centre)
        high = max(item.high for item in row.items)
        low = min(item.low for item in row.items)
        baseline = bottom_of_gate - 0.8 - high
        below.top = baseline + low - 0.8
        y = below.arrange(centre) - 1.0
        row.baseline = baseline
        channels += [above, below]

        xs = sorted((px, up) for _, px, _, up in pins)
        for (xa, ua), (xb, ub) in zip(xs, xs[1:]):
            if ua == ub and xb - xa < WIRE + 0.21:
                raise RuntimeError(f"stubs {xa:.2f} and {xb:.2f} collide in {row.name}")
        for net, px, py, up in pins:
            draw_stub(drawing, px, baseline + py, (above if up else below).y[net])

        # Devices, ties, wells and thick oxide
        for item in row.items:
            base = x_start + item.x
            offset = baseline + getattr(item, "offset", 0.0)
            if getattr(item, "mirrored", False):
                drawing.top.insert(db.DCellInstArray(item.cell.cell_index(),
                                                     db.DTrans(db.DTrans.M90, grid(base + item.width), grid(offset))))
            else:
                drawing.place(item.cell, base, offset)
            for layer, x0, y0, x1, y1 in item.extras:
                drawing.box(layer, base + flip(item, x0), baseline + y0, base + flip(item, x1), baseline + y1)
            for tx, ty, up in getattr(item, "ties", []):
                drawing.place(ntap_cell(drawing), base + flip(item, tx + 0.5) - 0.5, baseline + ty)
        wells = {}
        for item in row.items:
            if item.block_kind != "pmos":
                continue
            base = x_start + item.x
            low_item = min([item.low] + [ty for _, ty, _ in getattr(item, "ties", [])]) if item.kind != "ntap" else 0.0
            high_item = item.finger if item.kind == "pmos" else 1.0
            high_item = max([high_item] + [ty + 1.0 for _, ty, _ in getattr(item, "ties", [])])
            key = (item.block_well, id(item.block))
            box = wells.get(key)
            extent = (base, min(low_item, 0.0), base + item.width, high_item)
            wells[key] = extent if box is None else (min(box[0], extent[0]), min(box[1], extent[1]),
                                                     max(box[2], extent[2]), max(box[3], extent[3]))
        for x0, y0, x1, y1 in wells.values():
            drawing.box("NWell", x0 - 0.62, baseline + y0 - 0.62, x1 + 0.62, baseline + y1 + 0.62)
        x0 = x_start + min(item.x for item in row.items)
        x1 = x_start + max(item.x + item.width for item in row.items)
        drawing.box("ThickGateOx", x0 - 0.8, baseline + low - 0.8, x1 + 0.8, baseline + high + 0.6)
    return channels, y


def ntap_cell(drawing):
    return drawing.pcell("ntap1", w="1u", l="1u")


def draw_routes(drawing, channels, terminals, centre):
    """Metal4 risers join a net's tracks; side B's risers mirror side A's, shared nets get one on each side."""
    spans = {}
    for channel in channels:
        for net in channel.order:
            spans.setdefault(net, []).append(channel)
    placed = []  # (x, y0, y1, net)

    def reach(net):
        ys = [c.y[net] for c in spans[net]]
        return min(ys), max(ys)

    def free(x, y0, y1, net):
        for px, py0, py1, pnet in placed:
            if py1 < y0 - 1.0 or py0 > y1 + 1.0:
                continue
            apart = 3.0 if ({net, pnet} & SENSITIVE and (FEEDBACK.match(net) or FEEDBACK.match(pnet))) else TRACK
            if abs(px - x) < apart - 1e-6:
                return False
        return True

    risers = {}
    for net, points in terminals.items():
        if net not in spans:
            continue
        y0, y1 = reach(net)
        risers[net] = [x for x, _ in points]
        for x, y in points:
            placed.append((x, y0, max(y1, y), net))
    wanted = [n for n in spans if n not in risers and len(spans[n]) > 1 and side_of(n) != "B"]
    wanted.sort(key=lambda n: -(reach(n)[1] - reach(n)[0] + (reach(mirror(n))[1] - reach(mirror(n))[0]
                                                              if mirror(n) in spans else 0)))
    for net in wanted:
        other = mirror(net)
        nets = [net] + ([other] if other in spans and len(spans[other]) > 1 else [])
        y0 = min(reach(n)[0] for n in nets)
        y1 = max(reach(n)[1] for n in nets)
        xs = [x for n in nets for c in spans[n] for x in c.pins[n]]
        xs = [x if x < centre else 2 * centre - x for x in xs]
        want = round(min(sum(xs) / len(xs), centre - 1.2) / TRACK) * TRACK
        for step in range(4000):
            x = want + (step + 1) // 2 * TRACK * (1 if step % 2 else -1)
            if x > centre - 0.6:
                continue
            if free(x, y0, y1, net) and free(2 * centre - x, y0, y1, net):
                break
        if other is None:
            risers[net] = [x, 2 * centre - x]
            placed += [(x, y0, y1, net), (2 * centre - x, y0, y1, net)]
        else:
            risers[net] = [x]
            placed.append((x, y0, y1, net))
            if other in nets:
                risers[other] = [2 * centre - x]
                placed.append((2 * centre - x, y0, y1, other))

    for x, y0, y1, net in placed:
        drawing.box("Metal4", x - WIRE / 2, y0 - 0.16, x + WIRE / 2, y1 + 0.16)
    for channel in channels:
        shield = [x for n in channel.order if n in SENSITIVE for x in channel.pins[n] + risers.get(n, [])]
        for net in channel.order:
            xs = list(channel.pins[net])
            for x in risers.get(net, []):
                xs.append(x)
                drawing.square("Via3", x, channel.y[net], VIA)
            if net == "vss" and shield:
                xs += shield
            if net == "avdd" and not xs:
                xs += [x for n in channel.order if FEEDBACK.match(n) for x in channel.pins[n] + risers.get(n, [])]
            if not xs:
                continue
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            if x1 - x0 < 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            drawing.box("Metal3", x0, channel.y[net] - WIRE / 2, x1, channel.y[net] + WIRE / 2)
    return risers


# FLOORPLAN

def main(out):
    drawing = Drawing()
    devices = flatten(read_schematic(), "preamp_core")
    by_name = {d[0]: d for d in devices}
    used = set()

    def blocks_of(kind, pattern, well=None, pair=False):
        found = [d for d in devices if d[1].endswith(kind) and re.fullmatch(pattern, d[0]) and d[0] not in used]
        used.update(d[0] for d in found)
        if not found:
            return []
        items = block_items(drawing, kind, found, well, pair)
        for item in items:
            item.block = items
        return [items]

    # Switches and init switches of each side, gain decode in the middle
    switches = {}
    for side in "ab":
        blocks = switches[side] = []
        blocks += blocks_of("nmos", rf"XSi{side}[123]")
        blocks += blocks_of("rppd", rf"XRl{side}")
        blocks += blocks_of("nmos", rf"XS[oc]{side}[123]n(#\d)?")
        blocks += blocks_of("pmos", rf"XS[oc]{side}[123]p(#\d)?", "avdd")
    decode = blocks_of("nmos", r"XGn\d+") + blocks_of("pmos", r"XGp\d+", "avdd")

    # Input pair: halves of each device, crossed
    halves = {}
    for name in ("XM1", "XM2"):
        _, model, nets, values = by_name[name]
        used.add(name)
        half = dict(values, w=f"{parse_value(values['w']) / 2:g}u")
        for k in "ab":
            items = block_items(drawing, "pmos", [(f"{name}.{k}", model, nets, half)], "tail", pair=True)
            items[0].block = items
            halves[name, k] = items

    # Legs, in the same order on both sides
    legs = {"a": [], "b": []}
    for side in "ab":
        for unit in "123":
            p = re.escape(f"Xleg{side}{unit}/")
            leg = f"Xleg{side}{unit}"
            for section, well in (("A", "m1"), ("B", "m2")):
                for end in "12":
                    legs[side] += blocks_of("pmos", p + rf"X{section}{end}(#\d)?", f"{leg}/{well}")
            legs[side] += blocks_of("pmos", p + r"X[FD]1", f"{leg}/x1")
            legs[side] += blocks_of("pmos", p + r"X[FD]2", f"{leg}/x2")
            legs[side] += blocks_of("pmos", p + r"X[SOY]\d", "avdd")
            legs[side] += blocks_of("nmos", p + r"X[KRY]\d")
    left = [d[0] for d in devices if d[1] != "cap_cmim" and d[0] not in used]
    if left:
        raise RuntimeError(f"not placed: {left}")

    width, height, terminals = draw_array(drawing)
    x_start, row_width = -13.0, width + 26.0
    centre = width / 2
    half = (row_width - 3.0) / 2

    # Switch row
    middle = build_rows(drawing, decode, row_width)
    if len(middle) != 1:
        raise RuntimeError("the gain decode takes more than one row")
    for item in middle[0].items:
        item.x += (row_width - middle[0].width) / 2
    sides = mirrored(build_rows(drawing, switches["a"], half), build_rows(drawing, switches["b"], half), row_width)
    if len(sides) != 1 or sides[0].width + 2.0 > (row_width - middle[0].width) / 2:
        raise RuntimeError("the switches and the gain decode do not fit one row")
    rows = sides
    rows[0].items += middle[0].items

    # Quad rows: XM1 and XM2 crossed, side B's half mirrored
    for first, second in ((("XM1", "a"), ("XM2", "a")), (("XM2", "b"), ("XM1", "b"))):
        row = Row("quad")
        a, b = halves[first][0], halves[second][0]
        a.x = row_width / 2 - 0.35 - a.width
        b.x = row_width / 2 + 0.35
        b.mirrored = True
        row.items = [a, b]
        rows.append(row)

    rows += mirrored(build_rows(drawing, legs["a"], half), build_rows(drawing, legs["b"], half), row_width)
    for number, row in enumerate(rows):
        row.name = f"row{number}"
    channels, _ = draw_rows(drawing, rows, x_start, -10.0, centre)
    draw_routes(drawing, channels, terminals, centre)

    # PORT LABELS
    for net in PORTS:
        if net in ("ina", "inb"):
            continue
        channel = next(c for c in channels if net in c.order and c.pins[net])
        x = sum(channel.pins[net]) / len(channel.pins[net])
        drawing.label("Metal3", net, x, channel.y[net], 0.3)

    drawing.layout.write(out)
    bbox = drawing.top.dbbox()
    print(f"{TOP}: {len(rows)} rows, {bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: preamp_core.py OUT.gds")
    main(sys.argv[1])
