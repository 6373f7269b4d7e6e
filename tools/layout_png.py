# ----------------------------------------------------------------------------
# layout_png.py  renders a GDS layout into a small PNG image
# ----------------------------------------------------------------------------
# Generates the PNG of a drawn cell for the documents:
#   $PYTHON_EXE tools/layout_png.py build/layout/CELL.gds doc/layout_CELL.png [width]
# The interpreter must have the klayout module. Colours come from the kit's
# layer properties under $PDK_ROOT when they are there.

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png [WIDTH]")
    source, image = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 480

    if not os.path.isfile(source):
        sys.exit(f"no layout {source}")

    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{source} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"{source} is empty")
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, width, height)

    if not os.path.isfile(image) or os.path.getsize(image) == 0:
        sys.exit(f"no image written to {image}")
    print(f"{image}: {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
