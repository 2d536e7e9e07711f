import math
import sys

import klayout.db as db

import common

cell = common.Cell(sys.argv)
limit = common.rule("LU_b") / cell.dbu

# derived layers as the kit's deck has them
activ = cell.region("Activ.drawing")
nwell = cell.region("NWell.drawing")
pwell = db.Region(cell.top.bbox()) - cell.region("PWell.block") - nwell
nactiv = activ - cell.region("pSD.drawing") - cell.region("nSD.block")
nplus = (nactiv & pwell).merged()
ptap = activ & cell.region("pSD.drawing") & pwell
ties = ptap.interacting(cell.region("Cont.drawing") & ptap).merged()

if nplus.is_empty():
    common.finish("latchup_tie", 0, "no N+ area outside a well")
if ties.is_empty():
    first = max(nplus.each(), key=lambda polygon: polygon.area())
    common.finish("latchup_tie", nplus.count(), f"no substrate tie, largest N+ area at {cell.box(first.bbox())}")


# The circle is drawn 1 dbu outside its radius, so that rounding never flags a point within
# the limit. A point up to 2 nm past the limit can pass.
def zone(radius):
    sides = 512
    outer = radius / math.cos(math.pi / sides) + 1
    points = [db.Point(round(outer * math.cos(2 * math.pi * step / sides)),
                       round(outer * math.sin(2 * math.pi * step / sides))) for step in range(sides)]
    return ties.minkowski_sum(db.Polygon(points))


def uncovered(radius):
    return nplus - zone(radius)


def distance(point):
    best = math.inf
    for tie in ties.each():
        if tie.inside(point):
            return 0.0
        for edge in tie.each_edge():
            dx = edge.p2.x - edge.p1.x
            dy = edge.p2.y - edge.p1.y
            along = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
            along = min(1.0, max(0.0, along))
            best = min(best, math.hypot(edge.p1.x + along * dx - point.x, edge.p1.y + along * dy - point.y))
    return best


# worst distance by bisection, then exactly at the corners of what the last zone left over
extent = (nplus + ties).bbox()
low = 0.0
high = math.hypot(extent.width(), extent.height())
while high - low > 0.5:
    middle = (low + high) / 2
    if uncovered(middle).is_empty():
        high = middle
    else:
        low = middle

left = uncovered(low) if low > 0 else nplus
corners = [point for polygon in left.each() for point in polygon.each_point_hull()]
worst = max(corners, key=distance)

count = uncovered(limit).count()
common.finish("latchup_tie", count,
              f"worst distance {cell.um(distance(worst)):.3f} um to a substrate tie at {cell.point(worst)}")
