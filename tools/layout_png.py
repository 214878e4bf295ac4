#!/usr/bin/env python3
# =============================================================================
# layout_png.py        layout picture for the datasheet
# =============================================================================
import sys
from pathlib import Path

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pll import ngspice  # noqa: E402

# drawing layers only: wells and implants would hide the devices
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    try:
        colours = ngspice.kit_file("libs.tech/klayout/tech/sky130A.lyp")
    except ngspice.SimulationError as error:
        sys.exit(f"layout_png.py: {error}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(colours))
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
