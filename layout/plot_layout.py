# doc/plots/shunt_switch_layout.png: $PYTHON_EXE layout/plot_layout.py build/layout/shunt_switch.gds doc/plots/shunt_switch_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, back to front
LAYERS = [
    ("64/18", "#808080", "dnwell"),
    ("64/20", "#4060c0", "nwell"),
    ("65/20", "#30a030", "diff"),
    ("65/44", "#30a030", "tap"),
    ("66/20", "#d03030", "poly"),
    ("66/13", "#c0a060", "poly resistor"),
    ("67/20", "#a040c0", "li1"),
    ("68/20", "#3090e0", "met1"),
    ("69/20", "#e0a000", "met2"),
    ("70/20", "#20b0a0", "met3"),
    ("89/44", "#e04080", "capm"),
    ("71/20", "#6060ff", "met4"),
]


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for spec, color, name in LAYERS:
        layer = lay.LayerPropertiesNode()
        layer.source = spec
        layer.name = name
        layer.fill_color = int(color[1:], 16)
        layer.frame_color = int(color[1:], 16)
        layer.dither_pattern = 2
        view.insert_layer(view.end_layers(), layer)
    extent = view.cellview(index).layout().top_cell().dbbox()
    height = int(width * extent.height() / extent.width())
    view.zoom_box(extent.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
