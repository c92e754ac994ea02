import os
import sys
from collections import Counter

import klayout.db as db

from lna_core import LAYERS, Canvas, LayoutError, kit_library, snap
from ovafront import netlist

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCHEMATIC = os.path.join(ROOT, "circuits", "rf_esd.spice")
EXTRACT_RULES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
CELL = "rf_esd"
PORTS = ["rfin", "vdd", "gnd"]

# PLACEMENT
# diodevss is mirrored so that both PAD strips face the middle. With 0.6 um between the two
# recognition boxes the strips coincide and form one rfin strap, and the rail strips lie at
# the outer edges.
BOX = 9.72   # width of the esd PCell's recognition box
GAP = 0.6    # between the recognition boxes
DIODES = [  # name, model, transformation
    ("xdvss", "diodevss_2kv", db.DTrans(db.DTrans.M90, db.DVector(BOX, 0.0))),
    ("xdvdd", "diodevdd_2kv", db.DTrans(db.DVector(BOX + GAP, 0.0))),
]

# The PCell labels its terminals on TEXT inside the pin boxes of Metal1 and Metal2
TEXT = (63, 0)
PIN = {"Metal1": (8, 2), "Metal2": (10, 2)}

# EXTRACTION
# Conductors from the bottom up, with the names that the kit's Magic rules give them. Wells
# and diffusion carry no wiring capacitance of their own (the diode model holds the junctions)
# but shield the metal above them.
METAL_NAMES = {"Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4",
               "Metal5": "allm5", "TopMetal1": "allm6", "TopMetal2": "allm7"}
STACK = ["NWell", "Activ"] + list(METAL_NAMES)
BELOW_NAMES = {"NWell": "nwell", "Activ": "alldifflvnonfet"}
GDS_LAYERS = dict(LAYERS, pSD=(14, 0), Cont=(6, 0), TopVia2=(133, 0), TopMetal2=(134, 0), Recog=(99, 30))
CUTS = [("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"),
        ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5"), ("TopVia1", "Metal5", "TopMetal1"),
        ("TopVia2", "TopMetal1", "TopMetal2")]
TEXT_DATATYPE = 25


# DRAWING

def pins(layout, cell, trans):
    """The PCell's labelled terminals in the top cell's um, as {label: (layer, box)}."""
    labels = []
    index = layout.find_layer(*TEXT)
    if index is not None:
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                labels.append((shape.text_string, (iterator.trans() * shape.text).to_dtype(layout.dbu).position()))
            iterator.next()
    found = {}
    for layer, (number, datatype) in PIN.items():
        pin_index = layout.find_layer(number, datatype)
        if pin_index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(pin_index))
        region.merge()
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            for name, point in labels:
                if box.contains(point):
                    found[name] = (layer, trans * box)
    return found


def place(layout, top):
    kit_library()
    terminals = {}
    for name, model, trans in DIODES:
        cell = layout.create_cell("esd", "SG13_dev", {"model": model})
        if cell is None:
            raise LayoutError("the kit has no esd PCell")
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        terminals[name] = pins(layout, cell, trans)
        missing = {"PAD", "VDD", "VSS"} - set(terminals[name])
        if missing:
            raise LayoutError("%s: no labelled pin for %s in the PCell" % (model, ", ".join(sorted(missing))))
    return terminals


def strap(c, name, box):
    """Metal2 and Metal3 over the box, joined by a Via2 array along its whole length."""
    c.box("Metal2", box.left, box.bottom, box.right, box.top)
    c.box("Metal3", box.left, box.bottom, box.right, box.top)
    cuts = c.vias("Via2", box.left, box.bottom, box.right, box.top)
    return (name, box, cuts)


