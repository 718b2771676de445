# taphase stage plot

import os
import struct
import zlib

import pya

# Read the GDS that layout/taphase_stage.tcl writes; -rd gds=FILE -rd png=FILE override the paths
gds = globals().get("gds", "build/layout/taphase_stage.gds")
png = globals().get("png", "doc/stage_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"plot: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Show the wells, devices and wiring, and hide implants and markers
shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    purpose = properties.name.split(" ")[0] if properties.name else ""
    properties.visible = purpose in {name + ".drawing" for name in shown}
    view.set_layer_properties(layer, properties)
    layer.next()

# Write doc/stage_layout.png, naming this script in a text chunk after the header
view.zoom_fit()
view.save_image(png, 640, 840)
with open(png, "rb") as image:
    data = image.read()
text = b"Comment\0Written by layout/plot_stage.py from build/layout/taphase_stage.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
header_end = 8 + 4 + 4 + 13 + 4
with open(png, "wb") as image:
    image.write(data[:header_end] + chunk + data[header_end:])
print(f"plot: wrote {png} ({os.path.getsize(png)} bytes)")
