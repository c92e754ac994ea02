import os
import sys

import klayout.db as db

from ovafront import netlist
from ovafront.errors import InputError

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "python")
CIRCUITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits")
PORTS = ["rfin", "emit", "coll", "vtank", "rfout", "vdd", "iref", "gnd"]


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
# its Q1, with the mirror's units in Q1's column (dummy Q1 Qref Q1 Q1 Qref Q1 dummy).

SLOT = 7.6
Q2_X = 25.35
CF_X, CF_Y, CF_PITCH = 110.0, -75.0, 76.0

PLACES = {
    "xcascode.xqda": (0.0, 0 * SLOT, 0),
    "xcascode.xq1a": (0.0, 1 * SLOT, 0),
    "xcascode.xq2a": (Q2_X, 1 * SLOT, 0),
    "xmirror.xqra": (0.0, 2 * SLOT, 0),
    "xcascode.xq1b": (0.0, 3 * SLOT, 0),
    "xcascode.xq2b": (Q2_X, 3 * SLOT, 0),
    "xcascode.xq1c": (0.0, 4 * SLOT, 0),
    "xcascode.xq2c": (Q2_X, 4 * SLOT, 0),
    "xmirror.xqrb": (0.0, 5 * SLOT, 0),
    "xcascode.xq1d": (0.0, 6 * SLOT, 0),
    "xcascode.xq2d": (Q2_X, 6 * SLOT, 0),
    "xcascode.xqdb": (0.0, 7 * SLOT, 0),
    "xcascode.xcdc": (-96.0, 0.0, 0),
    "xcascode.xcex": (-40.0, 10.0, 0),
    "xcascode.xrbl": (40.0, 17.2, 90),
    "xmirror.xrbal": (27.35, 38.28, 0),
    "xmirror.xrfeed": (-20.0, 20.0, 0),
    "xmirror.xrcomp": (106.0, -9.5, 90),
    "xmirror.xcma": (-20.0, -72.7, 0),
    "xmirror.xcmb": (42.0, -72.7, 0),
    "xmirror.xrcm": (105.0, -50.0, 90),
    "xcbias.xrcb": (60.0, 55.0, 0),
    "xcbias.xccb": (-8.0, 63.0, 0),
    "xload.xc1": (60.0, 5.0, 0),
    "xload.xc2": (60.0, 30.0, 0),
    "xfilter.xrf": (102.0, 5.0, 90),
}
CF_UNITS = ["xfilter.xcf%02d" % (n + 1) for n in range(13)]
for n, path in enumerate(CF_UNITS):
    PLACES[path] = (CF_X + CF_PITCH * (n % 4), CF_Y + CF_PITCH * (n // 4), 0)

# Substrate ties are wires to LVS, so they are not schematic devices
TIES = [(-2.0, -5.5, 55.5, 1.0), (-2.0, 58.7, 55.5, 1.0), (54.0, -5.5, 1.5, 65.2)]


# LAYERS AND VIAS

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
# via, size, space, enclosure below, enclosure above
VIAS = [
    ("Via1", 0.19, 0.22, 0.06, 0.06),
    ("Via2", 0.19, 0.22, 0.06, 0.06),
    ("Via3", 0.19, 0.22, 0.06, 0.06),
    ("Via4", 0.19, 0.22, 0.06, 0.06),
    ("TopVia1", 0.42, 0.42, 0.1, 0.42),
]


GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vias(self, via, x, y, count):
        _, size, space, _, _ = next(row for row in VIAS if row[0] == via)
        x, y = snap(x), snap(y)
        span = count * size + (count - 1) * space
        for i in range(count):
            for j in range(count):
                left = x - span / 2 + i * (size + space)
                bottom = y - span / 2 + j * (size + space)
                self.box(via, left, bottom, left + size, bottom + size)

    def stack(self, x, y, low, high, count=2):
        """Via stack centred on (x, y) from metal low up to metal high, with its pads."""
        x, y = snap(x), snap(y)
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            half = MIN_WIDTH[METALS[level]] / 2
            for side, row in ((1, level - 1), (0, level)):
                if first <= row < last:
                    _, size, space, below, above = VIAS[row]
                    span = count * size + (count - 1) * space
                    half = max(half, span / 2 + (above if side else below))
            self.box(METALS[level], x - half, y - half, x + half, y + half)
        for row in range(first, last):
            self.vias(VIAS[row][0], x, y, count)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))


