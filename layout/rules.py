import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)

# RULES
LATCHUP_DISTANCE = 20.0  # um, LU.b

WIDE_METAL = [  # rule, layer name, layer, space, wider than, run above (um)
    ("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0),  # a recommended rule in the deck
]

SEARCH = 10  # neighbours are looked for within this many times the rule's space
DISK_VERTICES = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


# INPUT
def load(path):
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

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), one was expected")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def point(layout, where):
    where = where.to_dtype(layout.dbu)
    return f"({where.x:.3f}, {where.y:.3f})"


# LATCH-UP
def grown(region, radius):
    if radius == 0:
        return region.dup()
    steps = [2 * math.pi * k / DISK_VERTICES for k in range(DISK_VERTICES)]
    disk = db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in steps])
    return region.minkowski_sum(disk).merged()


def latchup(layout, top):
    """Farthest distance in um from any point of nact_fet to a ptap, and where it lies, or None without nact_fet."""
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)

    # The deck derives PWell from the cell extent and ignores the drawn PWell layer. Its 1 nm gap at the DigiSub
    # edge is left out here, as it moves no distance by more than 1 nm.
    pwell = db.Region(top.bbox()) - shapes(layout, top, PWELL_BLOCK) - shapes(layout, top, NWELL)
    nact = (activ - (psd + shapes(layout, top, NSD_BLOCK))) & pwell
    ptap = activ & psd & pwell

    if nact.is_empty():
        return None
    if ptap.is_empty():
        return math.inf, nact.bbox().center()

    # Every point is measured, which is stricter than the kit's DRC deck. The deck flags only a region with no
    # part within 20 um of a tie. Bisect on the grown tie in database units. The disk is inscribed, so the distance reads at most 0.01% high.
    near, far = 0, round(1 / layout.dbu)
    while not (nact - grown(ptap, far)).is_empty():
        near, far = far, 2 * far
    while far - near > 1:
        middle = (near + far) // 2
        if (nact - grown(ptap, middle)).is_empty():
            far = middle
        else:
            near = middle
    return far * layout.dbu, (nact - grown(ptap, near)).bbox().center()


# WIDE METAL
def wide_space(layout, top, layer, space, width, run):
    """Least space in um between a shape wider than width and metal beside it over a run above run.

    Returns None without a wide shape, and (None, None) when no neighbour lies within the search window."""
    metal = shapes(layout, top, layer)
    source = metal - shapes(layout, top, INDUCTOR) if layer == TOPMETAL2 else metal
    half = round(width / 2 / layout.dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return None

    window = round(SEARCH * space / layout.dbu)
    least_run = round(run / layout.dbu) + 1
    # Shielding is off because every wide edge lies on a metal edge, which would hide a neighbour that is wide too.
    pairs = metal.separation_check(wide, window, min_projection=least_run, shielded=False)
    if pairs.is_empty():
        return None, None
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    return closest.distance() * layout.dbu, closest.bbox().center()


# REPORT
def short(layout, value, limit):
    """True when value lies under limit by a database unit or more, so a space exactly on the rule passes."""
    return round((value - limit) / layout.dbu) < 0


def report(layout, top):
    """Margin lines for every rule, and a line for each rule broken."""
    lines, failures = [], []
    found = latchup(layout, top)
    if found is None:
        lines.append("LU.b: no nact_fet region")
    elif math.isinf(found[0]):
        lines.append(f"LU.b: nact_fet at {point(layout, found[1])} and no ptap in PWell")
        failures.append(lines[-1])
    else:
        distance, where = found
        lines.append(f"LU.b: farthest nact_fet point {distance:.3f} um from a ptap at {point(layout, where)}, "
                     f"margin {LATCHUP_DISTANCE - distance:.3f} um to {LATCHUP_DISTANCE:g} um")
        if short(layout, LATCHUP_DISTANCE, distance):
            failures.append(f"LU.b: nact_fet point {distance:.3f} um from a ptap at {point(layout, where)}, "
                            f"beyond {LATCHUP_DISTANCE:g} um")

    for rule, name, layer, space, width, run in WIDE_METAL:
        found = wide_space(layout, top, layer, space, width, run)
        condition = f"{rule}: {name} beside metal wider than {width:g} um over a run above {run:g} um"
        if found is None:
            lines.append(f"{rule}: no {name} shape wider than {width:g} um")
        elif found[0] is None:
            lines.append(f"{condition}, no neighbour within {SEARCH * space:g} um")
        else:
            least, where = found
            lines.append(f"{condition}, least space {least:.3f} um at {point(layout, where)}, "
                         f"margin {least - space:.3f} um to {space:g} um")
            if short(layout, least, space):
                failures.append(f"{rule}: {name} space {least:.3f} um at {point(layout, where)}, "
                                f"under {space:g} um")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description="Least margins of LU.b and the wide-metal spacing rules on a GDS, "
                                                 "failing on a negative one")
    parser.add_argument("gds")
    arguments = parser.parse_args()
    try:
        layout, top = load(arguments.gds)
    except LayoutError as error:
        sys.exit(f"rules: {error}")

    print(f"{arguments.gds}, top cell {top.name}")
    lines, failures = report(layout, top)
    for line in lines:
        print(line)
    if failures:
        sys.exit("\n".join(f"rules: {failure}" for failure in failures))


if __name__ == "__main__":
    main()
