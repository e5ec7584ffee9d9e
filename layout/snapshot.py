"""Writes a PNG of a GDS with the kit's layer colours, without the devices' text layer."""
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--size", type=int, default=700)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds)
view.max_hier()
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
layer = view.begin_layers()
while not layer.at_end():
    if layer.current().source_layer == 63:
        properties = layer.current()
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(args.png, args.size, int(args.size * 1.2))
