import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

from ovafront import netlist
from ovafront.errors import InputError

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "python")
CIRCUITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits")
PORTS = ["rfin", "emit", "coll", "vtank", "rfout", "vdd", "iref", "gnd", "en", "gain"]


class LayoutError(Exception):
    pass


# SCHEMATIC DEVICES

def read_devices(folder=CIRCUITS):
    """Every kit device of the core, flattened, as {path: (model, nets, sizes)}."""
    try:
        return netlist.read_devices(folder)
    except InputError as error:
        raise LayoutError(str(error)) from None


def compare(devices, placed):
    """Fails unless the schematic's devices and the placed ones are the same set."""
    missing = sorted(set(devices) - set(placed))
    extra = sorted(set(placed) - set(devices))
    if missing or extra:
        lines = []
        if missing:
            lines.append("in the schematic, not placed: " + ", ".join(missing))
        if extra:
            lines.append("placed, not in the schematic: " + ", ".join(extra))
        raise LayoutError("device lists differ\n" + "\n".join(lines))


# PLACEMENT
# Origins in um, rotation in degrees. Q1 and Q2 units stack in slots of 7.6 um, Q2 beside
# its Q1, with the mirror's units in Q1's column (dummy Q1 Qref Q1 Q1 Qref Q1 dummy). Qref's
# emitter sits at the centroid of Q1's ten emitters (0 to 16.65 um from a unit's origin).
# Capacitors are placed by the corner of their MIM named last, so that a capacitor of another
# size still meets its wiring.

SLOT = 7.6
QREF_X = 8.325
Q2_X = 30.9
CF_X, CF_Y, CF_PITCH, CF_COLUMNS = 84.3, -71.4, 67.0, 5

PLACES = {
    "xcascode.xqda": (0.0, 0 * SLOT, 0),
    "xcascode.xq1a": (0.0, 1 * SLOT, 0),
    "xcascode.xq2a": (Q2_X, 1 * SLOT, 0),
    "xmirror.xqra": (QREF_X, 2 * SLOT, 0),
    "xcascode.xq1b": (0.0, 3 * SLOT, 0),
    "xcascode.xq2b": (Q2_X, 3 * SLOT, 0),
    "xcascode.xq1c": (0.0, 4 * SLOT, 0),
    "xcascode.xq2c": (Q2_X, 4 * SLOT, 0),
    "xmirror.xqrb": (QREF_X, 5 * SLOT, 0),
    "xcascode.xq1d": (0.0, 6 * SLOT, 0),
    "xcascode.xq2d": (Q2_X, 6 * SLOT, 0),
    "xcascode.xqdb": (0.0, 7 * SLOT, 0),
    "xcascode.xcdc": (-9.2, 52.4, 0, "ne"),
    "xcascode.xcex": (-0.825, 34.5, 0),
    "xcascode.xrbl": (46.2, -0.5, 90),
    "xmirror.xrbal": (-4.0, -12.5, 0),
    "xmirror.xrfeed": (-20.0, -20.5, 0),
    "xmirror.xrcomp": (-63.8, -71.2, 0),
    "xmirror.xcma": (-60.8, 61.1, 0),
    "xmirror.xcmb": (-0.4, 61.1, 0),
    "xmirror.xrcm": (69.0, 95.0, 90),
    "xcbias.xrcb": (66.2, -3.0, 0),
    "xcbias.xccb": (82.6, -8.2, 0, "ne"),
    "xload.xc1": (62.8, 12.6, 0),
    "xload.xc2": (82.6, 58.4, 0, "ne"),
    "xload.xrq": (80.2, 8.0, 90),
    "xfilter.xrf": (10.0, 123.6, 0),
    # gain step: dump units in Q2's empty slots, base capacitors below Cdc, switches above the
    # column under Cmb with their ties to mid below them
    "xcascode.xq3a": (Q2_X, 2 * SLOT, 0),
    "xcascode.xq3b": (Q2_X, 5 * SLOT, 0),
    "xcascode.xq3c": (Q2_X, 7 * SLOT, 0),
    "xcascode.xcq2": (13.0, -27.0, 0, "ne"),
    "xcascode.xcdump": (-25.4, -27.0, 0, "ne"),
    "xcascode.xpdump": (28.2, 69.5, 0),
    "xcascode.xpq2": (41.2, 69.5, 0),
    "xcascode.xndump": (35.0, 60.3, 0),
    "xcascode.xnq2": (45.5, 60.3, 0),
    # standby: bleed switch beside Rbl, holder stack left of the ties
    "xcascode.xnbl": (48.2, -2.0, 0),
    "xcascode.xnh3": (2.0, 62.5, 0),
    "xcascode.xnh2": (2.0, 64.5, 0),
    "xcascode.xnh1": (2.0, 66.5, 0),
    "xmirror.xnoff": (-8.08, 72.0, 0),
}

# SPLIT BALLAST
# Each unit's ballast stands turned between the mid bar and its unit, centred on the unit's
# emitter. They are 10 um long against slots of 7.6 um, so odd slots take the west column and
# even slots the east one. The top one is lowered to clear the ring.
BALLAST_X = (23.65, 26.35)
BALLAST_UNITS = {
    "xcascode.xre2a": "xcascode.xq2a", "xcascode.xre3a": "xcascode.xq3a", "xcascode.xre2b": "xcascode.xq2b",
    "xcascode.xre2c": "xcascode.xq2c", "xcascode.xre3b": "xcascode.xq3b", "xcascode.xre2d": "xcascode.xq2d",
    "xcascode.xre3c": "xcascode.xq3c",
}
for path, unit in BALLAST_UNITS.items():
    slot = round(PLACES[unit][1] / SLOT)
    PLACES[path] = (BALLAST_X[1 - slot % 2], min(slot * SLOT - 5.0, 47.6), 90)

# MODE DECODER
# One row under Cma, PMOS on the left in one well and NMOS on the right, with gates up to a
# channel of Metal3 tracks above it. The pin pulls sit above the channel. Origins in um.
ROW_Y = 72.0
DECODER_ROW = [
    ("xmode.xpi2", -58.0), ("xmode.xpl1", -55.42), ("xmode.xpl2", -52.84),
    ("xmode.xpi1", -50.26), ("xmode.xph1", -46.08), ("xmode.xph2", -41.9),
    ("xmode.xphd", -37.6), ("xmode.xpld", -35.02),
    ("xmode.xni1", -29.76), ("xmode.xni2", -27.13), ("xmode.xnh2", -24.5), ("xmode.xnh1", -22.77),
    ("xmode.xnl2", -20.14), ("xmode.xnl1", -18.41), ("xmode.xnhd", -15.78), ("xmode.xnld", -13.15),
]
for path, x in DECODER_ROW:
    PLACES[path] = (x, ROW_Y, 0)
PLACES.update({
    "xmode.xnpd1": (-56.0, 93.0, 0),
    "xmode.xnpd2": (-56.0, 95.0, 0),
    "xmode.xnpd3": (-56.0, 97.0, 0),
    "xmode.xppu": (-42.0, 93.5, 0),
})

CF_UNITS = ["xfilter.xcf%02d" % (n + 1) for n in range(15)]
for n, path in enumerate(CF_UNITS):
    PLACES[path] = (CF_X + CF_PITCH * (n % CF_COLUMNS), CF_Y + CF_PITCH * (n // CF_COLUMNS), 0)

# Substrate ties as (x, y, width, height): a ring round the transistor column and a strip
# between the Q1 and Q2 columns, so that every unit has a contacted tie 1.2 um away on its
# left and on its right. Ties are wires to LVS, so they are not schematic devices.
TIE_LEFT, TIE_MIDDLE, TIE_RIGHT = -5.52, 21.17, 52.07
TIE_BOTTOM, TIE_TOP = -5.5, 58.15
DECODER_PTAP = (-30.36, 69.0, 24.76, 1.0)
PULLDOWN_PTAP = (-56.5, 98.8, 12.0, 1.0)
TIES = [
    (TIE_LEFT, TIE_BOTTOM, TIE_RIGHT + 1.0 - TIE_LEFT, 1.0),
    (TIE_LEFT, TIE_TOP, TIE_RIGHT + 1.0 - TIE_LEFT, 1.0),
    (TIE_LEFT, -4.0, 1.0, 61.65),
    (TIE_MIDDLE, -4.0, 1.0, 61.65),
    (TIE_RIGHT, -4.0, 1.0, 61.65),
    DECODER_PTAP,
    PULLDOWN_PTAP,
]
# Well ties to vdd, 1 um wide for NBL.a: the decoder's PMOS, the gain pull-up, the switches
DECODER_NTAP = (-58.3, 69.0, 25.0, 1.0)
PULLUP_NTAP = (-42.0, 95.5, 10.7, 1.0)
SWITCH_NTAP = (27.2, 66.5, 25.0, 1.0)
NTAPS = [DECODER_NTAP, PULLUP_NTAP, SWITCH_NTAP]


# LAYERS, VIAS AND THEIR RESISTANCE

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "MIM": (36, 0),
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
# via, size, space, enclosure below, enclosure above; arrays keep at least 0.06 um of metal round a cut
VIAS = [
    ("Via1", 0.19, 0.22, 0.06, 0.06),
    ("Via2", 0.19, 0.22, 0.06, 0.06),
    ("Via3", 0.19, 0.22, 0.06, 0.06),
    ("Via4", 0.19, 0.22, 0.06, 0.06),
    ("TopVia1", 0.42, 0.42, 0.1, 0.42),
]
# Arrays of more than three rows and columns keep 0.29 um between cuts in one direction (V1.b1, Vn.b1)
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}

# Sheet resistance in ohm a square and via resistance in ohm a cut. Typical values from the
# process specification (sections 2.13 and 2.14); highest values from the kit's technology LEF.
SHEET = {
    "typ": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018},
    "high": {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103, "TopMetal1": 0.021},
}
CUT = {
    "typ": {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2},
    "high": {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0},
}
# Maximum DC current (process specification, section 2.15): mA per um of width, mA a cut
DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
CUT_CURRENT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49, "TopMetal1": 2.0}

# Currents that the wiring is sized for. A -13 dBm tone in low gain rectifies the core up to
# 7.9 mA at fast_cold, about 2 mA in each unit that is on, above the 6.7 mA of a 3 sigma
# mismatch sample, so the core's paths take 9.0 mA and each unit's stubs and ballast 2.5 mA.
# Base and mirror currents are bounds, not estimates.
CORE_MA = 9.0
UNIT_MA = 2.5
BASE_MA = 0.1
MIRROR_MA = 0.5

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def via_row(via):
    return next(row for row in VIAS if row[0] == via)


