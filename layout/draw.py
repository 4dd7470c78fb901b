# Cedrim layout

import argparse
import os
import shutil
import sys
import tempfile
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
    ("xcpin",),
    ("xrct", "vcas", "vcc"),
    ("xqcd", {"b": "down", "e": "down", "c": "b"}),
    ("xqcs", {"c": "up", "b": "down", "e": "up"}),
    ("xrcs", "gnd", "sinke"),
    ("xqrep", {"b": "down", "e": "up", "c": "b"}),
    ("xqrep2", {"c": "up", "e": "up", "b": "c"}),
    ("xrrep", "gnd", "rep2"),
    ("xrm", "gnd", "em"),
    ("xqm", {"c": "up", "b": "down", "e": "up"}),
    ("xrmc", "ibias", "mc"),
    ("xqh", {"c": "up", "b": "down", "e": "down"}),
    ("xrhc", "hd", "hc"),
    ("xqhd", {"c": "up", "e": "down", "b": "c"}),
]

# The limiter's band moves this far right of the axis, so that no pin lands on the bus or cascode base line
LIMITER_BAND_SHIFT = -4.75

# Long bias resistors, lying in a stack at the band's right end, bottom first: left pin net, right pin net
BAND_STACK = [
    ("xrcp", "pbias", "vcas"),
    ("xrcd", "sinkd", "sinkc"),
    ("xrvbe", "bus", "em"),
]

# Squarer rows, top half first; the bottom half is the top half mirrored about the tail. The quad's 1 to 4
# are xq1* to xq4*, and its second row is the first reversed. The lower pair's a is xqlp* and b xqln*,
# each over its own degeneration resistor, and each row is the other with a and b exchanged.
QUAD_ROWS = [
    "d 1 2 3 4 1 2 3 4 d",
    "d 4 3 2 1 4 3 2 1 d",
]
LOWER_ROWS = [
    "d a a b b a a b b d",
    "d b b a a b b a a d",
]
QUAD_UNITS = {"1": "xq1", "2": "xq2", "3": "xq3", "4": "xq4", "d": "xqqd"}
LOWER_UNITS = {"a": "xqlp", "b": "xqln", "d": "xqld"}

# Load between its dummies, lying across the top, bottom to top
LOAD_STACK = "d r d"

# Port networks at each edge, p on the left and n on the right. Capacitors stand in a column against the
# trunks, top first, and name the trunk or neighbour of their bottom and top plates. Resistors stand in a
# column outside them, next to the capacitor named, with the nets of their lower and upper pins.
EDGE_CAPACITORS = [
    ("xclo", {"bottom": "lo", "top": "in"}),
    ("xcdiv", {"bottom": "rf", "top": "rfx"}),
    ("xcb", {"bottom": "gnd", "top": "rf"}),
]
EDGE_RESISTORS = [
    ("xrlo", "xclo", "lo", "qbias"),
    ("xrrf", "xcdiv", "in", "rfx"),
    ("xrb", "xcb", "rf", "lowerbias"),
]

# Bias band of the squarer, as the limiter's
SQUARER_BAND = [
    ("xcqb",),
    ("xcbus",),
    ("xcpb",),
    ("xrqt", "qbias", "vcc"),
    ("xqrep", {"b": "down", "e": "up", "c": "b"}),
    ("xrm", "gnd", "em"),
    ("xqm", {"c": "up", "b": "down", "e": "up"}),
    ("xrmc", "ibias", "mc"),
    ("xqh", {"c": "up", "b": "down", "e": "down"}),
    ("xrhc", "hd", "hc"),
    ("xqhd", {"c": "up", "e": "down", "b": "c"}),
    ("xrqb", "qbias", "qd1"),
    ("xqd1", {"c": "up", "e": "down", "b": "c"}),
    ("xqd2", {"c": "up", "e": "down", "b": "c"}),
    ("xqd3", {"c": "up", "e": "down", "b": "c"}),
]
# The squarer's band moves this far right of the axis, so that no tab or pin lands on a line that rises into it
BAND_SHIFT = 17.75
SQUARER_STACK = [
    ("xrsup", "lowerbias", "vcc"),
    ("xrrep", "gnd", "replica"),
    ("xrpd", "bus", "gnd"),
    ("xrhb", "gnd", "hc"),
]

# Heights in um: the squarer's rows from the resistor pins below them, its tracks from their rows. The
# quad sits close over the lower pair and its emitter tracks run on Metal4, to keep qep and qen light.
LOWER_OVER_RESISTOR = 5.2
QUAD_OVER_LOWER = 9.5
NEAR_TRACK = 2.4
EMITTER_TRACKS = (6.2, 7.4)
SHIELD_TRACK = 2.7
ROW_CLEARANCE = 1.5
PLATE_GAP = 2.0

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
RESISTOR_GAP = 1.2


