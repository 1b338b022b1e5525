import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

# LAYERS SHOWN
# GDS layer, datatype, fill colour; the upper metals are drawn last and hatched.
layers = [
    (64, 18, 0x9090ff, "DNW"), (64, 20, 0xc0c0ff, "NWELL"), (65, 20, 0x40c040, "DIFF"),
    (65, 44, 0x208020, "TAP"), (66, 20, 0xe04040, "POLY"), (67, 20, 0x8050c0, "LI"),
    (68, 20, 0x3070f0, "MET1"), (69, 20, 0xf0a030, "MET2"), (70, 20, 0x30c0c0, "MET3"),
    (89, 44, 0xff40ff, "CAPM"), (71, 20, 0x909090, "MET4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (70, 71, 89) else 2
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
