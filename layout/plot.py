import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Rectangle
from PIL import Image

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import lna_core  # noqa: E402
from ovafront import png  # noqa: E402
from ovafront.errors import InputError  # noqa: E402

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
TEXT_DATATYPE = 25
DEVICE_TEXT = 63  # the PCells' device names, which hide the wiring at this scale
COLUMN = (-12.0, -10.0, 65.0, 62.0)  # um: left, bottom, right, top of the transistor column
PIXELS_PER_UM = (2.2, 9.0)  # whole core, column
SIZE_IN = (7.5, 7.2)
DPI = 120
FONTS = {"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8.5}
UNITS = (("xcascode.xq1", "Q1"), ("xmirror.xqr", "Qref"), ("xcascode.xq2", "Q2"), ("xcascode.xq3", "Q3"),
         ("xcascode.xqd", "dummy"))
PORT_COLORS = {"rfin": "tab:red", "rfout": "tab:green", "emit": "tab:purple", "coll": "tab:orange",
               "vdd": "navy", "vtank": "tab:olive", "iref": "tab:brown", "gnd": "black",
               "en": "tab:pink", "gain": "tab:cyan"}
PORT_MARKERS = {"vdd": "v", "vtank": "^"}
# Points from the marker to its name; vdd and vtank lie 3.6 um apart, rfout and gnd 11 um
PORT_OFFSETS = {"vdd": (6, -11, "left"), "rfout": (0, 7, "center"), "en": (2, -14, "left"), "gain": (8, 2, "left")}
LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}


# RENDERING

def new_view(gds):
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_layer == DEVICE_TEXT:
            node.visible = False
        iterator.next()
    view.max_hier()
    return view


def render(view, box, pixels_per_um, folder, name):
    """The layout inside box (left, bottom, right, top in um) as an RGB array, drawn to scale."""
    left, bottom, right, top = box
    width = max(1, round((right - left) * pixels_per_um))
    height = max(1, round((top - bottom) * pixels_per_um))
    path = os.path.join(folder, name + ".png")
    view.save_image_with_options(path, width, height, 0, 2, 0, db.DBox(left, bottom, right, top), False)
    with Image.open(path) as image:
        return np.asarray(image.convert("RGB"))


# PORTS AND UNITS

def ports(layout):
    """Each port label of the top cell, as {name: (x, y, layer)} in um."""
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in lna_core.PORTS:
                found[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y, LAYERS.get(info.layer, str(info.layer)))
    missing = [port for port in lna_core.PORTS if port not in found]
    if missing:
        raise InputError(f"no label of port {', '.join(missing)} in the layout")
    return found


def units():
    """Name and origin of each transistor unit in the column, from the placement table."""
    found = []
    for path, (x, y, *_) in lna_core.PLACES.items():
        for prefix, name in UNITS:
            if path.startswith(prefix):
                found.append((name, x, y))
    return found


# PICTURE

def mark_ports(axes, found, box, with_names):
    left, bottom, right, top = box
    for name, (x, y, _) in found.items():
        if not (left <= x <= right and bottom <= y <= top):
            continue
        axes.plot(x, y, PORT_MARKERS.get(name, "o"), color=PORT_COLORS[name], markersize=7,
                  markeredgecolor="white", markeredgewidth=0.8, zorder=3)
        if with_names:
            dx, dy, align = PORT_OFFSETS.get(name, (6, 5, "left"))
            axes.annotate(name, (x, y), xytext=(dx, dy), textcoords="offset points", fontsize=8.5, ha=align,
                          color=PORT_COLORS[name], fontweight="bold",
                          bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})


def draw(gds, output):
    if not os.path.isfile(gds):
        raise InputError(f"no layout {gds}")
    layout = db.Layout()
    layout.read(gds)
    bbox = layout.top_cell().dbbox()
    whole = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    found = ports(layout)

    view = new_view(gds)
    with tempfile.TemporaryDirectory() as folder:
        core_image = render(view, whole, PIXELS_PER_UM[0], folder, "core")
        column_image = render(view, COLUMN, PIXELS_PER_UM[1], folder, "column")

    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    grid = figure.add_gridspec(2, 2, height_ratios=[1.0, 1.35], width_ratios=[1.25, 1.0])
    core = figure.add_subplot(grid[0, :])
    column = figure.add_subplot(grid[1, 0])
    legend = figure.add_subplot(grid[1, 1])

    # WHOLE CORE
    core.imshow(core_image, extent=(whole[0], whole[2], whole[1], whole[3]), interpolation="antialiased")
    core.add_patch(Rectangle((COLUMN[0], COLUMN[1]), COLUMN[2] - COLUMN[0], COLUMN[3] - COLUMN[1],
                             fill=False, edgecolor="black", linewidth=1.2, linestyle="--", zorder=2))
    mark_ports(core, found, whole, True)
    core.set_title(f"lna_core, {bbox.width():.0f} by {bbox.height():.0f} um")
    core.set_xlabel("x (um)")
    core.set_ylabel("y (um)")

    # TRANSISTOR COLUMN
    column.imshow(column_image, extent=(COLUMN[0], COLUMN[2], COLUMN[1], COLUMN[3]), interpolation="antialiased")
    for name, x, y in units():
        column.annotate(name, (x, y), xytext=(0, 0), textcoords="offset points", fontsize=8, fontweight="bold",
                        ha="left", va="center",
                        bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.85})
    mark_ports(column, found, COLUMN, True)
    column.set_xlim(COLUMN[0], COLUMN[2])
    column.set_ylim(COLUMN[1], COLUMN[3])
    column.set_title("Transistor column (dashed box)")
    column.set_xlabel("x (um)")

    # PORT LEGEND
    legend.axis("off")
    handles = [Line2D([], [], linestyle="none", marker=PORT_MARKERS.get(name, "o"), color=PORT_COLORS[name],
                      markersize=7, label=f"{name}, {found[name][2]}") for name in lna_core.PORTS]
    legend.legend(handles=handles, loc="center left", title="Ports, label layer", frameon=False)

    figure.tight_layout()
    return png.save(figure, output, "layout/plot.py")


# make layout-plot renders doc/plots/lna_core_layout.png with this script
def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds OUTPUT.png", file=sys.stderr)
        return 2
    try:
        with matplotlib.rc_context(FONTS):
            print(f"wrote {draw(argv[1], argv[2])}")
    except InputError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
