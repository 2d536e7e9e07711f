# deliberate test bug: body_tap loses its NWell guard ring in every built GDS of the
# copy that signoff plants it in, and the layout sources are left as they are

import glob
import sys

import klayout.db as db

NWELL = (31, 0)

changed = 0
for path in sorted(glob.glob("build/gds/*.gds")):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("body_tap")
    index = layout.find_layer(*NWELL)
    if cell is None or index is None or cell.shapes(index).is_empty():
        continue
    count = cell.shapes(index).size()
    cell.shapes(index).clear()
    layout.write(path)
    print(f"{path}: {count} NWell shapes of body_tap removed")
    changed += 1

if changed == 0:
    print("guard_ring_removed: no built GDS holds body_tap with an NWell ring")
    sys.exit(1)
