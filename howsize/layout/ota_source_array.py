"""Folding-source array layout"""

from howsize.cells import CELLS
from howsize.layout.array import Plan, build
from howsize.layout.draw import new_layout

CELL = CELLS["ota_source_array"]


def draw(arrays, kit):
    plan = Plan(
        nets=CELL.nets,
        left=["BIASP", "FOLD1", "VDD"],
        right=["BIASP", "FOLD2", "VDD"],
        body=CELL.body,
        tap="ntap1",
        well=True,
    )
    layout, top = new_layout(kit, CELL.name)
    placed, _ = build(top, arrays[CELL.section], plan)
    return layout, top, placed
