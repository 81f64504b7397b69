# ==============================================================================
# plot_layout.py        Floorplan picture of a drawn cell from its GDS
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, fill colour, dither pattern
LAYERS = [
    ("nwell", 64, 20, 0x4060c0, 2),
    ("diff",  65, 20, 0x20a020, 0),
    ("tap",   65, 44, 0x208020, 0),
    ("poly",  66, 20, 0xd02020, 0),
    ("hrpoly", 66, 13, 0xe08000, 0),
    ("li",    67, 20, 0x8040a0, 5),
    ("met1",  68, 20, 0x2080ff, 5),
    ("met2",  69, 20, 0xe040e0, 5),
    ("met3",  70, 20, 0x40c0c0, 5),
    ("met4",  71, 20, 0x808000, 5),
]


def main(gds, png, width=1000, height=660):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for name, layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
