import argparse
import os
import struct
import zlib

import pya

parser = argparse.ArgumentParser(description="PNG picture of a GDS top cell")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("width", type=int, nargs="?", default=900)
parser.add_argument("--metals", action="store_true", help="draw metals and vias only")
parser.add_argument("--note", help="source of the picture, kept in a tEXt chunk")
args = parser.parse_args()
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# VIEW
view = pya.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false" if args.metals else "true")
view.max_hier()
view.zoom_fit()

# LAYERS
# Implants, markers and fill layers hide the devices in a small picture. In a routed block the cell
# internals below Metal1 turn the picture into noise, so --metals keeps the metals and vias alone.
hidden = {(14, 0), (44, 0), (28, 0), (111, 0), (51, 0), (52, 0), (63, 0), (40, 0), (32, 0)}
metals = {(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in metals if args.metals else key not in hidden
    layer.next()

bbox = view.active_cellview().cell.dbbox()
height = int(args.width * bbox.height() / bbox.width())
view.save_image_with_options(args.png, args.width, height, 1, 1, 0, pya.DBox(), False)

# NOTE CHUNK
# A tEXt chunk after IHDR records where the picture comes from.
if args.note:
    with open(args.png, "rb") as file:
        data = file.read()
    text = b"Comment\x00" + args.note.encode("latin-1")
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    header_end = 8 + 25
    with open(args.png, "wb") as file:
        file.write(data[:header_end] + chunk + data[header_end:])
