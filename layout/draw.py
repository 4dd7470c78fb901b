# Cedrim layout

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
GRID = 0.005

LAYERS = {
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "MIM": (36, 0),
}

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# Pair rows, left to right: a is xqp*, b is xqn*, d a dummy. Each half of a row is the mirror image of the
# other with a and b exchanged, and the second row is the first with a and b exchanged.
PAIR_ROWS = [
    "d a a b b a a b b a a b b a a b b d",
    "d b b a a b b a a b b a a b b a a d",
]
PAIR_PITCH = 6.3

# Tail row between the pair rows, cascode row above them, loads on top
TAIL_ROW = "d t t t t d"
CASCODE_ROW = "p p p p n n n n"
LOAD_ROW = "d p n d"

# Bias band above the loads, left to right. Resistors name the net at their lower and upper pin, and
# transistors the direction in which each terminal leaves (up to the upper channel, down to the lower one,
# or tied to the collector). Capacitor plates always leave downwards.
BAND = [
    ("xccas",),
    ("xcbus",),
    ("xcpb",),
    ("xrct", "vcas", "vcc"),
    ("xqrep", {"b": "down", "e": "up", "c": "b"}),
    ("xrm", "gnd", "em"),
    ("xqm", {"c": "up", "b": "down", "e": "up"}),
    ("xrmc", "ibias", "mc"),
    ("xqh", {"c": "up", "b": "down", "e": "down"}),
    ("xrhc", "hd", "hc"),
    ("xqhd", {"c": "up", "e": "down", "b": "c"}),
]

# Long bias resistors, lying in a stack at the band's right end, bottom first: left pin net, right pin net
BAND_STACK = [
    ("xrsup", "pbias", "vcc"),
    ("xrcb", "vcas", "gnd"),
    ("xrrep", "gnd", "erep"),
    ("xrpd", "bus", "gnd"),
]

# Heights in um from the tail row's emitters
PAIR_TOP_ROW = 11.0
TAIL_BASE_BUS = -3.9
TAIL_RESISTOR = -5.9
DUMMY_TIE = 4.8
COLLECTOR_TRACK = 4.4
BASE_TRACK = 4.0
ROW_TRACK = 2.6
TRACK = 1.0
BAND_GAP = 1.5
STAGGER = 0.8


def snap(value):
    return round(value / GRID) * GRID


