# kit tables, layout input and result line of the rule scripts

import json
import os
import sys
import xml.etree.ElementTree as tree

import klayout.db as db


def fail(message):
    print(message)
    sys.exit(2)


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", *parts)
    if not os.path.isfile(path):
        fail(f"no kit file {path}")
    return path


# rule values of the kit's DRC deck, in um
def rule(name):
    with open(kit_file("drc", "rule_decks", "sg13g2_tech_default.json")) as file:
        return float(json.load(file)["drc_rules"][name])


# layer name, such as Activ.drawing, to layer and datatype from the kit's layer properties
def layer_table():
    table = {}
    for entry in tree.parse(kit_file("sg13g2.lyp")).getroot().iter("properties"):
        name = entry.findtext("name")
        source = (entry.findtext("source") or "").split("@")[0]
        if name and source.count("/") == 1:
            layer, datatype = source.split("/")
            if layer.isdigit() and datatype.isdigit():
                table[name] = (int(layer), int(datatype))
    return table


class Cell:
    def __init__(self, argv):
        if len(argv) not in (2, 3):
            fail(f"usage: {os.path.basename(argv[0])} GDS [TOPCELL]")
        path = argv[1]
        if not os.path.isfile(path):
            fail(f"no layout {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")

        if len(argv) == 3:
            self.top = self.layout.cell(argv[2])
            if self.top is None:
                fail(f"no cell {argv[2]} in {path}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                fail(f"{len(tops)} top cells in {path}, name one")
            self.top = tops[0]
        if self.top.bbox().empty():
            fail(f"cell {self.top.name} in {path} has no shapes")

        self.dbu = self.layout.dbu
        self.layers = layer_table()

    def region(self, name):
        layer, datatype = self.layers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def um(self, value):
        return value * self.dbu

    def point(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def box(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}; "
                f"{box.right * self.dbu:.3f}, {box.top * self.dbu:.3f})")


def finish(script, count, detail):
    plural = "" if count == 1 else "s"
    print(f"{script}: {count} violation{plural}, {detail}")
    sys.exit(1 if count else 0)
