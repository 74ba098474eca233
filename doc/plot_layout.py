"""Layout snapshot for the documentation"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def main():
    parser = argparse.ArgumentParser(description="Draw GDS cells side by side into one PNG")
    parser.add_argument("gds", nargs="+", help="GDS files, each placed to the right of the last")
    parser.add_argument("png", help="output PNG")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=700)
    arguments = parser.parse_args()

    # Gather the cells into one layout, side by side with a 20 um gap
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("snapshot")
    x = 0.0
    for path in arguments.gds:
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: no GDS at {path} (run make layout first)")
        print(f"plot_layout: reading {path}")
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        box = cell.dbbox()
        target = combined.create_cell(cell.name)
        target.copy_tree(cell)
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + 20.0

    # Render with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(combined)
    view.cellview(index).cell_name = "snapshot"
    properties = os.path.join(KIT, "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"plot_layout: wrote {arguments.png}")


if __name__ == "__main__":
    main()
