"""Adds EXTBlock (111/0) over every rppd of the GDS files named, in place.

Magic writes the resistor's PolyRes, pSD and SalBlock but no EXTBlock, and without it
the kit's deck fails Rppd.d and Magic no longer reads the resistor back. The block
covers the resistor's poly with its heads, 0.18 um around (Rppd.d).
"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18


def add_blocks(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies.sized(1))
        resistors = (bodies + heads).merged()
        cell.shapes(block).insert(resistors.sized(grow))
        count += resistors.count()
    if count:
        layout.write(path)
    return count


for path in sys.argv[1:]:
    count = add_blocks(path)
    print(f"{path}: EXTBlock over {count} resistor{'' if count == 1 else 's'}")