def wire(c, terminals):
    vss, vdd = terminals["xdvss"], terminals["xdvdd"]
    straps = []

    # RFIN: the two PAD strips, one box over both
    pad = vss["PAD"][1] + vdd["PAD"][1]
    straps.append(strap(c, "rfin", pad))

    # GUARD RINGS
    # diodevss's n-type ring (VDD, Metal1 pin at its top) runs over to the vdd strap and
    # diodevdd's p-type ring (VSS, at its bottom) to the gnd strap, each on a Metal2 bar with
    # a Via1 array over the ring's pin
    rail_vdd, rail_gnd = vdd["VDD"][1], vss["VSS"][1]
    ring_vdd, ring_gnd = vss["VDD"][1], vdd["VSS"][1]
    c.box("Metal2", ring_vdd.left, ring_vdd.bottom, rail_vdd.right, ring_vdd.top)
    c.vias("Via1", ring_vdd.left, ring_vdd.bottom, ring_vdd.right, ring_vdd.top)
    c.box("Metal2", rail_gnd.left, ring_gnd.bottom, ring_gnd.right, ring_gnd.top)
    c.vias("Via1", ring_gnd.left, ring_gnd.bottom, ring_gnd.right, ring_gnd.top)

    # RAILS: each diode's rail strip, run on to its ring bar
    straps.append(strap(c, "vdd", db.DBox(rail_vdd.left, rail_vdd.bottom, rail_vdd.right, ring_vdd.top)))
    straps.append(strap(c, "gnd", db.DBox(rail_gnd.left, ring_gnd.bottom, rail_gnd.right, rail_gnd.top)))

    # PORTS
    for name, box, _ in straps:
        c.label("Metal3", name, snap(box.center().x), snap(box.center().y))
    return straps


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    terminals = place(layout, top)
    straps = wire(Canvas(layout, top), terminals)

    # ORIGIN at the lower left corner
    box = top.dbbox()
    top.transform(db.DTrans(-box.left, -box.bottom))
    return layout, top, terminals, straps


def paths(terminals, straps):
    """Each ESD path's strap and the length of diode terminal that it feeds, as text lines."""
    feeds = {"rfin": [("xdvdd", "PAD"), ("xdvss", "PAD")], "vdd": [("xdvdd", "VDD")], "gnd": [("xdvss", "VSS")]}
    lines = []
    for name, box, cuts in straps:
        for diode, pin in feeds[name]:
            terminal = terminals[diode][pin][1]
            lines.append("%s strap %.2f um wide on Metal2 and Metal3 (%d Via2 cuts), along %s %s, %.2f by %.2f um, over %.2f um" % (
                name, box.width(), cuts, diode, pin, terminal.width(), terminal.height(),
                min(box.top, terminal.top) - max(box.bottom, terminal.bottom)))
    return lines


# EXTRACTION RULES

