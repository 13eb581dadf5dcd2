# ============================================================================
# render.py    plot of a drawn layout, written as a PNG
# ============================================================================
"""Writes a PNG of a GDS file with KLayout's view in batch.

Usage: $PYTHON_EXE layout/render.py LAYOUT.gds OUT.png [WIDTH HEIGHT]
This script generates the layout plots in doc/.
"""

import sys

import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown
# ----------------------------------------------------------------------------

LAYERS = [
    ((64, 20), 0x60b060, "nwell"),
    ((65, 20), 0x30a030, "diffusion"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x9090ff, "li1"),
    ((68, 20), 0x3050c0, "met1"),
    ((69, 20), 0xc09000, "met2"),
    ((70, 20), 0xb000b0, "met3"),
    ((71, 20), 0x00a0a0, "met4"),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), color, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = 2 if layer == 64 else 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    size = [int(v) for v in sys.argv[3:5]] or [900, 900]
    render(sys.argv[1], sys.argv[2], *size)
