"""Renders a drawn cell's GDS to a small PNG with the kit's layer colours (make pictures).

Usage: $PYTHON_EXE tools/layout_png.py CELL.gds OUT.png
"""
import os
import sys

import klayout.lay as lay

WIDTH = 900


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = sys.argv[1:]
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    if not os.path.isfile(props):
        sys.exit(f"layout_png: no layer properties {props}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
