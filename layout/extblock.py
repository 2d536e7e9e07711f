"""Adds EXTBlock (111/0) over every rppd of the GDS files named, in place.

Magic writes the resistor's PolyRes, pSD and SalBlock but no EXTBlock, and without it
the kit's deck fails Rppd.d and Magic no longer reads the resistor back. The block
covers the resistor's poly with its heads, 0.18 um around (Rppd.d).

The dates of the library and of every structure are then set to zero, so that a build
of the same sources repeats byte for byte and the sign-off names the same inputs.
"""

import struct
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


BGNLIB = 0x01
BGNSTR = 0x05


def clear_dates(path):
    with open(path, "rb") as stream:
        data = bytearray(stream.read())
    position = 0
    cleared = 0
    while position + 4 <= len(data):
        length, record = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or position + length > len(data):
            raise SystemExit(f"{path}: a record of {length} bytes at {position} does not fit")
        if record in (BGNLIB, BGNSTR):
            if length != 28:
                raise SystemExit(f"{path}: a date record of {length} bytes at {position}")
            data[position + 4:position + 28] = bytes(24)
            cleared += 1
        position += length
        if record == 0x04:
            break
    with open(path, "wb") as stream:
        stream.write(data)
    return cleared


for path in sys.argv[1:]:
    count = add_blocks(path)
    clear_dates(path)
    print(f"{path}: EXTBlock over {count} resistor{'' if count == 1 else 's'}")
