"""Draw a small PNG of a drawn cell from its GDS.

Usage: python doc/layout_png.py build/layout/comparator.gds doc/comparator_layout.png
"""

import sys

import klayout.lay as lay

# SKY130 layer, datatype, fill colour, and whether the layer is hatched
LAYERS = [
    (64, 20, 0xC8C8A0, True),   # nwell
    (65, 20, 0x00A000, False),  # diffusion
    (65, 44, 0x70C070, False),  # tap
    (66, 20, 0xD00000, False),  # poly
    (67, 20, 0xA0A0FF, True),   # li
    (68, 20, 0x4060FF, False),  # metal1
    (69, 20, 0xE080E0, False),  # metal2
    (70, 20, 0x00C0C0, False),  # metal3
    (89, 44, 0xFF8000, True),   # capm
    (71, 20, 0x906000, False),  # metal4
    (72, 20, 0x2080A0, True),   # metal5
]


def render(gds, png, width=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, hatched in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if hatched else 2
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
