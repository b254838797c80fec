import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = ("63/0", "51/0")  # the PCells' device names
SIZE = 1000  # pixels along the longer side of the cell


def main():
    if len(sys.argv) != 3:
        print("usage: layout_picture.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = sys.argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        if layer.source_layer >= 0 and f"{layer.source_layer}/{layer.source_datatype}" in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    scale = SIZE / max(box.width(), box.height())
    view.save_image(png, round(box.width() * scale), round(box.height() * scale))
    return 0


if __name__ == "__main__":
    sys.exit(main())
