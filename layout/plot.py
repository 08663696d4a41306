import sys

import klayout.db as db
import klayout.lay as lay

png, sources = sys.argv[1], sys.argv[2:]
if not sources:
    sys.exit("usage: plot.py PNG GDS...")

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
    (89, 44, 0xe07020, "capm"),
    (71, 20, 0x20a0a0, "met4"),
]

# the blocks side by side on their bottom edges, 20 um apart
layout = db.Layout()
top = layout.create_cell("tsen_blocks")
x = 0.0
total = 0.0
for path in sources:
    block = db.Layout()
    block.read(path)
    cell = block.top_cell()
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    total += box.width() * box.height()
    target = layout.create_cell(cell.name)
    target.copy_tree(cell)
    shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
    top.insert(db.DCellInstArray(target.cell_index(), shift))
    x += box.width() + 20.0
if len(sources) > 1:
    print(f"total: {total:.0f} um2")
merged = png + ".gds"
layout.write(merged)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(merged, True)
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

box = view.cellview(0).cell.dbbox()
width = 1200 if len(sources) > 1 else 900
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
