"""OTA arrays around the central cells"""

import math
from dataclasses import dataclass

from howsize.ota.circuit import CELLS
from howsize.layout import ota_input_pair, ota_source_array
from howsize.netlist import patterns
from howsize.layout.array import Plan, build
from howsize.netlist.patterns import PatternError
from howsize.layout.units import Shape

# letters of the devices in an array; D marks a dummy
LETTERS = "ABCEFGHJ"


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    """One guard-ringed array: its cell, its devices and its trunk nets on each side, nearest first.

    `dummies` is "ring" where the array's matching is claimed and "ends" elsewhere. The drains of
    `external` nets leave the array on Metal2 straps. `rows` fixes the array's rows, so that it
    fits its place in the floorplan; two matched devices take two rows unless it says otherwise.
    """
    name: str
    devices: tuple
    left: tuple
    right: tuple
    dummies: str = "ends"
    external: tuple = ()
    rows: int = None


# A cascode's mismatch reaches the offset divided by its own gain, and a bias device's only moves
# a bias voltage, so those arrays keep end dummies and the mirror keeps a full ring.
BLOCKS = {
    block.name: block
    for block in (
        Block("cascodes_p", ("M6", "M7"), ("BIASPC", "FOLD1", "MIR"), ("BIASPC", "FOLD2"), external=("OUT",), rows=1),
        Block("cascodes_n", ("M8", "M9"), ("BIASNC", "X1", "MIR"), ("BIASNC", "X2"), external=("OUT",), rows=1),
        Block("mirror", ("M10", "M11"), ("X1", "MIR", "VSS"), ("X2", "MIR", "VSS"), dummies="ring", rows=4),
        Block("bias_n", ("MB1", "M3", "MB2", "MB4"), ("IBIAS", "BIASP", "BIASPC", "VSS"), ("TAIL", "VSS"), rows=2),
        Block("bias_p", ("MB3", "MB6"), ("BIASP", "BIASNC", "VDD"), ("VDD",), rows=2),
        Block("diode_p", ("MB5",), ("BIASPC", "VDD"), ("VDD",)),
        Block("diode_n", ("MB7",), ("VSS",), ("BIASNC", "VSS")),
    )
}


def is_diode(device):
    drain, gate, _, _ = device.nets
    return drain == gate


def ordered(block, devices):
    """The block's devices with its diodes first, which the array places nearest its centre."""
    members = [devices[name] for name in block.devices]
    return sorted(members, key=lambda device: not is_diode(device))


def shape(block, devices):
    """The one unit that every device of the block is built from."""
    members = ordered(block, devices)
    kinds = {(device.model, device.unit_width_um, device.length_um, device.fingers) for device in members}
    if len(kinds) != 1:
        listed = ", ".join(f"{device.name} {device.unit_width_um}/{device.length_um} um x {device.fingers}"
                           for device in members)
        raise BlockError(f"{block.name}: the devices must share one unit, found {listed}")
    model, width, length, fingers = kinds.pop()
    return Shape(block.name, model, width, length, fingers)


def _estimate(unit, tracks):
    """Rough column and row pitch of an array in um, to choose its rows."""
    column = unit.fingers * (unit.length_um + 0.62) + 0.9
    row = unit.finger_width_um + 1.6 + 0.6 * tracks
    return column, row


def grid(block, devices):
    """Rows of letters, bottom first, for the block's devices."""
    members = ordered(block, devices)
    counts = [(LETTERS[index], device.units) for index, device in enumerate(members)]

    # give two matched devices ABAB/BABA rows, or one ABBA row, where their counts allow
    if len(members) == 2 and not any(is_diode(device) for device in members) and counts[0][1] == counts[1][1]:
        try:
            rows = block.rows or 2
            return patterns.rows_for("ABBA" if rows == 1 else "ABAB", counts[0][1], rows)
        except PatternError:
            pass

    # Otherwise take the smallest common-centroid grid that puts the first device, the diode where
    # there is one, in the middle: on the centre place when its count is odd, and on the middle
    # pairs of a grid without a centre place when it is even.
    total = sum(count for _, count in counts)
    odd = counts[0][1] % 2 == 1
    nets = {net for device in members for net in device.nets[:3]}
    column, row = _estimate(shape(block, devices), len(nets) + 1)
    best = None
    for rows in [block.rows] if block.rows else range(1, total + 1):
        for columns in (math.ceil(total / rows), math.ceil(total / rows) + 1):
            if (rows % 2 == 1 and columns % 2 == 1) != odd:
                continue
            area = (columns + 2) * column * (rows + 2 * (block.dummies == "ring")) * row
            key = (round(area, 3), rows * columns - total, rows)
            if best is None or key < best[0]:
                best = (key, rows, columns)
    _, rows, columns = best
    return patterns.centred(counts, rows, columns, aspect=row / column)


def plan(block, devices):
    members = ordered(block, devices)
    unit = shape(block, devices)
    pmos = unit.device.endswith("pmos")
    letters = {LETTERS[index]: device for index, device in enumerate(members)}
    nets = {letter: dict(zip("DGS", device.nets[:3])) for letter, device in letters.items()}
    return Plan(nets=nets, left=list(block.left), right=list(block.right), body="VDD" if pmos else "VSS",
                tap="ntap1" if pmos else "ptap1", well=pmos, grid=grid(block, devices),
                names={letter: device.name for letter, device in letters.items()},
                dummies=block.dummies, external=block.external)


def draw_block(layout, block, devices):
    """The block drawn in a cell of its own; returns the cell and what was built."""
    cell = layout.create_cell(block.name)
    return cell, build(cell, shape(block, devices), plan(block, devices))


def draw_central(layout, name, arrays):
    """One of the central cells, drawn as its own cell layout draws it."""
    module = {"ota_input_pair": ota_input_pair, "ota_source_array": ota_source_array}[name]
    definition = CELLS[name]
    cell = layout.create_cell(name)
    built = build(cell, arrays[definition.section], Plan(nets=definition.nets, body=definition.body, **module.TRUNKS))
    return cell, built
