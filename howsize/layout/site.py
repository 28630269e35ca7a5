"""Arrays placed in the top cell"""

from dataclasses import dataclass

import klayout.db as db

from howsize.layout.array import Built
from howsize.layout.draw import GRID


@dataclass
class Site:
    """A placed array: what was built in its own cell, its offset in the top cell and whether it is turned over."""
    built: Built
    dx: int = 0
    dy: int = 0
    flipped: bool = False

    @property
    def trans(self):
        return db.Trans(db.Trans.M0, self.dx, self.dy) if self.flipped else db.Trans(self.dx, self.dy)

    @property
    def outer(self):
        return self.built.outer.transformed(self.trans)

    @property
    def centre(self):
        return self.built.centre + self.dx

    def x(self, net, side="left"):
        xs = self.built.trunks[net]
        return (min(xs) if side == "left" else max(xs)) + self.dx

    def low(self, net):
        return min(self._y(y) for y in self.built.spans[net])

    def high(self, net):
        return max(self._y(y) for y in self.built.spans[net])

    def _y(self, y):
        return self.dy - y if self.flipped else self.dy + y

    def straps(self, net):
        """x of the external net's straps, and the y where they leave the ring."""
        box = self.outer
        return [x + self.dx for x in self.built.external[net]], box.bottom if self.flipped else box.top

    def put(self, left=None, right=None, centre=None, bottom=None, top=None):
        box = self.built.outer
        if left is not None:
            self.dx = left - box.left
        if right is not None:
            self.dx = right - box.right
        if centre is not None:
            self.dx = GRID * round((centre - self.built.centre) / GRID)
        if bottom is not None:
            self.dy = bottom + box.top if self.flipped else bottom - box.bottom
        if top is not None:
            self.dy = top + box.bottom if self.flipped else top - box.top