def snap(value):
    return round(value / GRID) * GRID


def private_tempdir():
    """A fresh temporary folder for this drawing alone, removed at the end.

    The kit's PCell library writes preprocessed modules to a fixed name under tempfile.gettempdir() and deletes
    them after loading, so two drawings that share the system's folder can delete each other's modules.
    """
    folder = tempfile.mkdtemp(prefix="cedrim-draw-")
    tempfile.tempdir = folder
    os.environ["TMPDIR"] = folder
    return folder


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

    def insert(self, cell, x, y, rotation=0, mirror=False):
        trans = self.db.DTrans(rotation, mirror, self.db.DVector(snap(x), snap(y)))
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

    def name(self, text, x, y):
        """A net name on Metal1 with no pin, which keeps the schematic's name in the extracted netlist."""
        self.top.shapes(self.layers["Metal1.text"]).insert(self.db.DText(text, self.db.DTrans(self.db.DVector(snap(x), snap(y)))))

    def ptap(self, x, y):
        """A 1 um substrate tie centred at x, y; its Metal1 covers 0.84 um."""
        self.insert(self.pcell("ptap1", {"w": "1u", "l": "1u"}), x - 0.5, y - 0.5)


class Npn:
    """An npn13G2 placed by its centre. c and b are the Metal1 strips, e the Metal2 emitter pad.
    A flipped device is mirrored about its row, with the collector below the emitter."""

    def __init__(self, sheet, name, x, y, nx=None, flip=False):
        self.sheet = sheet
        if name:
            model, self.nets, sizes = sheet.device(name)
            nx = int(sizes.get("nx", 1))
        cell = sheet.pcell("npn13G2", {"Nx": nx})
        middle = (cell.dbbox().left + cell.dbbox().right) / 2
        self.trans = sheet.insert(cell, x - middle, y, mirror=flip)
        self.x, self.y, self.nx = snap(x), snap(y), nx
        self.bbox = cell.dbbox().transformed(self.trans)
        lower, upper = sheet.shapes(cell, "Metal1.pin", self.trans)
        self.b, self.c = (upper, lower) if flip else (lower, upper)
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
        """Ties a dummy's collector, base and emitter together, and on to a ptap or rail at to_y."""
        bottom = min(self.b.bottom, self.c.bottom, to_y)
        top = max(self.b.top, self.c.top, to_y)
        self.sheet.box("Metal1", self.emitters[0] - 0.35, bottom, self.emitters[0] + 0.35, top)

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
    """A resistor turned to lie along x, placed by the left end and top edge of its body. Without a name
    it is a dummy of the given model and size."""

    def __init__(self, sheet, name, x, y, model=None, w=None, l=None):
        if name:
            model, self.nets, sizes = sheet.device(name)
            w, l = sizes["w"], sizes["l"]
        cell = sheet.pcell(model, {"w": f"{w:g}u", "l": f"{l:g}u"})
        trans = sheet.insert(cell, x, y, rotation=3)
        self.left, self.right = sorted(sheet.shapes(cell, "Metal1.pin", trans), key=lambda box: box.left)
        self.bottom = y - w
        self.top = y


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
            crossed_tracks(sheet, near, far, outer, trunks[side])


def crossed_tracks(sheet, near, far, outer, trunk):
    """A track pair for nets a and b: a runs from the left trunk on the near track and crosses to the far
    track right of the axis, and b runs from the right trunk the mirror way, so both have equal lengths."""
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


def tail_row(sheet, y, rows_y, joined="Metal3", tie=None, named=False):
    """Tail units with their emitter resistors below them, on a ground rail. The collectors join the rows
    at rows_y on the given metal, and the dummies tie to a ptap above them or, given tie, down to the rail.
    named puts the schematic's emitter net names on the resistors."""
    slots = TAIL_ROW.split()
    nx = int(sheet.schematic["xqt1"][2].get("nx", 1))
    width = sheet.schematic["xrt1"][2]["w"]
    pitch = max(sheet.pcell("npn13G2", {"Nx": nx}).dbbox().width() - 0.4, width + RESISTOR_GAP)
    names = {"t": iter(f"xqt{k}" for k in range(1, slots.count("t") + 1)), "d": iter(["xqtd1", "xqtd2"])}
    units, number = [], 0
    for k, kind in enumerate(slots):
        x = (k - (len(slots) - 1) / 2) * pitch
        unit = Npn(sheet, next(names[kind]), x, y, nx=nx)
        if kind == "d":
            if tie is None:
                sheet.ptap(unit.emitters[0], y + DUMMY_TIE)
                unit.short(y + DUMMY_TIE)
            else:
                unit.short(tie)
            continue
        number += 1
        resistor = Resistor(sheet, f"xrt{number}", x, high=y + TAIL_RESISTOR)
        units.append(unit)

        # Take the emitter down the pad's left edge and the base down its right edge
        column = unit.e.left + 0.3
        sheet.box("Metal2", unit.e.left, unit.e.bottom, unit.e.left + 0.6, resistor.high.center().y)
        sheet.via(column, resistor.high.center().y, "Metal1", "Metal2")
        if named:
            sheet.name(unit.nets[2], resistor.x + 1.0, resistor.high.center().y)
        unit.base_stub(y + TAIL_BASE_BUS, dx=unit.e.right - 0.3 - unit.x)

        # Join the collector to both pair rows' emitter buses
        sheet.via(unit.x, unit.c.center().y, "Metal1", "Metal4")
        sheet.vwire("Metal4", unit.x, rows_y[1], rows_y[0], 1.0)
        for row in rows_y:
            sheet.via(unit.x, row, joined, "Metal4", columns=2 if joined == "Metal3" else 1)
    sheet.hwire("Metal3", y + TAIL_BASE_BUS, units[0].e.right - 0.6, units[-1].e.right, 0.5)
    return units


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


