"""Counter layout picture"""

import argparse
import os

import pya


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    # Load the layout with the kit's layer colours
    view = pya.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Show the wells, diffusion, poly and metals, and hide the rest
    shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (68, 44), (69, 44)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()

    # Fit the top cell and write the picture
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"picture: wrote {args.out}, {args.width} by {height} pixels")


if __name__ == "__main__":
    main()
