import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# drawing layers and colours
layers = [
    (64, 20, 0xc8e6c8, "nwell"),
    (65, 20, 0x2e8b57, "diff"),
    (65, 44, 0x8fbc8f, "tap"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x8080c0, "li1"),
    (68, 20, 0x4169e1, "met1"),
    (69, 20, 0xd4a017, "met2"),
    (70, 20, 0x9932cc, "met3"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (64, 65) else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

cell = view.cellview(0).cell
box = cell.dbbox()
width = 900
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
