"""PNG of the routed logic from the flow's GDS, drawn by KLayout in batch."""

import sys
from pathlib import Path

import klayout.lay as lay

# GDS layers of the routing metals M2 to M7; the cells' own layers would hide them
ROUTING = {20, 30, 40, 50, 60, 70}



def main(gds, png, layers):
    if not Path(gds).is_file():
        sys.exit(f"no GDS at {gds}; run make flow first")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = properties.source_layer in ROUTING
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py GDS PNG LYP")
    main(*sys.argv[1:])
