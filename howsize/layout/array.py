"""Matched transistor arrays"""

from dataclasses import dataclass

import klayout.db as db

from howsize.layout import patterns
from howsize.layout.draw import (VIA, VIA_END, WIRE, STRAP, label, new_layout, nm, rect, via, via_stack)
from howsize.layout.rings import TAP_WIDTH, tap_ring
from howsize.layout.units import Unit

TRACK_PITCH = nm(0.6)
TRUNK_PITCH = nm(0.6)
CLEAR = nm(0.45)
UNIT_GAP = nm(0.6)
RING_CLEAR = nm(0.6)
RING_REACH = nm(0.4)
STUB_END = VIA // 2 + VIA_END
# GDS property of each unit instance that names its device (A, B or D for a dummy)
UNIT_PROPERTY = 1


@dataclass
class Plan:
    """Nets of the A and B units, and the trunks beside the array, nearest first."""
    nets: dict
    left: list
    right: list
    body: str
    tap: str
    well: bool = False


@dataclass
class Placed:
    column: int
    row: int
    letter: str
    x: int
    y: int


def _unique(names):
    return list(dict.fromkeys(names))


def _hline(cell, name, x0, x1, y):
    rect(cell, name, min(x0, x1) - WIRE // 2, y - WIRE // 2, max(x0, x1) + WIRE // 2, y + WIRE // 2)


def _vline(cell, name, x, y0, y1, width=WIRE):
    rect(cell, name, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def draw_cell(cell, arrays, kit, **plan):
    """A new layout whose top cell is `cell`'s matched array; returns the layout, its top cell and the units."""
    layout, top = new_layout(kit, cell.name)
    placed, _ = build(top, arrays[cell.section], Plan(nets=cell.nets, body=cell.body, **plan))
    return layout, top, placed


def build(top, array, plan):
    """Draw `array` in `top` after `plan`; returns the placed units and the ring's outer box."""
    layout = top.layout()
    grid = patterns.with_dummy_ring(patterns.rows_for(array.pattern, array.units, array.rows))
    unit = Unit(layout, array, dummy=False)
    dummy = Unit(layout, array, dummy=True)

    gates = _unique([plan.nets[letter]["G"] for letter in "AB"])
    sources = _unique([plan.nets[letter]["S"] for letter in "AB"])
    drains = _unique([plan.nets[letter]["D"] for letter in "AB"])
    below = gates + sources

    # rows from the bottom: dummy row, then each real row between its own tracks
    columns = len(grid[0])
    step = unit.width + UNIT_GAP
    column_x = [index * step - unit.left for index in range(columns)]
    origins, tracks = [0], []
    cursor = unit.top
    for row in range(1, len(grid) - 1):
        first = cursor + (CLEAR if row == 1 else TRACK_PITCH)
        under = {net: first + index * TRACK_PITCH for index, net in enumerate(reversed(below))}
        origin = max(under.values()) + CLEAR - unit.bottom
        over = {net: origin + unit.top + CLEAR + index * TRACK_PITCH for index, net in enumerate(drains)}
        origins.append(origin)
        tracks.append({**under, **over})
        cursor = max(over.values())
    origins.append(cursor + CLEAR - unit.bottom)

    # units, and the stubs of the real ones down or up to their tracks
    placed = []
    for row, letters in enumerate(grid):
        for column, letter in enumerate(letters):
            x, y = column_x[column], origins[row]
            cell = dummy if letter == "D" else unit
            instance = top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(x, y)))
            instance.set_property(UNIT_PROPERTY, letter)
            placed.append(Placed(column, row, letter, x, y))
            if letter != "D":
                _stubs(top, unit, plan.nets[letter], tracks[row - 1], gates, sources, drains, x, y)

    # trunks beside the array, mirrored about its centre
    left_edge = column_x[0] + unit.left
    right_edge = column_x[-1] + unit.right
    real_left = column_x[1] + unit.left
    real_right = column_x[-2] + unit.right
    trunks = {}
    for index, net in enumerate(plan.left):
        trunks.setdefault(net, []).append(left_edge - CLEAR - index * TRUNK_PITCH)
    for index, net in enumerate(plan.right):
        trunks.setdefault(net, []).append(right_edge + CLEAR + index * TRUNK_PITCH)

    for row_tracks in tracks:
        for net, y in row_tracks.items():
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
    inner = extent.enlarged(RING_CLEAR, RING_CLEAR)
    outer = tap_ring(top, plan.tap, inner, plan.body)
    ring_y = outer.bottom + TAP_WIDTH // 2
    for net, xs in trunks.items():
        ys = [row_tracks[net] for row_tracks in tracks]
        for x in xs:
            if net == plan.body:
                _vline(top, "Metal4", x, ring_y - WIRE // 2, max(ys) + WIRE // 2)
                via_stack(top, 1, 4, x, ring_y)
            else:
                _vline(top, "Metal4", x, min(ys) - WIRE // 2, max(ys) + WIRE // 2)
        if net != plan.body:
            label(top, "Metal4", net, xs[0], max(ys))

    _tie_dummies(top, dummy, placed, grid, outer)
    if plan.well:
        _wells(top, unit, dummy, placed, grid, outer)
    return placed, outer


def _stubs(top, unit, nets, tracks, gates, sources, drains, x, y):
    gate_end = min(tracks[net] for net in gates) - STUB_END
    source_end = min(tracks[net] for net in sources) - STUB_END
    drain_end = max(tracks[net] for net in drains) + STUB_END

    gate_x = x + unit.gate_x
    _vline(top, "Metal2", gate_x, y + unit.gate_via_top + VIA_END, gate_end, STRAP)
    via(top, 2, gate_x, tracks[nets["G"]])
    for index in unit.sources:
        strip_x = x + unit.strip_x(index)
        _vline(top, "Metal2", strip_x, y + unit.via_top, source_end, STRAP)
        via(top, 2, strip_x, tracks[nets["S"]])
    for index in unit.drains:
        strip_x = x + unit.strip_x(index)
        _vline(top, "Metal2", strip_x, y + unit.via_bottom, drain_end, STRAP)
        via(top, 2, strip_x, tracks[nets["D"]])


def _tie_dummies(top, dummy, placed, grid, outer):
    """Join every dummy's Metal1 block to the ring's Metal1."""
    last_row, last_column = len(grid) - 1, len(grid[0]) - 1
    for unit in placed:
        if unit.letter != "D":
            continue
        left, right = unit.x + dummy.left, unit.x + dummy.right
        bottom, top_edge = unit.y + dummy.bottom, unit.y + dummy.strip_top
        if unit.row == 0:
            rect(top, "Metal1", left, outer.bottom + RING_REACH, right, bottom + 1)
        elif unit.row == last_row:
            rect(top, "Metal1", left, top_edge - 1, right, outer.top - RING_REACH)
        elif unit.column == 0:
            rect(top, "Metal1", outer.left + RING_REACH, bottom, left + 1, top_edge)
        elif unit.column == last_column:
            rect(top, "Metal1", right - 1, bottom, outer.right - RING_REACH, top_edge)


def _wells(top, unit, dummy, placed, grid, outer):
    """One pSD area over each row and one NWell over the whole ring."""
    for row in range(len(grid)):
        units = [item for item in placed if item.row == row]
        first, last = units[0], units[-1]
        rect(top, "pSD", first.x + unit.implant.left, first.y + unit.bottom - nm(0.03),
             last.x + unit.implant.right, first.y + unit.implant.top)
    well = outer.enlarged(nm(0.31), nm(0.31))
    rect(top, "NWell", well.left, well.bottom, well.right, well.top)
