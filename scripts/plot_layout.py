"""Draws a GDS cell to a PNG with the kit's layer colours: plot_layout.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py GDS PNG [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1200
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"no layout {gds} (make layout)")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
