# Magic writes rppd without EXTBlock, which the kit's LVS needs to see a
# resistor, so EXTBlock (111/0) is drawn over every PolyRes (128/0) here:
# $PYTHON_EXE layout/extblock.py MAGIC.gds CELL.gds
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
poly_res = layout.layer(128, 0)
ext_block = layout.layer(111, 0)
for cell in layout.each_cell():
    cell.shapes(ext_block).insert(cell.shapes(poly_res))
layout.write(target)
