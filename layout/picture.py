import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

png, sources = sys.argv[1], sys.argv[2:]

# LEAVES SIDE BY SIDE
# Each leaf is copied into one layout, in rows of three in the order given.
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("roval_leaves")
gap = 6.0
x = y = row_height = 0.0
for index, gds in enumerate(sources):
    source = db.Layout()
    source.read(gds)
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    if index and index % 3 == 0:
        x, y, row_height = 0.0, y - row_height - gap, 0.0
    shift = db.DTrans(x - box.left, y - box.top)
    top.insert(db.DCellInstArray(cell.cell_index(), shift))
    x += box.width() + gap
    row_height = max(row_height, box.height())

# LAYERS
# Layers not listed (implants, markers, cuts) are hidden, so the devices and wiring stay readable.
colours = {
    (64, 20): (0xb0b070, 1),  # nwell, outline
    (65, 20): (0x30a030, 0),  # diffusion
    (65, 44): (0x80c080, 0),  # tap
    (66, 20): (0xd02020, 0),  # poly
    (67, 20): (0x9050c0, 9),  # li
    (68, 20): (0x3060e0, 5),  # metal1
    (69, 20): (0xe08020, 6),  # metal2
    (70, 20): (0x10b0b0, 7),  # metal3
    (71, 20): (0xa040c0, 1),  # metal4, outline
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, True)
view.max_hier()

iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in colours
    if key in colours:
        colour, pattern = colours[key]
        node.fill_color = 0xFF000000 | colour
        node.frame_color = 0xFF000000 | colour
        node.dither_pattern = pattern
    view.set_layer_properties(iterator, node)
    iterator.next()

# The image takes the drawing's proportions, 900 pixels wide.
view.zoom_fit()
box = top.dbbox()
view.save_image(png, 900, max(200, round(900 * box.height() / box.width())))

# SOURCE TAG
# The script's name goes into a tEXt chunk just ahead of IEND.
with open(png, "rb") as handle:
    data = handle.read()
text = ("Software\x00layout/picture.py from " + " ".join(sources)).encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
with open(png, "wb") as handle:
    handle.write(data[:-12] + chunk + data[-12:])
