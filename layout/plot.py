# ----------------------------------------------------------------------------
# plot.py    PNG picture of a drawn layout
# ----------------------------------------------------------------------------
# This script generates doc/slice_layout.png. Run it as
#   klayout -zz -r layout/plot.py -rd gds=build/gds/slice.gds -rd png=doc/slice_layout.png
# and optionally -rd box=x0,y0,x1,y1 (um) and -rd width=pixels.

import pya

gds = globals().get("gds", "build/gds/slice.gds")
png = globals().get("png", "doc/slice_layout.png")
width = int(globals().get("width", "360"))
area = globals().get("box", "")

# GDS layer, colour
LAYERS = [
    ((31, 0), 0x80c080),   # NWell
    ((1, 0), 0x40a040),    # Activ
    ((14, 0), 0xd0a060),   # pSD
    ((5, 0), 0xd03030),    # GatPoly
    ((6, 0), 0x202020),    # Cont
    ((8, 0), 0x3060e0),    # Metal1
    ((10, 0), 0xc040c0),   # Metal2
    ((30, 0), 0x20b0b0),   # Metal3
    ((50, 0), 0xe0a000),   # Metal4
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer in (31, 14) else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
if area:
    bbox = pya.DBox(*(float(v) for v in area.split(",")))
else:
    bbox = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = int(width * bbox.height() / bbox.width())
view.save_image_with_options(png, width, height, 0, 0, 0, bbox, False)
