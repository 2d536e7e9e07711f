# deliberate test bug: two contacts of read_stage stand 0.12 um apart, under the kit's
# 0.18 um contact spacing (Cnt.b), in every built GDS of the copy that signoff plants
# it in. Magic cuts its contact areas into squares at the kit's spacing when it writes
# GDS, so the cut is moved in the GDS.

import glob
import sys

import klayout.db as db

CONT = (6, 0)
GAP = 0.12

changed = 0
for path in sorted(glob.glob("build/gds/*.gds")):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("read_stage")
    index = layout.find_layer(*CONT)
    if cell is None or index is None:
        continue

    # the lowest two cuts of the leftmost column
    shapes = sorted(cell.shapes(index).each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    pair = next(((lower, upper) for lower, upper in zip(shapes, shapes[1:])
                 if lower.bbox().left == upper.bbox().left and upper.bbox().bottom > lower.bbox().top), None)
    if pair is None:
        continue
    lower, upper = pair
    shift = upper.bbox().bottom - lower.bbox().top - round(GAP / layout.dbu)
    upper.transform(db.Trans(0, -shift))
    layout.write(path)
    print(f"{path}: contact at {upper.dbbox()} moved down {shift * layout.dbu:.3f} um")
    changed += 1

if changed == 0:
    print("cut_spacing: no built GDS holds read_stage with a column of contacts")
    sys.exit(1)