# DEVICES

def kit_library():
    if not os.path.isdir(KIT_PYTHON):
        raise LayoutError("no kit PCells under %s (is PDK_ROOT set?)" % KIT_PYTHON)
    for path in (KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev


def pcell_params(model, sizes):
    if model == "npn13G2":
        return {"Nx": sizes.get("nx", 1)}
    if model in ("cap_cmim", "rhigh", "rppd"):
        return {"w": "%gu" % sizes["w"], "l": "%gu" % sizes["l"]}
    raise LayoutError("no PCell for model %s" % model)


class Part:
    """A placed device, with its terminals in the top cell's um."""

    def __init__(self, layout, top, model, sizes, place):
        name = "cmim" if model == "cap_cmim" else model
        cell = layout.create_cell(name, "SG13_dev", pcell_params(model, sizes))
        if cell is None:
            raise LayoutError("the kit has no PCell %s" % name)
        x, y, angle = place
        self.trans = db.DCplxTrans(1.0, angle, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.model = model
        self.layout = layout
        self.cell = cell

    def boxes(self, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return []
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        dbu = self.layout.dbu
        return sorted((self.trans * polygon.bbox().to_dtype(dbu) for polygon in region.each()),
                      key=lambda box: (box.bottom, box.left))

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


def place(layout, top, devices):
    kit_library()
    parts = {}
    for path in sorted(devices):
        model, _, sizes = devices[path]
        parts[path] = Part(layout, top, model, sizes, PLACES[path])
    for x, y, width, length in TIES:
        cell = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return parts


# WIRING
# Buses run vertically beside the transistor column, as (left, right) in um. Terminal
# stubs leave Q1 and Qref to the left on Metal1 and Q2 to the right.

EMIT_BAR = (-6.0, -4.0)       # Metal3
BASE_BUS = (-9.5, -8.0)       # Metal2
BREF_BUS = (-12.5, -11.5)     # Metal2
IREF_BUS = (-15.5, -14.5)     # Metal2
MID_BAR = (22.1, 23.1)        # Metal4
EREF_BAR = (40.35, 41.35)     # Metal3
CBASE_BUS = (46.85, 47.85)    # Metal2
COLL_BUS = (49.85, 52.35)     # Metal2
GND_STRIP = (54.2, 55.3)      # Metal1 of the right substrate tie

Q1_UNITS = ["xcascode.xq1a", "xcascode.xq1b", "xcascode.xq1c", "xcascode.xq1d"]
Q2_UNITS = ["xcascode.xq2a", "xcascode.xq2b", "xcascode.xq2c", "xcascode.xq2d"]
QREF_UNITS = ["xmirror.xqra", "xmirror.xqrb"]
DUMMIES = ["xcascode.xqda", "xcascode.xqdb"]


def middle(pair):
    return (pair[0] + pair[1]) / 2


def stub(canvas, bar, bus):
    """Metal1 stub from a terminal bar to a Metal2 bus, with vias at the bus."""
    canvas.box("Metal1", min(bar.left, bus[0]), bar.bottom, max(bar.right, bus[1]), bar.top)
    y = bar.center().y
    canvas.box("Metal1", bus[0] + 0.15, y - 0.25, bus[1] - 0.15, y + 0.25)
    canvas.vias("Via1", middle(bus), y, 1)


def wire(canvas, parts):
    c = canvas
    top_y = {}

    # Q1: BASE STUBS, EMITTER PLATES, MID STRAPS
    for path in Q1_UNITS:
        q1 = parts[path]
        stub(c, q1.base(), BASE_BUS)
        emitter = q1.emitter()
        c.box("Metal3", EMIT_BAR[0], emitter.bottom, emitter.right, emitter.top)
        x = emitter.left + 0.6
        while x < emitter.right - 0.5:
            for y in (emitter.center().y - 0.3, emitter.center().y + 0.3):
                c.vias("Via2", x, y, 1)
            x += 0.8
        collector = q1.collector()
        c.box("Metal1", collector.right - 0.1, collector.bottom, 21.2, collector.top)
        for x in (20.5, 20.95):
            c.vias("Via1", x, collector.center().y, 1)
        q2 = parts[Q2_UNITS[Q1_UNITS.index(path)]].emitter()
        c.box("Metal2", 20.2, q2.bottom, 21.2, collector.top)
        c.box("Metal2", 20.2, q2.bottom, q2.left + 0.1, q2.top)
        c.stack(middle(MID_BAR), q2.center().y, "Metal2", "Metal4")
        top_y.setdefault("mid", []).append(q2.center().y)
        top_y.setdefault("emit", []).append(emitter.center().y)
        top_y.setdefault("base", []).append(q1.base().center().y)

    # Q2: BASE AND COLLECTOR STUBS
    for path in Q2_UNITS:
        q2 = parts[path]
        stub(c, q2.base(), CBASE_BUS)
        collector = q2.collector()
        c.box("Metal1", collector.left, collector.bottom, COLL_BUS[1], collector.top)
        for x in (COLL_BUS[0] + 0.6, COLL_BUS[1] - 0.6):
            c.vias("Via1", x, collector.center().y, 1)
        top_y.setdefault("cbase", []).append(q2.base().center().y)
        top_y.setdefault("coll", []).append(collector.center().y)

    # QREF: BASE AND COLLECTOR STUBS, EMITTER TO THE BALLAST
    for path in QREF_UNITS:
        qref = parts[path]
        stub(c, qref.base(), BREF_BUS)
        stub(c, qref.collector(), IREF_BUS)
        emitter = qref.emitter()
        y = emitter.center().y
        c.vias("Via2", emitter.center().x, y, 2)
        c.box("Metal3", emitter.left, y - 0.4, EREF_BAR[1], y + 0.4)
        top_y.setdefault("eref", []).append(y)
        top_y.setdefault("bref", []).append(qref.base().center().y)
        top_y.setdefault("iref", []).append(qref.collector().center().y)

    # DUMMIES, EVERY TERMINAL TO GND
    for path, tie_y in zip(DUMMIES, (-4.8, 59.0)):
        dummy = parts[path]
        base, collector, emitter = dummy.base(), dummy.collector(), dummy.emitter()
        c.box("Metal1", 17.4, base.bottom, 17.9, collector.top)
        c.box("Metal2", emitter.right - 0.2, emitter.center().y - 0.3, 17.85, emitter.center().y + 0.3)
        c.vias("Via1", 17.65, emitter.center().y, 1)
        bar = base if tie_y < base.bottom else collector
        c.box("Metal1", 8.0, min(tie_y, bar.bottom), 8.6, max(tie_y, bar.top))

    # BUSES
    c.box("Metal3", EMIT_BAR[0], min(top_y["emit"]) - 0.785, EMIT_BAR[1], max(top_y["emit"]) + 0.77)
    c.box("Metal4", MID_BAR[0], min(top_y["mid"]) - 0.5, MID_BAR[1], max(top_y["mid"]) + 0.5)
    c.box("Metal3", EREF_BAR[0], min(top_y["eref"]) - 0.4, EREF_BAR[1], max(top_y["eref"]) + 0.4)
    c.box("Metal2", CBASE_BUS[0], min(top_y["cbase"]) - 0.4, CBASE_BUS[1], 61.8)
    c.box("Metal2", COLL_BUS[0], min(top_y["coll"]) - 0.4, COLL_BUS[1], max(top_y["coll"]) + 0.4)
    c.box("Metal2", BASE_BUS[0], min(top_y["base"]) - 0.4, BASE_BUS[1], max(top_y["base"]) + 0.4)
    c.box("Metal2", BREF_BUS[0], -9.4, BREF_BUS[1], max(top_y["bref"]) + 0.4)
    c.box("Metal2", IREF_BUS[0], -13.3, IREF_BUS[1], max(top_y["iref"]) + 0.4)

    # GND TIES
    c.box("Metal1", 53.0, -5.3, 54.5, -4.7)
    c.box("Metal1", 53.0, 58.9, 54.5, 59.5)
    c.stack(middle(GND_STRIP), -3.55, "Metal1", "Metal5")
    c.box("Metal5", 54.0, -4.5, CF_X + 0.5, -2.6)

    # BLEED
    rbl = parts["xcascode.xrbl"]
    mid_end, gnd_end = rbl.ends()
    c.stack(mid_end.center().x, mid_end.center().y, "Metal1", "Metal4")
    c.box("Metal4", MID_BAR[0], mid_end.center().y - 0.4, mid_end.center().x + 0.36, mid_end.center().y + 0.4)
    c.box("Metal1", gnd_end.left, gnd_end.bottom, GND_STRIP[1], gnd_end.top)

    # MIRROR BALLAST
    rbal = parts["xmirror.xrbal"]
    eref_end, gnd_end = rbal.ends()
    c.stack(eref_end.left + 2.65, eref_end.center().y, "Metal1", "Metal3")
    c.box("Metal1", gnd_end.left, gnd_end.bottom, GND_STRIP[1], gnd_end.top)

    # FEED AND COMPENSATION
    base_end, iref_end = parts["xmirror.xrfeed"].ends()
    stub(c, base_end, BASE_BUS)
    stub(c, iref_end, IREF_BUS)
    iref_end, bref_end = parts["xmirror.xrcomp"].ends()[::-1]
    c.box("Metal1", bref_end.left, bref_end.bottom, bref_end.right, -7.0)
    c.box("Metal1", bref_end.left, -7.4, BREF_BUS[1], -7.0)
    c.box("Metal1", BREF_BUS[0] + 0.15, -7.45, BREF_BUS[1] - 0.15, -6.95)
    c.vias("Via1", middle(BREF_BUS), -7.2, 1)
    c.stack(iref_end.center().x, iref_end.center().y, "Metal1", "TopMetal1")
    cmb = parts["xmirror.xcmb"].top_plate()
    c.box("TopMetal1", cmb.right - 2.4, -10.0, iref_end.center().x + 1.05, -8.0)
    c.box("TopMetal1", cmb.right - 2.4, cmb.top - 0.5, cmb.right - 0.4, -8.0)

    # MIRROR CAPACITORS
    c.stack(middle(IREF_BUS), -12.5, "Metal2", "TopMetal1")
    cma = parts["xmirror.xcma"]
    c.box("TopMetal1", IREF_BUS[0] - 0.55, cma.top_plate().top - 0.5, IREF_BUS[1] + 0.55, -12.5)
    c.box("TopMetal1", cma.top_plate().right - 0.5, -45.0, cmb.left + 0.5, -40.0)
    c.box("Metal5", cma.bottom_plate().right - 0.5, -60.0, parts["xmirror.xcmb"].bottom_plate().left + 0.5, -55.0)
    cmz_end, gnd_end = parts["xmirror.xrcm"].ends()
    c.stack(cmz_end.center().x, -45.0, "Metal1", "Metal5")
    c.box("Metal5", parts["xmirror.xcmb"].bottom_plate().right - 0.5, -45.5, cmz_end.center().x, -44.5)
    c.stack(gnd_end.center().x, -45.0, "Metal1", "Metal5")
    c.box("Metal5", gnd_end.center().x, -45.5, CF_X, -44.5)

    # INPUT CAPACITORS
    cex, cdc = parts["xcascode.xcex"], parts["xcascode.xcdc"]
    c.box("Metal3", -19.5, 11.6, EMIT_BAR[1], 12.4)
    c.stack(-19.5, 12.0, "Metal3", "Metal5")
    c.box("Metal5", cex.bottom_plate().right - 0.4, 11.5, -19.5, 12.5)
    c.stack(middle(BASE_BUS), 32.0, "Metal2", "TopMetal1")
    plate = cdc.bottom_plate()
    c.box("Metal5", plate.right - 2.0, 31.2, middle(BASE_BUS), 32.8)
    c.box("Metal5", plate.right - 2.0, min(plate.center().y, 31.2), plate.right - 0.4, 32.8)
    c.box("TopMetal1", -32.0, 31.0, middle(BASE_BUS), 33.0)
    c.box("TopMetal1", -32.0, cex.top_plate().top - 1.0, -30.0, 33.0)

    # CASCODE BASE
    rcb_low, rcb_high = parts["xcbias.xrcb"].ends()
    c.stack(middle(CBASE_BUS), rcb_low.center().y, "Metal2", "Metal3")
    c.box("Metal3", CBASE_BUS[0], rcb_low.center().y - 0.4, rcb_low.center().x, rcb_low.center().y + 0.4)
    c.stack(rcb_low.center().x, rcb_low.center().y, "Metal1", "Metal3")
    ccb = parts["xcbias.xccb"]
    c.stack(middle(CBASE_BUS), 61.0, "Metal2", "TopMetal1")
    c.box("TopMetal1", middle(CBASE_BUS) - 1.05, 61.0, middle(CBASE_BUS) + 1.05, ccb.top_plate().bottom + 0.7)
    c.box("Metal5", ccb.bottom_plate().right - 0.5, 100.0, CF_X, 110.0)

    # VTANK
    c.stack(rcb_high.center().x, rcb_high.center().y, "Metal1", "TopMetal1")
    c.box("TopMetal1", rcb_high.center().x - 1.05, 62.0, CF_X + 1.0, 64.0)
    vdd_end, vtank_end = parts["xfilter.xrf"].ends()
    c.stack(vtank_end.center().x, 35.0, "Metal1", "TopMetal1")
    c.box("TopMetal1", vtank_end.center().x, 34.0, CF_X + 1.0, 36.0)
    c.stack(vdd_end.center().x, 12.0, "Metal1", "TopMetal1")

    # COLLECTOR AND TAP
    c1, c2 = parts["xload.xc1"], parts["xload.xc2"]
    c.stack(middle(COLL_BUS), 14.0, "Metal2", "TopMetal1")
    c.box("TopMetal1", middle(COLL_BUS) - 1.05, 13.0, c1.top_plate().left + 0.7, 15.0)
    c.box("Metal5", c1.bottom_plate().right - 0.4, 20.0, 83.73, 22.0)
    c.stack(83.0, 21.0, "Metal5", "TopMetal1")
    c.box("TopMetal1", 82.0, 21.0, 84.05, 35.0)
    c.box("TopMetal1", c2.top_plate().right - 0.7, 33.0, 84.05, 35.0)
    c.box("Metal5", c2.bottom_plate().right - 0.4, 40.0, CF_X, 48.0)

    # FILTER RESERVOIR
    for n, path in enumerate(CF_UNITS):
        i, j = n % 4, n // 4
        x, y = CF_X + CF_PITCH * i, CF_Y + CF_PITCH * j
        if n + 1 < len(CF_UNITS) and i < 3:
            c.box("Metal5", x + 72.0, y + 10.0, x + 76.0, y + 30.0)
            c.box("TopMetal1", x + 71.0, y + 42.0, x + 77.0, y + 62.0)
        if n + 4 < len(CF_UNITS):
            c.box("Metal5", x + 10.0, y + 72.0, x + 30.0, y + 76.0)
            c.box("TopMetal1", x + 42.0, y + 71.0, x + 62.0, y + 77.0)

    # PORTS
    c.label("TopMetal1", "rfin", cdc.top_plate().center().x, cdc.top_plate().center().y)
    c.label("Metal3", "emit", middle(EMIT_BAR), 25.0)
    c.label("TopMetal1", "coll", 55.0, 14.0)
    c.label("TopMetal1", "vtank", 80.0, 63.0)
    c.label("TopMetal1", "rfout", c2.top_plate().center().x, c2.top_plate().center().y)
    c.label("TopMetal1", "vdd", vdd_end.center().x, 12.0)
    c.label("TopMetal1", "iref", cma.top_plate().center().x, cma.top_plate().center().y)
    c.label("Metal5", "gnd", 80.0, -3.55)


# TOP

def build(folder=CIRCUITS):
    devices = read_devices(folder)
    compare(devices, PLACES)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("lna_core")
    parts = place(layout, top, devices)
    wire(Canvas(layout, top), parts)
    return layout, top


def main(argv):
    if len(argv) != 2:
        print("usage: lna_core.py OUTPUT.gds", file=sys.stderr)
        return 2
    try:
        layout, top = build()
    except LayoutError as error:
        print("lna_core: %s" % error, file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    layout.write(argv[1])
    area = top.dbbox().width() * top.dbbox().height()
    print("lna_core: %d devices, %.0f um2 bounding box, written to %s" % (len(PLACES), area, argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
