# Layout picture of a drawn cell

import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layers shown: wells, diffusion, poly, contacts, metals and vias up to Metal3, MIM
SHOWN = {(31, 0), (1, 0), (14, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (36, 0)}


def main():
    parser = argparse.ArgumentParser(description="Write a PNG picture of the top cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640, help="picture width in pixels")
    arguments = parser.parse_args()

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # Hide the marker and implant layers that only clutter the picture
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    # Fit the top cell and keep its aspect ratio
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, box, False)
    print(f"wrote {arguments.png}: {arguments.width} x {height} pixels of {arguments.gds}")


if __name__ == "__main__":
    main()
