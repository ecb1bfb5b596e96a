# ============================================================================
# plot_layout.py                    generated PNG of a drawn cell
# ============================================================================
"""Render build/layout/CELL.gds to doc/plots/layout_CELL.png.

The PNG is a generated file. Run from the project root with KLayout's
Python, for example ``$PYTHON_EXE layout/plot_layout.py input_mirror``.
"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1200
MARGIN = 0.05
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL")
    cell = sys.argv[1]
    gds = os.path.join("build", "layout", cell + ".gds")
    png = os.path.join("doc", "plots", "layout_" + cell + ".png")
    if not os.path.exists(gds):
        sys.exit(gds + " is missing; build the layout first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # image height follows the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height_px = max(100, int(WIDTH_PX * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * MARGIN, box.height() * MARGIN))
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, WIDTH_PX, height_px)
    print(png, os.path.getsize(png) // 1024, "kB")


if __name__ == "__main__":
    main()
