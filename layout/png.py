"""Picture of a drawn block, for the user guide."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, by GDS number: nwell, diff, tap, poly, li, met1 to met4, capm
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png, width_px=600):
    print(f"drawing {gds} into {png}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)

    # keep the main drawing layers, hide markers and implants
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height_px = int(width_px * box.height() / box.width())
    view.save_image(png, width_px, height_px)
    print(f"wrote {png} ({width_px} x {height_px} px)")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
