# writes doc/power_stage_layout.png from build/layout/power_stage.gds (make layout first)
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/power_stage.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/power_stage_layout.png"

# layer, colour, stipple (sky130 GDS numbers)
styles = [
    ((64, 18), 0x8080ff, 1),   # deep n-well
    ((64, 20), 0x4040c0, 9),   # n-well
    ((65, 20), 0x20a020, 0),   # diffusion
    ((66, 20), 0xd02020, 0),   # poly
    ((67, 20), 0x909090, 0),   # local interconnect
    ((68, 20), 0x3060ff, 0),   # metal1
    ((69, 20), 0xe080e0, 0),   # metal2
    ((70, 20), 0x30c0c0, 5),   # metal3
    ((89, 44), 0xffa000, 1),   # MIM top plate
    ((71, 20), 0xc0a000, 9),   # metal4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
for (layer, datatype), colour, stipple in styles:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1400, 420)
