# renders build/layout/preamp_core.gds to doc/preamp_core.png, one colour a layer
# klayout -zz -r layout/picture.py [-rd gds=...] [-rd png=...]
import pya

gds = globals().get("gds", "build/layout/preamp_core.gds")
png = globals().get("png", "doc/preamp_core.png")

# (layer, datatype, colour, name), bottom first
LAYERS = [
    (64, 20, 0xc8e6c8, "nwell"),
    (65, 20, 0x40a040, "diff"),
    (65, 44, 0x40a040, "tap"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x9060c0, "li1"),
    (68, 20, 0x3060d0, "met1"),
    (69, 20, 0xd0a020, "met2"),
    (70, 20, 0x20a0a0, "met3"),
    (89, 44, 0xb04080, "capm"),
    (71, 20, 0x606060, "met4"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# height fixed, width from the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = 1000
width = max(200, round(height * box.width() / box.height()) + 40)
view.save_image(png, width, height)