def load_klayout():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path += [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    try:
        import klayout.db as db
    except ImportError:
        sys.exit("draw.py: the klayout Python module is missing; install it with pip (klayout)")
    try:
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    except ImportError as error:
        sys.exit(f"draw.py: the kit's PCell library is missing under {kit} ({error}); set PDK_ROOT")
    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("draw.py: the kit's PCell library SG13_dev did not register")
    return db


def read_schematic(path, cell):
    """Devices of one subcircuit: name -> (model, nets, sizes in um)."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word]
            sizes = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=")
                    sizes[key.lower()] = float(value[:-1]) if value.endswith("u") else float(value)
            devices[words[0]] = (nets[-1], nets[:-1], sizes)
    if not devices:
        sys.exit(f"draw.py: no devices of {cell} in {path}")
    return devices


class Sheet:
    """One top cell, with the kit's PCells placed in it and wires drawn as boxes."""

    def __init__(self, db, name, schematic):
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.schematic = schematic
        self.placed = set()
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def pcell(self, kind, params):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            sys.exit(f"draw.py: the kit has no PCell {kind}")
        return cell

    def insert(self, cell, x, y, rotation=0):
        trans = self.db.DTrans(rotation, False, self.db.DVector(snap(x), snap(y)))
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes(self, cell, layer, trans):
        """Bounding boxes of a placed cell's shapes on one layer, in the top cell's um."""
        found = []
        pieces = cell.begin_shapes_rec(self.layout.layer(*LAYERS.get(layer, layer)))
        while not pieces.at_end():
            if not pieces.shape().is_text():
                found.append(pieces.shape().dbbox().transformed(pieces.dtrans()).transformed(trans))
            pieces.next()
        return sorted(found, key=lambda box: (box.bottom, box.left))

    def device(self, name):
        if name in self.placed:
            sys.exit(f"draw.py: {name} is placed twice")
        if name not in self.schematic:
            sys.exit(f"draw.py: {name} is not in the schematic")
        self.placed.add(name)
        return self.schematic[name]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layers[layer]).insert(self.db.DBox(x1, y1, x2, y2))

    def hwire(self, layer, y, x1, x2, width):
        self.box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        if top == "TopMetal1":
            params |= {"vt1_columns": 1, "vt1_rows": 1}
        self.insert(self.pcell("via_stack", params), x, y)

        # Pad the metals inside a stack to their minimum area of 0.144 um2
        stack = STACK[STACK.index(bottom) + 1:STACK.index(top)]
        for layer in stack:
            self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, text, x, y):
        self.box("Metal1.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.layers["Metal1.text"]).insert(self.db.DText(text, self.db.DTrans(self.db.DVector(snap(x), snap(y)))))

    def ptap(self, x, y):
        """A 1 um substrate tie centred at x, y; its Metal1 covers 0.84 um."""
        self.insert(self.pcell("ptap1", {"w": "1u", "l": "1u"}), x - 0.5, y - 0.5)


class Npn:
    """An npn13G2 placed by its centre. c and b are the Metal1 strips, e the Metal2 emitter pad."""

    def __init__(self, sheet, name, x, y, nx=None):
        self.sheet = sheet
        if name:
            model, self.nets, sizes = sheet.device(name)
            nx = int(sizes.get("nx", 1))
        cell = sheet.pcell("npn13G2", {"Nx": nx})
        middle = (cell.dbbox().left + cell.dbbox().right) / 2
        self.trans = sheet.insert(cell, x - middle, y)
        self.x, self.y, self.nx = snap(x), snap(y), nx
        self.bbox = cell.dbbox().transformed(self.trans)
        self.b, self.c = sheet.shapes(cell, "Metal1.pin", self.trans)
        self.e = sheet.shapes(cell, "Metal2", self.trans)[0]
        self.emitters = [snap(self.trans.disp.x + 1.85 * k) for k in range(nx)]

    def collector_stub(self, to_y, dx=0.0):
        x, y = self.x + dx, self.c.center().y
        self.sheet.via(x, y, "Metal1", "Metal2")
        stub(self.sheet, x, y, to_y)

    def base_stub(self, to_y, dx=0.0):
        x, y = self.x + dx, self.b.center().y
        self.sheet.via(x, y, "Metal1", "Metal2")
        stub(self.sheet, x, y, to_y)

    def emitter_x(self):
        return snap(self.e.right - 0.29)

    def emitter_column(self, to_y):
        """A Metal2 column from the emitter pad's right part, clear of a stub at dx = -0.6."""
        edge = self.e.top if to_y > self.y else self.e.bottom
        self.sheet.box("Metal2", self.e.right - 0.575, edge, self.e.right, to_y + (0.15 if to_y > self.y else -0.15))
        self.sheet.via(self.emitter_x(), to_y, "Metal2", "Metal3")

    def emitter_bus(self):
        for x in self.emitters:
            self.sheet.via(x, self.y, "Metal2", "Metal3", columns=2)

    def short(self, to_y):
        """Ties a dummy's collector, base and emitter together, and on to a ptap above it."""
        self.sheet.box("Metal1", self.emitters[0] - 0.35, self.b.bottom, self.emitters[0] + 0.35, to_y)

    def diode(self):
        """Ties base to collector beside the emitter, for a diode-connected device."""
        self.sheet.box("Metal1", self.c.left, self.b.bottom, self.c.left + 0.305, self.c.top)


class Resistor:
    """An rsil or rppd PCell, upright, placed by its centre x and the centre of its lower or upper pin."""

    def __init__(self, sheet, name, x, low=None, high=None, model=None, w=None, l=None):
        self.sheet = sheet
        if name:
            model, self.nets, sizes = sheet.device(name)
            w, l = sizes["w"], sizes["l"]
        cell = sheet.pcell(model, {"w": f"{w:g}u", "l": f"{l:g}u"})
        first, second = sheet.shapes(cell, "Metal1.pin", sheet.db.DTrans())
        y = low - first.center().y if high is None else high - second.center().y
        self.trans = sheet.insert(cell, x - w / 2, y)
        self.low, self.high = sheet.shapes(cell, "Metal1.pin", self.trans)
        self.x = snap(x)

    def stub(self, pin, to_y):
        y = pin.center().y
        self.sheet.via(self.x, y, "Metal1", "Metal2")
        stub(self.sheet, self.x, y, to_y)

    def short(self, side):
        """Ties both pins of a dummy together beside its body, on the given side (-1 left, 1 right)."""
        edge = self.low.left if side < 0 else self.low.right
        bar = edge + side * 1.2
        self.sheet.box("Metal1", bar - 0.25, self.low.bottom, bar + 0.25, self.high.top)
        for pin in (self.low, self.high):
            self.sheet.box("Metal1", bar, pin.bottom, edge - side * 0.2, pin.top)
        return bar


class LyingResistor:
    """A resistor of the schematic turned to lie along x, placed by the left end and top edge of its body."""

    def __init__(self, sheet, name, x, y):
        model, self.nets, sizes = sheet.device(name)
        cell = sheet.pcell(model, {"w": f"{sizes['w']:g}u", "l": f"{sizes['l']:g}u"})
        trans = sheet.insert(cell, x, y, rotation=3)
        self.left, self.right = sorted(sheet.shapes(cell, "Metal1.pin", trans), key=lambda box: box.left)
        self.bottom = y - sizes["w"]


class Capacitor:
    """A cmim PCell (cap_cmim) placed by its MIM's lower left corner."""

    def __init__(self, sheet, name, x, y):
        self.sheet = sheet
        model, self.nets, sizes = sheet.device(name)
        cell = sheet.pcell("cmim", {"w": f"{sizes['w']:g}u", "l": f"{sizes['l']:g}u"})
        self.trans = sheet.insert(cell, x, y)
        self.mim = sheet.shapes(cell, "MIM", self.trans)[0]
        self.plate = sheet.shapes(cell, "Metal5", self.trans)[0]
        self.top = sheet.shapes(cell, "TopMetal1", self.trans)[0]


def stub(sheet, x, y, to_y):
    """A Metal2 riser from a via at y to a Metal3 track at to_y."""
    sheet.vwire("Metal2", x, y - 0.1, to_y + (0.1 if to_y > y else -0.1), 0.3)
    sheet.via(x, to_y, "Metal2", "Metal3")


class Channel:
    """Horizontal Metal3 tracks, one a net, drawn from the leftmost to the rightmost attachment."""

    def __init__(self, sheet, nets, y0):
        self.sheet = sheet
        self.y = {net: snap(y0 + TRACK * k) for k, net in enumerate(nets)}
        self.ends = {net: [] for net in nets}

    def attach(self, net, x):
        self.ends[net].append(x)
        return self.y[net]

    def draw(self):
        for net, xs in self.ends.items():
            if xs:
                self.sheet.hwire("Metal3", self.y[net], min(xs) - 0.3, max(xs) + 0.3, 0.5)


def pair_rows(sheet, rows_y, trunks):
    """Both pair rows, each with two collector tracks above and two base tracks below, crossed at the axis."""
    names = {"a": iter(f"xqp{k}" for k in range(1, 17)), "b": iter(f"xqn{k}" for k in range(1, 17)),
             "d": iter(["xqpd1", "xqpd2"])}
    for pattern, y in zip(PAIR_ROWS, rows_y):
        slots, units = pattern.split(), []
        for k, kind in enumerate(slots):
            x = (k - (len(slots) - 1) / 2) * PAIR_PITCH
            unit = Npn(sheet, next(names[kind], None), x, y, nx=1)
            if kind == "d":
                sheet.ptap(x, y + DUMMY_TIE)
                unit.short(y + DUMMY_TIE)
            else:
                unit.emitter_bus()
                units.append((kind, unit))
        sheet.hwire("Metal3", y, units[0][1].e.left, units[-1][1].e.right, 0.6)

        # Route side a left of the axis on the near track and right of it on the far one, b the other way
        for side, sign, near in (("c", 1, COLLECTOR_TRACK), ("b", -1, BASE_TRACK)):
            near, far = y + sign * near, y + sign * (near + ROW_TRACK)
            for kind, unit in units:
                track = near if (kind == "a") == (unit.x < 0) else far
                (unit.collector_stub if side == "c" else unit.base_stub)(track)
            outer = max(unit.x for kind, unit in units if kind == "a")
            trunk = trunks[side]
            sheet.hwire("Metal3", near, -trunk - 0.3, -1.2, 0.3)
            sheet.hwire("Metal3", far, -outer - 0.3, -0.3, 0.3)
            sheet.vwire("Metal3", -0.5, near, far, 0.3)
            sheet.hwire("Metal3", near, -0.7, trunk + 0.3, 0.3)
            sheet.hwire("Metal3", far, 1.2, outer + 0.3, 0.3)
            crossover(sheet, near, far)
            sheet.via(-trunk, near, "Metal3", "Metal4")
            sheet.via(trunk, near, "Metal3", "Metal4")


def crossover(sheet, near, far):
    """Side a leaves the left half on the near track and enters the right half on the far one, over Metal4."""
    sheet.via(-1.35, near, "Metal3", "Metal4")
    sheet.via(1.35, far, "Metal3", "Metal4")
    sheet.hwire("Metal4", near, -1.5, 0.7, 0.4)
    sheet.vwire("Metal4", 0.5, near - 0.2, far + 0.2, 0.4)
    sheet.hwire("Metal4", far, 0.3, 1.5, 0.4)


def pin_pitch(sheet, name):
    """Distance between the pin centres of a resistor of the schematic, before it is placed."""
    model, nets, sizes = sheet.schematic[name]
    cell = sheet.pcell(model, {"w": f"{sizes['w']:g}u", "l": f"{sizes['l']:g}u"})
    first, second = sheet.shapes(cell, "Metal1.pin", sheet.db.DTrans())
    return second.center().y - first.center().y


def tail_row(sheet, y, rows_y):
    """Tail units with their emitter resistors below them, on a ground rail."""
    slots = TAIL_ROW.split()
    nx = int(sheet.schematic["xqt1"][2].get("nx", 1))
    pitch = sheet.pcell("npn13G2", {"Nx": nx}).dbbox().width() - 0.4
    names = {"t": iter(f"xqt{k}" for k in range(1, slots.count("t") + 1)), "d": iter(["xqtd1", "xqtd2"])}
    units, number = [], 0
    for k, kind in enumerate(slots):
        x = (k - (len(slots) - 1) / 2) * pitch
        unit = Npn(sheet, next(names[kind]), x, y, nx=nx)
        if kind == "d":
            sheet.ptap(unit.emitters[0], y + DUMMY_TIE)
            unit.short(y + DUMMY_TIE)
            continue
        number += 1
        resistor = Resistor(sheet, f"xrt{number}", x, high=y + TAIL_RESISTOR)
        units.append(unit)

        # Take the emitter down the pad's left edge and the base down its right edge
        column = unit.e.left + 0.3
        sheet.box("Metal2", unit.e.left, unit.e.bottom, unit.e.left + 0.6, resistor.high.center().y)
        sheet.via(column, resistor.high.center().y, "Metal1", "Metal2")
        unit.base_stub(y + TAIL_BASE_BUS, dx=unit.e.right - 0.3 - unit.x)

        # Join the collector to both pair rows' emitter buses
        sheet.via(unit.x, unit.c.center().y, "Metal1", "Metal4")
        sheet.vwire("Metal4", unit.x, rows_y[1], rows_y[0], 1.0)
        for row in rows_y:
            sheet.via(unit.x, row, "Metal3", "Metal4", columns=2)
    sheet.hwire("Metal3", y + TAIL_BASE_BUS, units[0].e.right - 0.6, units[-1].e.right, 0.5)


def side(sheet, sign, trunks, rows_y, rail):
    """Input capacitor, base resistor and the vertical trunks of one side (sign -1 left, 1 right)."""
    p_or_n = "p" if sign < 0 else "n"
    model, nets, sizes = sheet.schematic[f"xcin{p_or_n}"]
    middle = snap((rows_y[0] + rows_y[1]) / 2)
    inner = trunks["gnd"] + 1.7
    corner = -inner - sizes["w"] if sign < 0 else inner
    cap = Capacitor(sheet, f"xcin{p_or_n}", corner, middle - sizes["l"] / 2)

    # Bottom plate to the base trunk, top plate out to the input port
    sheet.hwire("Metal5", middle, sign * (inner - 0.6), sign * (trunks["b"] - 0.4), 1.0)
    sheet.via(sign * trunks["b"], middle, "Metal4", "Metal5")
    outer = cap.mim.left if sign < 0 else cap.mim.right
    port = outer + sign * 3.0
    sheet.hwire("TopMetal1", middle, outer - sign * 1.0, outer + sign * 4.0, 2.0)
    sheet.via(port, middle, "Metal1", "TopMetal1", columns=2, rows=2)
    sheet.label("in" + p_or_n, port, middle)

    # Base resistor above the upper pair row's base tracks, between the base and bias trunks
    resistor = Resistor(sheet, f"xrb{p_or_n}", sign * trunks["b"], low=rows_y[0] - 2.0)
    sheet.via(sign * trunks["b"], resistor.low.center().y, "Metal1", "Metal4")
    sheet.vwire("Metal4", sign * trunks["b"], rows_y[1] - BASE_TRACK, resistor.low.center().y, 0.6)
    pin = resistor.high
    sheet.box("Metal1", sign * (trunks["pbias"] + 0.145), pin.bottom, pin.left + 0.1 if sign < 0 else pin.right - 0.1, pin.top)
    sheet.via(sign * trunks["pbias"], pin.center().y, "Metal1", "Metal4")

    # Ground trunk from the tail's rail
    sheet.via(sign * trunks["gnd"], rail, "Metal1", "Metal4", columns=2)
    return pin.center().y


def band(sheet, y0, trunks, keep_clear):
    """Bias devices in one row between a lower and an upper channel of tracks."""
    lower = ["gnd", "pbias", "vcas", "bus"]
    upper = []
    plan = []
    for entry in BAND:
        name = entry[0]
        model, nets, sizes = sheet.schematic[name]
        if model == "cap_cmim":
            plan.append((name, "cap", sizes["w"] + 1.2, {"down": nets[:2]}))
            lower.extend(nets[:2])
        elif model == "npn13G2":
            width = sheet.pcell("npn13G2", {"Nx": int(sizes.get("nx", 1))}).dbbox().width()
            terminals = dict(zip("cbe", nets))
            routes = {terminal: (terminals[terminal], way) for terminal, way in entry[1].items() if way in ("up", "down")}
            plan.append((name, "npn", width, routes))
            for net, way in routes.values():
                (upper if way == "up" else lower).append(net)
        else:
            plan.append((name, "resistor", sizes["w"] + 0.4, check_nets(sheet, entry)))
            lower.append(entry[1])
            upper.append(entry[2])
    for entry in BAND_STACK:
        check_nets(sheet, entry)
        lower.append(entry[1])
        upper.append(entry[2])
    longest = max(sheet.schematic[name][2]["l"] for name, _, _ in BAND_STACK)
    margin = 1.05 + STAGGER * (len(BAND_STACK) - 1)
    plan.append(("stack", "stack", longest + 2 * margin, {}))
    lower = list(dict.fromkeys(lower))
    upper = list(dict.fromkeys(upper))
    bottom = Channel(sheet, lower, y0)
    row = y0 + TRACK * len(lower) + 0.5
    total = sum(width for _, _, width, _ in plan) + BAND_GAP * (len(plan) - 1)
    left = snap(-total / 2)

    # Place the row, then route each terminal to its channel
    placed, top, x = [], row, left
    for name, kind, width, routes in plan:
        if kind == "cap":
            device = Capacitor(sheet, name, x + 0.6, row + 0.6)
            top = max(top, device.plate.top)
        elif kind == "npn":
            device = Npn(sheet, name, x + width / 2, row + 3.6)
            top = max(top, device.bbox.top)
        elif kind == "resistor":
            device = Resistor(sheet, name, x + width / 2, low=row + 0.5)
            top = max(top, device.high.top)
        else:
            pitch = max(sheet.schematic[name][2]["w"] for name, _, _ in BAND_STACK) + 1.6
            device = [LyingResistor(sheet, name, x + margin, row + 0.6 + pitch * k + sheet.schematic[name][2]["w"])
                      for k, (name, _, _) in enumerate(BAND_STACK)]
            top = max(top, row + 0.6 + pitch * len(BAND_STACK))
            routes = {"left": x + margin, "right": x + margin + longest}
        placed.append((device, kind, routes))
        x += width + BAND_GAP
    upper_channel = Channel(sheet, upper, top + 1.2)

    for device, kind, routes in placed:
        if kind == "cap":
            net_top, net_bottom = routes["down"]
            tab = device.top.left + 1.0
            for clear in keep_clear:
                if abs(tab - clear) < 2.5 or abs(device.plate.right - 0.8 - clear) < 2.0:
                    sys.exit(f"draw.py: a tab of a bias capacitor lands on the vertical line at x = {clear}")
            y_top = bottom.attach(net_top, tab)
            sheet.vwire("TopMetal1", tab, y_top - 0.82, device.top.bottom + 1.0, 2.0)
            sheet.via(tab, y_top, "Metal3", "TopMetal1")
            tab = device.plate.right - 0.8
            y_bottom = bottom.attach(net_bottom, tab)
            sheet.vwire("Metal5", tab, y_bottom - 0.3, device.plate.bottom + 0.5, 1.0)
            sheet.via(tab, y_bottom, "Metal3", "Metal5")
        elif kind == "resistor":
            device.stub(device.low, bottom.attach(routes["low"], device.x))
            device.stub(device.high, upper_channel.attach(routes["high"], device.x))
        elif kind == "npn":
            ways = {terminal: way for terminal, (net, way) in routes.items()}
            if len(routes) < 3:
                device.diode()
            for terminal, (net, way) in routes.items():
                channel = upper_channel if way == "up" else bottom
                if terminal == "e":
                    device.emitter_column(channel.attach(net, device.emitter_x()))
                    continue
                dx = -0.6 if ways.get("e") == way else 0.0
                y = channel.attach(net, device.x + dx)
                (device.collector_stub if terminal == "c" else device.base_stub)(y, dx)
        else:
            # Stagger the stack's risers so that none crosses another's tab
            count = len(device)
            for k, (resistor, (_, low, high)) in enumerate(zip(device, BAND_STACK)):
                for pin, net, channel, x in (
                        (resistor.left, low, bottom, routes["left"] - 0.75 - STAGGER * k),
                        (resistor.right, high, upper_channel, routes["right"] + 0.75 + STAGGER * (count - 1 - k))):
                    y = pin.center().y
                    sheet.box("Metal1", min(x - 0.15, pin.left), y - 0.15, max(x + 0.15, pin.right), y + 0.15)
                    sheet.via(x, y, "Metal1", "Metal2")
                    stub(sheet, x, y, channel.attach(net, x))

    # Join the nets that have a track in both channels
    x = snap(left + total + 2.0)
    for net in upper:
        if net in lower:
            y1, y2 = bottom.attach(net, x), upper_channel.attach(net, x)
            sheet.vwire("Metal4", x, y1, y2, 0.6)
            sheet.via(x, y1, "Metal3", "Metal4")
            sheet.via(x, y2, "Metal3", "Metal4")
            x += 1.2
    return bottom, upper_channel, left


def check_nets(sheet, entry):
    name, low, high = entry
    nets = sheet.schematic[name][1]
    if {low, high} != set(nets[:2]):
        sys.exit(f"draw.py: {name} joins {nets[:2]} in the schematic, not {low} and {high}")
    return {"low": low, "high": high}


def draw_limiter(db, schematic):
    sheet = Sheet(db, "cedrim_lim", schematic)
    edge = len(PAIR_ROWS[0].split()) / 2 * PAIR_PITCH + 0.2
    trunks = {"c": snap(edge + 0.9), "b": snap(edge + 2.1), "pbias": snap(edge + 3.3), "gnd": snap(edge + 4.5)}

    # Heights of the rows: the lower pair row sits under the tail's rail
    rail_top = snap(TAIL_RESISTOR - pin_pitch(sheet, "xrt1") + 0.15)
    rail_bottom = rail_top - 1.3
    rows_y = (PAIR_TOP_ROW, snap(rail_bottom - 1.0 - COLLECTOR_TRACK - ROW_TRACK))
    cascode_y = snap(rows_y[0] + COLLECTOR_TRACK + ROW_TRACK + 5.0)

    # Tail, ground rail and pair rows
    tail_row(sheet, 0.0, rows_y)
    pair_rows(sheet, rows_y, trunks)
    sheet.box("Metal1", -trunks["gnd"] - 0.35, rail_bottom, trunks["gnd"] + 0.35, rail_top)
    rail = snap((rail_bottom + rail_top) / 2)
    for x in (-40.0, -30.0, 30.0, 40.0):
        sheet.ptap(x, rail)

    # Cascodes, with emitter buses that reach the pair's collector trunks
    slots = CASCODE_ROW.split()
    nx = int(schematic["xqcp1"][2].get("nx", 1))
    pitch = sheet.pcell("npn13G2", {"Nx": nx}).dbbox().width() - 0.4
    names = {"p": iter(f"xqcp{k}" for k in range(1, 5)), "n": iter(f"xqcn{k}" for k in range(1, 5))}
    cascodes = []
    for k, kind in enumerate(slots):
        unit = Npn(sheet, next(names[kind]), (k - (len(slots) - 1) / 2) * pitch, cascode_y)
        unit.emitter_bus()
        unit.collector_stub(cascode_y + COLLECTOR_TRACK)
        unit.base_stub(cascode_y - BASE_TRACK)
        cascodes.append(unit)
    gap = min(unit.e.left for unit in cascodes if unit.x > 0)
    outer = max(unit.x for unit in cascodes)
    for sign in (-1, 1):
        sheet.hwire("Metal3", cascode_y, sign * (trunks["c"] + 0.3), sign * gap, 1.0)
        sheet.vwire("Metal4", sign * trunks["c"], rows_y[1] + COLLECTOR_TRACK, cascode_y, 0.6)
        sheet.via(sign * trunks["c"], cascode_y, "Metal3", "Metal4")
    vcas_link = snap(outer + pitch / 2 + 2.0)
    sheet.hwire("Metal3", cascode_y - BASE_TRACK, -outer - 0.3, vcas_link + 0.3, 0.5)

    # Loads between dummies, on the outputs of the cascodes
    slots = LOAD_ROW.split()
    model, nets, sizes = schematic["xrlp"]
    load_pitch = sizes["w"] + 1.0
    loads = {}
    for k, kind in enumerate(slots):
        x = (k - (len(slots) - 1) / 2) * load_pitch
        if kind == "d":
            dummy = Resistor(sheet, None, x, low=cascode_y + 5.8, model=model, w=sizes["w"], l=sizes["l"])
            bar = dummy.short(-1 if x < 0 else 1)
            sheet.ptap(bar, (dummy.low.top + dummy.high.bottom) / 2)
            continue
        loads[kind] = Resistor(sheet, {"p": "xrlp", "n": "xrln"}[kind], x, low=cascode_y + 5.8)
        loads[kind].stub(loads[kind].low, cascode_y + COLLECTOR_TRACK)
    for kind, sign in (("p", -1), ("n", 1)):
        load = loads[kind]
        sheet.hwire("Metal3", cascode_y + COLLECTOR_TRACK, sign * (outer + 0.3), load.x - sign * 0.3, 0.5)
        sheet.label("out" + kind, load.x + sign * 0.8, load.low.center().y)
        sheet.label("load" + kind, load.x, load.high.center().y)

    # Input capacitors, base resistors and the side trunks, mirrored
    bias_ends = [side(sheet, sign, trunks, rows_y, rail) for sign in (-1, 1)]

    # Bias band above the loads, and the trunks that reach it
    lower, upper, left = band(sheet, loads["p"].high.top + 1.5, trunks, (0.0, vcas_link))
    for sign, bias_end in zip((-1, 1), bias_ends):
        y = lower.attach("pbias", sign * trunks["pbias"])
        sheet.vwire("Metal4", sign * trunks["pbias"], bias_end, y, 0.6)
        sheet.via(sign * trunks["pbias"], y, "Metal3", "Metal4")
        y = lower.attach("gnd", sign * trunks["gnd"])
        sheet.vwire("Metal4", sign * trunks["gnd"], rail, y, 0.6)
        sheet.via(sign * trunks["gnd"], y, "Metal3", "Metal4")
    y = lower.attach("vcas", vcas_link)
    sheet.vwire("Metal4", vcas_link, cascode_y - BASE_TRACK, y, 0.6)
    sheet.via(vcas_link, cascode_y - BASE_TRACK, "Metal3", "Metal4")
    sheet.via(vcas_link, y, "Metal3", "Metal4")
    y = lower.attach("bus", 0.0)
    sheet.vwire("Metal5", 0.0, TAIL_BASE_BUS, y, 1.0)
    sheet.via(0.0, TAIL_BASE_BUS, "Metal3", "Metal5")
    sheet.via(0.0, y, "Metal3", "Metal5")

    # Ports of the bias band, and the substrate tie of gnd
    port = min(left, -trunks["gnd"]) - 2.5
    for channel, net in ((upper, "vcc"), (lower, "ibias")):
        y = channel.attach(net, port)
        sheet.via(port, y, "Metal1", "Metal3", columns=2, rows=2)
        sheet.label(net, port, y)
    y = lower.attach("gnd", port)
    sheet.ptap(port, y)
    sheet.via(port, y, "Metal1", "Metal3")
    sheet.label("gnd", port + 0.25, y + 0.25)
    lower.draw()
    upper.draw()
    return sheet


def main():
    db = load_klayout()
    schematic = read_schematic(ROOT / "cells" / "cedrim_lim.spice", "cedrim_lim")
    OUT.mkdir(parents=True, exist_ok=True)
    sheet = draw_limiter(db, schematic)
    missing = sorted(set(schematic) - sheet.placed)
    if missing:
        sys.exit(f"draw.py: not placed: {' '.join(missing)}")
    sheet.layout.write(str(OUT / "cedrim_lim.gds"))
    print(f"draw.py: wrote {OUT / 'cedrim_lim.gds'}")


if __name__ == "__main__":
    main()
