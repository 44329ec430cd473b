import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) out of its GDS, and without it the kit's LVS sees no
# resistor. Every PolyRes marker (128/0) gets the same shape on EXTBlock.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.find_layer(128, 0)
if polyres is not None:
    extblock = layout.layer(111, 0)
    for cell in layout.each_cell():
        cell.shapes(extblock).insert(db.Region(cell.shapes(polyres)))
layout.write(path)