def band(sheet, y0, keep_clear, entries=BAND, stack=BAND_STACK, lower=("gnd", "pbias", "vcas", "bus"), shift=0.0,
         tab_clear=()):
    """Bias devices in one row between a lower and an upper channel of tracks. The nets in lower come
    first in the lower channel, where the core's trunks reach them. The row is centred, moved by shift.
    No pin lands on a line of keep_clear, and no capacitor tab, whose via stack passes Metal4, on a Metal4
    trunk of tab_clear."""
    lower = list(lower)
    upper = []
    plan = []
    for entry in entries:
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
    for entry in stack:
        check_nets(sheet, entry)
        lower.append(entry[1])
        upper.append(entry[2])
    longest = max(sheet.schematic[name][2]["l"] for name, _, _ in stack)
    margin = 1.05 + STAGGER * (len(stack) - 1)
    plan.append(("stack", "stack", longest + 2 * margin, {}))
    lower = list(dict.fromkeys(lower))
    upper = list(dict.fromkeys(upper))
    bottom = Channel(sheet, lower, y0)
    row = y0 + TRACK * len(lower) + 0.5
    total = sum(width for _, _, width, _ in plan) + BAND_GAP * (len(plan) - 1)
    left = snap(-total / 2 + shift)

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
            pitch = max(sheet.schematic[name][2]["w"] for name, _, _ in stack) + 1.6
            device = [LyingResistor(sheet, name, x + margin, row + 0.6 + pitch * k + sheet.schematic[name][2]["w"])
                      for k, (name, _, _) in enumerate(stack)]
            top = max(top, row + 0.6 + pitch * len(stack))
            routes = {"left": x + margin, "right": x + margin + longest}
        placed.append((name, device, kind, routes))
        x += width + BAND_GAP
    upper_channel = Channel(sheet, upper, top + 1.2)

    for name, device, kind, routes in placed:
        if kind == "cap":
            net_top, net_bottom = routes["down"]
            tab = device.top.left + 1.0
            for clear in keep_clear:
                if abs(tab - clear) < 2.5 or abs(device.plate.right - 0.8 - clear) < 2.0:
                    sys.exit(f"draw.py: a tab of a bias capacitor lands on the vertical line at x = {clear}")
            # A tab's Metal4 pad keeps 0.21 um from a 0.6 um trunk
            for clear in tab_clear:
                if min(abs(tab - clear), abs(device.plate.right - 0.8 - clear)) < 1.0:
                    sys.exit(f"draw.py: a tab of a bias capacitor lands on the trunk at x = {clear}")
            y_top = bottom.attach(net_top, tab)
            sheet.vwire("TopMetal1", tab, y_top - 0.82, device.top.bottom + 1.0, 2.0)
            sheet.via(tab, y_top, "Metal3", "TopMetal1")
            tab = device.plate.right - 0.8
            y_bottom = bottom.attach(net_bottom, tab)
            sheet.vwire("Metal5", tab, y_bottom - 0.3, device.plate.bottom + 0.5, 1.0)
            sheet.via(tab, y_bottom, "Metal3", "Metal5")
        elif kind == "resistor":
            for clear in keep_clear:
                if abs(device.x - clear) < 1.5:
                    sys.exit(f"draw.py: a pin of {name} lands on the vertical line at x = {clear}")
            device.stub(device.low, bottom.attach(routes["low"], device.x))
            device.stub(device.high, upper_channel.attach(routes["high"], device.x))
        elif kind == "npn":
            for clear in keep_clear:
                if abs(device.x - clear) < 2.5:
                    sys.exit(f"draw.py: a terminal of {name} lands on the vertical line at x = {clear}")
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
            for k, (resistor, (_, low, high)) in enumerate(zip(device, stack)):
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
    tail_row(sheet, 0.0, rows_y, named=True)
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

    # Each output track reaches its load and the innermost cascode of its side
    inner = min(abs(unit.x) for unit in cascodes)
    for kind, sign in (("p", -1), ("n", 1)):
        load = loads[kind]
        reach = min(abs(load.x), inner) - 0.3
        sheet.hwire("Metal3", cascode_y + COLLECTOR_TRACK, sign * (outer + 0.3), sign * reach, 0.5)
        sheet.label("out" + kind, load.x + sign * 0.8, load.low.center().y)
        sheet.label("load" + kind, load.x, load.high.center().y)

    # Input capacitors, base resistors and the side trunks, mirrored
    bias_ends = [side(sheet, sign, trunks, rows_y, rail) for sign in (-1, 1)]

    # Bias band above the loads, and the trunks that reach it
    lower, upper, left = band(sheet, loads["p"].high.top + 1.5, (0.0, vcas_link), shift=LIMITER_BAND_SHIFT)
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

    band_ports(sheet, lower, upper, min(left, -trunks["gnd"]) - 2.5)
    return sheet


