# ==============================================================================
# plot_layout.py        Picture of a drawn cell or the routed logic
# ==============================================================================

import argparse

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

# routed logic: its metals alone, since cells are too small to see
ROUTING = [layer for layer in LAYERS if layer[0].startswith("met")] + [("met5", 72, 20, 0xd02020, 9)]


def plot(gds, png, layers, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for name, layer, datatype, colour, dither in layers:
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


def main():
    parser = argparse.ArgumentParser(description="Picture of a layout from its GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--routing", action="store_true", help="metals only, square picture")
    args = parser.parse_args()
    if args.routing:
        plot(args.gds, args.png, ROUTING, 640, 640)
    else:
        plot(args.gds, args.png, LAYERS, 1000, 660)


if __name__ == "__main__":
    main()