def fit(span, size, space, inset):
    """How many cuts of a via fit across a span with the metal inset on both sides."""
    return max(0, int((span - 2 * inset + space) / (size + space) + 1e-9))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(index).insert(shape)
        return shape

    def vias(self, via, x1, y1, x2, y2, inset=None):
        """Fills the box with an array of cuts, centred, and returns their number."""
        _, size, space, below, above = via_row(via)
        inset = max(below, above) if inset is None else inset
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns, rows = fit(x2 - x1, size, space, inset), fit(y2 - y1, size, space, inset)
        step_x = step_y = size + space
        if via in ARRAY_SPACE and columns > 3 and rows > 3:
            step_x = size + ARRAY_SPACE[via]
            columns = fit(x2 - x1, size, ARRAY_SPACE[via], inset)
        left = snap((x1 + x2) / 2 - (columns * step_x - step_x + size) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * step_y - step_y + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * step_x, bottom + j * step_y
                self.box(via, x, y, x + size, y + size)
        return columns * rows

    def stack(self, x1, y1, x2, y2, low, high):
        """Pads on every metal from low to high over the box, joined by via arrays; the cuts of each level."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        return [self.vias(VIAS[row][0], x1, y1, x2, y2) for row in range(first, last)]

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))


# WIRING RESISTANCE AND CURRENT DENSITY
# A route is a chain of series elements, each read off a drawn shape: a wire of so many
# squares on one or more metals in parallel (joined by via arrays along it), or an array of
# cuts. A wire fed along its whole length and left at one end counts a third of its squares.

class Route:
    def __init__(self, name, net, current, rf=False, lead=None, unit=None):
        self.name = name
        self.net = net
        self.current = current
        self.rf = rf
        self.lead = lead
        self.unit = unit  # the transistor unit whose current alone it carries
        self.wires = []  # (layers, length, width, current)
        self.cuts = []  # (via, count, current)

    def wire(self, layers, box, along, spread=False, current=None):
        length, width = (box.width(), box.height()) if along == "x" else (box.height(), box.width())
        return self.run(layers, length / 3 if spread else length, width, current)

    def run(self, layers, length, width, current=None):
        """A wire given by its length and width, where no one drawn box holds the whole run."""
        if isinstance(layers, str):
            layers = (layers,)
        if width <= 0 or length < 0:
            raise LayoutError("route %s: a wire of %.3f by %.3f um" % (self.name, length, width))
        self.wires.append((tuple(layers), length, width, self.current if current is None else current))
        return self

    def vias(self, via, count, current=None):
        if count < 1:
            raise LayoutError("route %s: no %s cut" % (self.name, via))
        self.cuts.append((via, count, self.current if current is None else current))
        return self

    def resistance(self, corner="typ"):
        total = 0.0
        for layers, length, width, _ in self.wires:
            conductance = sum(1.0 / SHEET[corner][layer] for layer in layers)
            total += length / width / conductance
        for via, count, _ in self.cuts:
            total += CUT[corner][via] / count
        return total

    def inductance_nh(self):
        """Partial self-inductance of the wires, each a straight bar, summed without mutual terms."""
        total = 0.0
        for layers, length, width, _ in self.wires:
            if length <= 0:
                continue
            thickness = max(THICKNESS[layer] for layer in layers)
            total += 0.2 * length * 1e-3 * (math.log(2 * length / (width + thickness)) + 0.5
                                             + (width + thickness) / (3 * length))
        return total

    def densities(self):
        """(element, density, limit) of every wire, in mA/um, and every via array, in mA a cut.
        Parallel metals share the current by their conductance, and the worst one is given."""
        rows = []
        for layers, length, width, current in self.wires:
            conductance = {layer: 1.0 / SHEET["typ"][layer] for layer in layers}
            total = sum(conductance.values())
            worst = max(layers, key=lambda layer: conductance[layer] / total / DENSITY[layer])
            share = current * conductance[worst] / total
            rows.append(("%s %.2f um" % (worst, width), share / width, DENSITY[worst]))
        for via, count, current in self.cuts:
            rows.append(("%s %d cuts" % (via, count), current / count, CUT_CURRENT[via]))
        return rows


# DEVICES

def kit_library():
    if not os.path.isdir(KIT_PYTHON):
        raise LayoutError("no kit PCells under %s (is PDK_ROOT set?)" % KIT_PYTHON)
    for path in (KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)

    # The kit writes some PCell modules to fixed names in the temporary folder while it loads
    # them, so two builds at once delete each other's files. Each load gets a folder of its own.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core_")
    try:
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared


PCELLS = {"cap_cmim": "cmim", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def pcell_params(model, sizes):
    if model == "npn13G2":
        return {"Nx": sizes.get("nx", 1)}
    if model in ("cap_cmim", "rhigh", "rppd"):
        return {"w": "%gu" % sizes["w"], "l": "%gu" % sizes["l"]}
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return {"w": "%gu" % sizes["w"], "l": "%gu" % sizes["l"], "ng": "%d" % sizes.get("ng", 1)}
    raise LayoutError("no PCell for model %s" % model)


def origin(model, sizes, place):
    """The origin of a PCell from its place, which may name the MIM corner that it gives."""
    x, y, angle = place[:3]
    if len(place) > 3:
        if model != "cap_cmim" or place[3] != "ne":
            raise LayoutError("a place by corner is only for a capacitor's north-east corner")
        x, y = x - sizes["w"], y - sizes["l"]
    return x, y, angle


class Part:
    """A placed device, with its terminals in the top cell's um."""

    def __init__(self, layout, top, model, sizes, place):
        name = PCELLS.get(model, model)
        cell = layout.create_cell(name, "SG13_dev", pcell_params(model, sizes))
        if cell is None:
            raise LayoutError("the kit has no PCell %s" % name)
        x, y, angle = origin(model, sizes, place)
        self.trans = db.DCplxTrans(1.0, angle, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.model = model
        self.layout = layout
        self.cell = cell
        self.y = y

    def boxes(self, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return []
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        dbu = self.layout.dbu
        return sorted((self.trans * polygon.bbox().to_dtype(dbu) for polygon in region.each()),
                      key=lambda box: (box.bottom, box.left))

    def outline(self):
        return self.trans * self.cell.dbbox()

    # npn13G2: base bar below the emitter strip, collector bar above
    def base(self):
        return self.boxes(8, 2)[0]

    def collector(self):
        return self.boxes(8, 2)[-1]

    def emitter(self):
        return self.boxes(10, 0)[0]

    # cmim: top plate on TopMetal1, bottom plate on Metal5
    def top_plate(self):
        return self.boxes(126, 0)[0]

    def bottom_plate(self):
        return self.boxes(67, 0)[0]

    # resistors: the two Metal1 terminals, bottom then top, or left then right when turned
    def ends(self):
        ends = self.boxes(8, 2)
        if len(ends) != 2:
            raise LayoutError("resistor with %d terminals" % len(ends))
        return sorted(ends, key=lambda box: (box.left, box.bottom)) if ends[0].top > ends[1].bottom else ends

    # MOS, never turned: source and drain stripes on Metal1 and gate fingers, left to right
    def stripes(self):
        return sorted(self.boxes(8, 0), key=lambda box: box.left)

    def gates(self):
        return sorted(self.boxes(5, 0), key=lambda box: box.left)

    def active(self):
        return self.boxes(1, 0)[0]


def place(layout, top, devices):
    kit_library()
    parts = {}
    for path in sorted(devices):
        model, nets, sizes = devices[path]
        parts[path] = Part(layout, top, model, sizes, PLACES[path])
        parts[path].nets = nets
    for name, ties in (("ptap1", TIES), ("ntap1", NTAPS)):
        for x, y, width, height in ties:
            cell = layout.create_cell(name, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % height})
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return parts


# WIRING
# Every unit of Q1 and Q2 has its base and collector bars widened over the PCell and joined
# to Metal2 by a Via1 array along their whole length. Q1's bases go left on Metal2 and Metal3
# to a bus under the edge of Cdc's bottom plate, its emitters up to one Metal4 sheet (the emit
# port), its collectors right to the mid bar between the columns. Q2's bases go right on Metal3
# to the cbase bus and its collectors on Metal2 and Metal3 to the coll bus. Buses run
# vertically, as (left, right) in um.

BASE_BUS = (-8.6, -4.0)       # Metal5, Cdc's plate edge, with Metal3 and Metal4 pads at each strap
BREF_BUS = (-8.3, -7.7)       # Metal1, under the base bus
IREF_BUS = (-7.4, -6.8)       # Metal1
EREF_BUS = (-6.5, -5.9)       # Metal1
EMIT_SHEET = (-3.5, 19.5)     # Metal4 over the Q1 column
MID_BAR = (20.3, 23.0)        # Metal2 and Metal3 over the middle tie
COLL_BUS = (53.7, 58.7)       # Metal2
CBASE_BUS = (59.7, 63.7)      # Metal3
STRAP_LOW = (-2.9, -1.1)      # base straps, from a unit's origin
STRAP_HIGH = (1.1, 3.2)       # collector straps
EMIT_PORT = (QREF_X, 26.6)    # centroid of Q1's units
COLL_PORT = (56.2, 26.6)      # middle of the coll bus
GND_PORT = (83.45, 48.0)      # Metal5 where C2 meets the filter

Q1_UNITS = ["xcascode.xq1a", "xcascode.xq1b", "xcascode.xq1c", "xcascode.xq1d"]
Q2_UNITS = ["xcascode.xq2a", "xcascode.xq2b", "xcascode.xq2c", "xcascode.xq2d"]
QREF_UNITS = ["xmirror.xqra", "xmirror.xqrb"]
DUMMIES = ["xcascode.xqda", "xcascode.xqdb"]
Q3_UNITS = ["xcascode.xq3a", "xcascode.xq3b", "xcascode.xq3c"]

# GAIN STEP
# Three TopMetal1 lanes over the Q2 column, as (left, right) in um. The base lanes gq2 and gdump
# run down past the foot of the column and west to their capacitors below Cdc, and up to
# Metal4 above the column for the switches and ties. The vtank lane runs east to the filter.
GDUMP_LANE = (26.2, 34.7)
GQ2_LANE = (36.34, 45.2)
VTANK_LANE = (46.84, 50.9)
DROP_REACH = (-3.6, -0.5)     # Metal5 under a base lane at a unit, from the unit's origin
LANE_STEP = (57.0, 59.6)      # y where the base lanes step down to Metal4
GQ2_RUN = (-6.6, -3.0)        # y of each base lane's run along the foot of the column
GDUMP_RUN = (-1.36, 3.5)
GQ2_DESCENT = (4.14, 13.0)    # x of each lane's descent to its capacitor
GDUMP_DESCENT = (-3.5, 2.5)
GDUMP_WEST = (-25.3, -17.5)   # y of gdump's run over Cq2 to Cdump
VTANK_EXIT = (0.5, 6.5)       # y of the vtank lane's run east to the filter
GDUMP_RISER = (28.2, 34.7)    # Metal4 from the step to each switch
GQ2_RISER = (38.2, 45.2)
SWITCH_LOW = (70.0, 73.0)     # y of each switch's strap on its base node
SWITCH_CBASE = (75.5, 78.5)   # y of the switches' common cbase strap, where the cbase bus ends
MID_TOP = 67.0                # the mid bar rises to the ties and the holder
EN_V_X = (21.8, 22.2)         # Metal4 from the channel down to the bleed switch, over mid and away from coll
VDD_DROP = (54.2, 55.2)       # Metal4 from the channel down to the switches' well tie

# MODE DECODER CHANNEL
# Metal3 tracks, one a net, bottom up. Metal2 stubs reach them from the devices below and above.
TRACKS = ["hg", "lg", "en_v", "xmode.lg_b", "xmode.hg_b", "en_b", "gnd", "vdd", "gain", "en"]
CHANNEL_Y = 81.0
TRACK_PITCH, TRACK_WIDTH, STUB_WIDTH = 1.0, 0.5, 0.3
PIN_X = {"en": (-60.4, -59.4), "gain": (-58.9, -57.9)}   # Metal4 up to the top edge
SUPPLY_DROP = (-21.5, -20.5)  # Metal4 from the vdd line along the top edge to the channel
SUPPLY_LINE = (121.0, 122.0)  # y of that line, on Metal3 from Rf's vdd strip


def widen(c, bar, low, high):
    """Widens a terminal bar on Metal1 to span low to high and cuts it to Metal2 there, along its length."""
    c.box("Metal1", bar.left, min(low, bar.bottom), bar.right, max(high, bar.top))
    return c.vias("Via1", bar.left, low, bar.right, high)


def middle(pair):
    return (pair[0] + pair[1]) / 2


def unit_rows(parts, paths):
    return [(path[-1], parts[path], parts[path].y) for path in paths]


def lane_drop(c, bar, low, high, lane, y):
    """Cuts a unit's Metal3 strap up to a TopMetal1 lane, with Metal4 and Metal5 over the whole
    strap and Metal5 reaching out under the lane; the cuts of Via3, Via4 and TopVia1."""
    c.box("Metal4", bar.left, low, bar.right, high)
    via3 = c.vias("Via3", bar.left, low, bar.right, high)
    c.box("Metal5", bar.left, low, bar.right, high)
    via4 = c.vias("Via4", bar.left, low, bar.right, high)
    c.box("Metal5", lane[0], y + DROP_REACH[0], lane[1], y + DROP_REACH[1])
    return via3, via4, c.vias("TopVia1", lane[0], y + DROP_REACH[0], lane[1], y + DROP_REACH[1])


def cut(c, via, x, y):
    c.box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def climb(c, x, y, low, high):
    """A single cut on every via level from low to high at (x, y), with 0.5 um pads between."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        c.box(METALS[level], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for level in range(first, last):
        cut(c, VIAS[level][0], x, y)


def gate_contact(c, part, side):
    """Joins a MOS's gate fingers by a poly bar beyond its active area, above or below, with a
    contact on each finger; returns the Metal1 over the contacts. A long single gate gets a pad
    at its middle only."""
    active, gates = part.active(), part.gates()
    if len(gates) == 1 and gates[0].width() > 1.0:
        left, right = gates[0].center().x - 0.25, gates[0].center().x + 0.25
    else:
        left, right = gates[0].left, gates[-1].right
    sign, edge = (1, active.top) if side == "top" else (-1, active.bottom)
    c.box("GatPoly", left, edge + sign * 0.18, right, edge + sign * 0.6)
    for gate in gates:
        x = gate.center().x
        c.box("Cont", x - 0.08, edge + sign * 0.32, x + 0.08, edge + sign * 0.48)
    return c.box("Metal1", left, edge + sign * 0.27, right, edge + sign * 0.8)


def jog(c, stripe, side, y):
    """Metal1 from a source or drain stripe sideways to a Via1 beside it; returns the cut's centre."""
    if side == "right":
        c.box("Metal1", stripe.left, y, stripe.right + 0.6, y + 0.3)
        x = stripe.right + 0.36
    else:
        c.box("Metal1", stripe.left - 0.6, y, stripe.right, y + 0.3)
        x = stripe.left - 0.36
    cut(c, "Via1", x, y + 0.15)
    return x, y + 0.15


class Channel:
    """Metal3 tracks of the mode decoder and the Metal2 stubs that reach them."""

    def __init__(self, canvas):
        self.c = canvas
        self.stubs = []  # (net, x, y of the stub's Via1)
        self.reach = {}  # net: x values that its track must reach
        self.ends = {}  # device: (net, x, y, layer) where a driven net leaves the channel for it

    def track(self, net):
        return CHANNEL_Y + TRACK_PITCH * TRACKS.index(net) + TRACK_WIDTH / 2

    def stub(self, net, x, y, path=None):
        self.stubs.append((net, x, y))
        self.extend(net, x)
        if path:
            self.ends[path] = (net, x, y, "Metal2")

    def extend(self, net, x):
        self.reach.setdefault(net, []).append(x)

    def draw(self):
        spans = []
        for net, x, y in self.stubs:
            low, high = sorted((y, self.track(net)))
            spans.append((net, x, low - 0.145, high + 0.145))
        for n, (net, x, low, high) in enumerate(spans):
            for other, x2, low2, high2 in spans[n + 1:]:
                if other != net and abs(x - x2) < STUB_WIDTH + 0.21 and low < high2 + 0.21 and low2 < high + 0.21:
                    raise LayoutError("decoder stubs of %s and %s collide at x %.2f" % (net, other, x))
        for net, x, low, high in spans:
            self.c.box("Metal2", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
            cut(self.c, "Via2", x, self.track(net))
        for net, xs in self.reach.items():
            y = self.track(net)
            self.c.box("Metal3", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)


def wire(canvas, parts):
    c = canvas
    routes = {}

    def route(name, net, current, rf=False, lead=None, unit=None):
        routes[name] = Route(name, net, current, rf, lead, unit)
        return routes[name]

    # INPUT CAPACITOR AND BASE BUS
    # The bus is the edge of Cdc's bottom plate, so each base strap takes its current from
    # the plate beside it. Its length is fixed, so a Cdc of another size still feeds it.
    cdc = parts["xcascode.xcdc"]
    c.box("Metal5", BASE_BUS[0], 0.2, BASE_BUS[1], 53.0)
    route("base_trunk", "base", BASE_MA, True, ("cap_cmim:rfin,[base]", 1)).wire(
        "Metal5", cdc.bottom_plate(), "x", spread=True)

    # Q1: BASES, EMITTERS, COLLECTORS
    sheet = c.box("Metal4", EMIT_SHEET[0], 4.0, EMIT_SHEET[1], 53.4)

    # EMITTER CAPACITOR
    # Cex lies over the column, its bottom plate cut down to the emit sheet and its top plate
    # strapped to the base bus on TopMetal1
    cex = parts["xcascode.xcex"]
    strap = c.box("TopMetal1", BASE_BUS[0] + 1.2, 40.0, cex.top_plate().left + 0.6, 43.0)
    cuts = c.vias("TopVia1", strap.left, strap.bottom, BASE_BUS[1], strap.top)
    route("cex_base", "base", 0.0, True, ("cap_cmim:[base],emit", 1)) \
        .wire("TopMetal1", cex.top_plate(), "y", spread=True).wire("TopMetal1", strap, "x").vias("TopVia1", cuts)
    plate = cex.bottom_plate()
    cuts = c.vias("Via4", plate.left, plate.bottom, plate.right, min(plate.top, sheet.top))
    route("cex_emit", "emit", 0.0, True, ("cap_cmim:*,[emit]", 1)) \
        .wire("Metal5", plate, "y", spread=True).vias("Via4", cuts) \
        .run("Metal4", plate.center().y - EMIT_PORT[1], sheet.width())
    for letter, q1, y in unit_rows(parts, Q1_UNITS):
        base, emitter, collector = q1.base(), q1.emitter(), q1.collector()
        low, high = y + STRAP_LOW[0], y + STRAP_LOW[1]
        via1 = widen(c, base, low, high)
        c.box("Metal2", base.left, low, base.right, high)
        via2 = c.vias("Via2", base.left, low, base.right, high)
        c.box("Metal3", BASE_BUS[0], low, base.right, high)
        via3, via4 = c.stack(BASE_BUS[0], y - 3.6, BASE_BUS[1], y - 0.4, "Metal3", "Metal5")
        route("base_q1" + letter, "base", BASE_MA, True, ("npn13g2:*,[base],emit,gnd", 1)) \
            .vias("Via4", via4).vias("Via3", via3) \
            .run("Metal3", base.left - middle(BASE_BUS), high - low) \
            .run(("Metal2", "Metal3"), base.width() / 3, high - low) \
            .vias("Via2", via2).vias("Via1", via1)

        c.box("Metal3", emitter.left, emitter.bottom, emitter.right, emitter.top)
        via2 = c.vias("Via2", emitter.left, emitter.bottom, emitter.right, emitter.top)
        via3 = c.vias("Via3", emitter.left, emitter.bottom, emitter.right, emitter.top)
        route("emit_q1" + letter, "emit", UNIT_MA, True, ("npn13g2:*,lead_base_q1%s,[emit],gnd" % letter, 1), "xcascode.xq1" + letter) \
            .vias("Via2", via2).vias("Via3", via3) \
            .run("Metal4", abs(emitter.center().y - EMIT_PORT[1]), sheet.width())

        low, high = y + STRAP_HIGH[0], y + STRAP_HIGH[1]
        via1 = widen(c, collector, low, high)
        c.box("Metal2", collector.left, low, MID_BAR[1], high)
        route("mid_q1" + letter, "xcascode.mid", UNIT_MA, False, ("npn13g2:[xcascode_mid],lead_base_q1%s,*,gnd" % letter, 1), "xcascode.xq1" + letter) \
            .vias("Via1", via1) \
            .run("Metal2", collector.width() / 3, high - low) \
            .run("Metal2", MID_BAR[0] - collector.right, high - low)
    route("emit_sheet", "emit", CORE_MA, True).run("Metal4", 0.0, sheet.width())

    # MID BAR
    # Metal2 only, since Metal3 beside the cbase and coll straps loads the middle node
    c.box("Metal2", MID_BAR[0], -0.6, MID_BAR[1], MID_TOP)

    # Q2 AND THE DUMP GROUP: BASES, EMITTERS, COLLECTORS
    # Q2a's base keeps its Metal3 strap to the cbase bus. The other bases are cut up to a
    # TopMetal1 lane over the column, gq2 for Q2b to Q2d and gdump for the dump units, and the
    # dump collectors to a third lane, vtank, on the east side.
    coll_bus = c.box("Metal2", COLL_BUS[0], 8.0, COLL_BUS[1], 48.8)
    cbase_bus = c.box("Metal3", CBASE_BUS[0], -4.0, CBASE_BUS[1], SWITCH_CBASE[1])
    for letter, q2, y in unit_rows(parts, Q2_UNITS):
        base, emitter, collector = q2.base(), q2.emitter(), q2.collector()
        emitter_net = spice_net(q2.nets[2])
        low, high = y + STRAP_LOW[0], y + STRAP_LOW[1]
        via1 = widen(c, base, low, high)
        c.box("Metal2", base.left, low, base.right, high)
        via2 = c.vias("Via2", base.left, low, base.right, high)
        if letter == "a":
            c.box("Metal3", base.left, low, CBASE_BUS[1], high)
            route("cbase_q2a", "cbase", BASE_MA, True, ("npn13g2:*,[cbase],%s,gnd" % emitter_net, 1)) \
                .vias("Via1", via1).vias("Via2", via2) \
                .run(("Metal2", "Metal3"), base.width() / 3, high - low) \
                .run("Metal3", middle(CBASE_BUS) - base.right, high - low) \
                .run("Metal3", (low + high) / 2 - (-2.75), cbase_bus.width())
        else:
            c.box("Metal3", base.left, low, base.right, high)
            via3, via4, top = lane_drop(c, base, low, high, GQ2_LANE, y)
            route("gq2_q2" + letter, "xcascode.gq2", BASE_MA, True, ("npn13g2:*,[xcascode_gq2],%s,gnd" % emitter_net, 1)) \
                .vias("Via1", via1).vias("Via2", via2).vias("Via3", via3).vias("Via4", via4) \
                .run(("Metal2", "Metal3", "Metal4", "Metal5"), base.width() / 3, high - low) \
                .vias("TopVia1", top) \
                .run("TopMetal1", (low + high) / 2 - middle(GQ2_RUN), GQ2_LANE[1] - GQ2_LANE[0])

        low, high = y + STRAP_HIGH[0], y + STRAP_HIGH[1]
        via1 = widen(c, collector, low, high)
        c.box("Metal2", collector.left, low, COLL_BUS[1], high)
        c.box("Metal3", collector.left, low, COLL_BUS[1], high)
        via2 = c.vias("Via2", collector.left, low, collector.right, high)
        c.vias("Via2", COLL_BUS[0], low, COLL_BUS[1], high)
        base_lead = "lead_cbase_q2a" if letter == "a" else "lead_gq2_q2" + letter
        route("coll_q2" + letter, "coll", UNIT_MA, True, ("npn13g2:[coll],%s,%s,gnd" % (base_lead, emitter_net), 1), "xcascode.xq2" + letter) \
            .vias("Via1", via1).vias("Via2", via2) \
            .run(("Metal2", "Metal3"), collector.width() / 3, high - low) \
            .run("Metal2", middle(COLL_BUS) - collector.right, high - low) \
            .run("Metal2", abs((low + high) / 2 - COLL_PORT[1]), coll_bus.width(), current=CORE_MA)

    for letter, q3, y in unit_rows(parts, Q3_UNITS):
        base, emitter, collector = q3.base(), q3.emitter(), q3.collector()
        emitter_net = spice_net(q3.nets[2])
        low, high = y + STRAP_LOW[0], y + STRAP_LOW[1]
        via1 = widen(c, base, low, high)
        c.box("Metal2", base.left, low, base.right, high)
        via2 = c.vias("Via2", base.left, low, base.right, high)
        c.box("Metal3", base.left, low, base.right, high)
        via3, via4, top = lane_drop(c, base, low, high, GDUMP_LANE, y)
        route("gdump_q3" + letter, "xcascode.gdump", BASE_MA, True, ("npn13g2:*,[xcascode_gdump],%s,gnd" % emitter_net, 1)) \
            .vias("Via1", via1).vias("Via2", via2).vias("Via3", via3).vias("Via4", via4) \
            .run(("Metal2", "Metal3", "Metal4", "Metal5"), base.width() / 3, high - low) \
            .vias("TopVia1", top) \
            .run("TopMetal1", (low + high) / 2 - middle(GDUMP_RUN), GDUMP_LANE[1] - GDUMP_LANE[0])

        low, high = y + STRAP_HIGH[0], y + STRAP_HIGH[1]
        via1 = widen(c, collector, low, high)
        c.box("Metal2", collector.left, low, VTANK_LANE[1], high)
        c.box("Metal3", collector.left, low, VTANK_LANE[1], high)
        via2 = c.vias("Via2", collector.left, low, collector.right, high)
        via3, via4, top = c.stack(VTANK_LANE[0], low, VTANK_LANE[1], high, "Metal3", "TopMetal1")
        route("vtank_q3" + letter, "vtank", UNIT_MA, False, ("npn13g2:[vtank],lead_gdump_q3%s,%s,gnd" % (letter, emitter_net), 1), "xcascode.xq3" + letter) \
            .vias("Via1", via1).vias("Via2", via2) \
            .run(("Metal2", "Metal3"), collector.width() / 3, high - low) \
            .run(("Metal2", "Metal3"), middle(VTANK_LANE) - collector.right, high - low) \
            .vias("Via3", via3).vias("Via4", via4).vias("TopVia1", top) \
            .run("TopMetal1", (low + high) / 2 - middle(VTANK_EXIT), VTANK_LANE[1] - VTANK_LANE[0], current=CORE_MA)

    wire_ballasts(c, parts, route)
    wire_lanes(c, parts, route)

    # COLLECTOR TO C1
    # The stack sits in Qref's slot, where no cbase strap crosses the coll bus
    c1, c2 = parts["xload.xc1"], parts["xload.xc2"]
    cuts = c.stack(COLL_BUS[0], 11.1, COLL_BUS[1], 19.6, "Metal2", "TopMetal1")
    tap = c.box("TopMetal1", COLL_BUS[0], 13.0, c1.top_plate().left + 0.6, 18.6)
    route("coll_tap", "coll", 0.0, True, ("cap_cmim:[coll],rfout", 1)) \
        .run("Metal2", COLL_PORT[1] - 15.35, coll_bus.width()) \
        .vias("Via2", cuts[0]).vias("Via3", cuts[1]).vias("Via4", cuts[2]).vias("TopVia1", cuts[3]) \
        .run("TopMetal1", c1.top_plate().left - middle(COLL_BUS), tap.height())

    # TAP
    plate = c1.bottom_plate()
    tab = c.box("Metal5", 64.2, plate.top - 0.7, 70.2, 36.0)
    cuts = c.vias("TopVia1", 64.2, 32.8, 70.2, 36.0)
    bridge = c.box("TopMetal1", 63.8, 32.8, 70.6, c2.top_plate().bottom + 1.0)
    route("rfout_tap", "rfout", 0.0, True, ("cap_cmim:*,[rfout]", 1)) \
        .wire("Metal5", plate, "y", spread=True) \
        .run("Metal5", tab.top - plate.top, tab.width()) \
        .vias("TopVia1", cuts) \
        .run("TopMetal1", bridge.height(), bridge.width())

    # CASCODE BASE TO CCB
    ccb = parts["xcbias.xccb"]
    cuts = c.stack(CBASE_BUS[0], -4.0, CBASE_BUS[1], -1.5, "Metal3", "TopMetal1")
    drop = c.box("TopMetal1", CBASE_BUS[0], ccb.top_plate().top - 0.5, CBASE_BUS[1], -1.5)
    routes["cbase_q2a"].vias("Via3", cuts[0]).vias("Via4", cuts[1]).vias("TopVia1", cuts[2]) \
        .run("TopMetal1", drop.height(), drop.width())
    route("cbase_switches", "cbase", BASE_MA) \
        .run("TopMetal1", drop.height(), drop.width()).vias("TopVia1", cuts[2]).vias("Via4", cuts[1]).vias("Via3", cuts[0]) \
        .run("Metal3", middle(SWITCH_CBASE) - middle((-4.0, -1.5)), cbase_bus.width())

    # CASCODE BASE FEED
    cbase_end, vtank_end = parts["xcbias.xrcb"].ends()
    c.stack(cbase_end.left - 0.02, cbase_end.top - 1.87, cbase_end.right + 0.02, cbase_end.top, "Metal1", "TopMetal1")
    c.box("TopMetal1", cbase_end.left - 0.02, ccb.top_plate().top - 0.5, cbase_end.right + 0.02, cbase_end.top)
    c.stack(vtank_end.left - 0.02, vtank_end.bottom, vtank_end.right + 0.02, vtank_end.bottom + 1.87, "Metal1", "TopMetal1")
    c.box("TopMetal1", vtank_end.left - 0.02, vtank_end.bottom, CF_X + 1.0, vtank_end.bottom + 1.87)

    # TANK SHUNT
    # Under C1, from the foot of the coll bus to the vtank strip of the cascode base feed
    strip = vtank_end.bottom
    coll_end, tank_end = parts["xload.xrq"].ends()
    c.stack(coll_end.right - 1.87, coll_end.bottom - 0.02, coll_end.right, coll_end.top + 0.02, "Metal1", "Metal2")
    c.box("Metal2", COLL_BUS[0], coll_end.bottom - 0.02, coll_end.right, coll_end.top + 0.02)
    c.stack(tank_end.left, tank_end.bottom - 0.02, tank_end.left + 1.87, tank_end.top + 0.02, "Metal1", "TopMetal1")
    c.box("TopMetal1", tank_end.left, strip, tank_end.left + 1.87, tank_end.top + 0.02)

    # GROUND RETURNS OF CCB AND C2
    # gnd is labelled where C2's bottom plate meets the filter, whose bottom plates make one sheet
    c.box("Metal5", ccb.bottom_plate().right, ccb.bottom_plate().bottom, CF_X - 0.6, ccb.bottom_plate().top)
    c.box("Metal5", c2.bottom_plate().right, c2.bottom_plate().bottom, CF_X - 0.6, c2.bottom_plate().top)
    route("ccb_gnd", "gnd", 0.0, True, ("cap_cmim:cbase,[gnd]", 1)) \
        .wire("Metal5", ccb.bottom_plate(), "x", spread=True) \
        .run("Metal5", GND_PORT[1] - ccb.bottom_plate().center().y, CF_PITCH)
    route("c2_gnd", "gnd", 0.0, True, ("cap_cmim:rfout,[gnd]", 1)) \
        .wire("Metal5", c2.bottom_plate(), "x", spread=True)

    # SUBSTRATE TIES TO GND
    for x in (TIE_LEFT, TIE_MIDDLE, TIE_RIGHT):
        c.box("Metal1", x + 0.1, TIE_BOTTOM + 0.9, x + 0.9, -3.7)
        c.box("Metal1", x + 0.1, 57.4, x + 0.9, TIE_TOP + 0.15)
    c.box("Metal1", 52.1, -7.0, 54.7, -4.6)
    cuts = c.stack(52.1, -7.0, 54.7, -4.6, "Metal1", "Metal5")
    c.box("Metal5", 52.1, -7.7, 54.7, -4.6)
    route("tie_gnd", "gnd", 0.0).vias("Via1", cuts[0]).vias("Via2", cuts[1]).vias("Via3", cuts[2]).vias("Via4", cuts[3])

    # DUMMIES, EVERY TERMINAL TO THE LEFT TIE
    for path in DUMMIES:
        dummy = parts[path]
        base, emitter, collector = dummy.base(), dummy.emitter(), dummy.collector()
        c.box("Metal1", TIE_LEFT + 0.85, base.bottom, base.left + 0.075, collector.top)
        c.box("Metal2", TIE_LEFT + 1.2, emitter.bottom, emitter.left + 0.1, emitter.top)
        c.vias("Via1", TIE_LEFT + 1.2, emitter.bottom, base.left + 0.075, emitter.top)

    # BLEED
    mid_end, bleed_end = parts["xcascode.xrbl"].ends()
    c.box("Metal1", mid_end.right - 1.15, -0.5, mid_end.right, 0.5)
    bleed = c.vias("Via1", mid_end.right - 1.15, -0.5, mid_end.right, 0.5)
    strap = c.box("Metal2", MID_BAR[0], -0.5, mid_end.right, 0.5)
    link = c.box("Metal1", bleed_end.left, bleed_end.bottom, parts["xcascode.xnbl"].stripes()[0].right, bleed_end.top)
    route("bleed", "xcascode.mid", BASE_MA).wire("Metal2", strap, "x").vias("Via1", bleed).wire("Metal1", link, "x")

    # BLEED SWITCH
    # Source to the right tie, gate up to Metal4 and west to a line over the mid bar that rises
    # to the gate net's track
    channel = Channel(c)
    switch = parts["xcascode.xnbl"]
    source = switch.stripes()[-1]
    ground = c.box("Metal1", source.left, -0.48, TIE_RIGHT + 0.5, 0.48)
    route("bleed_switch", "gnd", BASE_MA).wire("Metal1", source, "y", spread=True).wire("Metal1", ground, "x")
    gate = gate_contact(c, switch, "top")
    x, y = gate.center().x, gate.center().y
    climb(c, x, y, "Metal1", "Metal4")
    c.box("Metal4", EN_V_X[0], y - 0.25, x + 0.25, y + 0.25)
    track = channel.track(switch.nets[1])
    c.box("Metal4", EN_V_X[0], y - 0.25, EN_V_X[1], track + TRACK_WIDTH / 2)
    cut(c, "Via3", middle(EN_V_X), track)
    channel.extend(switch.nets[1], middle(EN_V_X))
    c.box("ThickGateOx", switch.active().left - 0.4, switch.active().bottom - 0.6, switch.active().right + 0.4, gate.top + 0.3)

    wire_switches(c, parts, channel, route)
    wire_holder(c, parts, channel)
    wire_mirror(c, parts, route)
    wire_decoder(c, parts, channel)
    wire_filter(c, parts, route)
    channel.draw()
    wire_drivers(channel, route)
    return routes


def spice_net(net):
    """A net's name in the flat extracted netlist."""
    return net.replace(".", "_")


def bar_arm(bar, y):
    """Squares and share of current of a Metal2 bar over a resistor end, fed at y and drained
    evenly along its length: the bar's equivalent length, and the larger arm's share."""
    below, above = y - bar.bottom, bar.top - y
    return (below ** 3 + above ** 3) / (3 * bar.height() ** 2), max(below, above) / bar.height()


def wire_ballasts(c, parts, route):
    # SPLIT BALLAST
    # Both ends of every ballast are cut to Metal2 along their whole length. The unit's emitter
    # strip runs west on Metal2 to the east end, and the west end takes the mid bar, directly in
    # the west column and on a Metal2 strap at the unit's emitter row in the east one. Each
    # unit's current comes down the mid bar from the nearest Q1 strap. The units of a group are
    # alike to LVS, so each emitter net is labelled on its stub, which names it and its unit in
    # the extraction for the benches that probe a unit.
    q1_straps = [y + middle(STRAP_HIGH) for _, _, y in unit_rows(parts, Q1_UNITS)]
    for path, unit_path in BALLAST_UNITS.items():
        name = unit_path.split(".x")[-1]
        emitter = parts[unit_path].emitter()
        row = emitter.center().y
        unit_net = parts[unit_path].nets[2]
        net = spice_net(unit_net)
        mid_end, emitter_end = parts[path].ends()
        mid_cuts = c.vias("Via1", mid_end.left, mid_end.bottom, mid_end.right, mid_end.top, inset=0.055)
        emitter_cuts = c.vias("Via1", emitter_end.left, emitter_end.bottom, emitter_end.right, emitter_end.top, inset=0.055)
        mid_bar = c.box("Metal2", mid_end.left - 0.5, mid_end.bottom, mid_end.right + 0.15, mid_end.top)
        emitter_bar = c.box("Metal2", emitter_end.left, emitter_end.bottom, emitter_end.right + 0.5, emitter_end.top)
        c.box("Metal2", emitter_end.left, emitter.bottom, emitter.left + 0.1, emitter.top)
        c.label("Metal2", net, emitter_end.right + 1.0, row)

        leg = route("mid_" + name, "xcascode.mid", UNIT_MA, False, ("rppd:[xcascode_mid],%s,gnd" % net, 1), unit_path) \
            .run("Metal2", min(abs(strap - row) for strap in q1_straps), MID_BAR[1] - MID_BAR[0])
        if mid_bar.left > MID_BAR[1]:
            c.box("Metal2", MID_BAR[1] - 0.1, emitter.bottom, mid_bar.right, emitter.top)
            leg.run("Metal2", mid_end.center().x - MID_BAR[1], emitter.height())
        length, share = bar_arm(mid_bar, row)
        leg.run("Metal2", length, mid_bar.width(), current=UNIT_MA * share).vias("Via1", mid_cuts)

        length, share = bar_arm(emitter_bar, row)
        route("e_" + name, unit_net, UNIT_MA, False, ("npn13g2:*,*,[%s],gnd" % net, 1), unit_path) \
            .vias("Via1", emitter_cuts) \
            .run("Metal2", length, emitter_bar.width(), current=UNIT_MA * share) \
            .run("Metal2", emitter.left - emitter_end.center().x, emitter.height()) \
            .run("Metal2", emitter.width() / 3, emitter.height())


def wire_lanes(c, parts, route):
    cq2, cdump, ccb = parts["xcascode.xcq2"], parts["xcascode.xcdump"], parts["xcbias.xccb"]

    # BASE LANES OVER THE COLUMN, STEPPING DOWN ABOVE IT
    for net, lane, run, riser in (("gdump", GDUMP_LANE, GDUMP_RUN, GDUMP_RISER), ("gq2", GQ2_LANE, GQ2_RUN, GQ2_RISER)):
        c.box("TopMetal1", lane[0], run[0], lane[1], LANE_STEP[1])
        top = c.stack(lane[0], LANE_STEP[0], lane[1], LANE_STEP[1], "Metal5", "TopMetal1")
        c.box("Metal4", riser[0], LANE_STEP[0], riser[1], SWITCH_LOW[1])
        via4 = c.vias("Via4", riser[0], LANE_STEP[0], riser[1], LANE_STEP[1])
        route(net + "_riser", "xcascode." + net, BASE_MA) \
            .run("Metal4", middle(SWITCH_LOW) - middle(LANE_STEP), riser[1] - riser[0]) \
            .vias("Via4", via4).vias("TopVia1", top[0])

    # GQ2 TO CQ2
    plate = cq2.top_plate()
    run = c.box("TopMetal1", GQ2_DESCENT[0], GQ2_RUN[0], GQ2_LANE[1], GQ2_RUN[1])
    descent = c.box("TopMetal1", GQ2_DESCENT[0], plate.top - 0.5, GQ2_DESCENT[1], GQ2_RUN[1])
    route("gq2_trunk", "xcascode.gq2", BASE_MA, True, ("cap_cmim:[xcascode_gq2],gnd", 1)) \
        .wire("TopMetal1", plate, "y", spread=True) \
        .run("TopMetal1", middle(GQ2_RUN) - plate.top, descent.width()) \
        .run("TopMetal1", middle(GQ2_LANE) - middle(GQ2_DESCENT), run.height())

    # GDUMP TO CDUMP
    # Down the west side of gq2's descent, then west over Cq2's plate
    plate = cdump.top_plate()
    run = c.box("TopMetal1", GDUMP_DESCENT[0], GDUMP_RUN[0], GDUMP_LANE[1], GDUMP_RUN[1])
    descent = c.box("TopMetal1", GDUMP_DESCENT[0], GDUMP_WEST[0], GDUMP_DESCENT[1], GDUMP_RUN[1])
    west = c.box("TopMetal1", plate.right - 5.6, GDUMP_WEST[0], GDUMP_DESCENT[1], GDUMP_WEST[1])
    landing = c.box("TopMetal1", plate.right - 5.6, plate.top - 0.5, plate.right, GDUMP_WEST[0])
    route("gdump_trunk", "xcascode.gdump", BASE_MA, True, ("cap_cmim:[xcascode_gdump],gnd", 1)) \
        .wire("TopMetal1", plate, "y", spread=True) \
        .run("TopMetal1", middle(GDUMP_WEST) - plate.top, landing.width()) \
        .run("TopMetal1", middle(GDUMP_DESCENT) - landing.center().x, west.height()) \
        .run("TopMetal1", middle(GDUMP_RUN) - middle(GDUMP_WEST), descent.width()) \
        .run("TopMetal1", middle(GDUMP_LANE) - middle(GDUMP_DESCENT), run.height())

    # GROUND RETURNS OF CQ2 AND CDUMP
    # Their bottom plates join Ccb's into one Metal5 sheet
    left, middle_plate, right = cdump.bottom_plate(), cq2.bottom_plate(), ccb.bottom_plate()
    c.box("Metal5", left.right, middle_plate.bottom, middle_plate.left, middle_plate.top)
    c.box("Metal5", middle_plate.right, middle_plate.bottom, right.left, middle_plate.top)
    route("cq2_gnd", "gnd", 0.0, True) \
        .wire("Metal5", middle_plate, "x", spread=True) \
        .run("Metal5", right.width(), middle_plate.height()) \
        .run("Metal5", GND_PORT[1] - right.center().y, CF_PITCH)
    route("cdump_gnd", "gnd", 0.0, True) \
        .wire("Metal5", left, "x", spread=True) \
        .run("Metal5", middle_plate.width() + right.width(), middle_plate.height()) \
        .run("Metal5", GND_PORT[1] - right.center().y, CF_PITCH)

    # VTANK LANE TO THE FILTER
    # The dump current comes from Rf through the reservoir's top plates
    top = parts[Q3_UNITS[-1]].y + STRAP_HIGH[1]
    c.box("TopMetal1", VTANK_LANE[0], VTANK_EXIT[0], VTANK_LANE[1], top)
    exit = c.box("TopMetal1", VTANK_LANE[0], VTANK_EXIT[0], CF_X + 1.0, VTANK_EXIT[1])
    upper, lower = parts[CF_UNITS[2 * CF_COLUMNS]].top_plate(), parts[CF_UNITS[CF_COLUMNS]].top_plate()
    route("vtank_dump", "vtank", CORE_MA) \
        .run("TopMetal1", upper.height(), upper.width()) \
        .run("TopMetal1", upper.bottom - lower.top, 20.0) \
        .run("TopMetal1", lower.height(), lower.width()) \
        .run("TopMetal1", CF_X + 1.0 - middle(VTANK_LANE), exit.height())


def wire_switches(c, parts, channel, route):
    # GAIN STEP SWITCHES
    # Odd stripes take the switched base node on a lower Metal2 strap, which the base lane's
    # Metal4 riser meets, and even stripes cbase on an upper strap common to both switches
    # that runs east to the cbase bus. Gates are joined above the stripes.
    junction = c.vias("Via2", CBASE_BUS[0], SWITCH_CBASE[0], CBASE_BUS[1], SWITCH_CBASE[1])
    for path, riser in (("xcascode.xpdump", GDUMP_RISER), ("xcascode.xpq2", GQ2_RISER)):
        switch = parts[path]
        active = switch.active()
        cuts = [0, 0]
        for k, stripe in enumerate(switch.stripes()):
            low, high = SWITCH_LOW if k % 2 else SWITCH_CBASE
            x = stripe.center().x
            c.box("Metal1", x - 0.155, low, x + 0.155, high)
            cuts[k % 2] += c.vias("Via1", x - 0.155, low, x + 0.155, high, inset=0.05)
        c.box("Metal2", active.left, SWITCH_LOW[0], active.right, SWITCH_LOW[1])
        left, right = max(riser[0], active.left), min(riser[1], active.right)
        c.box("Metal3", left, SWITCH_LOW[0], right, SWITCH_LOW[1])
        via2 = c.vias("Via2", left, SWITCH_LOW[0], right, SWITCH_LOW[1])
        via3 = c.vias("Via3", left, SWITCH_LOW[0], right, SWITCH_LOW[1])
        gate = gate_contact(c, switch, "top")
        cut(c, "Via1", gate.center().x, gate.center().y)
        channel.stub(switch.nets[1], gate.center().x, gate.center().y, path)

        name, net = short_name(path), switch.nets[2].split(".")[-1]
        route("cbase_" + name, "cbase", BASE_MA) \
            .vias("Via2", junction) \
            .run("Metal2", CBASE_BUS[0] - active.right, SWITCH_CBASE[1] - SWITCH_CBASE[0]) \
            .run("Metal2", active.width() / 3, SWITCH_CBASE[1] - SWITCH_CBASE[0]) \
            .vias("Via1", cuts[0])
        route(net + "_" + name, switch.nets[2], BASE_MA) \
            .vias("Via1", cuts[1]) \
            .run("Metal2", active.width() / 3, SWITCH_LOW[1] - SWITCH_LOW[0]) \
            .vias("Via2", via2).vias("Via3", via3)
    first = parts["xcascode.xpdump"].active()
    c.box("Metal2", first.left, SWITCH_CBASE[0], CBASE_BUS[1], SWITCH_CBASE[1])

    # WELL, THICK OXIDE AND WELL TIE TO VDD
    tie = NTAPS[-1]
    last = parts["xcascode.xpq2"].active()
    c.box("NWell", tie[0] - 0.7, tie[1] - 0.7, tie[0] + tie[2] + 0.7, SWITCH_CBASE[1] + 2.4)
    c.box("ThickGateOx", tie[0] - 1.0, tie[1] - 1.0, tie[0] + tie[2] + 1.0, SWITCH_CBASE[1] + 2.7)
    y = tie[1] + tie[3] / 2
    c.box("Metal1", tie[0] + tie[2] - 0.5, y - 0.34, VDD_DROP[1], y + 0.34)
    c.stack(VDD_DROP[0], y - 0.5, VDD_DROP[1], y + 0.5, "Metal1", "Metal4")
    c.box("Metal4", VDD_DROP[0], y - 0.5, VDD_DROP[1], channel.track("vdd") + TRACK_WIDTH / 2)
    c.vias("Via3", VDD_DROP[0], channel.track("vdd") - TRACK_WIDTH / 2, VDD_DROP[1], channel.track("vdd") + TRACK_WIDTH / 2)
    channel.extend("vdd", VDD_DROP[1])

    # TIES FROM THE SWITCHED BASES TO MID
    # Below the switches, each drain climbs into its base node's riser and each source takes a
    # Metal2 line along the bottom of both ties west to the mid bar. Gates climb to Metal4 and
    # rise past the switches to their tracks, beside the risers.
    for path, riser in (("xcascode.xndump", GDUMP_RISER), ("xcascode.xnq2", GQ2_RISER)):
        tie = parts[path]
        active = tie.active()
        drain, source = tie.stripes()
        top = active.top - 1.0
        jumper = c.box("Metal1", riser[1] - 0.5, top - 0.5, drain.right, top)
        climb(c, riser[1] - 0.25, top - 0.25, "Metal1", "Metal4")
        x, y = jog(c, source, "right", active.bottom)
        line = c.box("Metal2", MID_BAR[1] - 0.5, y - 0.3, x + 0.25, y + 0.3)
        name, net = short_name(path), tie.nets[0].split(".")[-1]
        route(net + "_" + name, tie.nets[0], 0.0) \
            .run("Metal4", middle(SWITCH_LOW) - top, 0.5) \
            .vias("Via3", 1).vias("Via2", 1).vias("Via1", 1).wire("Metal1", jumper, "x")
        route("mid_" + name, "xcascode.mid", 0.0).vias("Via1", 1).run("Metal2", x - MID_BAR[1], line.height())
        gate = gate_contact(c, tie, "top")
        x, y = gate.center().x, gate.center().y
        climb(c, x, y, "Metal1", "Metal4")
        c.box("Metal4", x - 0.25, y - 0.25, x + 0.25, channel.track(tie.nets[1]) + TRACK_WIDTH / 2)
        cut(c, "Via3", x, channel.track(tie.nets[1]))
        channel.extend(tie.nets[1], x)
        channel.ends[path] = (tie.nets[1], x, y, "Metal4")
        c.box("ThickGateOx", active.left - 0.4, active.bottom - 0.6, active.right + 0.4, SWITCH_NTAP[1] - 0.9)


def short_name(path):
    return path.split(".x")[-1]


def wire_drivers(channel, route):
    # SWITCH DRIVER OUTPUTS
    # From each driver's drain up its stub, along the track and down to each gate that it
    # drives, a switch's on a Metal2 stub and a tie's on Metal4 with single cuts
    for net in ("hg", "lg"):
        ends = [(path, end) for path, end in channel.ends.items() if end[0] == net]
        drivers = [(path, end) for path, end in ends if path.startswith("xmode.")]
        loads = [(path, end) for path, end in ends if not path.startswith("xmode.")]
        track = channel.track(net)
        for driver, (_, x, y, _) in drivers:
            for load, (_, x2, y2, layer) in loads:
                leg = route("%s_%s_%s" % (net, short_name(driver), short_name(load)), net, 0.0) \
                    .vias("Via1", 1).run("Metal2", abs(track - y), STUB_WIDTH).vias("Via2", 1) \
                    .run("Metal3", abs(x2 - x), TRACK_WIDTH)
                if layer == "Metal2":
                    leg.vias("Via2", 1).run("Metal2", abs(track - y2), STUB_WIDTH).vias("Via1", 1)
                else:
                    leg.vias("Via3", 1).run("Metal4", abs(track - y2), 0.5).vias("Via3", 1).vias("Via2", 1).vias("Via1", 1)


def wire_holder(c, parts, channel):
    # STANDBY HOLDER
    # Three long devices in series, mid at the top and gnd at the bottom, gates on one Metal2 bar
    upper, middle_unit, lower = parts["xcascode.xnh1"], parts["xcascode.xnh2"], parts["xcascode.xnh3"]
    west = [unit.stripes()[0] for unit in (upper, middle_unit, lower)]
    east = [unit.stripes()[-1] for unit in (upper, middle_unit, lower)]
    c.box("Metal1", east[2].left, east[2].bottom, east[2].right, east[1].top)
    c.box("Metal1", west[1].left, west[1].bottom, west[1].right, west[0].top)
    c.box("Metal1", west[2].left, TIE_TOP + 0.4, west[2].right, west[2].top)
    x, y = jog(c, east[0], "right", east[0].bottom)
    c.box("Metal2", x - 0.2, y - 0.25, MID_BAR[0] + 0.5, y + 0.25)
    lowest = None
    for unit in (upper, middle_unit, lower):
        gate = gate_contact(c, unit, "top")
        cut(c, "Via1", gate.center().x, gate.center().y)
        lowest = gate.center()
    channel.stub(lower.nets[1], lowest.x, lowest.y)
    outline = lower.active()
    c.box("ThickGateOx", outline.left - 0.4, outline.bottom - 0.6, outline.right + 0.4, upper.active().top + 1.1)


def wire_mirror(c, parts, route):
    # QREF TO THE MIRROR BUSES
    # Each terminal leaves Qref's slot to the left on Metal2 and drops to its own Metal1 bus
    for letter, qref, y in unit_rows(parts, QREF_UNITS):
        base, emitter, collector = qref.base(), qref.emitter(), qref.collector()
        widen(c, base, y - 2.2, y - 1.1)
        c.box("Metal2", BREF_BUS[0], y - 2.2, base.right, y - 1.1)
        c.vias("Via1", BREF_BUS[0], y - 2.2, BREF_BUS[1], y - 1.1)

        rise = widen(c, collector, y + 1.1, y + 2.2)
        strap = c.box("Metal2", IREF_BUS[0], y + 1.1, collector.right, y + 2.2)
        drop = c.vias("Via1", IREF_BUS[0], y + 1.1, IREF_BUS[1], y + 2.2)
        route("iref_qr" + letter, "iref", MIRROR_MA / 2).vias("Via1", rise).wire("Metal2", strap, "x").vias("Via1", drop)

        strap = c.box("Metal2", EREF_BUS[0], emitter.bottom, emitter.left + 0.1, emitter.top)
        drop = c.vias("Via1", EREF_BUS[0], emitter.bottom, EREF_BUS[1], emitter.top)
        route("eref_qr" + letter, "xmirror.eref", MIRROR_MA / 2).wire("Metal2", strap, "x").vias("Via1", drop)

    c.box("Metal1", BREF_BUS[0], -71.9, BREF_BUS[1], 5 * SLOT - 1.1)
    iref_bus = c.box("Metal1", IREF_BUS[0], -21.4, IREF_BUS[1], 57.4)
    eref_bus = c.box("Metal1", EREF_BUS[0], -13.23, EREF_BUS[1], 5 * SLOT + 0.77)

    # IREF TO CM
    cma, cmb = parts["xmirror.xcma"], parts["xmirror.xcmb"]
    cuts = c.stack(IREF_BUS[0] - 0.55, 55.0, IREF_BUS[1] + 0.55, 57.4, "Metal1", "TopMetal1")
    rise = c.box("TopMetal1", IREF_BUS[0] - 0.55, 55.0, IREF_BUS[1] + 0.55, cma.top_plate().bottom + 0.6)
    route("iref_cm", "iref", MIRROR_MA).wire("Metal1", iref_bus, "y") \
        .vias("Via1", cuts[0]).vias("Via2", cuts[1]).vias("Via3", cuts[2]).vias("Via4", cuts[3]).vias("TopVia1", cuts[4]) \
        .wire("TopMetal1", rise, "y")
    c.box("Metal5", cma.bottom_plate().right, cma.bottom_plate().bottom, cmb.bottom_plate().left, cma.bottom_plate().top)
    c.box("TopMetal1", cma.top_plate().right - 0.5, 80.0, cmb.top_plate().left + 0.5, 100.0)

    # COMPENSATION
    # Rcomp stands below the feed and joins Rfeed's iref end on Metal2, so that bref stays short
    bref_end, iref_end = parts["xmirror.xrcomp"].ends()
    feed_end = parts["xmirror.xrfeed"].ends()[0]
    c.stack(iref_end.left, iref_end.bottom, iref_end.right, iref_end.bottom + 1.87, "Metal1", "Metal2")
    c.box("Metal2", iref_end.left, iref_end.bottom, feed_end.right, iref_end.bottom + 1.87)
    c.box("Metal2", feed_end.left, iref_end.bottom, feed_end.right, -21.4)
    c.box("Metal1", bref_end.left, -71.9, BREF_BUS[1], bref_end.top)

    # FEED
    # Rfeed's base end rises to Metal5 and runs along the bottom edge of Cdc's plate to the base bus
    iref_end, base_end = parts["xmirror.xrfeed"].ends()
    c.stack(base_end.left - 0.1, base_end.bottom - 0.05, base_end.right + 0.1, base_end.bottom + 1.85, "Metal1", "Metal5")
    c.box("Metal5", base_end.left - 0.1, base_end.bottom - 0.05, base_end.right + 0.1, 1.2)
    c.box("Metal5", base_end.left - 0.1, -0.8, BASE_BUS[1], 1.2)
    c.box("Metal1", iref_end.left, -21.4, iref_end.right, iref_end.top)
    c.vias("Via1", iref_end.left, -21.4, iref_end.right, iref_end.top)
    c.box("Metal2", iref_end.left, -21.4, IREF_BUS[1], iref_end.top)
    c.vias("Via1", IREF_BUS[0], -21.4, IREF_BUS[1], iref_end.top)

    # BALLAST
    eref_end, gnd_end = parts["xmirror.xrbal"].ends()
    lead = c.box("Metal1", EREF_BUS[0], eref_end.top - 0.6, eref_end.left + 0.5, eref_end.top)
    ground = c.box("Metal1", 0.0, gnd_end.bottom, 4.0, TIE_BOTTOM + 0.3)
    route("eref_rbal", "xmirror.eref", MIRROR_MA).wire("Metal1", eref_bus, "y").wire("Metal1", lead, "x")
    route("rbal_gnd", "gnd", MIRROR_MA).wire("Metal1", ground, "y")

    # MIRROR NODE RESISTOR
    cmz_end, gnd_end = parts["xmirror.xrcm"].ends()
    c.stack(cmz_end.right - 2.4, cmz_end.bottom, cmz_end.right, cmz_end.top, "Metal1", "Metal5")
    c.box("Metal5", cmb.bottom_plate().right - 0.5, cmz_end.bottom, cmz_end.right, cmz_end.top)
    c.stack(gnd_end.left, gnd_end.bottom, gnd_end.left + 2.4, gnd_end.top, "Metal1", "Metal5")
    c.box("Metal5", gnd_end.left, gnd_end.bottom, CF_X - 0.5, gnd_end.top)


def wire_decoder(c, parts, channel):
    # MODE DECODER ROW
    # Sources on vdd or gnd drop to the row's well or substrate tie. A drain leaves sideways to a
    # Via1, or on Metal1 to the next device where the two are in series, and gates are contacted
    # above the row. Both go up to the channel on Metal2 stubs.
    tie_y = DECODER_PTAP[1] + DECODER_PTAP[3] / 2
    row = [parts[path] for path, _ in DECODER_ROW]
    for n, unit in enumerate(row):
        drain, gate_net, source = unit.nets[:3]
        west, east = unit.stripes()[0], unit.stripes()[-1]
        if source in ("vdd", "gnd"):
            c.box("Metal1", west.left, tie_y, west.right, west.bottom)
        if drain not in TRACKS:
            if n + 1 == len(row) or row[n + 1].nets[2] != drain:
                raise LayoutError("decoder row: %s is not shared by neighbours" % drain)
            after = row[n + 1].stripes()[0]
            c.box("Metal1", east.left, east.bottom, after.right, east.bottom + 0.3)
        else:
            channel.stub(drain, *jog(c, east, "right", east.bottom), path=DECODER_ROW[n][0])
        gate = gate_contact(c, unit, "top")
        cut(c, "Via1", gate.center().x, gate.center().y)
        channel.stub(gate_net, gate.center().x, gate.center().y)
    # Ties: the substrate tie to the column's ring on Metal1, both ties to their tracks
    c.box("Metal1", DECODER_PTAP[0] + DECODER_PTAP[2] - 0.3, TIE_TOP + 0.15, DECODER_PTAP[0] + DECODER_PTAP[2] + 0.9, tie_y + 0.34)
    left = DECODER_NTAP[0]
    c.box("Metal1", left - 0.6, tie_y - 0.34, left + 0.5, tie_y + 0.34)
    cut(c, "Via1", left - 0.3, tie_y)
    channel.stub("vdd", left - 0.3, tie_y)
    x = DECODER_PTAP[0] + 20.36  # clear of the row's stubs
    cut(c, "Via1", x, tie_y)
    channel.stub("gnd", x, tie_y)
    pmos = [unit.active() for unit in row if unit.model == "sg13_hv_pmos"]
    c.box("NWell", left - 0.7, DECODER_NTAP[1] - 0.7, max(box.right for box in pmos) + 1.7, max(box.top for box in pmos) + 1.4)
    c.box("ThickGateOx", left - 1.0, DECODER_NTAP[1] - 1.0, DECODER_PTAP[0] + DECODER_PTAP[2] + 0.4, ROW_Y + 6.4)

    # STANDBY PULL-DOWN
    # The middle stripe takes iref down on Metal2 to the stack at the top of the iref bus
    pulldown = parts["xmirror.xnoff"]
    outer, inner = pulldown.stripes()[::2], pulldown.stripes()[1]
    for stripe in outer:
        c.box("Metal1", stripe.left, tie_y, stripe.right, stripe.bottom)
    x = inner.center().x
    c.box("Metal1", inner.left, ROW_Y - 1.6, inner.right, inner.bottom)
    c.box("Metal1", x - 0.15, ROW_Y - 1.6, x + 0.15, ROW_Y - 0.9)
    cut(c, "Via1", x, ROW_Y - 1.25)
    c.box("Metal2", x - 0.15, 57.0, x + 0.15, ROW_Y - 1.1)
    gate = gate_contact(c, pulldown, "top")
    cut(c, "Via1", gate.center().x, gate.center().y)
    channel.stub("en_b", gate.center().x, gate.center().y)

    # PIN PULLS
    # The pull-down stack on en above the channel, with its own substrate tie, and the pull-up
    # on gain in a well of its own
    stack = [parts["xmode.xnpd1"], parts["xmode.xnpd2"], parts["xmode.xnpd3"]]
    west = [unit.stripes()[0] for unit in stack]
    east = [unit.stripes()[-1] for unit in stack]
    channel.stub("en", *jog(c, west[0], "left", west[0].bottom))
    c.box("Metal1", east[0].left, east[0].bottom, east[0].right, east[1].top)
    c.box("Metal1", west[1].left, west[1].bottom, west[1].right, west[2].top)
    tie_y = PULLDOWN_PTAP[1] + PULLDOWN_PTAP[3] / 2
    c.box("Metal1", east[2].left, east[2].bottom, east[2].right, tie_y)
    pads = []
    for unit in stack:
        gate = gate_contact(c, unit, "top")
        cut(c, "Via1", gate.center().x, gate.center().y)
        pads.append(gate.center())
    c.box("Metal2", pads[0].x - STUB_WIDTH / 2, pads[0].y - 0.145, pads[0].x + STUB_WIDTH / 2, pads[-1].y + 0.145)
    channel.stub("vdd", pads[0].x, pads[0].y)
    x = PULLDOWN_PTAP[0] + 6.5  # clear of the row's stubs below
    cut(c, "Via1", x, tie_y)
    channel.stub("gnd", x, tie_y)

    pullup = parts["xmode.xppu"]
    west, east = pullup.stripes()
    tie_y = PULLUP_NTAP[1] + PULLUP_NTAP[3] / 2
    c.box("Metal1", west.left, west.bottom, west.right, tie_y)
    channel.stub("gain", *jog(c, east, "right", east.bottom))
    gate = gate_contact(c, pullup, "bottom")
    cut(c, "Via1", gate.center().x, gate.center().y)
    channel.stub("en_b", gate.center().x, gate.center().y)
    left = PULLUP_NTAP[0]
    c.box("Metal1", left - 0.8, tie_y - 0.34, left + 0.5, tie_y + 0.34)
    cut(c, "Via1", left - 0.5, tie_y)
    channel.stub("vdd", left - 0.5, tie_y)
    c.box("NWell", left - 0.7, pullup.active().bottom - 0.7, PULLUP_NTAP[0] + PULLUP_NTAP[2] + 0.8, tie_y + 1.2)
    c.box("ThickGateOx", PULLDOWN_PTAP[0] - 0.5, pullup.active().bottom - 1.3, PULLUP_NTAP[0] + PULLUP_NTAP[2] + 1.1, PULLDOWN_PTAP[1] + PULLDOWN_PTAP[3] + 0.5)

    # PINS AND EXPORTS
    # en and gain rise on Metal4 to the top edge. vdd leaves the channel on Metal4 to the
    # switches' well tie and reaches it from Rf's strip.
    edge = parts[CF_UNITS[-1]].bottom_plate().top
    for net in ("en", "gain"):
        left, right = PIN_X[net]
        y = channel.track(net)
        c.box("Metal4", left, y - TRACK_WIDTH / 2, right, edge)
        c.vias("Via3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        channel.extend(net, left)
    vdd_end = parts["xfilter.xrf"].ends()[0]
    c.box("Metal3", SUPPLY_DROP[0], SUPPLY_LINE[0], vdd_end.left + 2.0, SUPPLY_LINE[1])
    c.vias("Via2", vdd_end.left, SUPPLY_LINE[0], vdd_end.left + 2.0, SUPPLY_LINE[1])
    y = channel.track("vdd")
    c.box("Metal4", SUPPLY_DROP[0], y - TRACK_WIDTH / 2, SUPPLY_DROP[1], SUPPLY_LINE[1])
    c.vias("Via3", SUPPLY_DROP[0], SUPPLY_LINE[0], SUPPLY_DROP[1], SUPPLY_LINE[1])
    c.vias("Via3", SUPPLY_DROP[0], y - TRACK_WIDTH / 2, SUPPLY_DROP[1], y + TRACK_WIDTH / 2)
    channel.extend("vdd", SUPPLY_DROP[0])


def wire_filter(c, parts, route):
    # SUPPLY PATH
    # Rf's terminals are widened and cut to Metal2 over their whole 46 um, and the vdd and
    # vtank ports sit on those Metal2 strips, so the DC path crosses one via level each side.
    vdd_end, vtank_end = parts["xfilter.xrf"].ends()
    c.box("Metal1", vdd_end.left, vdd_end.top - 1.97, vdd_end.right, vdd_end.top)
    cuts = c.vias("Via1", vdd_end.left, vdd_end.top - 1.97, vdd_end.right, vdd_end.top)
    strip = c.box("Metal2", vdd_end.left, vdd_end.top - 2.57, vdd_end.right, vdd_end.top)
    route("vdd_feed", "vdd", CORE_MA, False, ("rppd:[vdd],vtank,gnd", 1)) \
        .run("Metal2", strip.width() / 6, 2 * strip.height()).vias("Via1", cuts)
    c.label("Metal2", "vdd", strip.center().x, strip.center().y)

    c.box("Metal1", vtank_end.left, vtank_end.bottom, vtank_end.right, vtank_end.bottom + 1.97)
    cuts = c.vias("Via1", vtank_end.left, vtank_end.bottom, vtank_end.right, vtank_end.bottom + 1.97)
    strip = c.box("Metal2", vtank_end.left, vtank_end.bottom, vtank_end.right, vtank_end.bottom + 3.17)
    route("vtank_feed", "vtank", CORE_MA, False, ("rppd:*,[vtank],gnd", 1)) \
        .vias("Via1", cuts).run("Metal2", strip.width() / 6, 2 * strip.height())
    c.label("Metal2", "vtank", strip.center().x, strip.center().y)

    # RESERVOIR
    # Bottom plates join into one Metal5 sheet; top plates are bridged on TopMetal1
    left = strip.right - 6.0
    cuts = c.stack(left, strip.bottom + 0.1, strip.right, strip.top, "Metal2", "TopMetal1")
    feed = c.box("TopMetal1", left, strip.bottom + 0.1, CF_X + 1.0, strip.top)
    route("filter_feed", "vtank", CORE_MA, True) \
        .vias("Via2", cuts[0]).vias("Via3", cuts[1]).vias("Via4", cuts[2]).vias("TopVia1", cuts[3]) \
        .wire("TopMetal1", feed, "x")
    rows = len(CF_UNITS) // CF_COLUMNS
    for n, path in enumerate(CF_UNITS):
        column, row = n % CF_COLUMNS, n // CF_COLUMNS
        plate, top = parts[path].bottom_plate(), parts[path].top_plate()
        gap = CF_PITCH - plate.width()
        if column + 1 < CF_COLUMNS:
            c.box("Metal5", plate.right, plate.bottom, plate.right + gap, plate.top)
            c.box("TopMetal1", top.right - 0.5, top.center().y - 10.0, top.right + CF_PITCH - top.width() + 0.5, top.center().y + 10.0)
        if row + 1 < rows:
            c.box("Metal5", plate.left, plate.top, plate.right + (gap if column + 1 < CF_COLUMNS else 0.0), plate.top + gap)
            c.box("TopMetal1", top.center().x - 10.0, top.top - 0.5, top.center().x + 10.0, top.top + CF_PITCH - top.height() + 0.5)


def label_ports(c, parts):
    c.label("TopMetal1", "rfin", parts["xcascode.xcdc"].top_plate().center().x, parts["xcascode.xcdc"].top_plate().center().y)
    c.label("Metal4", "emit", *EMIT_PORT)
    c.label("Metal2", "coll", *COLL_PORT)
    c.label("TopMetal1", "rfout", parts["xload.xc2"].top_plate().center().x, parts["xload.xc2"].top_plate().center().y)
    c.label("TopMetal1", "iref", parts["xmirror.xcma"].top_plate().center().x, parts["xmirror.xcma"].top_plate().center().y)
    c.label("Metal5", "gnd", *GND_PORT)
    edge = parts[CF_UNITS[-1]].bottom_plate().top
    for net in ("en", "gain"):
        c.label("Metal4", net, middle(PIN_X[net]), edge - 0.5)


# PATH TABLE

def budgets():
    """(name, routes in series, limit at typical, limit at highest) in ohm."""
    rows = []
    for letter in "abcd":
        rows.append(("base_feed_q1" + letter, ["base_trunk", "base_q1" + letter], 2.0, None))
    for letter in "abcd":
        rows.append(("emit_leg_q1" + letter, ["emit_q1" + letter], 0.3, None))
    for letter in "abcd":
        rows.append(("collector_q2" + letter, ["coll_q2" + letter], 1.0, None))
    for letter in "bcd":
        rows.append(("gq2_base_q2" + letter, ["gq2_trunk", "gq2_q2" + letter], 1.0, None))
    for letter in "abc":
        rows.append(("gdump_base_q3" + letter, ["gdump_trunk", "gdump_q3" + letter], 1.0, None))
    for unit in BALLAST_UNITS.values():
        name = short_name(unit)
        rows.append(("ballast_" + name, ["mid_" + name, "e_" + name], 2.5, None))
    for net, switch, tie in (("gq2", "pq2", "nq2"), ("gdump", "pdump", "ndump")):
        rows.append((net + "_switch", ["cbase_switches", "cbase_" + switch, net + "_" + switch, net + "_riser"], 10.0, None))
        rows.append((net + "_tie", [net + "_" + tie, "mid_" + tie], 100.0, None))
    for net, drivers, loads in (("hg", ("phd", "nhd"), ("pdump", "ndump")), ("lg", ("pld", "nld"), ("pq2", "nq2"))):
        for driver in drivers:
            for load in loads:
                name = "%s_%s_%s" % (net, driver, load)
                rows.append(("drive_" + name, [name], 100.0, None))
    rows.append(("supply", ["vdd_feed", "vtank_feed"], 1.0, 2.5))
    rows.append(("ccb_ground", ["ccb_gnd"], 0.5, None))
    rows.append(("c2_ground", ["c2_gnd"], 0.5, None))
    return rows


LEG_SPREAD = 0.1  # ohm, the four emitter legs at typical
BALLAST_SPREAD = 0.25  # ohm, the seven ballast legs at typical, about 1 % of a ballast

# Units that carry the core current in each mode. Q1 carries it in both, and four cascode
# units share it: Q2 in high gain, xq2a and the dump group in low gain.
MODES = {
    "high_gain": Q1_UNITS + Q2_UNITS,
    "low_gain": Q1_UNITS + ["xcascode.xq2a"] + Q3_UNITS,
}


def ballast_legs():
    return [["mid_" + short_name(unit), "e_" + short_name(unit)] for unit in BALLAST_UNITS.values()]


def ballast_spread(routes):
    values = [sum(routes[name].resistance() for name in leg) for leg in ballast_legs()]
    return max(values) - min(values)


def modes(routes):
    """(mode, units, share, density, limit, element) for each mode: the core current's share of
    each cascode unit that is on, and the worst density in the stubs of every unit on, at UNIT_MA."""
    rows = []
    for mode, units in MODES.items():
        cascode = [unit for unit in units if unit not in Q1_UNITS]
        worst = (-1.0, 0.0, 1.0, "-")
        for route in routes.values():
            if route.unit in units:
                for element, value, limit in route.densities():
                    worst = max(worst, (value / limit, value, limit, "%s:%s" % (route.name, element.replace(" ", ":"))))
        rows.append((mode, [short_name(unit) for unit in units], CORE_MA / len(cascode)) + worst[1:])
    return rows


def misses(routes):
    """Every budget, leg spread and current density that the drawn wiring fails, as text."""
    found = []
    for name, parts, typical, highest in budgets():
        for corner, limit in (("typ", typical), ("high", highest)):
            value = sum(routes[part].resistance(corner) for part in parts)
            if limit is not None and value > limit:
                found.append("%s: %.3f ohm at %s via resistance, over %.2f" % (name, value, corner, limit))
    legs = [routes["emit_q1" + letter].resistance() for letter in "abcd"]
    if max(legs) - min(legs) > LEG_SPREAD:
        found.append("emitter legs: %.3f to %.3f ohm, more than %.2f apart" % (min(legs), max(legs), LEG_SPREAD))
    if ballast_spread(routes) > BALLAST_SPREAD:
        found.append("ballast legs: %.3f ohm apart, more than %.2f" % (ballast_spread(routes), BALLAST_SPREAD))
    for mode, _, share, value, limit, element in modes(routes):
        if share > UNIT_MA:
            found.append("%s: %.2f mA a unit, over the %.1f mA that the stubs are sized for" % (mode, share, UNIT_MA))
        if value > limit:
            found.append("%s, %s: %.3f over %.3f" % (mode, element, value, limit))
    for route in routes.values():
        for element, value, limit in route.densities():
            if value > limit:
                found.append("%s, %s: %.3f over %.3f" % (route.name, element, value, limit))
    return found


def path_table(routes, name):
    lines = [
        "# Path table of %s, generated by layout/lna_core.py from the wires and cuts that it drew" % name,
        "# typical: Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 ohm a square; Via1 to Via4 9, TopVia1 2.2 ohm a cut",
        "# highest: Metal1 0.135, Metal2 to Metal5 0.103, TopMetal1 0.021 ohm a square; Via1 to Via4 20, TopVia1 4.0 ohm a cut",
        "# densities at %.1f mA into the core and %.1f mA in a unit's stubs and ballast, base %.1f mA, mirror %.1f mA" % (CORE_MA, UNIT_MA, BASE_MA, MIRROR_MA),
        "# a wire fed along its length counts a third of its squares; inductance is each wire's partial self-inductance",
        "#",
        "# path NAME NET R_TYP_OHM R_HIGH_OHM L_PH",
    ]
    for route in routes.values():
        inductance = "%.1f" % (route.inductance_nh() * 1e3) if route.rf else "-"
        lines.append("path %-14s %-14s %7.3f %7.3f %7s" % (route.name, route.net, route.resistance("typ"), route.resistance("high"), inductance))
    lines += ["#", "# budget NAME ROUTES R_TYP_OHM LIMIT_TYP R_HIGH_OHM LIMIT_HIGH VERDICT"]
    for name, parts, typical, highest in budgets():
        values = [sum(routes[part].resistance(corner) for part in parts) for corner in ("typ", "high")]
        verdict = "met" if values[0] <= typical and (highest is None or values[1] <= highest) else "missed"
        lines.append("budget %-14s %-22s %7.3f %5.2f %7.3f %5s %s" % (
            name, "+".join(parts), values[0], typical, values[1], "-" if highest is None else "%.2f" % highest, verdict))
    legs = [routes["emit_q1" + letter].resistance() for letter in "abcd"]
    lines.append("budget %-14s %-22s %7.3f %5.2f %7s %5s %s" % (
        "emit_leg_spread", "emit_q1a..d", max(legs) - min(legs), LEG_SPREAD, "-", "-", "met" if max(legs) - min(legs) <= LEG_SPREAD else "missed"))
    value = ballast_spread(routes)
    lines.append("budget %-14s %-22s %7.3f %5.2f %7s %5s %s" % (
        "ballast_spread", "mid_x+e_x", value, BALLAST_SPREAD, "-", "-", "met" if value <= BALLAST_SPREAD else "missed"))
    lines += ["#", "# density ROUTE ELEMENT VALUE LIMIT (mA/um of width, or mA a cut)"]
    for route in routes.values():
        for element, value, limit in route.densities():
            if route.current > 0:
                lines.append("density %-14s %-18s %6.3f %6.3f" % (route.name, element.replace(" ", ":"), value, limit))
    lines += ["#", "# worst element on the paths of the units on in each mode, each unit at %.1f mA and the buses at %.1f mA" % (UNIT_MA, CORE_MA)]
    for mode, units, share, value, limit, element in modes(routes):
        lines.append("# %s: %s, %.2f mA a cascode unit" % (mode, " ".join(units), share))
        lines.append("density %-14s %-18s %6.3f %6.3f" % (mode, element, value, limit))
    lines += ["#", "# lead PATH SELECTOR COUNT R_TYP_OHM R_HIGH_OHM (make leads)"]
    for route in routes.values():
        if route.lead:
            selector, count = route.lead
            lines.append("lead %s %s %d %.4f %.4f" % (route.name, selector, count, route.resistance("typ"), route.resistance("high")))
    return "\n".join(lines) + "\n"


# TOP

def build(folder=CIRCUITS):
    devices = read_devices(folder)
    compare(devices, PLACES)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("lna_core")
    parts = place(layout, top, devices)
    canvas = Canvas(layout, top)
    routes = wire(canvas, parts)
    label_ports(canvas, parts)
    return layout, top, routes


def main(argv):
    if len(argv) != 2:
        print("usage: lna_core.py OUTPUT.gds", file=sys.stderr)
        return 2
    try:
        layout, top, routes = build()
    except LayoutError as error:
        print("lna_core: %s" % error, file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    layout.write(argv[1])
    table = os.path.splitext(argv[1])[0] + ".paths.txt"
    with open(table, "w") as handle:
        handle.write(path_table(routes, os.path.basename(argv[1])))
    box = top.dbbox()
    print("lna_core: %d devices, %.0f by %.0f um, %.0f um2 bounding box, written to %s" % (
        len(PLACES), box.width(), box.height(), box.width() * box.height(), argv[1]))
    print("lna_core: path table in %s, %d budgets or densities missed" % (table, len(misses(routes))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
