# ----------------------------------------------------------------------------
# layout_png.py  PNG views of the drawn array and bit cell
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS     = "build/layout/hb_array.gds"
PROPS   = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
VIEWS   = [("hb_array",   "doc/hb_array.png",   640, 860),
           ("hb_bitcell", "doc/hb_bitcell.png", 480, 680)]
LIMIT   = 300 * 1024


def render(cell_name, path, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, False)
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
    if not os.path.exists(GDS):
        sys.exit(f"missing {GDS}: run make layout first")
    layout = db.Layout()
    layout.read(GDS)
    for cell_name, path, width, height in VIEWS:
        if not layout.has_cell(cell_name):
            sys.exit(f"{GDS} has no cell {cell_name}")
        if render(cell_name, path, width, height) > LIMIT:
            sys.exit(f"{path} is over {LIMIT // 1024} kB")


if __name__ == "__main__":
    main()
