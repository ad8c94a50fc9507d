# ============================================================================
# picture.py    PNG of the drawn core from its GDS
# ============================================================================

import argparse
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=3000)
    arguments = parser.parse_args(argv)
    if not os.path.isfile(arguments.gds):
        sys.exit(f"picture: {arguments.gds}: no such file")

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = int(arguments.width * box.height() / box.width())
    view.save_image_with_options(arguments.output, arguments.width, height, 0, 1, 0, box, False)
    print(f"picture: {arguments.output}, {arguments.width} x {height}")


if __name__ == "__main__":
    main()
