"""Writes a PNG of a GDS with the kit's KLayout layer colours. Used by make layout-picture."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_picture.py LAYOUT.gds TOP OUT.png")
    gds, top, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"{gds} has no cell {top}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main()
