# Column row picture
# Writes doc/column_rows.png from the layout of `tclsh orderchain.tcl column 2`.

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "column", "cfg_column2.gds")
PNG = os.path.join(ROOT, "doc", "column_rows.png")

WIDTH = 1600
MARGIN = 0.3
MET2_LABEL = db.LayerInfo(69, 5)

# Layer styles, bottom first: name, source, fill, frame, dither, frame width.
# A later entry is drawn over an earlier one, so met3 is filled solid above
# met2 to keep the labels on the met3 jogs readable, and via2 comes after it.
# The selector "#0..1" keeps a layer to the tiler's own shapes in the top
# cell, "#1..*" to the shapes inside the cells. The project cells carry
# prBoundary and the kit cells areaid.sc, and both are drawn as the outline.
# The label layers are hollow in their metal's frame colour, so their pin
# boxes merge into the metal outline and only the text shows.
LAYERS = [
    ("nwell", "64/20@1", 0xe8e8e8, 0xc0c0c0, 3, 1),
    ("diff", "65/20@1", 0xa0d8a0, 0x70b070, 5, 1),
    ("tap", "65/44@1", 0x409040, 0x409040, 13, 1),
    ("poly", "66/20@1", 0xf0a0a0, 0xd87070, 9, 1),
    ("li1", "67/20@1", 0xd4c4e8, 0xb0a0d0, 5, 1),
    ("mcon", "67/44@1", 0x9080b0, 0x9080b0, 1, 1),
    ("met1 in cells", "68/20@1 #1..*", 0xb8cce8, 0x88a8d8, 9, 1),
    ("met1 of tiler", "68/20@1 #0..1", 0x7898f0, 0x1030a0, 0, 1),
    ("via", "68/44@1", 0x1030a0, 0x1030a0, 1, 1),
    ("met2", "69/20@1", 0xe040a0, 0xa01070, 4, 2),
    ("met3", "70/20@1", 0xa8e4e4, 0x007878, 0, 2),
    ("via2", "69/44@1", 0x600040, 0x600040, 1, 1),
    ("prBoundary", "235/4@1", 0x000000, 0x000000, 1, 2),
    ("areaid.sc", "81/4@1", 0x000000, 0x000000, 1, 2),
    ("met1 labels", "68/5@1 #0..1", 0x1030a0, 0x1030a0, 1, 2),
    ("met2 labels", "69/5@1 #0..1", 0xa01070, 0xa01070, 1, 2),
    ("met3 labels", "70/5@1 #0..1", 0x007878, 0x007878, 1, 2),
]


def turn_met2_labels(layout, top):
    shapes = top.shapes(layout.layer(MET2_LABEL))
    for shape in shapes.each(db.Shapes.STexts):
        text = shape.text
        text.trans = db.Trans(db.Trans.R90, text.trans.disp)
        shape.text = text


def style_layers(view):
    view.clear_layers()
    for name, source, fill, frame, dither, width in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = source
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.width = width
        view.insert_layer(view.end_layers(), node)


def main():
    # Read the tiled layout
    if not os.path.isfile(GDS):
        sys.exit(f"column_picture: {os.path.relpath(GDS, ROOT)} is missing, "
                 "run `tclsh orderchain.tcl column 2` first")
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    print(f"column_picture: read {os.path.relpath(GDS, ROOT)} ({top.name})")

    # Turn the met2 labels along their straps, because the VGND and VPWR
    # straps are only 0.46 um apart and their labels run together when
    # written across. The layout on disk is left as it is.
    turn_met2_labels(layout, top)

    # Set up the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    # Use a vector font, because the default bitmap font ignores the text
    # rotation and would write the met2 labels across again.
    view.set_config("text-font", "3")
    view.show_layout(layout, False)
    view.max_hier()

    # Apply the layer styles
    style_layers(view)
    view.timer()

    # Frame both rows
    box = top.dbbox().enlarged(MARGIN, MARGIN)
    height = round(WIDTH * box.height() / box.width())

    # Render the picture
    view.save_image_with_options(PNG, WIDTH, height, 0, 2, 0, box, False)
    print(f"column_picture: wrote {os.path.relpath(PNG, ROOT)} "
          f"({WIDTH} x {height} px, {os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
