import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402,F401  (the kit's PCell library imports it)
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = os.path.join(ROOT, "build", "layout")

# LAYERS
LAYERS = {"ACT": (1, 0), "POLY": (5, 0), "CONT": (6, 0), "PSD": (14, 0), "NSD": (7, 0), "NWELL": (31, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
          "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0),
          "TM2": (134, 0)}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM2": (134, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5"]
VIAS = {("M1", "M2"): "V1", ("M2", "M3"): "V2", ("M3", "M4"): "V3", ("M4", "M5"): "V4"}

# ROUTING RULES (um)
STUB = 0.30          # vertical stub width
TRACK = 0.38         # below 0.39, so the wide-metal spacing rule does not apply
PITCH = 0.80
VIA = 0.19
PAD = 0.38           # 0.38 squared just meets the 0.144 um2 minimum area of Metal2 to Metal4
CLEAR = 0.70         # between stubs of different nets that overlap in height
MARGIN = 0.60        # between a row and its first track

NPN_PITCH = 6.70     # npn13G2 cells abut on their pSD rings


def um(value):
    return 5 * int(round(value * 200))


def snap(value):
    return um(value) / 1000


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    number = float(match.group(1))
    return number * scale.get(match.group(2).lower(), 1.0) if match.group(2) else number


# NETLIST
def read_subckt(name):
    ports, devices, kept = [], [], []
    with open(os.path.join(ROOT, "circuits", name + ".sp")) as handle:
        for line in handle:
            text = line.split(";")[0].strip()
            if "cparasitic" in text:
                continue
            kept.append(line)
            if text.lower().startswith(".subckt"):
                ports = text.split()[2:]
            elif text[:1].lower() == "x":
                tokens = text.split()
                params = dict(token.split("=") for token in tokens if "=" in token)
                words = [token for token in tokens if "=" not in token]
                devices.append({"name": words[0], "nodes": words[1:-1], "model": words[-1],
                                "params": {key.lower(): item for key, item in params.items()}})
    # The checked schematic leaves out the estimated wire loads, which the drawing replaces.
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, name + ".sp"), "w") as handle:
        handle.writelines(kept)
    return ports, {device["name"]: device for device in devices}


