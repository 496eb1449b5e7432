# kreg_core layout plot

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kreg_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/kreg_core_layout.png"

# layer, colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
styles = [
    ((64, 20), 0x60c060, 5),   # nwell
    ((65, 20), 0x20a020, 0),   # diffusion
    ((65, 44), 0x208020, 0),   # tap
    ((66, 20), 0xd02020, 0),   # poly
    ((67, 20), 0x8080ff, 5),   # local interconnect
    ((68, 20), 0x2040ff, 5),   # metal1
    ((69, 20), 0xd040d0, 5),   # metal2
    ((70, 20), 0x20c0c0, 5),   # metal3
    ((71, 20), 0xe0a000, 5),   # metal4
    ((89, 44), 0x804000, 1),   # MIM top plate
]

# Load the layout
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, dither in styles:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.width = 0
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a small image
print(f"plotting {gds} to {png}")
view.save_image_with_options(png, 900, 1000, 0, 0, 0, db.DBox(), False)
