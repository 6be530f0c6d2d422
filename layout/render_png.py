# ==============================================================================================
# layout/render_png.py: PNG of the core layout from its GDS
# ==============================================================================================
"""Usage: python3 layout/render_png.py build/layout/core.gds doc/core_layout.png"""
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000
MARGIN_UM = 2.0


def main(gds_path, png_path):
    view = lay.LayoutView()
    view.load_layout(gds_path, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # frame the top cell with a small margin, keeping its aspect ratio
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    height_px = int(round(WIDTH_PX * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png_path, WIDTH_PX, height_px)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
