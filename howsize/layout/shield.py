"""Shielded output route"""

import klayout.db as db

from howsize.layout.draw import STRAP, VIA, VIA_SPACE, WIRE, nm, rect, via

# the plates keep this far from the run's own columns and straps
GAP = nm(0.3)
VIA_STEP = nm(2.0)


def _pieces(start, end, holes):
    """Spans of a plate from `start` to `end` that keep clear of `holes` (left, right)."""
    pieces, left = [], start
    for hole_left, hole_right in sorted(holes):
        if hole_left > left:
            pieces.append((left, min(hole_left, end)))
        left = max(left, hole_right)
    if left < end:
        pieces.append((left, end))
    return [(low, high) for low, high in pieces if high - low >= WIRE]


def draw(cell, y, start, end, columns, pitch, straps=()):
    """Grounded lines and plates around a horizontal Metal3 run at `y` from `start` to `end`.

    `columns` are the x of the run's own Metal4 columns and `straps` those of its own Metal2 straps,
    which the plates leave room for. Returns the Metal2 plate pieces, for the caller to tie to ground.
    """
    if end - start < WIRE:
        raise ValueError(f"a shielded run from {start} to {end} nm is shorter than a wire is wide")
    low, high = y - pitch - WIRE // 2, y + pitch + WIRE // 2
    for line in (y - pitch, y + pitch):
        rect(cell, "Metal3", start, line - WIRE // 2, end, line + WIRE // 2)

    # split each plate around the run's own columns and straps
    under = _pieces(start, end, [(x - STRAP // 2 - GAP, x + STRAP // 2 + GAP) for x in straps])
    over = _pieces(start, end, [(x - WIRE // 2 - GAP, x + WIRE // 2 + GAP) for x in columns])
    for left, right in under:
        rect(cell, "Metal2", left, low, right, high)
    for left, right in over:
        rect(cell, "Metal4", left, low, right, high)

    # tie the lines to both plates
    pad = VIA // 2 + VIA_SPACE
    for line in (y - pitch, y + pitch):
        for level, pieces in ((2, under), (3, over)):
            for left, right in pieces:
                for x in range(left + pad, right - pad + 1, VIA_STEP):
                    via(cell, level, x, line)
    return [db.Box(left, low, right, high) for left, right in under]
