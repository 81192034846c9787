"""Magic writes rppd without its EXTBlock (111/0). Cover each rppd cell of the
GDS with it, as the kit's PCell does, so that the resistor extracts as one."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(block).insert(cell.bbox())
        count += 1
if count == 0:
    sys.exit(f"{path}: no rppd cell to cover")
layout.write(path)
print(f"{path}: EXTBlock over {count} rppd cell(s)")
