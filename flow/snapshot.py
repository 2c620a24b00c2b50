# Picture of the routed sequencer
# Generates doc/sequencer_layout.png from the GDS that the flow bench leaves:
#   klayout -zz -r flow/snapshot.py -rd gds=build/flow/orfs/results/ihp-sg13g2/sar_logic/base/6_final.gds -rd png=doc/sequencer_layout.png
import os

import pya

gds = globals().get("gds", "build/flow/orfs/results/ihp-sg13g2/sar_logic/base/6_final.gds")
png = globals().get("png", "doc/sequencer_layout.png")
flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

# show the cells and routing in the platform's colours, hierarchy flattened
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(flow_home, "platforms", "ihp-sg13g2", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# write a small picture
view.save_image(png, 480, 480)
print(f"snapshot: wrote {png} ({os.path.getsize(png)} bytes)")
