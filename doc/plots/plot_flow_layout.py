# ==============================================================================
# plot_flow_layout.py        Picture of the routed logic from its GDS
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, fill colour, dither pattern
LAYERS = [
    ("met1", 68, 20, 0x2080ff, 5),
    ("met2", 69, 20, 0xe040e0, 5),
    ("met3", 70, 20, 0x40c0c0, 5),
    ("met4", 71, 20, 0x808000, 5),
    ("met5", 72, 20, 0xd02020, 9),
]


def main(gds, png, size=800):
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
    view.save_image(png, size, size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_flow_layout.py 6_final.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
