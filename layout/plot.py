"""Draw the preamplifier core's GDS as a small PNG with the kit's layer colours.

    $PYTHON_EXE layout/plot.py build/layout/csa_core.gds doc/csa_core_layout.png

This script generated doc/csa_core_layout.png from the GDS that `make layout` writes.
"""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 420

# layers that show the devices and the wiring, by the property names ("met1.drawing - 68/20");
# implants and markers would hide them
SHOWN = {
    "nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
    "met1.drawing", "met2.drawing", "met3.drawing", "met4.drawing", "capm.drawing",
}


def main(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}: run make layout first")
    if not os.path.isfile(properties):
        sys.exit(f"no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = layer.name.partition(" ")[0] in SHOWN
    view.max_hier()
    cell = view.active_cellview().cell
    margin = 0.04 * cell.dbbox().width()
    view.zoom_box(cell.dbbox().enlarged(margin, margin))
    view.set_config("background-color", "#ffffff")
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout/plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
