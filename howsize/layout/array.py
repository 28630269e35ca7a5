"""Matched transistor arrays"""

from dataclasses import dataclass

import klayout.db as db

from howsize.netlist import patterns
from howsize.layout.draw import (VIA, VIA_END, WIRE, STRAP, label, new_layout, nm, rect, via, via_stack)
from howsize.layout.rings import TAP_WIDTH, tap_ring
from howsize.layout.units import Shape, Unit

TRACK_PITCH = nm(0.6)
TRUNK_PITCH = nm(0.6)
CLEAR = nm(0.45)
UNIT_GAP = nm(0.6)
RING_CLEAR = nm(0.6)
RING_REACH = nm(0.4)
STUB_END = VIA // 2 + VIA_END
# a trunk that meets one track is lengthened to the least Metal4 area (Mn.d)
SHORTEST_TRUNK = nm(0.5)
# GDS properties of each unit instance: its letter (D for a dummy) and, where given, its device
UNIT_PROPERTY = 1
DEVICE_PROPERTY = 2


class ArrayError(ValueError):
    pass


@dataclass
class Plan:
    """Nets of each unit letter, and the trunks beside the array, nearest first.

    `grid` gives the letters row by row inside the dummy ring (bottom row first) where the array's
    own pattern does not. `end_fingers` narrows the dummies at both ends of every row to that many
    fingers.
    """
    nets: dict
    left: list
    right: list
    body: str
    tap: str
    well: bool = False
    grid: list = None
    end_fingers: int = 0
    names: dict = None


@dataclass
class Placed:
    column: int
    row: int
    letter: str
    x: int
    y: int
    unit: Unit = None


@dataclass
class Built:
    """The units, the ring's outer box, the units' centre line, and each net's trunk columns and span."""
    placed: list
    outer: db.Box
    centre: int
    trunks: dict
    spans: dict


def _unique(names):
    return list(dict.fromkeys(names))


