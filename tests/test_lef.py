import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "lef.py"

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)

# Boxes in um: a reaches below and left of every metal, vdd is drawn in two overlapping
# halves, and the Metal1 box at x 3 carries no label.
BOXES = [
    (ACTIV, -2, -3, -1, -2),
    (METAL1, 0, 0, 2, 1),
    (METAL1, 3, -1, 4, 0.5),
    (METAL2, 1, 2, 3, 2.5),
    (METAL2, 2.5, 2, 5, 2.5),
    (TOPMETAL1, 6, 4, 8, 6.5),
]
LABELS = [(METAL1_TEXT, "a", 1, 0.5), (METAL2_TEXT, "vdd", 1.5, 2.25), (TOPMETAL1_PIN, "rfout", 7, 5)]


def draw(path, boxes=BOXES, labels=LABELS, top="block", sub_boxes=()):
    """A GDS of (layer, x1, y1, x2, y2) boxes and (layer, text, x, y) labels in um, with
    sub_boxes in a subcell placed at 10, 0."""
    layout = db.Layout()
    cell = layout.create_cell(top)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if sub_boxes:
        sub = layout.create_cell("sub")
        for layer, *corners in sub_boxes:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(10, 0))))
    layout.write(str(path))
    return path


def run(gds, out, *options, cell="block"):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), cell, str(out), *options],
                          capture_output=True, text=True)


def parse(path):
    """{"size": (w, h), "origin": (x, y), "class": str, "pins": {name: {"direction", "use",
    "rects": {layer: [rect]}}}, "order": [names], "obs": {layer: [rect]}}, rects in um."""
    lef = {"pins": {}, "order": [], "obs": {}}
    shapes = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "SIZE":
            lef["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            lef["origin"] = (float(words[1]), float(words[2]))
        elif words[0] == "CLASS":
            lef["class"] = words[1]
        elif words[0] == "PIN":
            pin = lef["pins"][words[1]] = {"rects": {}}
            lef["order"].append(words[1])
            shapes = pin["rects"]
        elif words[0] in ("DIRECTION", "USE"):
            pin[words[0].lower()] = words[1]
        elif words[0] == "OBS":
            shapes = lef["obs"]
        elif words[0] == "LAYER":
            layer = shapes.setdefault(words[1], [])
        elif words[0] == "RECT":
            layer.append(tuple(float(word) for word in words[1:5]))
        elif words[0] == "POLYGON":
            raise AssertionError("a POLYGON in a Manhattan layout: " + line)
    return lef


@pytest.fixture(scope="module")
def abstract(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    gds = draw(folder / "block.gds", sub_boxes=[(METAL3, 0, 0, 1, 3)])
    result = run(gds, folder / "block.lef")
    assert result.returncode == 0, result.stderr
    return parse(folder / "block.lef")


# SIZE AND PLACE
def test_size_is_the_bounding_box_of_every_layer(abstract):
    assert abstract["class"] == "BLOCK"
    assert abstract["size"] == (13.0, 9.5)
    assert abstract["origin"] == (2.0, 3.0)


# PINS
def test_each_pin_is_the_metal_under_its_label(abstract):
    pins = abstract["pins"]
    assert sorted(pins) == ["a", "rfout", "vdd"]
    assert pins["a"]["rects"] == {"Metal1": [(0.0, 0.0, 2.0, 1.0)]}
    assert pins["vdd"]["rects"] == {"Metal2": [(1.0, 2.0, 5.0, 2.5)]}
    assert pins["rfout"]["rects"] == {"TopMetal1": [(6.0, 4.0, 8.0, 6.5)]}


def test_pin_kinds(abstract):
    kinds = {name: (pin["direction"], pin["use"]) for name, pin in abstract["pins"].items()}
    assert kinds == {"a": ("INOUT", "ANALOG"), "vdd": ("INOUT", "POWER"), "rfout": ("OUTPUT", "ANALOG")}


# OBSTRUCTIONS
def test_unlabelled_metal_is_an_obstruction(abstract):
    assert abstract["obs"] == {"Metal1": [(3.0, -1.0, 4.0, 0.5)], "Metal3": [(10.0, 0.0, 11.0, 3.0)]}


def test_ring_is_covered_exactly(tmp_path):
    ring = [(METAL4, 0, 0, 4, 1), (METAL4, 0, 3, 4, 4), (METAL4, 0, 0, 1, 4), (METAL4, 3, 0, 4, 4)]
    gds = draw(tmp_path / "ring.gds", boxes=ring, labels=[])
    assert run(gds, tmp_path / "ring.lef").returncode == 0
    rects = parse(tmp_path / "ring.lef")["obs"]["Metal4"]
    covered = db.Region()
    for x1, y1, x2, y2 in rects:
        covered.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    assert sum(rect.area() for rect in covered.each()) == 12_000_000  # no overlap
    assert (covered ^ db.Region(db.Box(0, 0, 4000, 4000)) - db.Region(db.Box(1000, 1000, 3000, 3000))).is_empty()


# PORTS FROM THE SCHEMATIC
def test_schematic_names_the_ports_and_their_order(tmp_path):
    gds = draw(tmp_path / "block.gds", labels=LABELS + [(METAL1_TEXT, "inner", 3.5, 0)])
    spice = tmp_path / "block.spice"
    spice.write_text("* block\n.subckt block vdd rfout\n+ a\nr1 a vdd 1k\n.ends block\n")
    result = run(gds, tmp_path / "block.lef", "--schematic", str(spice))
    assert result.returncode == 0, result.stderr
    lef = parse(tmp_path / "block.lef")
    assert lef["order"] == ["vdd", "rfout", "a"]
    assert lef["obs"] == {"Metal1": [(3.0, -1.0, 4.0, 0.5)]}


# BAD INPUT
def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 200)))
    return path


def empty(path):
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("make, says", [
    (garbled, "unreadable GDS"),
    (empty, "not a GDS stream"),
    (lambda path: path, "no such file"),
    (lambda path: draw(path, top="other"), "no cell block"),
    (lambda path: draw(path, labels=LABELS + [(METAL2_TEXT, "gnd", 1.5, 1.5)]), "no metal under it: gnd on Metal2"),
    (lambda path: draw(path, labels=[(METAL2_TEXT, "a", 1, 0.5)]), "no metal under it: a on Metal2"),
    (lambda path: draw(path, labels=LABELS + [(METAL2_TEXT, "b", 4, 2.25)]), "ports vdd and b"),
])
def test_bad_layout_fails_and_writes_nothing(tmp_path, make, says):
    out = tmp_path / "block.lef"
    result = run(make(tmp_path / "block.gds"), out)
    assert result.returncode != 0
    assert says in result.stderr
    assert not out.exists()


def test_port_without_a_label_fails(tmp_path):
    gds = draw(tmp_path / "block.gds")
    spice = tmp_path / "block.spice"
    spice.write_text(".subckt block a vdd rfout gnd\n.ends\n")
    out = tmp_path / "block.lef"
    result = run(gds, out, "--schematic", str(spice))
    assert result.returncode != 0
    assert "no label for port gnd" in result.stderr
    assert not out.exists()