# DRAWING
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
        self.text_index = {key: layout.layer(*spec) for key, spec in TEXT.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(box(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        self.cell.shapes(self.text_index[layer]).insert(db.Text(net, db.Trans(um(x), um(y))))

    def via(self, x, y, lower, upper):
        """Stack of vias from metal lower to metal upper at one point, with landing pads."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.square(VIAS[(METALS[level], METALS[level + 1])], x, y, VIA)
            if level > first:
                self.square(METALS[level], x, y, PAD)

    def tie(self, x, y, height):
        """Substrate tie column, 0.5 um wide, for the latch-up distance."""
        height = max(snap(height), 0.5)
        self.rect("ACT", x, y, x + 0.5, y + height)
        self.rect("PSD", x - 0.1, y - 0.1, x + 0.6, y + height + 0.1)
        self.rect("M1", x + 0.1, y + 0.05, x + 0.4, y + height - 0.05)
        count = int((height - 0.18) / 0.36)
        start = y + (height - (count * 0.36 - 0.2)) / 2
        for index in range(count):
            self.rect("CONT", x + 0.17, snap(start + index * 0.36), x + 0.33, snap(start + index * 0.36) + 0.16)

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, um(x), um(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


# DEVICE UNITS
class Pin:
    def __init__(self, net, lo, hi, y, layer, up, default=None):
        self.net, self.lo, self.hi, self.y, self.layer, self.up = net, lo, hi, y, layer, up
        self.default = (lo + hi) / 2 if default is None else default
        self.x = None


class Unit:
    """One placed piece of a device: its cell, its outline in its own frame and its pins."""

    def __init__(self, cell, width, bottom, top, pins, origin=0.0, mirror=False, draw=None):
        self.cell, self.width, self.bottom, self.top = cell, width, bottom, top
        self.pins, self.origin, self.mirror, self.draw = pins, origin, mirror, draw
        self.outline = (bottom, top)
        self.x = self.y = 0.0


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        primitives = db.Layout()
        primitives.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
        self.npn_cell = layout.create_cell("npn13G2")
        self.npn_cell.copy_tree(primitives.cell("npn13G2"))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    # npn13G2: collector strip on top, base strip below, emitter on Metal2 in the middle
    def npn(self, collector, base, emitter, flip=False):
        if not flip:
            pins = [Pin(collector, -0.60, 0.60, 1.14, "M1", True, 0.0),
                    Pin(base, -0.75, 0.75, -1.13, "M1", False, -0.65),
                    Pin(emitter, -0.75, 0.75, 0.0, "M2", False, 0.45)]
        else:
            pins = [Pin(collector, -0.60, 0.60, -1.14, "M1", False, 0.0),
                    Pin(base, -0.75, 0.75, 1.13, "M1", True, -0.65),
                    Pin(emitter, -0.75, 0.75, 0.0, "M2", True, 0.45)]
        # Channels may reach over the cell's substrate ring, where it has no metal, to keep stubs short.
        unit = Unit(self.npn_cell, NPN_PITCH, -1.9, 1.9, pins, origin=NPN_PITCH / 2, mirror=flip)
        unit.outline = (-3.78, 3.33) if flip else (-3.33, 3.78)
        return unit

    # rppd: heads on Metal1 above and below the body
    def rppd(self, top_net, bottom_net, width, length):
        width, length = snap(width), snap(length)

        # The PCell stops at the kit's 0.5 um minimum. A shorter netlist length is drawn as it is,
        # so LVS matches and DRC reports Rppd.a and Rppd.e on it.
        short = length < 0.5
        cell = self.pcell("rppd", w="%gu" % width, l="%gu" % (0.5 if short else length))
        if short:
            cell = self.squeeze(cell, 0.5, length)
        pins = [Pin(top_net, 0.17, width - 0.17, length + 0.28, "M1", True),
                Pin(bottom_net, 0.17, width - 0.17, -0.28, "M1", False)]
        return Unit(cell, width + 1.2, -0.61, length + 0.61, pins, origin=0.6)

    def squeeze(self, source, drawn, length):
        """Static copy of a PCell resistor with its body cut from drawn to length um."""
        name = "%s_l%g" % (source.name, length)
        cell = self.layout.create_cell(name)
        cut = um(drawn - length)
        for layer in self.layout.layer_indexes():
            for shape in source.begin_shapes_rec(layer):
                item = shape.shape()
                if item.is_box():
                    area = item.box.transformed(shape.trans())
                    if area.bottom >= um(drawn):
                        area = area.moved(0, -cut)
                    elif area.top > um(drawn) or (area.top == um(drawn) and area.bottom < um(drawn)):
                        area = db.Box(area.left, area.bottom, area.right, area.top - cut)
                    cell.shapes(layer).insert(area)
                elif item.is_text():
                    cell.shapes(layer).insert(item.text.transformed(shape.trans()))
        return cell

    # cap_cmim: plates brought out to Metal2 pads through tabs
    def cmim(self, top_net, bottom_net, width, length, top_up, bottom_up):
        cell = self.pcell("cmim", w="%gu" % width, l="%gu" % length)
        split = width / 2 if top_up == bottom_up else width + 0.9
        bottom_range = (-0.3, min(split - 0.6, width + 0.3))
        top_range = (max(1.21, split + 0.3) if top_up == bottom_up else 1.21, width - 1.21)

        def edge(up):
            return length + 0.6 if up else -0.6

        bottom_pin = Pin(bottom_net, *bottom_range, edge(bottom_up) + (0.9 if bottom_up else -0.9), "M2", bottom_up,
                         default=bottom_range[0])
        top_pin = Pin(top_net, *top_range, edge(top_up) + (0.65 if top_up else -0.65), "M2", top_up,
                      default=top_range[1])

        def draw(canvas, unit, x0, y0):
            sign = 1 if bottom_up else -1
            x, side = bottom_pin.x, y0 + edge(bottom_up)
            canvas.rect("M5", x - 0.3, side, x + 0.3, side + sign * 1.2)
            canvas.via(x, bottom_pin.y, "M2", "M5")
            canvas.square("M2", x, bottom_pin.y, PAD)

            sign = 1 if top_up else -1
            x, centre = top_pin.x, top_pin.y
            inner = y0 + (length - 1.4 if top_up else 1.4)
            canvas.rect("TM1", x - 0.82, inner, x + 0.82, centre + sign * 0.82)
            canvas.square("M5", x, centre, 0.70)
            canvas.square("TV1", x, centre, 0.42)
            canvas.via(x, centre, "M2", "M5")
            canvas.square("M2", x, centre, PAD)

        reach = [edge(up) + (2.0 if up else -2.0) for up in (top_up, bottom_up)]
        return Unit(cell, width + 2.2, min(reach + [-0.6]), max(reach + [length + 0.6]), [bottom_pin, top_pin],
                    origin=0.6, draw=draw)

    # MOS: drain strips up, source strips down, gate through a poly bar above to a contact on the left
    def mos(self, kind, drain, gate, source, bulk, width, length, fingers):
        cell = self.pcell(kind, w="%gu" % width, l="%gu" % length, ng=fingers)
        finger = snap(width / fingers)
        metal = self.layout.layer(*LAYERS["M1"])
        poly = self.layout.layer(*LAYERS["POLY"])
        strips = sorted({(item.left, item.right) for item in
                         (shape.box for shape in cell.shapes(metal).each() if shape.is_box())
                         if item.height() >= um(finger) - 1})
        gates = sorted({(item.left, item.right) for item in
                        (shape.box for shape in cell.shapes(poly).each() if shape.is_box())})
        right = max(edge for _, edge in strips) / 1000 + 0.07
        bar = (finger + 0.18, finger + 0.54)
        pins = []
        for index, (left, edge) in enumerate(strips):
            centre = (left + edge) / 2000
            if index % 2:
                pins.append(Pin(drain, centre, centre, finger - 0.1, "M1", True))
            else:
                pins.append(Pin(source, centre, centre, 0.1, "M1", False))
        pins.append(Pin(gate, -0.45, -0.45, (bar[0] + bar[1]) / 2, "M1", True))
        pmos = kind == "pmos"
        wide = right > 15.0
        if pmos:
            pins.append(Pin(bulk, -1.8, -1.8, finger / 2, "M1", False))

        def draw(canvas, unit, x0, y0):
            for left, edge in gates:
                canvas.rect("POLY", x0 + left / 1000, y0 + finger, x0 + edge / 1000, y0 + bar[1])
            canvas.rect("POLY", x0 - 0.68, y0 + bar[0], x0 + gates[-1][1] / 1000, y0 + bar[1])
            centre = y0 + (bar[0] + bar[1]) / 2
            canvas.square("CONT", x0 - 0.45, centre, 0.16)
            canvas.rect("M1", x0 - 0.6, centre - 0.15, x0 - 0.3, centre + 0.15)
            if pmos:
                tap = self.pcell("ntap1", w="1u", l="%gu" % max(1.0, snap(finger)))
                canvas.place(tap, x0 - 2.3, y0)
                far = x0 + right + 0.31
                if wide:
                    canvas.place(tap, x0 + right + 1.2, y0)
                    far = x0 + right + 2.44
                canvas.rect("NWELL", x0 - 2.54, y0 - 0.31, far, y0 + max(1.0, finger) + 0.24)
            else:
                canvas.tie(x0 - 1.9, y0, finger)
                if wide:
                    canvas.tie(x0 + right + 1.0, y0, finger)

        left = 2.9 if pmos else 2.0
        extra = (2.5 if pmos else 1.6) if wide else 0.0
        return Unit(cell, right + left + 0.9 + extra, -0.6, max(bar[1], 1.24 if pmos else 0) + 0.3, pins,
                    origin=left, draw=draw)

    # substrate tie strip
    def ptap(self, net, width):
        cell = self.layout.create_cell("ptap_%g" % width)
        canvas = Canvas(self.layout, cell)
        canvas.rect("ACT", 0, 0, width, 0.78)
        canvas.rect("PSD", -0.03, -0.03, width + 0.03, 0.81)
        canvas.rect("M1", 0.07, 0.12, width - 0.07, 0.66)
        x = 0.20
        while x + 0.16 <= width - 0.2:
            canvas.rect("CONT", x, 0.31, x + 0.16, 0.47)
            x += 0.40
        pins = [Pin(net, 1.0, width - 1.0, 0.39, "M1", True)]
        return Unit(cell, width, -0.03, 0.81, pins)


# PLACEMENT AND CHANNEL ROUTING
class Block:
    def __init__(self, layout, name, ports, zoned=False, spines=None, left=(), apart=(), spined=(), shielded=(),
                 shield="vss"):
        self.zoned = zoned  # tracks of the row above and of the row below kept apart, joined on spines
        self.fixed = spines or {}  # net: (x, metal) of a spine drawn inside the block
        self.left = set(left)  # nets whose spine runs down the left edge
        self.apart = set(apart)  # nets kept a free track away from any other net that runs beside them
        self.spined = set(spined)  # nets given a spine even where they reach one channel only
        self.shielded = set(shielded)  # nets with a shield track or strip of net shield beside them
        self.shield = shield
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.ports = ports
        self.rows = []
        self.ranks = []

    def row(self, units, gap=0.0, shift=0.0, rank=2):
        self.rows.append((units, gap, shift))
        self.ranks.append(rank)  # rows of lower rank get their stubs placed first

    def build(self):
        canvas = self.canvas

        # x positions, rows centred on one axis and units nudged right until every stub is clear
        channels = [[] for _ in range(len(self.rows) + 1)]
        right = left = 0.0
        order = sorted(range(len(self.rows)), key=lambda number: self.ranks[number])
        for number in order:
            units, gap, shift = self.rows[number]
            x = snap(-(sum(unit.width for unit in units) + gap * (len(units) - 1)) / 2 + shift)
            left = min(left, x)
            for unit in units:
                for attempt in range(400):
                    chosen = fit(unit, x + attempt * 0.1, number, channels, self.zoned)
                    if chosen is not None:
                        break
                else:
                    raise RuntimeError("no room for the stubs of %s near x=%.2f" % (sorted({pin.net for pin in unit.pins}), x))
                unit.x = x + attempt * 0.1
                for pin, place in chosen:
                    offset = unit.x + unit.origin
                    pin.lo, pin.hi, pin.default, pin.x = pin.lo + offset, pin.hi + offset, pin.default + offset, place
                    channels[number if pin.up else number + 1].append(pin)
                x = snap(unit.x + unit.width + gap)
            right = max(right, x)

        spread = {}
        for number, pins in enumerate(channels):
            for pin in pins:
                spread.setdefault(pin.net, set()).add((number, pin.up and self.zoned))
        spines = [net for net in sorted(spread)
                  if (len(spread[net]) > 1 or net in self.spined) and net not in self.fixed]
        spine_x = {}
        strips = []  # x of a shield strip and the two spines beside it
        x, previous = right + 1.5, None
        for net in (net for net in spines if net not in self.left):
            if previous is not None and {net, previous} & self.shielded:
                strips.append((x, previous, net))
                x += PITCH
            spine_x[net] = x
            x += PITCH
            previous = net
        spine_x.update({net: left - 1.5 - index * PITCH for index, net in enumerate(
            net for net in spines if net in self.left)})
        spine_metal = {net: "M4" for net in spine_x}
        for net, (x, metal) in self.fixed.items():
            if len(spread.get(net, ())) > 1:
                spine_x[net], spine_metal[net] = x, metal

        # heights: channel, row, channel, ...
        tracks = [assign_tracks([pin for pin in pins if not pin.up], spine_x)
                  + assign_tracks([pin for pin in pins if pin.up], spine_x) if self.zoned
                  else assign_tracks(pins, spine_x) for pins in channels]
        if self.shielded and self.shield not in spine_x:
            raise RuntimeError("the shield net %s of %s has no spine" % (self.shield, self.cell.name))
        tracks = [space_tracks(channel, self.apart, self.shielded) for channel in tracks]
        track_y = []
        y = 0.0
        floor = None
        for number in range(len(self.rows) + 1):
            track_y.append(y - MARGIN - TRACK / 2)
            y -= MARGIN + PITCH * len(tracks[number])
            if number < len(self.rows):
                units = self.rows[number][0]
                y = snap(y - MARGIN - max(unit.top for unit in units))
                if floor is not None:
                    y = min(y, snap(floor - max(unit.outline[1] for unit in units)))
                for unit in units:
                    unit.y = y
                    for pin in unit.pins:
                        pin.y += y
                floor = y + min(unit.outline[0] for unit in units)
                y += min(unit.bottom for unit in units)

        # devices
        for units, _, _ in self.rows:
            for unit in units:
                if unit.cell is None:
                    continue
                canvas.place(unit.cell, unit.x + unit.origin, unit.y, unit.mirror)
                if unit.draw:
                    unit.draw(canvas, unit, unit.x + unit.origin, unit.y)

        # channels
        ends = {}
        self.levels = []
        self.tracks = {}
        shield_y = []
        for number, pins in enumerate(channels):
            level = {}
            for index, track in enumerate(tracks[number]):
                y = track_y[number] - index * PITCH
                if track and track[0][0] is None:
                    low, x = track[0][1][0], spine_x[self.shield]
                    canvas.rect("M3", low - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)
                    canvas.via(x, y, "M3", spine_metal[self.shield])
                    ends.setdefault(self.shield, []).append(y)
                    shield_y.append(y)
                    continue
                for net, (low, high) in track:
                    level[net] = level.get(net, []) + [y]
                    self.tracks.setdefault(net, []).append((y, low, high))
                    canvas.rect("M3", low - PAD / 2, y - TRACK / 2, high + PAD / 2, y + TRACK / 2)
                    if net in spine_x:
                        canvas.via(spine_x[net], y, "M3", spine_metal[net])
                        ends.setdefault(net, []).append(y)
            for pin in pins:
                y = level[pin.net][-1 if pin.up else 0]
                reach = VIA / 2 + 0.06
                canvas.rect(pin.layer, pin.x - STUB / 2, pin.y, pin.x + STUB / 2, y + (reach if pin.up else -reach))
                canvas.via(pin.x, y, pin.layer, "M3")
            self.levels.append(level)

        # spines
        self.spines = {}
        for net, ys in ends.items():
            x = spine_x[net]
            canvas.rect(spine_metal[net], x - TRACK / 2, min(ys) - PAD / 2, x + TRACK / 2, max(ys) + PAD / 2)
            self.spines[net] = (spine_metal[net], x, min(ys), max(ys))

        # shield strips between spines, tied to the shield tracks that pass under them
        for x, first, second in strips:
            low = min(self.spines[net][2] for net in (first, second))
            high = max(self.spines[net][3] for net in (first, second))
            ties = [y for y in shield_y if low <= y <= high]
            if not ties:
                raise RuntimeError("the shield strip beside %s meets no shield track" % first)
            canvas.rect("M4", x - TRACK / 2, low - PAD / 2, x + TRACK / 2, high + PAD / 2)
            for y in ties:
                canvas.square("V3", x, y, VIA)

        # port labels
        for net in self.ports:
            if net in ends:
                canvas.label(spine_metal[net], net, spine_x[net], max(ends[net]))
                continue
            for number, level in enumerate(self.levels):
                if net in level:
                    pin = next(pin for pin in channels[number] if pin.net == net)
                    canvas.label("M3", net, pin.x, level[net][0])
                    break
            else:
                raise RuntimeError("port %s has no pin in %s" % (net, self.cell.name))
        return self.cell


def fit(unit, x, number, channels, zoned):
    """Stub positions for the pins of a unit placed at x, or None where one has no room."""
    offset = x + unit.origin
    taken = {True: list(channels[number]), False: list(channels[number + 1])}
    if zoned:
        taken = {True: [pin for pin in taken[True] if pin.up], False: [pin for pin in taken[False] if not pin.up]}
    chosen = []
    for pin in sorted(unit.pins, key=lambda item: item.hi - item.lo):
        shared = [other.x for other in taken[pin.up]
                  if other.net == pin.net and pin.lo + offset <= other.x <= pin.hi + offset]
        for place in shared + candidates(pin, offset):
            if all(abs(other.x - place) >= CLEAR or (other.net == pin.net and abs(other.x - place) < 1e-6)
                   for other in taken[pin.up]):
                break
        else:
            return None
        probe = Pin(pin.net, place, place, 0.0, pin.layer, pin.up)
        probe.x = place
        taken[pin.up].append(probe)
        chosen.append((pin, place))
    return chosen


def candidates(pin, offset=0.0):
    if pin.hi - pin.lo < 1e-6:
        return [pin.lo + offset]
    steps = int((pin.hi - pin.lo) / 0.05)
    points = [pin.lo + offset + step * 0.05 for step in range(steps + 1)]
    return sorted(points, key=lambda x: abs(x - pin.default - offset))


def assign_tracks(pins, spine_x):
    """Left-edge packing of one channel's nets into tracks."""
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net in spans:
        if net in spine_x:
            spans[net] = (min(spans[net][0], spine_x[net]), max(spans[net][1], spine_x[net]))
    tracks = []
    for net in sorted(spans, key=lambda item: spans[item][0]):
        low, high = spans[net]
        for track in tracks:
            if track[-1][1][1] + PAD + 0.5 <= low:
                track.append((net, (low, high)))
                break
        else:
            tracks.append([(net, (low, high))])
    return tracks


def space_tracks(tracks, apart, shielded=()):
    """An empty track between neighbours where one of the nets kept apart runs beside another net, and a
    shield track, marked by the net None and reaching to the shield's spine, where a shielded net does."""
    def beside(upper, lower, kept):
        return [max(low, bottom) for net, (low, high) in upper for other, (bottom, top) in lower
                if net != other and (net in kept or other in kept) and min(high, top) - max(low, bottom) > 1.0]

    spaced = []
    for track in tracks:
        if spaced:
            starts = beside(spaced[-1], track, shielded)
            if starts:
                spaced.append([(None, (min(starts) - 1.0, None))])
            elif beside(spaced[-1], track, apart):
                spaced.append([])
        spaced.append(track)
    return spaced


# ARRANGEMENTS
def centred(groups, side=0):
    """Outer to inner, each group split evenly to both sides, single units alternating."""
    left, right = [], []
    for units in groups:
        if len(units) == 1:
            (left if side == 0 else right).append(units[0])
            side ^= 1
            continue
        half = (len(units) + 1) // 2
        left += units[:half]
        right += units[half:]
    return left + right[::-1]


def cross(positive, negative):
    """p n p n ... on the left, mirrored with p and n exchanged on the right: common centroid."""
    count = len(positive)
    first, second = iter(positive), iter(negative)
    left = [next(first) if i % 2 == 0 else next(second) for i in range(count)]
    right = [next(second) if i % 2 == 0 else next(first) for i in range(count)]
    return left, right[::-1]


# DEVICES OF A NETLIST
class Parts:
    def __init__(self, kit, name):
        self.kit = kit
        self.ports, self.devices = read_subckt(name)

    def size(self, name, key):
        return value(self.devices[name]["params"][key]) * 1e6

    def npn(self, name, flip=False):
        device = self.devices[name]
        collector, base, emitter = device["nodes"][:3]
        return [self.kit.npn(collector, base, emitter, flip) for _ in range(int(device["params"].get("nx", 1)))]

    def rppd(self, name, top=None):
        first, second = self.devices[name]["nodes"][:2]
        if top == second:
            first, second = second, first
        return self.kit.rppd(first, second, self.size(name, "w"), self.size(name, "l"))

    def cmim(self, name, top_up, bottom_up):
        top, bottom = self.devices[name]["nodes"][:2]
        return self.kit.cmim(top, bottom, self.size(name, "w"), self.size(name, "l"), top_up, bottom_up)

    def mos(self, name):
        device = self.devices[name]
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        drain, gate, source, bulk = device["nodes"][:4]
        fingers = int(device["params"].get("ng", 1))
        return self.kit.mos(kind, drain, gate, source, bulk, self.size(name, "w"), self.size(name, "l"), fingers)


    def fingers(self, name):
        """One-finger devices in parallel, for arrays whose fingers are interleaved."""
        device = self.devices[name]
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        drain, gate, source, bulk = device["nodes"][:4]
        count = int(device["params"].get("ng", 1))
        width = snap(self.size(name, "w") / count)
        return [self.kit.mos(kind, drain, gate, source, bulk, width, self.size(name, "l"), 1) for _ in range(count)]


# ROT_CELL
def space(width):
    return Unit(None, width, 0.0, 0.0, [])


def slot(unit, width=NPN_PITCH):
    """A unit centred in a slot of the npn pitch, so rows of cells and capacitors stay in columns."""
    unit.origin += (width - unit.width) / 2
    unit.width = width
    return unit


def rot_cell(layout, kit):
    parts = Parts(kit, "rot_cell")
    rppd, cmim = parts.rppd, parts.cmim
    taken = {}

    def cells(name, count, flip=False):
        """The next count emitters of a device, each its own npn13G2 cell."""
        units = parts.npn(name, flip)
        first = taken.get(name, 0)
        taken[name] = first + count
        return units[first:first + count]

    def pairs(order, side, flip):
        return sum((cells("xq%d%s" % (bit, side), 1, flip) for bit in order), [])

    # The RF nets stay inside the block. xa and xb swap sides between the channel above the quads and
    # the one below, so each shares its tracks with the other and never runs beside it, and a spine
    # near the axis joins the two halves. The input and emitter spines pass beside the neutralising
    # capacitors, never under their plates.
    spines = {"xa": (-1.6, "M4"), "xb": (1.6, "M4"), "rfn": (-7.6, "M5"), "rfp": (7.6, "M5"),
              "e4p": (-8.8, "M4"), "e4n": (8.8, "M4"), "e3p": (-10.4, "M4"), "e3n": (10.4, "M4")}
    block = Block(layout, "rot_cell", parts.ports, spines=spines, left=["vcas", "vbb"],
                  apart=["xa", "xb", "rfp", "rfn", "outp", "outn"])

    # tail cascodes of bits 4 to 2
    block.row(centred([parts.npn("xc%d" % bit, True) for bit in (2, 3, 4)]))

    # degeneration of the upper pair row, mirrored
    block.row([rppd("xr%dp" % bit, "t%d" % bit) for bit in (2, 3, 4)]
              + [rppd("xr%dn" % bit, "t%d" % bit) for bit in (4, 3, 2)], gap=1.0)

    # Pair rows in cross-quad: bits 4 and 3 put half of each side above the quads and half below,
    # diagonally opposite, so every side shares its centroid with the other. Bits 2, 1 and 0 have one
    # emitter a side and sit mirrored in one row.
    upper = [2, 4, 3, 4]
    lower = [0, 4, 3, 4, 1]
    block.row(pairs(upper, "p", True) + [slot(cmim("xnn", True, False)), slot(cmim("xnp", True, False))]
              + pairs(upper[::-1], "n", True), rank=1)

    # Quads in four groups, each device whole: the collectors of outp meet on the left of the channel
    # between the quad rows and those of outn on the right, so the two outputs never run side by side.
    # The quads switch fully, so their matching matters far less than their collector wiring. The bleed
    # cascodes of xa and their emitter resistors stand at the left end of the upper quad row, those of
    # xb at the left end of the lower one.
    def bleeds(names, flip):
        resistors = [rppd("xf" + name[-1], ("f" if flip else "bleed") + name[-1]) for name in names]
        return resistors + sum((parts.npn(name, flip) for name in names), [])

    upper_bleeds = bleeds(["xb4", "xb1"], False)
    block.row(upper_bleeds + cells("xqa1", 4, True) + cells("xqb1", 4, True),
              shift=-sum(unit.width for unit in upper_bleeds) / 2, rank=0)

    # The lower bleed cells stand half a pitch off the upper ones, so their emitter stubs, which meet
    # in the output channel, fall between those of the upper row.
    lower_bleeds = bleeds(["xb3", "xb2", "xb0"], True) + [space(NPN_PITCH / 2)]
    block.row(lower_bleeds + cells("xqb2", 4) + cells("xqa2", 4),
              shift=-sum(unit.width for unit in lower_bleeds) / 2, rank=0)

    block.row(pairs(lower, "n", False) + pairs(lower[::-1], "p", False), rank=1)

    # degeneration of the lower pair row, tail cascodes of bits 1 and 0, quad base decoupling
    block.row([rppd("xr%dn" % bit, "e%dn" % bit) for bit in (0, 1)]
              + [rppd("xr%dp" % bit, "e%dp" % bit) for bit in (1, 0)], gap=1.0)
    block.row([cmim("xdp", False, False), cmim("xcbb", False, False)] + parts.npn("xc1")
              + parts.npn("xc0") + [cmim("xdn", False, False)], gap=1.0)

    block.row([kit.ptap("vss", 40.0)])
    block.build()
    return block


# ROT_SIGN
def rot_sign(layout, kit):
    parts = Parts(kit, "rot_sign")
    npn, rppd, cmim, mos = parts.npn, parts.rppd, parts.cmim, parts.mos
    # The gate driver nets have vss tracks and strips beside them, against kicks from each other and
    # from the switch drains.
    block = Block(layout, "rot_sign", parts.ports, shielded=["sgn", "sgnf", "sgnb", "sgnd"])

    # loads and cascode base feed
    block.row([rppd("xrlp", "vdd"), rppd("xrf", "vdd"), rppd("xrln", "vdd")], gap=3.0)

    # cascodes and the base stack, p and n mirrored about the centre
    block.row(npn("xqcp") + npn("xd1") + npn("xd2") + npn("xqcn"))

    # keep-alive sinks, current switch and its sink
    block.row(npn("xqkp") + [mos("xmsp")] + npn("xqs") + [mos("xmsn")] + npn("xqkn"), gap=0.5)

    # emitter and base resistors
    block.row([rppd("xrkp", "ekp"), rppd("xrqs", "bqs"), rppd("xrs", "es"), rppd("xrd", "d2"), rppd("xrin", "sgnf"),
               rppd("xrkn", "ekn")], gap=2.0)

    # drain capacitors, input filter, gate drivers and their gate capacitors
    block.row([cmim("xkep", True, True), cmim("xcin", True, False), mos("xia"), mos("xib"), mos("xic"), mos("xid"),
               cmim("xgb", True, False), cmim("xgd", True, False), cmim("xken", True, True)], gap=1.0)

    # cascode base capacitor
    block.row([cmim("xcb", True, True)])

    block.row([kit.ptap("vss", 20.0)])
    block.build()
    return block


# ROT_DAC
def rot_dac(layout, kit):
    parts = Parts(kit, "rot_dac")
    mos = parts.mos
    # The level above reaches the bit inputs on their spines, and each now meets only its filter. Every
    # bit and trim net has a vss track or strip beside it. Side by side, an inverter's input and output
    # tracks and spines made 39 to 58 fF of Miller capacitance, which kicked the output past a rail.
    driver_nets = ["m%d%s" % (bit, kind) for bit in range(5) for kind in ("", "f", "n", "p")]
    driver_nets += ["t%d%s" % (bit, kind) for bit in range(4) for kind in ("", "b")]
    block = Block(layout, "rot_dac", parts.ports, zoned=True, spined=["m%d" % bit for bit in range(5)],
                  shielded=driver_nets)
    bits = (4, 3, 2, 1, 0)
    trims = (3, 2, 1, 0)

    # switch drivers and master mirror on vddd
    block.row([mos("xi%d%s" % (bit, side)) for bit in bits for side in "ac"] + [mos("xj%da" % bit) for bit in trims]
              + [mos("xmp1"), mos("xmp2")], gap=1.0)
    block.row([mos("xi%d%s" % (bit, side)) for bit in bits for side in "bd"] + [mos("xj%db" % bit) for bit in trims]
              + [mos("xmm")], gap=1.0)

    # input filters and gate capacitors of the drivers
    block.row(sum(([parts.rppd("xrf%d" % bit, "m%d" % bit), parts.cmim("xcf%d" % bit, True, True),
                    parts.cmim("xgn%d" % bit, True, True), parts.cmim("xgp%d" % bit, True, True)] for bit in bits), []),
              gap=1.0)

    # steering pairs
    block.row([mos("x%s%d" % (kind, bit)) for bit in bits for kind in ("st", "sb")], gap=1.0)

    # Unit sources, one finger each, in two rows. Each bit has half its fingers in each row, spread
    # evenly to both sides of the axis, so every bit is centred on the middle of the array.
    fingers = [parts.fingers("xs%d" % bit) for bit in bits]
    block.row(centred([group[:(len(group) + 1) // 2] for group in fingers]), gap=0.4)
    block.row(centred([group[(len(group) + 1) // 2:] for group in fingers if len(group) > 1], side=1), gap=0.4)

    # keep-alive sinks and trim
    block.row([mos("xk%d%s" % (bit, side)) for bit in bits for side in "tb"]
              + [mos(name) for name in ("xmd", "xmd0", "xmd1", "xmd2", "xmd3", "xsd0", "xsd1", "xsd2", "xsd3")], gap=1.0)
    block.row([mos(name) for name in ("xmn", "xmn0", "xmn1", "xmn2", "xmn3", "xsn0", "xsn1", "xsn2", "xsn3")], gap=1.0)

    block.row([kit.ptap("vss", 60.0)])
    block.build()
    return block


# ROT_VM BIAS
def rot_bias(layout, kit):
    parts = Parts(kit, "rot_vm")
    rppd, cmim, npn = parts.rppd, parts.cmim, parts.npn
    block = Block(layout, "rot_vm_bias", ["vdd", "vss", "vcas", "vbb", "vbl"])

    # decoupling of the three bias nodes
    block.row([cmim("xcc", False, False), cmim("xcra", False, False), cmim("xcb", False, False)], gap=1.0)

    # cascode base, shunt regulator and pair base resistors
    block.row([rppd("xrc1", "vdd"), rppd("xrc2", "nc"), rppd("xru", "vdd"), rppd("xrcs", "vbb"), rppd("xra", "vbb"),
               rppd("xrfix", "efix"), rppd("xrb1", "vdd"), rppd("xrb2", "nb")], gap=1.5)

    block.row(npn("xqc") + npn("xqs") + npn("xqfix") + npn("xqb"))
    block.row([kit.ptap("vss", 30.0)])
    block.build()
    return block


# ROT_VM
class Channel:
    """Horizontal Metal3 tracks, one a net (a net of the Q path shares its I twin's), joined by Metal4
    verticals to targets above and below. Tracks are ordered so that no vertical crosses another."""

    def __init__(self, name):
        self.name = name
        self.pins = []
        self.twins = {}  # Q net: I net on the same track
        self.widths = {}

    def add(self, net, x, target=None, via=True, up=True, width=TRACK):
        pin = {"net": net, "x": snap(x), "target": target, "via": via, "up": up, "width": width}
        self.pins.append(pin)
        return pin

    def order(self):
        nets = []
        for pin in self.pins:
            net = self.twins.get(pin["net"], pin["net"])
            if net not in nets:
                nets.append(net)
        above = {net: set() for net in nets}  # net: nets whose track must lie below it
        for first in self.pins:
            for second in self.pins:
                one, two = (self.twins.get(pin["net"], pin["net"]) for pin in (first, second))
                if first["net"] == second["net"]:
                    continue
                if abs(first["x"] - second["x"]) >= (first["width"] + second["width"]) / 2 + 0.25:
                    continue
                if first["up"] == second["up"] or one == two:
                    raise RuntimeError("%s: %s and %s meet at x=%.2f" % (self.name, first["net"], second["net"], first["x"]))
                if first["up"]:
                    above[one].add(two)
        ordered = []
        while above:
            free = [net for net in above if not any(net in below for below in above.values())]
            if not free:
                raise RuntimeError("%s: verticals cross in a cycle" % self.name)
            ordered.append(free[0])
            del above[free[0]]
        return ordered

    def place(self, edge, downward):
        """Track heights from the edge, downward or upward; returns the far edge of the channel."""
        ordered = self.order()
        if not downward:
            ordered = ordered[::-1]
        self.track_y = {}
        y = edge
        for net in ordered:
            width = self.widths.get(net, TRACK)
            y += -(MARGIN / 2 + width / 2) if downward else MARGIN / 2 + width / 2
            self.track_y[net] = snap(y)
            y += -(width / 2 + MARGIN / 2) if downward else width / 2 + MARGIN / 2
        for net, twin in self.twins.items():
            self.track_y[net] = self.track_y[twin]
        return snap(y - MARGIN / 2 if downward else y + MARGIN / 2)

    def draw(self, canvas, verticals):
        spans = {}
        for pin in self.pins:
            low, high = spans.get(pin["net"], (pin["x"], pin["x"]))
            spans[pin["net"]] = (min(low, pin["x"]), max(high, pin["x"]))
        for net, (low, high) in spans.items():
            width = self.widths.get(self.twins.get(net, net), TRACK)
            y = self.track_y[net]
            canvas.rect("M3", low - PAD / 2, y - width / 2, high + PAD / 2, y + width / 2)
        for pin in self.pins:
            y, target = self.track_y[pin["net"]], pin["target"]
            canvas.square("V3", pin["x"], y, VIA)
            if target is None:
                continue
            sign = 1 if target > y else -1
            end = target + sign * (PAD / 2 if pin["via"] else 0.0)
            canvas.rect("M4", pin["x"] - pin["width"] / 2, y - sign * PAD / 2, pin["x"] + pin["width"] / 2, end)
            verticals.append((pin["net"], pin["x"], pin["width"], min(y, end), max(y, end)))
            if pin["via"]:
                canvas.square("V3", pin["x"], target, VIA)


def check_verticals(verticals):
    """Metal4 verticals of different nets must keep their spacing where their heights overlap."""
    for index, (net, x, width, low, high) in enumerate(verticals):
        for other, x2, width2, low2, high2 in verticals[index + 1:]:
            if net != other and abs(x - x2) < (width + width2) / 2 + 0.25 and min(high, high2) > max(low, low2):
                raise RuntimeError("verticals of %s and %s meet at x=%.2f" % (net, other, x))


def stack_to_top(canvas, x, y):
    """Via stack from Metal3 to TopMetal2."""
    canvas.via(x, y, "M3", "M5")
    canvas.square("M5", x, y, 0.70)
    canvas.square("TV1", x, y, 0.42)
    canvas.square("TM1", x, y, 1.90)
    canvas.square("TV2", x, y, 0.90)
    canvas.square("TM2", x, y, 2.00)


def rot_vm(layout, blocks):
    top = layout.create_cell("rot_vm")
    canvas = Canvas(layout, top)
    cell, sign, dac, bias = (blocks[name] for name in ("rot_cell", "rot_sign", "rot_dac", "rot_bias"))
    boxes = {name: block.cell.dbbox() for name, block in blocks.items()}
    verticals = []

    # Placement of the I path, x < 0; the Q path is its mirror image about x = 0.
    axis = 3.0   # room for the tail verticals of both paths between the cells
    side = 4.0   # between sign shifter and cell, for the vdd feed
    cell_x, cell_y = -axis - boxes["rot_cell"].right, -boxes["rot_cell"].top
    sign_x = cell_x + boxes["rot_cell"].left - side - boxes["rot_sign"].right
    sign_y = -boxes["rot_sign"].top
    dac_x = -axis - boxes["rot_dac"].right
    gap_x = cell_x + boxes["rot_cell"].left - side / 2

    def names(path):
        letter = path.lower()
        table = {"tail%d" % bit: "t%s%d" % (letter, bit) for bit in range(5)}
        table.update({"bleed%d" % bit: "b%s%d" % (letter, bit) for bit in range(5)})
        table.update({"sgnp": "s%sp" % letter, "sgnn": "s%sn" % letter})
        return table

    def track(block, net, index=0):
        return block.tracks[net][index]

    # PAIRS: each I-path connection and its mirror image on the Q path
    def both(channel, net, x, target=None, via=True, up=True, width=TRACK):
        first, second = names("I").get(net, net), names("Q").get(net, net)
        channel.add(first, x, target, via, up, width)
        channel.add(second, -x, target, via, up, width)
        if first != second:
            channel.twins[second] = first

    # MID CHANNEL: cell above, DAC below
    middle = Channel("middle channel")
    middle.widths.update({"vdd": 2.0, "vss": 2.0, "vddd": 2.0})
    cell_bottom = snap(cell_y + boxes["rot_cell"].bottom)
    tails = {4: -0.6, 3: -1.3, 2: -2.0}
    for bit, x in tails.items():
        both(middle, "tail%d" % bit, x, cell_bottom, via=False)
    both(middle, "vdd", gap_x, cell_bottom, via=False, width=1.0)
    for net in ("tail1", "tail0", "bleed4", "bleed3", "bleed2", "bleed1", "bleed0", "vss"):
        y, low, _ = track(cell, net)
        both(middle, net, cell_x + low, cell_y + y)
    y, low, _ = track(cell, "vdd")
    both(middle, "vdd", cell_x + low, cell_y + y)
    pins = []
    for bit in range(4):
        _, x, _, high = dac.spines["t%d" % bit]
        net = "vddd" if bit == 3 else "vss"  # the I DAC's trim is fixed at 1000
        pins.append((middle.add(net, dac_x + x, None, via=False, up=False), high))
    for net in ["tail%d" % bit for bit in range(5)] + ["bleed%d" % bit for bit in range(5)] + ["vss"]:
        _, x, _, high = dac.spines[net]
        first = names("I").get(net, net)
        pin = middle.add(first, dac_x + x, None, via=False, up=False)
        twin = middle.add(names("Q").get(net, net), -(dac_x + x), None, via=False, up=False)
        if twin["net"] != first:
            middle.twins[twin["net"]] = first
        pins += [(pin, high), (twin, high)]
    vddd_x = dac_x + 50.0
    vddd_pins = [middle.add("vddd", vddd_x, None, up=False), middle.add("vddd", -vddd_x, None, up=False)]
    middle_bottom = middle.place(cell_bottom - MARGIN, downward=True)

    dac_y = min(middle_bottom, sign_y + boxes["rot_sign"].bottom) - 1.5 - boxes["rot_dac"].top
    dac_y = snap(dac_y)
    for pin, high in pins:
        pin["target"] = dac_y + high
    vddd_y = dac_y + track(dac, "vddd")[0]
    for pin in vddd_pins:
        pin["target"] = vddd_y
    middle.draw(canvas, verticals)

    # BIAS BLOCK AND TOP CHANNEL: cells and sign shifters below, bias block above
    upper = Channel("top channel")
    upper.widths.update({"vdd": 2.0, "vss": 2.0})
    for bit, x in tails.items():
        both(upper, "tail%d" % bit, x, cell_bottom, via=False, up=False)
        y, low, high = track(cell, "tail%d" % bit)
        both(upper, "tail%d" % bit, cell_x + (low if bit == 2 else high), cell_y + y, up=False)
    both(upper, "vdd", gap_x, cell_bottom, via=False, up=False, width=1.0)
    for net in ("sgnp", "sgnn", "vcas", "vbb"):
        _, x, low, high = cell.spines[net]
        both(upper, net, cell_x + x, cell_y + high, via=False, up=False)
    y, low, high = track(sign, "sgnp")
    both(upper, "sgnp", sign_x + low, sign_y + y, up=False)
    y, low, high = track(sign, "sgnn")
    both(upper, "sgnn", sign_x + high, sign_y + y, up=False)
    y, low, high = track(sign, "vdd")
    both(upper, "vdd", sign_x + low, sign_y + y, up=False)
    for net in ("vbn", "vss"):
        _, x, low, high = sign.spines[net]
        both(upper, net, sign_x + x, sign_y + high, via=False, up=False)
    bias_pins = []
    for net in ("vdd", "vss", "vcas", "vbb"):
        if net in bias.spines:
            _, x, low, high = bias.spines[net]
            bias_pins.append((upper.add(net, x, None, via=False), low))
        else:
            y, low, high = track(bias, net)
            bias_pins.append((upper.add(net, high, None), y))
    upper_top = upper.place(0.0 + MARGIN, downward=False)
    bias_x = 0.0
    bias_y = snap(upper_top + MARGIN - boxes["rot_bias"].bottom)
    for pin, y in bias_pins:
        pin["x"] = snap(pin["x"] + bias_x)
        pin["target"] = bias_y + y
    upper.draw(canvas, verticals)

    # SIGN SHIFTER TO DAC: vddd, and vss onto the DAC's upper ground track
    y, low, high = track(sign, "vddd")
    x = sign_x + low + 2.0
    for mirror in (1, -1):
        canvas.rect("M4", mirror * x - TRACK / 2, vddd_y - PAD / 2, mirror * x + TRACK / 2, sign_y + y + PAD / 2)
        canvas.square("V3", mirror * x, vddd_y, VIA)
        canvas.square("V3", mirror * x, sign_y + y, VIA)
        verticals.append(("vddd", mirror * x, TRACK, vddd_y, sign_y + y))
    _, x, low, high = sign.spines["vss"]
    ground = dac_y + track(dac, "vss")[0]
    x = sign_x + x
    for mirror in (1, -1):
        canvas.rect("M4", mirror * x - TRACK / 2, ground - PAD / 2, mirror * x + TRACK / 2, sign_y + low)
        canvas.square("V3", mirror * x, ground, VIA)
        verticals.append(("vss", mirror * x, TRACK, ground, sign_y + low))

    # ground strap under the DACs
    _, x, low, high = dac.spines["vss"]
    strap = snap(dac_y + boxes["rot_dac"].bottom - 2.5)
    x = dac_x + x
    left = dac_x + boxes["rot_dac"].left
    canvas.rect("M3", left, strap - 1.5, -left, strap + 1.5)
    for mirror in (1, -1):
        canvas.rect("M4", mirror * x - TRACK / 2, strap - PAD / 2, mirror * x + TRACK / 2, dac_y + low)
        canvas.square("V3", mirror * x, strap, VIA)
    check_verticals(verticals)

    # OUTPUTS
    # Each output leaves its quad channel through a stack to TopMetal2, the layer furthest from the
    # substrate and the cell's wiring. outn's stacks lie nearer the axis, so its bends are longer by the
    # difference and both outputs carry the same length of wire.
    output_y = cell_y + track(cell, "outp")[0]
    outp_x = cell_x + track(cell, "outp")[2] - 0.75
    outn_x = cell_x + track(cell, "outn")[1] + 1.15
    rise = 4.0
    fall = -(rise + abs(outp_x) - abs(outn_x))
    for x, offset in ((outp_x, rise), (outn_x, fall)):
        for mirror in (1, -1):
            stack_to_top(canvas, mirror * x, output_y)
            canvas.rect("TM2", mirror * x - 1.0, output_y, mirror * x + 1.0, output_y + offset)
        canvas.rect("TM2", x - 1.0, output_y + offset - 1.0, -x + 1.0, output_y + offset + 1.0)

    # INSTANCES
    for block, x, y in ((cell, cell_x, cell_y), (sign, sign_x, sign_y), (dac, dac_x, dac_y)):
        for mirror in (False, True):
            trans = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, -x if mirror else x, y)
            top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    top.insert(db.DCellInstArray(bias.cell.cell_index(), db.DCplxTrans(bias_x, bias_y)))

    # PORT LABELS
    labels = [("outp", "TM2", 0.0, output_y + rise), ("outn", "TM2", 0.0, output_y + fall),
              ("vbn", "M3", 0.0, upper.track_y["vbn"]), ("vdd", "M3", 0.0, upper.track_y["vdd"]),
              ("vss", "M3", 0.0, strap), ("vddd", "M3", 0.0, middle.track_y["vddd"])]
    _, x, low, high = bias.spines["vbl"]
    labels.append(("vbl", "M4", bias_x + x, bias_y + high))
    for path, mirror in (("i", 1), ("q", -1)):
        for port, net in (("%sp" % path, "rfp"), ("%sn" % path, "rfn")):
            _, x, low, high = cell.spines[net]
            labels.append((port, "M5", mirror * (cell_x + x), cell_y + high))
        y, low, high = track(sign, "sgn")
        labels.append(("%ssgn" % path, "M3", mirror * (sign_x + low), sign_y + y))
        for bit in range(5):
            _, x, low, high = dac.spines["m%d" % bit]
            labels.append(("%sm%d" % (path, bit), "M4", mirror * (dac_x + x), dac_y + high))
        _, x, low, high = dac.spines["iref"]
        labels.append(("iref_%s" % path, "M4", mirror * (dac_x + x), dac_y + high))
    for bit in range(4):
        _, x, low, high = dac.spines["t%d" % bit]
        labels.append(("trim%d" % bit, "M4", -(dac_x + x), dac_y + high))
    for net, layer, x, y in labels:
        canvas.square(layer, x, y, 2.0 if layer == "TM2" else PAD)
        canvas.label(layer, net, x, y)
    return top

def picture(layout, cell, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).set_cell_name(cell.name)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(path, 1000, 700)


def write(cell, layout):
    path = os.path.join(OUT, cell.name + ".gds")
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)
    return path


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    blocks = {}
    for builder in (rot_cell, rot_sign, rot_dac, rot_bias):
        blocks[builder.__name__] = builder(layout, kit)
        print("wrote", write(blocks[builder.__name__].cell, layout))
    assembly = rot_vm(layout, blocks)
    print("wrote", write(assembly, layout))
    if "--picture" in sys.argv:
        picture(layout, assembly, os.path.join(ROOT, "doc", "rot_vm_layout.png"))


if __name__ == "__main__":
    main()
