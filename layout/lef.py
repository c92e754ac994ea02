import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from ovafront.errors import InputError  # noqa: E402
from ovafront.netlist import read_subckts  # noqa: E402

# LAYERS
# Routing layers by GDS layer number, with the technology LEF's names. Metal is the drawn
# purpose with fill and without slits, as the kit's LVS deck takes it, and a port is a label
# on the text or pin purpose.
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
DRAWING, FILLER, SLIT = 0, 22, 24
LABEL_PURPOSES = (25, 2)

# PIN KINDS
PINS = {  # direction, use
    "rfin": ("INPUT", "ANALOG"),
    "rfout": ("OUTPUT", "ANALOG"),
    "vdd": ("INOUT", "POWER"),
    "gnd": ("INOUT", "GROUND"),
    "en": ("INPUT", "SIGNAL"),
    "gain": ("INPUT", "SIGNAL"),
}
OTHER_PIN = ("INOUT", "ANALOG")

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


# INPUT
def load(path, name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None

    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise LayoutError(f"{path}: no cell {name} (top cells: {names})")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {name} is empty")
    return layout, cell


def schematic_ports(path, name):
    try:
        subckts = read_subckts([path])
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    except InputError as error:
        raise LayoutError(f"{path}: {error}") from None
    if name not in subckts:
        raise LayoutError(f"{path}: no .subckt {name}")
    return subckts[name][0]


def metal(layout, cell, number):
    region = db.Region()
    for datatype in (DRAWING, FILLER):
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    index = layout.find_layer(number, SLIT)
    if index is not None:
        region -= db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def labels(layout, cell, number):
    """The top cell's own texts on one metal, as (name, point in dbu)."""
    found = []
    for datatype in LABEL_PURPOSES:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, shape.text_pos))
    return found


# ABSTRACT
def abstract(layout, cell, ports=None):
    """Pins as {port: {layer: [polygons]}} in the order of ports, and the remaining metal
    as {layer: [polygons]}, every piece of metal going to exactly one of them.
    With no port list, every label of the top cell names a port."""
    named = set()
    pins = {}
    obstructions = {}
    bare = []
    for layer, number in METALS:
        pieces = list(metal(layout, cell, number).each())
        owners = {}
        for name, point in labels(layout, cell, number):
            if ports is not None and name not in ports:
                continue
            named.add(name)
            under = [i for i, piece in enumerate(pieces) if piece.bbox().contains(point) and piece.inside(point)]
            if not under:
                bare.append(f"{name} on {layer} at {point.x * layout.dbu:g}, {point.y * layout.dbu:g} um")
            for i in under:
                if owners.setdefault(i, name) != name:
                    raise LayoutError(f"ports {owners[i]} and {name} are labelled on one piece of {layer}")
        for i, piece in enumerate(pieces):
            if i in owners:
                pins.setdefault(owners[i], {}).setdefault(layer, []).append(piece)
            else:
                obstructions.setdefault(layer, []).append(piece)

    if bare:
        raise LayoutError("port label with no metal under it: " + "; ".join(bare))
    order = list(ports) if ports is not None else sorted(named)
    missing = [name for name in order if name not in named]
    if missing:
        raise LayoutError(f"cell {cell.name} has no label for port " + ", ".join(missing))
    return {name: pins[name] for name in order}, obstructions


# LEF TEXT
def rectangles(polygon):
    if polygon.is_box():
        return [polygon]
    return polygon.decompose_convex(db.Polygon.PO_any)


def geometry(pieces, dbu, digits):
    def um(value):
        return f"{value * dbu:.{digits}f}"

    lines = []
    for layer, polygons in pieces.items():
        lines.append(f"      LAYER {layer} ;")
        for polygon in polygons:
            for part in rectangles(polygon):
                if part.is_box():
                    box = part.bbox()
                    lines.append(f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
                else:
                    points = " ".join(f"{um(point.x)} {um(point.y)}" for point in part.each_point())
                    lines.append(f"        POLYGON {points} ;")
    return lines


def lef_text(layout, cell, pins, obstructions, source):
    """Geometry stays in the GDS cell's own coordinates, and ORIGIN moves the bounding
    box's lower left corner to 0 0."""
    dbu = layout.dbu
    digits = max(3, math.ceil(-math.log10(dbu) - 1e-9))
    box = cell.bbox()

    def um(value):
        return f"{value * dbu:.{digits}f}"

    lines = [
        f"# Generated by layout/lef.py from {source}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
    ]
    for name, pieces in pins.items():
        direction, use = PINS.get(name, OTHER_PIN)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        lines += geometry(pieces, dbu, digits)
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        lines += geometry(obstructions, dbu, digits)
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(text, path):
    # Written beside the target and renamed, so a failed run never leaves a partial LEF
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    scratch.write_text(text)
    os.replace(scratch, path)


def main():
    parser = argparse.ArgumentParser(description="LEF abstract (CLASS BLOCK) of a cell of a GDS file")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("--schematic", help="SPICE file whose .subckt of the cell names the ports, in order; "
                                            "without it every label of the cell is a port")
    arguments = parser.parse_args()
    try:
        ports = schematic_ports(arguments.schematic, arguments.cell) if arguments.schematic else None
        layout, cell = load(arguments.gds, arguments.cell)
        pins, obstructions = abstract(layout, cell, ports)
    except LayoutError as error:
        sys.exit(f"lef: {error}")

    write(lef_text(layout, cell, pins, obstructions, arguments.gds), arguments.lef)
    box = cell.dbbox()
    print(f"lef: {cell.name}, {box.width():.3f} by {box.height():.3f} um, {len(pins)} pins, written to {arguments.lef}")


if __name__ == "__main__":
    main()
