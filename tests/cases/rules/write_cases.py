# $PYTHON_EXE tests/cases/rules/write_cases.py OUTDIR
# writes the GDS cases of tests/rules.test, one top cell "case" each, um

import os
import sys

import klayout.db as db

# GDS layer and datatype of the kit's layer table, typed out here so that the rule
# scripts' own lookup is checked as well
LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0),
    "metal3": (30, 0), "nwell": (31, 0), "nbulay": (32, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal2": (134, 0),
}

folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)


class Case:
    def __init__(self, vertical=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("case")
        self.vertical = vertical

    def rect(self, layer, x0, y0, x1, y1):
        if self.vertical:
            x0, y0, x1, y1 = y0, x0, y1, x1
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def write(self, name):
        options = db.SaveLayoutOptions()
        options.gds2_libname = "written by tests/cases/rules/write_cases.py"
        self.layout.write(os.path.join(folder, name + ".gds"), options)


def both(name, draw):
    for suffix, vertical in (("h", False), ("v", True)):
        case = Case(vertical)
        draw(case)
        case.write(f"{name}_{suffix}")


def single(name, draw):
    case = Case()
    draw(case)
    case.write(name)


# substrate tie, N+ area
def tie(case, x0, y0, x1, y1, contact=True):
    case.rect("activ", x0, y0, x1, y1)
    case.rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    if contact:
        x = (x0 + x1) / 2
        y = (y0 + y1) / 2
        case.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def nplus(case, x0, y0, x1, y1):
    case.rect("activ", x0, y0, x1, y1)


def lone_tie(far, **options):
    def draw(case):
        tie(case, 0, 0, 1, 1, **options)
        nplus(case, 11, 0, far, 1)
    return draw


both("lu_at", lone_tie(21))
both("lu_past", lone_tie(21.01))
single("lu_uncontacted", lone_tie(21, contact=False))
single("lu_diagonal_at", lambda case: (tie(case, 0, 0, 1, 1), nplus(case, 10, 10, 13, 17)))
single("lu_diagonal_past", lambda case: (tie(case, 0, 0, 1, 1), nplus(case, 10, 10, 14, 17)))
single("lu_between_ties", lambda case: (tie(case, 0, 0, 1, 1), tie(case, 41.02, 0, 42.02, 1),
                                        nplus(case, 2, 0, 40, 1)))


def tie_in_nwell(case):
    tie(case, 0, 0, 1, 1)
    case.rect("nwell", -1, -1, 2, 2)
    nplus(case, 5, 0, 6, 1)


def nplus_in_nwell(case):
    tie(case, 0, 0, 1, 1)
    nplus(case, 30, 0, 31, 1)
    case.rect("nwell", 29, -1, 32, 2)


single("lu_tie_in_nwell", tie_in_nwell)
single("lu_nplus_in_nwell", nplus_in_nwell)

# N+ 25 um and 30 um from the tie
for name, order in (("lu_two_larger_first", (1, 0)), ("lu_two_larger_second", (0, 1))):
    areas = [(21, 0, 26, 1), (0, 21, 1, 31)]
    single(name, lambda case: (tie(case, 0, 0, 1, 1), [nplus(case, *areas[index]) for index in order]))


# wide line from the origin, a neighbour of the given width above it over the run
def line_pair(layer, width, space, run, neighbour, length):
    def draw(case):
        case.rect(layer, 0, 0, length, width)
        case.rect(layer, 1, width + space, 1 + run, width + space + neighbour)
    return draw


limits = [
    # name, layer, wide limit, space limit, run limit, narrow space, neighbour, length
    ("m1e", "metal1", 0.30, 0.22, 1.0, 0.20, 0.20, 5),
    ("m2e", "metal2", 0.39, 0.24, 1.0, 0.22, 0.20, 5),
    ("m1f", "metal1", 10.0, 0.60, 10.0, 0.50, 0.30, 15),
    ("m2f", "metal2", 10.0, 0.60, 10.0, 0.50, 0.30, 15),
    ("tm2", "topmetal2", 5.0, 5.0, 50.0, 4.0, 2.0, 70),
]
for name, layer, wide, space, run, narrow, neighbour, length in limits:
    over = wide + 1
    long = run + 2
    both(f"{name}_width_at", line_pair(layer, wide, narrow, long, neighbour, length))
    both(f"{name}_width_past", line_pair(layer, wide + 0.01, narrow, long, neighbour, length))
    both(f"{name}_space_at", line_pair(layer, over, space, long, neighbour, length))
    both(f"{name}_space_past", line_pair(layer, over, space - 0.005, long, neighbour, length))
    both(f"{name}_run_at", line_pair(layer, over, narrow, run, neighbour, length))
    both(f"{name}_run_past", line_pair(layer, over, narrow, run + 0.01, neighbour, length))

for number in (3, 4, 5):
    single(f"m{number}e_past", line_pair(f"metal{number}", 0.40, 0.22, 2, 0.20, 5))

# a 0.45 um line and a neighbour whose lower edge is at y 0.655
single("m2_hand", lambda case: (case.rect("metal2", 0, 0, 6, 0.45), case.rect("metal2", 1, 0.655, 4, 0.855)))


# spaces of 0.20 um above and 0.18 um below a 0.5 um line
def two_spaces(order):
    neighbours = [(1, 0.70, 4, 0.90), (5, -0.38, 8, -0.18)]

    def draw(case):
        case.rect("metal1", 0, 0, 10, 0.5)
        for index in order:
            case.rect("metal1", *neighbours[index])
    return draw


single("m1_two_larger_first", two_spaces((1, 0)))
single("m1_two_larger_second", two_spaces((0, 1)))


# NWell ring of 12 um with a hole of 8 um, nBuLay 1 um into the ring, N+ tap on its left side
def ring(case, gap=False, nbulay=(1, 1, 11, 11), tap=True, contact=True):
    case.rect("nwell", 0, 0, 12, 2)
    case.rect("nwell", 0, 10, 12, 12)
    case.rect("nwell", 0, 2, 2, 10)
    if gap:
        case.rect("nwell", 10, 2, 12, 5)
        case.rect("nwell", 10, 6, 12, 10)
    else:
        case.rect("nwell", 10, 2, 12, 10)
    case.rect("nbulay", *nbulay)
    if tap:
        case.rect("activ", 0.5, 4, 1.5, 8)
    if contact:
        case.rect("cont", 0.92, 5.92, 1.08, 6.08)


single("ring_closed", lambda case: ring(case))
both("ring_gap", lambda case: ring(case, gap=True))
single("ring_untapped", lambda case: ring(case, tap=False, contact=False))
single("ring_uncontacted", lambda case: ring(case, contact=False))
single("ring_spill", lambda case: ring(case, nbulay=(-1, 1, 11, 11)))
single("ring_small_nbulay", lambda case: ring(case, nbulay=(3, 3, 9, 9)))
single("ring_none", lambda case: case.rect("nbulay", 1, 1, 11, 11))

for name, order in (("ring_two_larger_first", (1, 0)), ("ring_two_larger_second", (0, 1))):
    pockets = [(0, 0, 4, 4), (10, 0, 18, 8)]
    single(name, lambda case: [case.rect("nbulay", *pockets[index]) for index in order])

# inputs that no rule script may pass
Case().write("empty_cell")
empty = db.Layout()
empty.write(os.path.join(folder, "no_cell.gds"))
with open(os.path.join(folder, "ring_closed.gds"), "rb") as file:
    whole = file.read()
with open(os.path.join(folder, "truncated.gds"), "wb") as file:
    file.write(whole[:len(whole) // 2])
with open(os.path.join(folder, "text.gds"), "w") as file:
    file.write("not a stream file\n")
open(os.path.join(folder, "zero_bytes.gds"), "w").close()
