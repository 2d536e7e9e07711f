import sys

import klayout.db as db

import common

cell = common.Cell(sys.argv)

# rule, layer, and the kit's keys for space, width and parallel run
checks = [("M1.e", "Metal1.drawing", "M1_e"), ("M1.f", "Metal1.drawing", "M1_f")]
for number in range(2, 6):
    checks += [(f"M{number}.e", f"Metal{number}.drawing", "Mn_e"), (f"M{number}.f", f"Metal{number}.drawing", "Mn_f")]
checks.append(("TM2.bR", "TopMetal2.drawing", "TM2_bR"))

# a line is wide when it survives shrinking by half the width limit, and the run must
# pass its limit by one dbu, as in the kit's deck
worst = None
count = 0
for name, layer, key in checks:
    metal = cell.region(layer)
    if name == "TM2.bR":
        metal -= cell.region("IND.drawing")
    half = round(common.rule(key + "_w") / cell.dbu / 2)
    wide = metal.sized(-half).sized(half)
    space = round(common.rule(key) / cell.dbu)
    run = round(common.rule(key + "_cr") / cell.dbu) + 1
    pairs = list(metal.separation_check(wide, space, metrics=db.Region.Projection, min_projection=run).each())
    if not pairs:
        continue

    smallest = min(pairs, key=lambda pair: pair.distance())
    print(f"{name}: {len(pairs)} below {common.rule(key):.3f} um, smallest space "
          f"{cell.um(smallest.distance()):.3f} um at {cell.point(smallest.bbox().center())}")
    count += len(pairs)
    if worst is None or smallest.distance() < worst[1].distance():
        worst = (name, smallest)

if worst is None:
    common.finish("wide_metal_space", 0, "no space below its limit beside a wide line")
name, pair = worst
common.finish("wide_metal_space", count,
              f"worst {name} space {cell.um(pair.distance()):.3f} um at {cell.point(pair.bbox().center())}")
