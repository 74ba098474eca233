"""Layout picture for the documentation"""

import argparse
import sys

import klayout.lay as lay


def main(argv):
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a PNG with KLayout's layout view.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)

    # Load the cell with every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: {args.gds} -> {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main(sys.argv[1:])
