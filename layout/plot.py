import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


# make layout-plot renders doc/plots/lna_core_layout.png with this script
def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds OUTPUT.png", file=sys.stderr)
        return 2
    if not os.path.isfile(argv[1]):
        print("plot: no layout %s" % argv[1], file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(argv[1])
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    # The PCells' device names on TEXT hide the wiring at this scale
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_layer == 63:
            node.visible = False
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 900, 700)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
