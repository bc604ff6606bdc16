"""Picture of the drawn core"""

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args()

    # load the layout with the kit's layer colours
    print(f"reading {options.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the height in proportion to the drawing
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(options.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(options.png, options.width, height)
    print(f"wrote {options.png}", flush=True)


if __name__ == "__main__":
    main()
