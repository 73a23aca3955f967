"""Plot the mixer core layout."""

import sys

import klayout.db
import klayout.lay as lay

GDS = "build/layout/aldwake_mixer_core.gds"
PNG = "doc/aldwake_mixer_core_layout.png"

# Drawing layers of sky130 (layer, datatype, colour, stipple)
LAYERS = [
    (64, 20, "#d8d8ff", 0),  # nwell
    (65, 20, "#40b040", 0),  # diffusion and taps
    (66, 20, "#e03030", 0),  # poly
    (67, 20, "#a070e0", 2),  # local interconnect
    (68, 20, "#3060ff", 2),  # metal1
    (69, 20, "#d030d0", 3),  # metal2
    (70, 20, "#10a0a0", 0),  # metal3
    (89, 44, "#c09000", 4),  # MIM top plate
    (71, 20, "#806000", 5),  # metal4
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    print(f"plot_layout: reading {gds}")

    # Load the layout without a window
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()

    # Show the drawing layers only
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = 0xFF000000 | int(colour[1:], 16)
        props.frame_color = 0xFF000000 | int(colour[1:], 16)
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    # Write the PNG
    view.save_image_with_options(png, 900, 1300, 0, 0, 0, klayout.db.DBox(), False)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main()