def band_ports(sheet, lower, upper, port):
    """Ports of the bias band at its left end, with the substrate tie of gnd, and the band's tracks."""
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


def family(schematic, prefix):
    """Instances named prefix and one more letter or number, in order."""
    names = [name for name in schematic if name.startswith(prefix) and name[len(prefix):].isalnum()
             and len(name) > len(prefix)]
    return sorted(names, key=lambda name: (len(name), name))


def degeneration(sheet, emitter):
    """The resistor of the schematic on a lower-pair emitter, and its other net."""
    for name, (model, nets, sizes) in sheet.schematic.items():
        if model in ("rppd", "rsil") and emitter in nets[:2]:
            return name, nets[1] if nets[0] == emitter else nets[0]
    sys.exit(f"draw.py: no resistor of the schematic sits on the emitter net {emitter}")


def quad_half(sheet, sign, quad_pattern, lower_pattern, tail_pin, trunks, names):
    """One half of the core, from the tail rail out: degeneration resistors, lower pair and quad.
    sign 1 draws the top half, -1 the bottom half mirrored."""
    slots = quad_pattern.split()
    if len(slots) != len(lower_pattern.split()):
        sys.exit("draw.py: the quad and lower-pair rows have different lengths")
    xs = [(k - (len(slots) - 1) / 2) * PAIR_PITCH for k in range(len(slots))]
    outer = max(abs(x) for x in xs)
    flip = sign < 0
    lower_y = None

    # Resistors on the rail, with their lower-pair units and the units' bases
    resistors, lower = [], []
    for x, kind in zip(xs, lower_pattern.split()):
        if kind == "d":
            lower.append((kind, None))
            continue
        name = next(names[LOWER_UNITS[kind]])
        emitter = sheet.schematic[name][1][2]
        resistor_name, rail_net = degeneration(sheet, emitter)
        if sign > 0:
            resistor = Resistor(sheet, resistor_name, x, low=tail_pin)
            pin, rail_pin = resistor.high, resistor.low
        else:
            resistor = Resistor(sheet, resistor_name, x, high=tail_pin)
            pin, rail_pin = resistor.low, resistor.high
        resistors.append((resistor, rail_pin, rail_net))
        if lower_y is None:
            lower_y = snap(pin.center().y + sign * LOWER_OVER_RESISTOR)
        unit = Npn(sheet, name, x, lower_y, flip=flip)
        lower.append((kind, unit))

        # Take the emitter down the pad's left edge to its resistor, and name the net for probes
        edge = unit.e.bottom if sign > 0 else unit.e.top
        sheet.box("Metal2", unit.e.left, edge, unit.e.left + 0.6, pin.center().y)
        sheet.via(unit.e.left + 0.3, pin.center().y, "Metal1", "Metal2")
        sheet.name(emitter, pin.center().x + 0.5, pin.center().y)

    # Tail rail across the resistors' other pins
    nets = {net for _, _, net in resistors}
    if len(nets) != 1:
        sys.exit(f"draw.py: the lower pair's resistors return to {sorted(nets)}, not to one tail")
    pins = [pin for _, pin, _ in resistors]
    away = -sign * 0.2
    sheet.box("Metal1", pins[0].left, min(pins[0].bottom, pins[0].top) + min(away, 0),
              pins[-1].right, max(pins[0].bottom, pins[0].top) + max(away, 0))

    # Lower-pair dummies, tied away from the quad
    rf_near, rf_far = lower_y - sign * NEAR_TRACK, lower_y - sign * (NEAR_TRACK + ROW_TRACK)
    for x, (kind, unit) in zip(xs, lower):
        if kind == "d":
            unit = Npn(sheet, next(names[LOWER_UNITS["d"]], None), x, lower_y, nx=1, flip=flip)
            tie = lower_y - sign * DUMMY_TIE
            sheet.ptap(x, tie)
            unit.short(tie)

    # Lower-pair bases on straight tracks from each side's trunk, p on the near track in the top half and
    # on the far one in the bottom half. The mirror exchanges rfp and rfn, so no crossing is needed.
    rf = {}
    for kind, unit in lower:
        if kind != "d":
            rf.setdefault(unit.nets[1], []).append(unit)
    rf_left = p_side(rf, "rf")
    for net, units in rf.items():
        track = rf_near if (net == rf_left) == (sign > 0) else rf_far
        side = -1 if net == rf_left else 1
        for unit in units:
            unit.base_stub(track, dx=unit.e.right - 0.3 - unit.x)
        stubs = [unit.e.right - 0.3 for unit in units]
        end = min(stubs) if side > 0 else max(stubs)
        sheet.hwire("Metal3", track, side * (trunks["rf"] + 0.3), end - side * 0.2, 0.3)
        sheet.via(side * trunks["rf"], track, "Metal3", "Metal4")

    # Quad units over the lower pair
    quad_y = lower_y + sign * QUAD_OVER_LOWER
    lo_near, lo_far = quad_y - sign * NEAR_TRACK, quad_y - sign * (NEAR_TRACK + ROW_TRACK)
    c_near, c_far = quad_y + sign * COLLECTOR_TRACK, quad_y + sign * (COLLECTOR_TRACK + ROW_TRACK)
    quad = []
    for x, kind in zip(xs, slots):
        unit = Npn(sheet, next(names[QUAD_UNITS[kind]], None), x, quad_y, nx=1, flip=flip)
        if kind == "d":
            tie = quad_y + sign * DUMMY_TIE
            sheet.ptap(x, tie)
            unit.short(tie)
        else:
            quad.append(unit)

    # Quad emitters straight down to the collectors of the lower pair, joined on two tracks
    emitter_nets = list(dict.fromkeys(unit.nets[2] for unit in quad))
    emitter_track = {net: quad_y - sign * offset for net, offset in zip(emitter_nets, EMITTER_TRACKS)}
    spans = {net: [] for net in emitter_nets}
    for unit in quad:
        below = next(other for kind, other in lower if other is not None and other.x == unit.x)
        if below.nets[0] != unit.nets[2]:
            sys.exit(f"draw.py: the quad unit at x = {unit.x} feeds {unit.nets[2]}, but the lower-pair unit under it "
                     f"collects {below.nets[0]}")
        edge = unit.e.bottom if sign > 0 else unit.e.top
        sheet.vwire("Metal2", unit.emitter_x(), edge, below.c.center().y, 0.3)
        sheet.via(unit.emitter_x(), below.c.center().y, "Metal1", "Metal2")
        net = unit.nets[2]
        sheet.via(unit.emitter_x(), emitter_track[net], "Metal2", "Metal4")
        spans[net].append(unit.emitter_x())
    for net, xs_net in spans.items():
        sheet.hwire("Metal4", emitter_track[net], min(xs_net) - 0.2, max(xs_net) + 0.2, 0.3)

    # Quad bases and collectors on crossed track pairs, p from the left
    for terminal, near, far, trunk in ((1, lo_near, lo_far, "lo"), (0, c_near, c_far, "c")):
        groups = {}
        for unit in quad:
            groups.setdefault(unit.nets[terminal], []).append(unit)
        left = p_side(groups, trunk)
        for net, units in groups.items():
            for unit in units:
                track = near if (net == left) == (unit.x < 0) else far
                if terminal == 0:
                    unit.collector_stub(track)
                else:
                    unit.base_stub(track, dx=-0.6)
        crossed_tracks(sheet, near, far, outer, trunks[trunk])

    # Shield the collector tracks from the LO tracks on the other side of the row. Both pairs cross at
    # the axis, so each output lies nearer the LO net of its own side.
    shield = quad_y + sign * SHIELD_TRACK
    sheet.hwire("Metal3", shield, -trunks["gnd"] - 0.3, trunks["gnd"] + 0.3, 0.3)
    for side in (-1, 1):
        sheet.via(side * trunks["gnd"], shield, "Metal3", "Metal4")

    return {"lower_y": lower_y, "quad_y": quad_y, "emitter_track": emitter_track, "spans": spans,
            "c_near": c_near, "c_far": c_far, "lo_near": lo_near, "rf_tracks": (rf_near, rf_far), "outer": outer}


