import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    width = 1600
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
