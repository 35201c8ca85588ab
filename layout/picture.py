"""Draws build/layout/lerhold_core.gds into a small PNG with the kit's layer colours."""

import os
import pathlib
import sys

import klayout.lay as lay

LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, width=900):
    if not pathlib.Path(gds).is_file():
        sys.exit(f"picture: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"picture: wrote {png}, {width} x {height}")


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) >= 3 else ["build/layout/lerhold_core.gds", "doc/core.png"]))
