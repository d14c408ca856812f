"""Layout picture for the datasheet"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# hide the implant and marker layers, which cover the devices
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

print(f"layout_png: {gds} -> {png}")
box = view.active_cellview().cell.dbbox()
view.save_image(png, 700, int(700 * box.height() / box.width()))
