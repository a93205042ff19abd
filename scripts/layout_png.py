# ----------------------------------------------------------------------------
# layout_png.py  PNG views of the drawn core and its blocks
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPS   = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
VIEWS   = [("build/layout/hb_array.gds", "hb_array",   "doc/hb_array.png",   640, 860),
           ("build/layout/hb_array.gds", "hb_bitcell", "doc/hb_bitcell.png", 480, 680),
           ("build/layout/hb_col.gds",   "hb_col",     "doc/hb_col.png",     200, 1400),
           ("build/layout/hb_core.gds",  "hb_core",    "doc/hb_core.png",    800, 1000)]
LIMIT   = 300 * 1024


def render(gds, cell_name, path, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    if os.path.exists(PROPS):
        view.load_layer_props(PROPS)
    cellview = view.cellview(index)
    cellview.cell_name = cell_name
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)
    size = os.path.getsize(path)
    print(f"{path}: {cell_name}, {width} x {height} px, {size // 1024} kB")
    return size


def main():
    for gds, cell_name, path, width, height in VIEWS:
        if not os.path.exists(gds):
            sys.exit(f"missing {gds}: run make layout first")
        layout = db.Layout()
        layout.read(gds)
        if not layout.has_cell(cell_name):
            sys.exit(f"{gds} has no cell {cell_name}")
        if render(gds, cell_name, path, width, height) > LIMIT:
            sys.exit(f"{path} is over {LIMIT // 1024} kB")


if __name__ == "__main__":
    main()
