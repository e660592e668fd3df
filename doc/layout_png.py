#!/usr/bin/env python3
# Layout picture of a drawn cell
# Generates doc/layout.png and doc/layout_bias_cgm.png from build/gds/ (make layout-png).
import sys

import klayout.lay as lay

# colour and dither pattern of each drawn layer
STYLES = {
    (65, 20): (0x22aa55, 2),   # diff
    (65, 44): (0x996633, 2),   # tap
    (66, 20): (0xdd2222, 5),   # poly
    (68, 20): (0x3366ff, 9),   # met1
    (69, 20): (0xcc33aa, 13),  # met2
    (70, 20): (0x119999, 1),   # met3
}


def main(gds, png):
    print(f"layout-png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    layout = view.cellview(0).layout()
    for info in layout.layer_infos():
        key = (info.layer, info.datatype)
        if key not in STYLES:
            continue
        colour, pattern = STYLES[key]
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Save a modest size so the picture stays under 200 kB.
    view.save_image(png, 900, 900)
    print(f"layout-png: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
