import sys

import klayout.lay as lay

WIDTH = 720  # px

# Routing metal only, in a colour a layer. Fill, diffusion and the cells' own
# layers hide the wires at this size.
COLOURS = {19: 0x606060, 20: 0x3a6fd8, 30: 0x2e9e4f, 40: 0xd8473a, 50: 0xe89c2a, 60: 0x8a4fc0, 70: 0x2bb3c0}


def main(gds, layer_properties, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    for layer in view.each_layer():
        colour = COLOURS.get(layer.source_layer) if layer.source_datatype == 0 else None
        layer.visible = colour is not None
        if colour is not None:
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = 0
            layer.transparent = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, WIDTH)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: draw.py GDS LAYER_PROPERTIES PNG")
    main(*sys.argv[1:])
