# =============================================================================
# core_png.py  picture of the drawn integrator core
# =============================================================================

import pya

WIDTH  = 1600
HEIGHT = 800

# layer, fill colour
SHOWN = [
    ((1, 0),   0x40a040),
    ((8, 0),   0x3050c0),
    ((10, 0),  0xc03030),
    ((30, 0),  0xd0a000),
    ((50, 0),  0x8040c0),
    ((36, 0),  0x808080),
    ((126, 0), 0xe07020),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(int1, False)
view.load_layout(int2, True)
view.clear_layers()

# INT2 is shown below INT1
drop = view.cellview(0).layout().top_cell().dbbox().height() + 20.0
for index, shift in ((1, 0.0), (2, -drop)):
    for (layer, purpose), colour in SHOWN:
        properties = pya.LayerPropertiesNode()
        properties.source = f"{layer}/{purpose}@{index}"
        properties.trans = [pya.DCplxTrans(0.0, shift)]
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
