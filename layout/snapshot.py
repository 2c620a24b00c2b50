# Picture of the drawn DAC half
# Generates doc/dac_half_layout.png from the GDS that layout/dac_half.tcl writes:
#   klayout -zz -r layout/snapshot.py -rd gds=build/layout/dac_half.gds -rd png=doc/dac_half_layout.png
import os

import pya

gds = globals().get("gds", "build/layout/dac_half.gds")
png = globals().get("png", "doc/dac_half_layout.png")

# show every layer in the kit's colours, hierarchy flattened
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# write a small picture
view.save_image(png, 900, 820)
print(f"snapshot: wrote {png} ({os.path.getsize(png)} bytes)")
