"""Folding-source array layout"""

from howsize.ota.circuit import CELLS
from howsize.layout.array import draw_cell

TRUNKS = {"tap": "ntap1", "well": True, "left": ["BIASP", "FOLD1", "VDD"], "right": ["BIASP", "FOLD2", "VDD"]}


def draw(arrays, kit):
    return draw_cell(CELLS["ota_source_array"], arrays, kit, **TRUNKS)
