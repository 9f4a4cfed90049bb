"""Draws a small PNG of a block's layout from its GDS (KLayout's Python module, the kit's
layer properties). Run by `make layout-png` with $PYTHON_EXE; the PNGs in docs/layout/ are its output.

usage: render.py CELL.gds OUT.png [width_px]
"""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: render.py CELL.gds OUT.png [width_px]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 800
    if not os.path.isfile(gds):
        sys.exit(f"error: no layout {gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    # the picture's shape follows the cell's bounding box (the view's own box is the window's)
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, min(2 * width, int(width * box.height() / max(box.width(), 1e-9))))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px from {gds}")


if __name__ == "__main__":
    main(sys.argv)
