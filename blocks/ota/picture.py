# ----------------------------------------------------------------------------
# picture.py  PNG of a built OTA layout through KLayout
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

from onager import Kit, OnagerError

# Layer colours of the kit's own KLayout set-up, where the PDK has one
PROPERTIES = {"sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp"}

# The picture leaves out implants, markers and cuts
SHOWN = ["nwell", "active", "tap", "poly", "local", "metal1", "metal2", "metal3", "metal4", "capm", "mim"]


def picture(gds, png, kit, width):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "")) / PROPERTIES.get(kit.name, "")
    if kit.name in PROPERTIES and properties.is_file():
        view.load_layer_props(str(properties))

    shown = {kit.layer(name) for name in SHOWN if kit.has(name)}
    layout = view.cellview(0).layout()
    for item in view.each_layer():
        info = layout.get_info(item.layer_index()) if item.layer_index() >= 0 else None
        item.visible = info is not None and (info.layer, info.datatype) in shown
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    view.save_image(str(png), width, round(width * box.height() / box.width()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/ota/picture.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--width", type=int, default=800, help="width in pixels")
    options = parser.parse_args(argv)
    try:
        kit = Kit(options.kit)
    except OnagerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    picture(options.gds, options.png, kit, options.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
