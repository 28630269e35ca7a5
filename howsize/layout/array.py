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

    `grid` gives the letters row by row (bottom row first) where the array's own pattern does not.
    `dummies` is "ring" for a full ring of dummy units or "ends" for one at both ends of every row.
    The dummies at the ends of the rows have `end_fingers` fingers. The drains of `external` nets
    get no track: their straps run up out of the ring, for the caller to join.
    """
    nets: dict
    left: list
    right: list
    body: str
    tap: str
    well: bool = False
    grid: list = None
    end_fingers: int = 1
    names: dict = None
    dummies: str = "ring"
    external: tuple = ()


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
    """The units, the ring's outer box, the units' centre line, and each net's trunk columns and span.

    `external` holds the x of every strap of each external net; the straps end at the ring's top.
    """
    placed: list
    outer: db.Box
    centre: int
    trunks: dict
    spans: dict
    external: dict = None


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


def _grid(array, plan):
    inner = plan.grid or patterns.rows_for(array.pattern, array.units, array.rows)
    if plan.dummies == "ring":
        return inner, patterns.with_dummy_ring(inner)
    if plan.dummies == "ends":
        return inner, patterns.with_end_dummies(inner)
    raise ArrayError(f"{array.name}: dummies must be ring or ends, got {plan.dummies!r}")


def _rows(grid, unit, gates, sources, drains):
    """Origin and tracks of every row from the bottom.

    Each real row lies between its own tracks, and the gate tracks swap places from row to row, so
    that each gate runs beside the source track for equal lengths.
    """
    origins, tracks = [], []
    cursor = None
    for row, letters in enumerate(grid):
        if set(letters) == {"D"}:
            origins.append(0 if cursor is None else cursor + CLEAR - unit.bottom)
            tracks.append({})
            cursor = origins[-1] + unit.top
            continue
        first = 0 if cursor is None else cursor + (CLEAR if not tracks[-1] else TRACK_PITCH)
        below = _unique((gates if row % 2 else gates[::-1]) + sources)
        under = {("below", net): first + index * TRACK_PITCH for index, net in enumerate(reversed(below))}
        origin = max(under.values()) + CLEAR - unit.bottom
        over = {("above", net): origin + unit.top + CLEAR + index * TRACK_PITCH for index, net in enumerate(drains)}
        origins.append(origin)
        tracks.append({**under, **over})
        cursor = max(over.values()) if over else origin + unit.top
    return origins, tracks


def _strip_net(letter, side, cell, plan):
    """The net of a unit's first or last strip: a dummy's are all on the body."""
    if letter == "D":
        return plan.body
    if side == "first" or len(cell.strips) % 2:
        return plan.nets[letter]["S"]
    return plan.nets[letter]["D"]


def _shares(left, right, before, plan):
    """Whether two neighbouring units can share the strip between them."""
    return _strip_net(left, "last", before, plan) == _strip_net(right, "first", before, plan)


def build(top, array, plan):
    """Draw `array` in `top` after `plan`; returns what was built."""
    layout = top.layout()
    inner, grid = _grid(array, plan)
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
    drains = [net for net in _unique([plan.nets[letter]["D"] for letter in letters]) if net not in plan.external]
    external = {net: [] for net in plan.external}

    # external straps leave through the top, so their units must sit in the top real row
    real_rows = [row for row, letters_in_row in enumerate(grid) if set(letters_in_row) != {"D"}]
    for net in plan.external:
        rows = {row for row in real_rows for letter in grid[row] if letter != "D" and plan.nets[letter]["D"] == net}
        if rows - {real_rows[-1]} or grid[-1] != grid[real_rows[-1]]:
            raise ArrayError(f"{array.name}: the external net {net} must drain only units of the top row")

    # Abut neighbouring columns on a shared strip where every row allows it, and where the mirrored
    # pair of columns does too, so that both ends of the array see the same neighbours. Only an array
    # whose units share one source shares strips, so that partner devices keep equal diffusions.
    columns = len(grid[0])
    cells = [end if column in (0, columns - 1) else unit for column in range(columns)]
    shared = [len(sources) == 1 and all(_shares(row[column - 1], row[column], cells[column - 1], plan) for row in grid)
              for column in range(1, columns)]
    shared = [first and second for first, second in zip(shared, reversed(shared))]
    column_x = [-cells[0].left]
    for column in range(1, columns):
        before, cell = cells[column - 1], cells[column]
        if shared[column - 1]:
            column_x.append(column_x[-1] + before.strip_x(len(before.strips) - 1) - cell.strip_x(0))
        else:
            column_x.append(column_x[-1] + before.right + UNIT_GAP - cell.left)
    origins, tracks = _rows(grid, unit, gates, sources, drains)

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
                _stubs(top, unit, plan.nets[letter], tracks[row], gates, sources, drains, x, y, external)

    # drop the unit cells that no place took, with their devices
    used = {item.unit.cell.cell_index() for item in placed}
    for spare in {unit, dummy, end}:
        if spare.cell.cell_index() not in used:
            layout.prune_cell(spare.cell.cell_index(), -1)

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

    # the units and tracks set the ring; the body trunks then reach down to it
    ys = [y for row_tracks in tracks for y in row_tracks.values()]
    extent = db.Box(left_edge, min([origins[0] + unit.bottom] + [y - WIRE for y in ys]),
                    right_edge, max([origins[-1] + unit.top] + [y + WIRE for y in ys]))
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

    # carry the external straps out through the ring's top
    for net, straps in external.items():
        for x, bottom in straps:
            _vline(top, "Metal2", x, bottom, outer.top, STRAP)
    _tie_dummies(top, placed, grid, outer)
    if plan.well:
        _wells(top, placed, grid, outer)
    return Built(placed, outer, (left_edge + right_edge) // 2, trunks, spans,
                 {net: sorted(x for x, _ in straps) for net, straps in external.items()})


def _stubs(top, unit, nets, tracks, gates, sources, drains, x, y, external):
    gate_end = min(tracks[("below", net)] for net in gates) - STUB_END
    source_end = min(tracks[("below", net)] for net in sources) - STUB_END

    gate_x = x + unit.gate_x
    _vline(top, "Metal2", gate_x, y + unit.gate_via_top + VIA_END, gate_end, STRAP)
    via(top, 2, gate_x, tracks[("below", nets["G"])])
    for index in unit.sources:
        strip_x = x + unit.strip_x(index)
        _vline(top, "Metal2", strip_x, y + unit.via_top, source_end, STRAP)
        via(top, 2, strip_x, tracks[("below", nets["S"])])
    for index in unit.drains:
        strip_x = x + unit.strip_x(index)
        if nets["D"] in external:
            external[nets["D"]].append((strip_x, y + unit.via_bottom))
            continue
        drain_end = max(tracks[("above", net)] for net in drains) + STUB_END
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
        dummy_row = set(grid[item.row]) == {"D"}
        if dummy_row and item.row == 0:
            rect(top, "Metal1", left, outer.bottom + RING_REACH, right, bottom + 1)
        elif dummy_row and item.row == last_row:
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
