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

# Magic also drops nSD (7/0) from rhigh, which the kit draws over the same area as
# pSD (14/0). Its cells are found by name.
psd = layout.find_layer(14, 0)
if psd is not None:
    nsd = layout.layer(7, 0)
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
layout.write(path)
