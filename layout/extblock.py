# Adds the EXTBlock layer (111/0) that Magic leaves out of its GDS for rppd and rhigh resistors: in
# every cell, each SalBlock (28/0) shape that touches a PolyRes (128/0) marker of the same cell is
# copied to 111/0, which is where the kit's own resistor PCell (rppd_code.py) draws EXTBlock.
# An rhigh would also need nSD (7/0); no drawn block uses rhigh, so this script adds only EXTBlock.
# Usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds
import sys
import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py IN.gds OUT.gds")
ly = db.Layout()
ly.read(sys.argv[1])
salblock = ly.layer(28, 0)
polyres = ly.layer(128, 0)
extblock = ly.layer(111, 0)
added = 0
for cell in ly.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    blocks = db.Region(cell.shapes(salblock)).interacting(marker)
    if blocks.is_empty():
        sys.exit(f"extblock.py: cell {cell.name} has PolyRes without SalBlock: not an rppd as Magic draws it")
    cell.shapes(extblock).insert(blocks)
    added += blocks.count()
ly.write(sys.argv[2])
print(f"extblock.py: {added} EXTBlock shapes added to {sys.argv[2]}")
