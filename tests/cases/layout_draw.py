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


def stack(top):
    via_stack(top, 1, 4, 0, 0)
    label(top, "Metal4", "STACK", 0, 0)


layout, top = new_layout(kit, "case")  # noqa: F821
{"ring": ring, "array": array, "stack": stack}[case](top)  # noqa: F821
layout.write(out)  # noqa: F821
print(f"case {case}: drawn in {out}")  # noqa: F821
