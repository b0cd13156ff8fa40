# Adds EXTBlock (111/0) to Magic's GDS of the core, which leaves it out of
# every rppd. It covers the salicide block only: over the contact heads it
# would bring the generator's contacts under the kit's Rppd.c.
# $PYTHON_EXE layout/extblock.py IN.gds OUT.gds
import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
salblock = layout.layer(28, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)

resistors = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)).merged())
    resistors += 1

if resistors == 0:
    sys.exit(f"extblock: no rppd cell in {source}")
layout.write(target)
print(f"extblock: {resistors} resistor cells in {target}")
