"""Layout picture for the datasheet.

Run as: klayout -zz -r doc/layout_plot.py -rd gds=build/gds/biquad_hi.gds -rd png=doc/biquad_hi_layout.png
"""

import os

import pya

WIDTH = 900
HEIGHT = 600

# sky130 layers shown, bottom up, with their colours
LAYERS = [
    ("nwell", 64, 20, 0xb0c4de),
    ("diff", 65, 20, 0x2e8b57),
    ("tap", 65, 44, 0x8fbc8f),
    ("poly", 66, 20, 0xdc143c),
    ("li1", 67, 20, 0x9370db),
    ("met1", 68, 20, 0x4169e1),
    ("met2", 69, 20, 0xff8c00),
    ("met3", 70, 20, 0x20b2aa),
    ("capm", 89, 44, 0xdaa520),
    ("met4", 71, 20, 0x808080),
]


def main(gds, png):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    # draw the named layers only, each in its own colour
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        properties = pya.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if name == "nwell" else 0
        properties.transparent = name != "nwell"
        view.insert_layer(view.end_layers(), properties)

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"layout picture: {png}")


main(os.path.abspath(gds), os.path.abspath(png))  # noqa: F821 (set by klayout -rd)