def p_side(groups, what):
    """Of a pair of nets, the one of the p side, which takes the left trunk."""
    nets = sorted(groups)
    if len(nets) != 2:
        sys.exit(f"draw.py: the {what} tracks carry {nets}, not one pair")
    left = [net for net in nets if net.endswith("p")]
    if len(left) != 1:
        sys.exit(f"draw.py: the {what} pair {nets} has no single p side")
    return left[0]


def edge_network(sheet, sign, trunks, axis):
    """The CR and RC port networks of one side (sign -1 left for p, 1 right for n), centred on axis."""
    side = "p" if sign < 0 else "n"
    nets = {"lo": "lo" + side, "rf": "rf" + side, "rfx": "rfx" + side, "in": "in" + side,
            "qbias": "qbias", "lowerbias": "lowerbias", "gnd": "gnd"}
    inner = max(trunks.values()) + 2.0
    widest = max(sheet.schematic[name + side][2]["w"] for name, _ in EDGE_CAPACITORS)
    height = sum(sheet.schematic[name + side][2]["l"] for name, _ in EDGE_CAPACITORS) + PLATE_GAP * (len(EDGE_CAPACITORS) - 1)

    # Capacitor column, top first, against the trunks
    caps, y = {}, axis + height / 2
    for name, plates in EDGE_CAPACITORS:
        model, cap_nets, sizes = sheet.schematic[name + side]
        for plate, net in zip(("top", "bottom"), cap_nets[:2]):
            if net != nets[plates[plate]]:
                sys.exit(f"draw.py: {name + side} has {net} on its {plate} plate, not {nets[plates[plate]]}")
        y -= sizes["l"]
        x = -inner - sizes["w"] if sign < 0 else inner
        caps[name] = Capacitor(sheet, name + side, x, y)
        y -= PLATE_GAP

    # Plates that reach a trunk, bottom plates on Metal5 and top plates on TopMetal1
    reach = []
    for name, plates in EDGE_CAPACITORS:
        cap = caps[name]
        middle = snap(cap.mim.center().y)
        near_edge = cap.mim.right if sign < 0 else cap.mim.left
        # Two straps leave one plate 1.5 um either side of its middle, closer on a small plate
        offset = min(1.5, snap(cap.mim.height() / 2 - 0.9))
        if plates["bottom"] in trunks:
            y = middle - (offset if plates["top"] in trunks else 0.0)
            sheet.hwire("Metal5", y, near_edge + sign * 1.0, sign * trunks[plates["bottom"]], 1.0)
            sheet.via(sign * trunks[plates["bottom"]], y, "Metal4", "Metal5")
            reach.append((plates["bottom"], y))
        if plates["top"] in trunks:
            y = middle + offset
            sheet.hwire("TopMetal1", y, near_edge + sign * 1.0, sign * trunks[plates["top"]], 1.64)
            sheet.via(sign * trunks[plates["top"]], y, "Metal4", "TopMetal1")
            reach.append((plates["top"], y))

    # Resistor column outside the capacitors, each beside its capacitor
    outer_edge = -inner - widest if sign < 0 else inner + widest
    column = outer_edge + sign * (BAND_GAP + max(sheet.schematic[name + side][2]["w"] for name, *_ in EDGE_RESISTORS) / 2 + 0.2)
    pins = {}
    for name, beside, low, high in EDGE_RESISTORS:
        model, resistor_nets, sizes = sheet.schematic[name + side]
        if {nets[low], nets[high]} != set(resistor_nets[:2]):
            sys.exit(f"draw.py: {name + side} joins {resistor_nets[:2]} in the schematic, not {nets[low]} and {nets[high]}")
        middle = caps[beside].mim.center().y
        resistor = Resistor(sheet, name + side, column, low=middle - pin_pitch(sheet, name + side) / 2)
        for pin, net in ((resistor.low, low), (resistor.high, high)):
            pins[net, name] = pin
            if net in trunks:
                # Take the pin's inner end to its trunk on Metal3
                end = pin.right - 0.3 if sign < 0 else pin.left + 0.3
                y = pin.center().y
                sheet.via(end, y, "Metal1", "Metal3")
                sheet.hwire("Metal3", y, end, sign * trunks[net], 0.4)
                sheet.via(sign * trunks[net], y, "Metal3", "Metal4")
                reach.append((net, y))

    # Join the divider's top plate to its resistor, and the input to the high-pass
    pin = pins["rfx", "xrrf"]
    end = pin.right - 0.5 if sign < 0 else pin.left + 0.5
    sheet.via(end, pin.center().y, "Metal1", "TopMetal1")
    cap = caps["xcdiv"]
    sheet.hwire("TopMetal1", pin.center().y, end, cap.mim.center().x, 1.64)
    pin = pins["in", "xrrf"]
    end = pin.left + 0.5 if sign < 0 else pin.right - 0.5
    sheet.via(end, pin.center().y, "Metal1", "TopMetal1")
    sheet.label("in" + side, pin.center().x, pin.center().y)
    cap = caps["xclo"]
    port = outer_edge + sign * (2 * BAND_GAP + max(sheet.schematic[name + side][2]["w"] for name, *_ in EDGE_RESISTORS) + 1.5)
    sheet.vwire("TopMetal1", port, pin.center().y - 0.82, cap.mim.center().y + 0.82, 1.64)
    sheet.hwire("TopMetal1", pin.center().y, end, port, 1.64)
    sheet.hwire("TopMetal1", cap.mim.center().y, cap.mim.center().x, port, 1.64)
    return reach


