"""Small layout cases for the layout helper tests, drawn under klayout -zz -r"""

import sys

# klayout passes -rd values as globals
sys.path.insert(0, root)  # noqa: F821

import klayout.db as db  # noqa: E402

from howsize.netlist import patterns  # noqa: E402
from howsize.layout.array import Plan, build  # noqa: E402
from howsize.layout.draw import label, new_layout, nm, via_stack  # noqa: E402
from howsize.layout.rings import tap_ring  # noqa: E402
from howsize.layout.units import Shape  # noqa: E402

# a diode (A) with three units and two mirror outputs of two units each, in three rows of three
ARRAY_COUNTS = [("A", 3), ("B", 2), ("C", 2)]
ARRAY_NETS = {"A": {"D": "BIAS", "G": "BIAS", "S": "VSS"},
              "B": {"D": "OUTB", "G": "BIAS", "S": "VSS"},
              "C": {"D": "OUTC", "G": "BIAS", "S": "VSS"}}

# two devices of two 1 um fingers at L = 1 um, in one row with a dummy at both ends
PAIR = Shape("pair", "sg13_lv_nmos", 2.0, 1.0, 2)
COMMON_NETS = {"A": {"D": "OUTA", "G": "BIAS", "S": "VSS"},
               "B": {"D": "OUTB", "G": "BIAS", "S": "VSS"}}
SPLIT_NETS = {"A": {"D": "OUTA", "G": "BIAS", "S": "SA"},
              "B": {"D": "OUTB", "G": "BIAS", "S": "SB"}}
# a cascode pair whose A drains OUT, left to the caller
CASCODE_NETS = {"A": {"D": "OUT", "G": "BIASC", "S": "X1"},
                "B": {"D": "MIR", "G": "BIASC", "S": "X2"}}


def ring(top):
    # draw a P ring around a small box, and an N ring beside it
    tap_ring(top, "ptap1", db.Box(0, 0, nm(3.1), nm(2.3)), "VSS")
    tap_ring(top, "ntap1", db.Box(nm(10), 0, nm(13.7), nm(1.9)), "VDD")


def array(top):
    grid = patterns.centred(ARRAY_COUNTS, 3, 3)
    shape = Shape("case", "sg13_lv_nmos", 1.0, 1.0, 1)
    plan = Plan(nets=ARRAY_NETS, left=["BIAS", "OUTB", "VSS"], right=["OUTC", "VSS"], body="VSS", tap="ptap1",
                grid=grid, names={"A": "MD", "B": "MB", "C": "MC"})
    build(top, shape, plan)


def ends(top):
    # a differential pair of three-finger units in two rows, with narrowed dummies at the row ends
    shape = Shape("ends", "sg13_lv_nmos", 3.0, 1.0, 3)
    nets = {"A": {"D": "OUTA", "G": "INA", "S": "TAIL"}, "B": {"D": "OUTB", "G": "INB", "S": "TAIL"}}
    plan = Plan(nets=nets, left=["INA", "OUTA", "TAIL"], right=["INB", "OUTB", "TAIL"], body="VSS", tap="ptap1",
                grid=["AB", "BA"], names={"A": "MA", "B": "MB"}, dummies="ends")
    build(top, shape, plan)


def pair(top, nets, left, right, grid=("ABBA",), dummies="ends", external=()):
    plan = Plan(nets=nets, left=left, right=right, body="VSS", tap="ptap1", grid=list(grid),
                names={"A": "MA", "B": "MB"}, dummies=dummies, external=external)
    built = build(top, PAIR, plan)
    print(f"external straps: {built.external}")


def shared(top):
    pair(top, COMMON_NETS, ["BIAS", "OUTA", "VSS"], ["OUTB", "VSS"])


def two_sources(top):
    pair(top, SPLIT_NETS, ["BIAS", "OUTA", "SA"], ["OUTB", "SB"])


def external(top):
    pair(top, CASCODE_NETS, ["BIASC", "X1", "MIR"], ["BIASC", "X2"], external=("OUT",))


def one_sided(top):
    # one-finger units end on their drains, so only the left dummy could abut, and the mirror forbids it
    shape = Shape("single", "sg13_lv_nmos", 1.0, 1.0, 1)
    plan = Plan(nets=COMMON_NETS, left=["BIAS", "OUTA", "VSS"], right=["OUTB", "VSS"], body="VSS", tap="ptap1",
                grid=["AB"], names={"A": "MA", "B": "MB"}, dummies="ends")
    build(top, shape, plan)


def external_lower(top):
    # OUT drains the bottom row, so its straps would cross the row above
    pair(top, CASCODE_NETS, ["BIASC", "X1", "MIR"], ["BIASC", "X2"], external=("OUT",), grid=["AA", "BB"])


def external_ring(top):
    # a dummy row lies over every real row
    pair(top, CASCODE_NETS, ["BIASC", "X1", "MIR"], ["BIASC", "X2"], external=("OUT",), dummies="ring")


def stack(top):
    via_stack(top, 1, 4, 0, 0)
    label(top, "Metal4", "STACK", 0, 0)


layout, top = new_layout(kit, "case")  # noqa: F821
CASES = {"ring": ring, "array": array, "stack": stack, "ends": ends, "shared": shared, "two_sources": two_sources,
         "one_sided": one_sided, "external": external, "external_lower": external_lower, "external_ring": external_ring}
CASES[case](top)  # noqa: F821
layout.write(out)  # noqa: F821
print(f"case {case}: drawn in {out}")  # noqa: F821
