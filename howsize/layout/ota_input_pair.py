"""Input pair layout"""

from howsize.cells import CELLS
from howsize.layout.array import Plan, build
from howsize.layout.draw import new_layout

CELL = CELLS["ota_input_pair"]


def draw(arrays, kit):
    plan = Plan(
        nets=CELL.nets,
        left=["INP", "FOLD1", "TAIL"],
        right=["INN", "FOLD2", "TAIL"],
        body=CELL.body,
        tap="ptap1",
    )
    layout, top = new_layout(kit, CELL.name)
    placed, _ = build(top, arrays[CELL.section], plan)
    return layout, top, placed