def draw_squarer(db, schematic):
    sheet = Sheet(db, "cedrim_sq", schematic)
    names = {prefix: iter(family(schematic, prefix)) for prefix in
             list(QUAD_UNITS.values()) + list(LOWER_UNITS.values())}
    edge = len(QUAD_ROWS[0].split()) / 2 * PAIR_PITCH + 0.2
    # Keep the quiet trunks between the collector and LO trunks. The LO trunk of one side couples to that
    # side's output only, which leaks the fundamental.
    trunks = {net: snap(edge + 0.9 + 1.2 * k) for k, net in enumerate(("c", "gnd", "qbias", "lo", "lowerbias", "rf"))}

    # Tail row, its ground rail and the axis of the two halves
    rail_top = snap(TAIL_RESISTOR - pin_pitch(sheet, "xrt1") + 0.15)
    rail_bottom = rail_top - 1.3
    rail = snap((rail_bottom + rail_top) / 2)
    tail_cell = sheet.pcell("npn13G2", {"Nx": int(schematic["xqt1"][2].get("nx", 1))})
    model, _, sizes = schematic[family(schematic, "xrlp")[0]]
    resistor_cell = sheet.pcell(model, {"w": f"{sizes['w']:g}u", "l": f"{sizes['l']:g}u"})
    low_pin = sheet.shapes(resistor_cell, "Metal1.pin", db.DTrans())[0]
    below_pin = low_pin.center().y - resistor_cell.dbbox().bottom
    top_pin = snap(tail_cell.dbbox().top + ROW_CLEARANCE + below_pin)
    bottom_pin = snap(rail_bottom - ROW_CLEARANCE - 0.6 - below_pin)
    axis = snap((top_pin + bottom_pin) / 2)
    halves = [quad_half(sheet, sign, quad, lower, pin, trunks, names)
              for sign, quad, lower, pin in zip((1, -1), QUAD_ROWS, LOWER_ROWS, (top_pin, bottom_pin))]
    tail_row(sheet, 0.0, (top_pin, bottom_pin), joined="Metal1", tie=rail, named=True)
    sheet.box("Metal1", -trunks["gnd"] - 0.35, rail_bottom, trunks["gnd"] + 0.35, rail_top)
    for sign in (-1, 1):
        for x in (26.0, 32.0):
            sheet.ptap(sign * x, rail)
        sheet.via(sign * trunks["gnd"], rail, "Metal1", "Metal4", columns=2)

    # Join each emitter net's two halves on Metal5, one each side of the axis
    top, bottom = halves
    for k, net in enumerate(top["emitter_track"]):
        x = (-1 if k == 0 else 1) * PAIR_PITCH
        for half in halves:
            if not min(half["spans"][net]) < x < max(half["spans"][net]):
                sys.exit(f"draw.py: the link of {net} at x = {x} misses its track")
            sheet.via(x, half["emitter_track"][net], "Metal4", "Metal5")
        sheet.vwire("Metal5", x, bottom["emitter_track"][net], top["emitter_track"][net], 0.4)

    # Port networks at both edges, and the heights that each trunk must reach
    reach = {(sign, net): [] for sign in (-1, 1) for net in trunks}
    for sign in (-1, 1):
        for net, key in (("c", "c_near"), ("lo", "lo_near")):
            reach[sign, net] += [bottom[key], top[key]]
        reach[sign, "rf"] += list(bottom["rf_tracks"]) + list(top["rf_tracks"])
        reach[sign, "gnd"] += [rail, top["quad_y"] + SHIELD_TRACK, bottom["quad_y"] - SHIELD_TRACK]
        for net, y in edge_network(sheet, sign, trunks, axis):
            reach[sign, net].append(y)

    # Load between its dummies, above the top collector tracks
    model, nets, sizes = schematic["xrload"]
    pitch = sizes["w"] + 1.0
    y = top["c_far"] + 1.5
    load = None
    for k, kind in enumerate(LOAD_STACK.split()):
        y += sizes["w"]
        if kind == "d":
            # Join the dummy's pins under or over it, on the side away from the load, and tie them down
            dummy = LyingResistor(sheet, None, -sizes["l"] / 2, y, model=model, w=sizes["w"], l=sizes["l"])
            bar = dummy.bottom - 0.8 if k < LOAD_STACK.split().index("r") else dummy.top + 0.8
            for sign, pin in ((-1, dummy.left), (1, dummy.right)):
                x = pin.center().x + sign * 1.5
                sheet.box("Metal1", min(x, pin.left), pin.bottom, max(x, pin.right), pin.top)
                sheet.box("Metal1", x - 0.3, min(bar, pin.bottom), x, max(bar, pin.top))
                sheet.ptap(x + sign * 0.4, pin.center().y)
            sheet.hwire("Metal1", bar, dummy.left.center().x - 1.8, dummy.right.center().x + 1.8, 0.3)
        else:
            load = LyingResistor(sheet, "xrload", -sizes["l"] / 2, y)
        y += pitch - sizes["w"]
    load_top = y
    for pin, net, sign in ((load.left, load.nets[0], -1), (load.right, load.nets[1], 1)):
        x = pin.center().x + sign * 0.75
        y = pin.center().y
        sheet.box("Metal1", min(x - 0.15, pin.left), y - 0.15, max(x + 0.15, pin.right), y + 0.15)
        sheet.via(x, y, "Metal1", "Metal2")
        stub(sheet, x, y, top["c_near"])
        sheet.label(net, pin.center().x, y)

    # Tap capacitor on the axis, and the drop resistor above it
    model, nets, sizes = schematic["xctap"]
    tap = Capacitor(sheet, "xctap", -sizes["w"] / 2, load_top + 1.5)
    for sign in (-1, 1):
        y = snap(tap.mim.center().y)
        sheet.hwire("Metal5", y, sign * (tap.plate.right - 1.0), sign * trunks["gnd"], 2.0)
        sheet.via(sign * trunks["gnd"], y, "Metal4", "Metal5", columns=2)
        reach[sign, "gnd"].append(y)
    drop = Resistor(sheet, "xrdrop", 0.0, low=tap.plate.top + 1.5)
    for sign in (-1, 1):
        sheet.via(sign * 4.0, drop.low.center().y, "Metal1", "TopMetal1", columns=2)
        sheet.vwire("TopMetal1", sign * 4.0, tap.top.top - 1.0, drop.low.center().y, 2.0)
    sheet.label(drop.nets[1] if drop.nets[0] == "vcc" else drop.nets[0], -2.0, drop.low.center().y)

    # Bias band above, with its trunks and the drop resistor's supply
    lower, upper, left = band(sheet, drop.high.top + 2.5, (0.0, -6.0, 6.0), SQUARER_BAND, SQUARER_STACK,
                              ("gnd", "qbias", "lowerbias", "bus", "vcc"), BAND_SHIFT,
                              [sign * trunks[net] for net in ("gnd", "qbias", "lowerbias") for sign in (-1, 1)])
    for sign in (-1, 1):
        for net in ("qbias", "lowerbias", "gnd"):
            y = lower.attach(net, sign * trunks[net])
            sheet.via(sign * trunks[net], y, "Metal3", "Metal4")
            reach[sign, net].append(y)
        for net in trunks:
            sheet.vwire("Metal4", sign * trunks[net], min(reach[sign, net]), max(reach[sign, net]), 0.6)
        y = lower.attach("vcc", sign * 6.0)
        sheet.via(sign * 6.0, drop.high.center().y, "Metal1", "Metal2")
        stub(sheet, sign * 6.0, drop.high.center().y, y)
    # Take the bus under the tap capacitor on Metal4, because the capacitor's bottom plate is Metal5
    y = lower.attach("bus", 0.0)
    sheet.via(0.0, y, "Metal3", "Metal4")
    turn = snap(tap.plate.bottom - 1.0)
    sheet.vwire("Metal4", 0.0, turn, y, 1.0)
    sheet.via(0.0, turn, "Metal4", "Metal5")
    sheet.vwire("Metal5", 0.0, TAIL_BASE_BUS, turn, 1.0)
    sheet.via(0.0, TAIL_BASE_BUS, "Metal3", "Metal5")
    band_ports(sheet, lower, upper, min(left, -max(trunks.values())) - 2.5)
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw cedrim_lim and cedrim_sq from the kit's PCells")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the GDS files")
    out = parser.parse_args(argv).out

    temporary = private_tempdir()
    try:
        db = load_klayout()
        out.mkdir(parents=True, exist_ok=True)
        for cell, draw in (("cedrim_lim", draw_limiter), ("cedrim_sq", draw_squarer)):
            schematic = read_schematic(ROOT / "cells" / f"{cell}.spice", cell)
            sheet = draw(db, schematic)
            missing = sorted(set(schematic) - sheet.placed)
            if missing:
                sys.exit(f"draw.py: {cell} has no place for {' '.join(missing)}")
            sheet.layout.write(str(out / f"{cell}.gds"))
            print(f"draw.py: wrote {out / f'{cell}.gds'}")
    finally:
        shutil.rmtree(temporary, ignore_errors=True)


if __name__ == "__main__":
    main()