def capacitance_rules(path=EXTRACT_RULES):
    """The nominal wiring capacitances of the kit's Magic rules: aF/um2 for areas, aF/um for edges."""
    if not os.path.isfile(path):
        raise LayoutError("no extraction rules %s (is PDK_ROOT set?)" % path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    rules = {"area": {}, "perimeter": {}, "sidewall": {}, "overlap": {}, "halo": None}
    nominal = False
    names = set(METAL_NAMES.values())
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "sidehalo":
            rules["halo"] = float(words[1])
        elif words[0] == "variants":
            nominal = words[1:] == ["()"]
        elif nominal and words[0] == "defaultareacap" and words[1] in names:
            rules["area"][words[1]] = float(words[3])
        elif nominal and words[0] == "defaultperimeter" and words[1] in names:
            rules["perimeter"][words[1]] = float(words[3])
        elif nominal and words[0] == "defaultsidewall" and words[1] in names:
            rules["sidewall"][words[1]] = (float(words[3]), float(words[4]) if len(words) > 4 else 0.0)
        elif nominal and words[0] == "defaultoverlap" and words[1] in names:
            rules["overlap"][(words[1], words[3])] = float(words[5])
    for key in ("area", "perimeter", "sidewall"):
        lost = sorted(names - set(rules[key]))
        if lost:
            raise LayoutError("%s: no nominal %s capacitance for %s" % (path, key, ", ".join(lost)))
    if rules["halo"] is None:
        raise LayoutError("%s: no sidehalo" % path)
    return rules


def below_name(layer):
    return METAL_NAMES.get(layer) or BELOW_NAMES[layer]


# EXTRACTION

def load(path):
    if not os.path.isfile(path):
        raise LayoutError("no layout %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError("%s: unreadable GDS (%s)" % (path, error)) from None
    top = layout.cell(CELL)
    if top is None:
        raise LayoutError("%s: no cell %s" % (path, CELL))
    return layout, top


class Extraction:
    """Nets of the drawn cell through diffusion, contacts, metals and vias, named by the
    labels on metal in the top cell."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        self.layers = {}
        for name, (number, datatype) in GDS_LAYERS.items():
            self.layers[name] = l2n.make_polygon_layer(layout.layer(number, datatype), name)

        # DIFFUSION
        # p-type where pSD covers it, n-type elsewhere; an n-type tie joins its well
        activ, nwell = self.layers["Activ"], self.layers["NWell"]
        self.pactiv = activ & self.layers["pSD"]
        self.nactiv = activ - self.layers["pSD"]
        ntie = self.nactiv & nwell
        l2n.register(self.pactiv, "pactiv")
        l2n.register(self.nactiv, "nactiv")
        l2n.register(ntie, "ntie")
        for layer in (self.pactiv, self.nactiv, ntie, nwell, self.layers["Cont"]):
            l2n.connect(layer)
        for layer in (self.pactiv, self.nactiv, self.layers["Metal1"]):
            l2n.connect(layer, self.layers["Cont"])
        l2n.connect(ntie, nwell)
        l2n.connect(ntie, self.nactiv)

        # METALS, VIAS AND LABELS
        for cut, lower, upper in CUTS:
            for layer in (cut, lower, upper):
                l2n.connect(self.layers[layer])
            l2n.connect(self.layers[lower], self.layers[cut])
            l2n.connect(self.layers[cut], self.layers[upper])
        for name in METAL_NAMES:
            number, _ = GDS_LAYERS[name]
            text = l2n.make_text_layer(layout.layer(number, TEXT_DATATYPE), name + "_text")
            l2n.connect(self.layers[name], text)

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(CELL)
        self.cache = {}

    def region(self, net, layer):
        key = (net.cluster_id, id(layer))
        if key not in self.cache:
            self.cache[key] = self.l2n.shapes_of_net(net, layer, True).merged()
        return self.cache[key]

    def conductor(self, net, name):
        """A net's shapes on one layer of the conductor stack, diffusion of both types together."""
        if name == "Activ":
            return (self.region(net, self.pactiv) + self.region(net, self.nactiv)).merged()
        return self.region(net, self.layers[name])

    def named_nets(self):
        """{name: net} of every net that holds metal; an unlabelled one fails."""
        nets = {}
        for net in self.circuit.each_net():
            metal = [self.region(net, self.layers[name]) for name in METAL_NAMES]
            if all(region.is_empty() for region in metal):
                continue
            if not net.name:
                centre = next(region for region in metal if not region.is_empty()).bbox().center()
                raise LayoutError("metal with no label near (%.3f, %.3f)" % (centre.x * self.dbu, centre.y * self.dbu))
            if net.name in nets:
                raise LayoutError("net %s is drawn in pieces that do not touch" % net.name)
            nets[net.name] = net
        return nets

    def terminal_net(self, nets, layer, part, what):
        """The one labelled net whose diffusion overlaps the part."""
        touching = [name for name, net in nets.items() if not (self.region(net, layer) & part).is_empty()]
        if len(touching) != 1:
            raise LayoutError("%s is on %d labelled nets (%s)" % (what, len(touching), ", ".join(touching) or "none"))
        return touching[0]

    def devices(self, nets):
        """The ESD diodes, one for each recognition box, as [(model, [VDD, PAD, VSS nets], box)]."""
        found = []
        recog, nwell = self.layers["Recog"].merged(), self.layers["NWell"].merged()
        pactiv, nactiv = self.pactiv.merged(), self.nactiv.merged()
        for polygon in sorted(recog.each(), key=lambda item: (item.bbox().left, item.bbox().bottom)):
            box = db.Region(polygon)
            centre = polygon.bbox().center()
            where = "the ESD device at (%.2f, %.2f)" % (centre.x * self.dbu, centre.y * self.dbu)
            if not (db.Region(db.Box(centre, centre).enlarged(1, 1)) & nwell).is_empty():
                # anode strip and cathode ring in the well, substrate ring outside it
                model = "diodevdd_2kv"
                parts = [("VDD", self.nactiv, nactiv & nwell & box), ("PAD", self.pactiv, pactiv & nwell & box),
                         ("VSS", self.pactiv, (pactiv - nwell) & box)]
            else:
                # cathode strip and substrate ring outside the well, guard ring in it
                model = "diodevss_2kv"
                parts = [("VDD", self.nactiv, nactiv & nwell & box), ("PAD", self.nactiv, (nactiv - nwell) & box),
                         ("VSS", self.pactiv, (pactiv - nwell) & box)]
            terminals = []
            for role, layer, part in parts:
                if part.is_empty():
                    raise LayoutError("%s (%s) has no %s diffusion" % (where, model, role))
                terminals.append(self.terminal_net(nets, layer, part, "the %s terminal of %s (%s)" % (role, where, model)))
            found.append((model, terminals, polygon.bbox().to_dtype(self.dbu)))
        if not found:
            raise LayoutError("no ESD device (no Recog.esd box)")
        return found


def wiring_capacitance(regions, rules, dbu):
    """Capacitance in aF between nets and to the substrate (None), from {layer: {net: Region}}.
    A metal's area couples to the nearest conductor below it, or to the substrate where there
    is none. Its edges couple to the substrate, and to facing edges of other nets on the same
    metal within the kit's sidewall halo, as one over the separation plus the kit's offset."""
    capacitance = Counter()
    square = dbu * dbu
    layers = [layer for layer in STACK if layer in regions]
    for level, layer in enumerate(layers):
        if layer not in METAL_NAMES:
            continue
        name = METAL_NAMES[layer]
        for net, region in regions[layer].items():
            remaining = region.merged()
            for lower in reversed(layers[:level]):
                overlap_cap = rules["overlap"].get((name, below_name(lower)))
                for other, below in regions[lower].items():
                    over = remaining & below
                    if over.is_empty():
                        continue
                    if other != net:
                        if overlap_cap is None:
                            raise LayoutError("no overlap capacitance of %s over %s" % (layer, lower))
                        capacitance[pair(net, other)] += over.area() * square * overlap_cap
                    remaining -= below
            capacitance[(net, None)] += remaining.area() * square * rules["area"][name]
            capacitance[(net, None)] += region.merged().perimeter() * dbu * rules["perimeter"][name]

        # SIDEWALLS
        cap, offset = rules["sidewall"][name]
        halo = int(round(rules["halo"] / dbu))
        nets = sorted(regions[layer])
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                pairs = regions[layer][nets[first]].merged().separation_check(
                    regions[layer][nets[second]].merged(), halo, False, db.Metrics.Projection)
                for edge_pair in pairs.each():
                    length = min(edge_pair.first.length(), edge_pair.second.length()) * dbu
                    separation = edge_pair.distance() * dbu
                    capacitance[pair(nets[first], nets[second])] += cap * length / (separation + offset)
    return capacitance


def pair(first, second):
    return tuple(sorted((first, second), key=lambda name: (name is None, name)))


def extract(gds, rules=None):
    """Devices [(model, nets, box)] and wiring capacitance {(net, other or None): aF} of the drawn cell."""
    rules = capacitance_rules() if rules is None else rules
    layout, top = load(gds)
    extraction = Extraction(layout, top)
    nets = extraction.named_nets()
    missing = [name for name in PORTS if name not in nets]
    if missing:
        raise LayoutError("%s: no labelled net %s" % (gds, ", ".join(missing)))
    extra = sorted(set(nets) - set(PORTS))
    if extra:
        raise LayoutError("%s: labelled nets that are not ports: %s" % (gds, ", ".join(extra)))
    devices = extraction.devices(nets)
    regions = {layer: {name: extraction.conductor(net, layer) for name, net in nets.items()} for layer in STACK}
    return devices, wiring_capacitance(regions, rules, layout.dbu)


def write_netlist(path, gds, devices, capacitance, substrate="gnd"):
    """The extracted subcircuit, with the substrate on the gnd port that its p-type rings tie."""
    lumped = Counter()
    for (net, other), value in capacitance.items():
        other = substrate if other is None else other
        if net != other:
            lumped[pair(net, other)] += value
    lines = [
        "* rf_esd extracted from %s" % os.path.relpath(gds, ROOT),
        "* Generated by layout/rf_esd.py: the kit's ESD diodes as drawn, and the wiring capacitance",
        "* of the drawn metal from the nominal area, edge and sidewall values of the kit's Magic",
        "* extraction rules, with the substrate on gnd",
        ".subckt %s %s" % (CELL, " ".join(PORTS)),
    ]
    for number, (model, nets, _) in enumerate(devices, start=1):
        lines.append("xd%d %s %s" % (number, " ".join(nets), model))
    for number, ((net, other), value) in enumerate(sorted(lumped.items()), start=1):
        lines.append("c%d %s %s %.4ff" % (number, net, other, value / 1000))
    lines.append(".ends %s" % CELL)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return lumped


# SCHEMATIC

def schematic_devices(path=SCHEMATIC):
    """The schematic's devices as a Counter of (model, nets)."""
    if not os.path.isfile(path):
        raise LayoutError("no schematic %s" % path)
    subckts = netlist.read_subckts([path])
    if CELL not in subckts:
        raise LayoutError("%s: no .subckt %s" % (path, CELL))
    ports, lines = subckts[CELL]
    if ports != PORTS:
        raise LayoutError("%s: ports %s, expected %s" % (path, " ".join(ports), " ".join(PORTS)))
    devices = Counter()
    for words in lines:
        if not words[0].lower().startswith("x") or any("=" in word for word in words):
            raise LayoutError("%s: %s is not a bare kit ESD device" % (path, words[0]))
        devices[(words[-1], tuple(words[1:-1]))] += 1
    return devices


def compare(devices, schematic):
    drawn = Counter((model, tuple(nets)) for model, nets, _ in devices)
    if drawn != schematic:
        lines = ["drawn and schematic devices differ"]
        for (model, nets), count in sorted((drawn - schematic).items()):
            lines.append("drawn only: %d %s %s" % (count, model, " ".join(nets)))
        for (model, nets), count in sorted((schematic - drawn).items()):
            lines.append("schematic only: %d %s %s" % (count, model, " ".join(nets)))
        raise LayoutError("\n".join(lines))


# TOP

def extracted_path(gds):
    return os.path.splitext(gds)[0] + ".extracted.spice"


def main(argv):
    if len(argv) != 2:
        print("usage: rf_esd.py OUTPUT.gds", file=sys.stderr)
        return 2
    gds = argv[1]
    try:
        layout, top, terminals, straps = build()
        os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
        layout.write(gds)
        devices, capacitance = extract(gds)
        compare(devices, schematic_devices())
        lumped = write_netlist(extracted_path(gds), gds, devices, capacitance)
    except LayoutError as error:
        print("rf_esd: %s" % error, file=sys.stderr)
        return 1
    box = top.dbbox()
    print("rf_esd: %d diodes, %.2f by %.2f um, %.0f um2 bounding box, written to %s" % (
        len(devices), box.width(), box.height(), box.width() * box.height(), gds))
    for line in paths(terminals, straps):
        print("rf_esd: %s" % line)
    print("rf_esd: extracted netlist in %s, wiring %s" % (extracted_path(gds), ", ".join(
        "%s-%s %.2f fF" % (net, other, value / 1000) for (net, other), value in sorted(lumped.items()))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
