import sys

import pya

# klayout -zz -rd gds=... -rd png=... -r layout/snapshot.py
gds = globals().get("gds", "build/layout/ca_core.gds")
png = globals().get("png", "doc/img/ca_core_layout.png")

COLORS = {
    (64, 20): 0x99cc99, (64, 18): 0xcccc66, (65, 20): 0x33aa33, (65, 44): 0x2277aa,
    (66, 20): 0xdd3333, (67, 20): 0x9966ff, (68, 20): 0x3366ff, (69, 20): 0xff66cc,
    (70, 20): 0x33cccc, (71, 20): 0xffaa33, (89, 44): 0x996633,
}

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
layout = view.active_cellview().layout()
for (layer, datatype), color in COLORS.items():
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = 0 if (layer, datatype) in ((64, 20), (64, 18)) else 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1800, 200)
sys.exit(0)
