"""Input pair layout"""

from howsize.ota.circuit import CELLS
from howsize.layout.array import draw_cell

TRUNKS = {"tap": "ptap1", "left": ["INP", "FOLD1", "TAIL"], "right": ["INN", "FOLD2", "TAIL"]}


def draw(arrays, kit):
    return draw_cell(CELLS["ota_input_pair"], arrays, kit, **TRUNKS)
