#!/usr/bin/env python3
# Plot the drawn abewake cell from its GDS
# Generates doc/abewake_layout.png; run by make layout-plot with the Python that has the klayout module.
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/abewake.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/abewake_layout.png"
layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the cell with the kit's layer colours
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: no GDS at {gds}")
print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# hide the implant and marker layers, which cover the devices
hidden = {"nsdm", "psdm", "lvtn", "hvtp", "npc", "areaid", "boundary", "prBoundary", "pwell", "cfom", "cli1m"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if any(word.lower() in node.name.lower() for word in hidden):
        node.visible = False
    iterator.next()

# write a small picture
view.save_image(png, 900, 420)
print(f"plot_layout: wrote {png}")
