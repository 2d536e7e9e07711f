import sys

import klayout.db as db

import common

cell = common.Cell(sys.argv)

nwell = cell.region("NWell.drawing").merged()
nbulay = cell.region("nBuLay.drawing")
pockets = (nbulay - nwell).merged()
if pockets.is_empty():
    common.finish("ring_closure", 0, "no nBuLay pocket")

nactiv = cell.region("Activ.drawing") - cell.region("pSD.drawing") - cell.region("nSD.block")
ntap = nactiv & nwell
taps = ntap.interacting(cell.region("Cont.drawing") & ntap)

# substrate regions outside NWell, framed 1 um past the cell so that the outer one
# touches the frame and is never over nBuLay
frame = db.Region(cell.top.bbox().enlarged(1000, 1000))
substrate = (frame - nwell).merged()

# A pocket is isolated only when the substrate around it lies over nBuLay everywhere. A closed
# ring around a hole wider than its nBuLay still leaks to the substrate, so that fails as well.
faults = []
for pocket in pockets.each():
    place = f"pocket {cell.box(pocket.bbox())}, {pocket.area() * cell.dbu ** 2:.3f} um2"
    around = substrate.interacting(db.Region(pocket))
    if not around.interacting(frame.edges()).is_empty():
        faults.append((0, pocket.area(), f"open {place}"))
        continue
    if not (around - nbulay).is_empty():
        faults.append((1, pocket.area(), f"leaking {place}, its ring encloses substrate off nBuLay"))
        continue

    rings = [well for well in nwell.interacting(around).each()
             if not db.Region(db.Polygon(list(well.each_point_hull()))).covering(around).is_empty()]
    if not any(db.Region(ring).interacting(taps).count() for ring in rings):
        faults.append((2, pocket.area(), f"untapped ring around {place}"))

for fault in faults:
    print(fault[2])
if not faults:
    plural = "" if pockets.count() == 1 else "s"
    common.finish("ring_closure", 0, f"{pockets.count()} pocket{plural} closed and tapped")
worst = min(faults, key=lambda fault: (fault[0], -fault[1]))
common.finish("ring_closure", len(faults), f"worst {worst[2]}")
