"""Guard rings"""

import klayout.db as db

from howsize.layout.draw import label, layer, nm

TAP_WIDTH = nm(0.78)
# contact pitch and edge allowance of the kit's tap PCells
CONTACT_PITCH = nm(0.34)
EDGE = nm(0.10)


def _snap_side(length):
    """The next ring side whose tap contacts fall on one grid with its neighbours' at the corners."""
    count = max(1, -(-(length - EDGE) // CONTACT_PITCH))
    return count * CONTACT_PITCH + EDGE


def tap_ring(top, tap, inner, net):
    """A ring of `tap` (ptap1 or ntap1) PCells around the box `inner`; returns the ring's outer box.

    The four sides overlap at the corners, and the sides are sized so that the corner contacts
    of two sides land on the same places instead of closer than the contact space.
    """
    layout = top.layout()
    width = _snap_side(inner.width() + 2 * TAP_WIDTH)
    height = _snap_side(inner.height() + 2 * TAP_WIDTH)
    left = inner.center().x - width // 2
    bottom = inner.center().y - height // 2
    left -= left % 5
    bottom -= bottom % 5
    outer = db.Box(left, bottom, left + width, bottom + height)

    def side(x, y, w, h):
        params = {"w": f"{w / 1000}u", "l": f"{h / 1000}u"}
        cell = layout.create_cell(tap, "SG13_dev", params)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        return cell, db.Trans(x, y)

    pieces = [
        side(outer.left, outer.bottom, width, TAP_WIDTH),
        side(outer.left, outer.top - TAP_WIDTH, width, TAP_WIDTH),
        side(outer.left, outer.bottom, TAP_WIDTH, height),
        side(outer.right - TAP_WIDTH, outer.bottom, TAP_WIDTH, height),
    ]

    # repeat the ring's Metal1 in the top cell, where the port label must lie
    metal = db.Region()
    for cell, trans in pieces:
        metal += db.Region(cell.begin_shapes_rec(layer(layout, "Metal1"))).transformed(trans)
    metal.merge()
    top.shapes(layer(layout, "Metal1")).insert(metal)
    label(top, "Metal1", net, outer.center().x, outer.bottom + TAP_WIDTH // 2)
    return outer
