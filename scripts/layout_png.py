# Layout picture
#
# KLayout's renderer has no Tcl binding, so this one script is Python, run with the
# interpreter that carries the klayout module.

import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: layout_png.py LAYOUT.gds LAYERS.lyp OUT.png")
    gds, layers, png = argv[1:]

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell, at most 800 pixels on its long side
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_png: {gds} has an empty top cell")
    scale = 800 / max(box.width(), box.height())
    width = max(int(box.width() * scale), 100)
    height = max(int(box.height() * scale), 100)
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png} ({width} x {height}) for {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
