import pya

# layer, fill colour, dither pattern
STYLE = [
    ((65, 44), 0x7f7f7f, 0),
    ((68, 20), 0x2060ff, 5),
    ((69, 20), 0xff60ff, 9),
    ((70, 20), 0x40c040, 0),
    ((89, 44), 0xffa020, 0),
    ((71, 20), 0xe03030, 2),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
layout = view.cellview(0).layout()
for (layer, datatype), colour, pattern in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 800)