def _hline(cell, name, x0, x1, y):
    rect(cell, name, min(x0, x1) - WIRE // 2, y - WIRE // 2, max(x0, x1) + WIRE // 2, y + WIRE // 2)


def _vline(cell, name, x, y0, y1, width=WIRE):
    rect(cell, name, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def shape_of(array):
    return Shape(array.name, array.device, array.width_um, array.length_um, array.fingers)


def draw_cell(cell, arrays, kit, **plan):
    """A new layout whose top cell is `cell`'s matched array; returns the layout, its top cell and the units."""
    layout, top = new_layout(kit, cell.name)
    built = build(top, arrays[cell.section], Plan(nets=cell.nets, body=cell.body, **plan))
    return layout, top, built.placed


def build(top, array, plan):
    """Draw `array` in `top` after `plan`; returns what was built."""
    layout = top.layout()
    inner = plan.grid or patterns.rows_for(array.pattern, array.units, array.rows)
    grid = patterns.with_dummy_ring(inner)
    letters = [letter for letter in plan.nets if any(letter in row for row in inner)]
    unknown = sorted({letter for row in inner for letter in row} - set(letters) - {"D"})
    if unknown:
        raise ArrayError(f"{array.name}: no nets for units {', '.join(unknown)}")

    shape = shape_of(array)
    unit = Unit(layout, shape, dummy=False)
    dummy = Unit(layout, shape, dummy=True)
    end = dummy
    if 0 < plan.end_fingers < shape.fingers:
        end = Unit(layout, shape.narrowed(plan.end_fingers), dummy=True)

    gates = _unique([plan.nets[letter]["G"] for letter in letters])
    sources = _unique([plan.nets[letter]["S"] for letter in letters])
    drains = _unique([plan.nets[letter]["D"] for letter in letters])

    # rows from the bottom: dummy row, then each real row between its own tracks; the gate tracks
    # swap places from row to row, so that each gate runs beside the source track for equal lengths
    columns = len(grid[0])
    column_x, cursor = [], 0
    for column in range(columns):
        cell = end if column in (0, columns - 1) else unit
        column_x.append(cursor - cell.left)
        cursor += cell.width + UNIT_GAP
    origins, tracks = [0], []
    cursor = unit.top
    for row in range(1, len(grid) - 1):
        first = cursor + (CLEAR if row == 1 else TRACK_PITCH)
        below = _unique((gates if row % 2 else gates[::-1]) + sources)
        under = {("below", net): first + index * TRACK_PITCH for index, net in enumerate(reversed(below))}
        origin = max(under.values()) + CLEAR - unit.bottom
        over = {("above", net): origin + unit.top + CLEAR + index * TRACK_PITCH for index, net in enumerate(drains)}
        origins.append(origin)
        tracks.append({**under, **over})
        cursor = max(over.values())
    origins.append(cursor + CLEAR - unit.bottom)

    # units, and the stubs of the real ones down or up to their tracks
    placed = []
    for row, row_letters in enumerate(grid):
        for column, letter in enumerate(row_letters):
            x, y = column_x[column], origins[row]
            cell = unit if letter != "D" else end if column in (0, columns - 1) else dummy
            instance = top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(x, y)))
            instance.set_property(UNIT_PROPERTY, letter)
            if plan.names:
                instance.set_property(DEVICE_PROPERTY, plan.names.get(letter, "dummy"))
            placed.append(Placed(column, row, letter, x, y, cell))
            if letter != "D":
                _stubs(top, unit, plan.nets[letter], tracks[row - 1], gates, sources, drains, x, y)

    # trunks beside the array, mirrored about its centre
    left_edge = column_x[0] + end.left
    right_edge = column_x[-1] + end.right
    real_left = column_x[1] + unit.left
    real_right = column_x[-2] + unit.right
    trunks = {}
    for index, net in enumerate(plan.left):
        trunks.setdefault(net, []).append(left_edge - CLEAR - index * TRUNK_PITCH)
    for index, net in enumerate(plan.right):
        trunks.setdefault(net, []).append(right_edge + CLEAR + index * TRUNK_PITCH)

    for row_tracks in tracks:
        for (_, net), y in row_tracks.items():
            if net not in trunks:
                raise ArrayError(f"{array.name}: net {net} has tracks but no trunk")
            xs = trunks[net]
            low = min(xs) if min(xs) < left_edge else real_left
            high = max(xs) if max(xs) > right_edge else real_right
            _hline(top, "Metal3", low, high, y)
            for x in xs:
                via(top, 3, x, y)

    # the array's extent sets the ring; the body trunks then reach down to it
    extent = db.Box(left_edge, origins[0] + unit.bottom, right_edge, origins[-1] + unit.top)
    for xs in trunks.values():
        extent += db.Box(min(xs) - WIRE, extent.bottom, max(xs) + WIRE, extent.top)
    ring = extent.enlarged(RING_CLEAR, RING_CLEAR)
    outer = tap_ring(top, plan.tap, ring, plan.body)
    ring_y = outer.bottom + TAP_WIDTH // 2
    spans = {}
    for net, xs in trunks.items():
        ys = [y for row_tracks in tracks for (_, name), y in row_tracks.items() if name == net]
        if not ys:
            raise ArrayError(f"{array.name}: trunk {net} meets no track")
        # the gate trunks all span the gate tracks of every row, since those swap places
        if net in gates:
            ys = [y for row_tracks in tracks for (_, name), y in row_tracks.items() if name in gates]
        low = ring_y if net == plan.body else min(ys)
        high = max(max(ys), low + SHORTEST_TRUNK - WIRE)
        spans[net] = (low - WIRE // 2, high + WIRE // 2)
        for x in xs:
            _vline(top, "Metal4", x, *spans[net])
            if net == plan.body:
                via_stack(top, 1, 4, x, ring_y)
        if net != plan.body:
            label(top, "Metal4", net, xs[0], max(ys))

    _tie_dummies(top, placed, grid, outer)
    if plan.well:
        _wells(top, placed, grid, outer)
    return Built(placed, outer, (left_edge + right_edge) // 2, trunks, spans)


def _stubs(top, unit, nets, tracks, gates, sources, drains, x, y):
    gate_end = min(tracks[("below", net)] for net in gates) - STUB_END
    source_end = min(tracks[("below", net)] for net in sources) - STUB_END
    drain_end = max(tracks[("above", net)] for net in drains) + STUB_END

    gate_x = x + unit.gate_x
    _vline(top, "Metal2", gate_x, y + unit.gate_via_top + VIA_END, gate_end, STRAP)
    via(top, 2, gate_x, tracks[("below", nets["G"])])
    for index in unit.sources:
        strip_x = x + unit.strip_x(index)
        _vline(top, "Metal2", strip_x, y + unit.via_top, source_end, STRAP)
        via(top, 2, strip_x, tracks[("below", nets["S"])])
    for index in unit.drains:
        strip_x = x + unit.strip_x(index)
        _vline(top, "Metal2", strip_x, y + unit.via_bottom, drain_end, STRAP)
        via(top, 2, strip_x, tracks[("above", nets["D"])])


def _tie_dummies(top, placed, grid, outer):
    """Join every dummy's Metal1 block to the ring's Metal1, inner ones through the dummies beside them."""
    last_row, last_column = len(grid) - 1, len(grid[0]) - 1
    at = {(item.row, item.column): item for item in placed}
    for item in placed:
        if item.letter != "D":
            continue
        cell = item.unit
        left, right = item.x + cell.left, item.x + cell.right
        bottom, top_edge = item.y + cell.bottom, item.y + cell.strip_top
        if item.row == 0:
            rect(top, "Metal1", left, outer.bottom + RING_REACH, right, bottom + 1)
        elif item.row == last_row:
            rect(top, "Metal1", left, top_edge - 1, right, outer.top - RING_REACH)
        elif item.column == 0:
            rect(top, "Metal1", outer.left + RING_REACH, bottom, left + 1, top_edge)
        elif item.column == last_column:
            rect(top, "Metal1", right - 1, bottom, outer.right - RING_REACH, top_edge)
        else:
            _bridge(top, item, at, last_column)


def _bridge(top, item, at, last_column):
    # reach the nearer end of the row through dummies only
    row, column = item.row, item.column
    for step, stop in sorted([(-1, 0), (1, last_column)], key=lambda pair: abs(pair[1] - column)):
        path = range(column + step, stop + step, step)
        if all(at[(row, index)].letter == "D" for index in path):
            neighbour = at[(row, column + step)]
            xs = sorted([item.x + item.unit.left, item.x + item.unit.right,
                         neighbour.x + neighbour.unit.left, neighbour.x + neighbour.unit.right])
            cell = item.unit
            rect(top, "Metal1", xs[1] - 1, item.y + cell.bottom, xs[2] + 1, item.y + cell.strip_top)
            return
    raise ArrayError(f"the dummy in row {row}, column {column} has no dummy beside it on the way to the ring")


def _wells(top, placed, grid, outer):
    """One pSD area over each row and one NWell over the whole ring."""
    for row in range(len(grid)):
        units = [item for item in placed if item.row == row]
        first, last = units[0], units[-1]
        rect(top, "pSD", first.x + first.unit.implant.left, first.y + first.unit.bottom - nm(0.03),
             last.x + last.unit.implant.right, first.y + first.unit.implant.top)
    well = outer.enlarged(nm(0.31), nm(0.31))
    rect(top, "NWell", well.left, well.bottom, well.right, well.top)
