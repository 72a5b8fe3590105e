"""Draws the ring pair's GDS as a small PNG with the klayout module: python3 layout/plot.py GDS PNG"""

import sys

import klayout.lay as lay

# gds layer and datatype, fill colour, drawn from the bottom up
LAYERS = [
    ((64, 20), 0xc0c0c0),  # nwell
    ((65, 20), 0x40a040),  # diffusion
    ((66, 20), 0xd04040),  # poly
    ((67, 20), 0x8060c0),  # li
    ((68, 20), 0x4070d0),  # metal1
    ((69, 20), 0xd0a020),  # metal2
    ((70, 20), 0x20a0a0),  # metal3
    ((71, 20), 0xc050a0),  # metal4
    ((89, 44), 0x303030),  # mim top plate
]

WIDTH = 1400
HEIGHT = 720


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
