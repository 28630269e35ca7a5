"""Substrate tie distance (LU.b)"""

import math
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from howsize.layout import routes
from howsize.layout.draw import LAYERS
from howsize.layout.routes import RouteError

# LU.b of the SG13G2 layout rules, in nm
LIMIT = 20_000
# the figure is never under the true farthest distance by more than this, in nm
TOLERANCE = 1.0
# cells are halved at most this many times before the search gives up
DEPTH = 80
# side of the square tiles that sort the tie edges, in nm
TILE = 5_000
# room for rounding when an edge is ruled out, in nm
SLACK = 1.0
# point and edge pairs handled at once, to bound memory
BATCH = 500_000


class LatchupError(ValueError):
    pass


def microns(length):
    return f"{length / 1000:.3f}"


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def place(x, y):
    return f"({microns(x)}, {microns(y)})"


@dataclass
class Latchup:
    """Farthest point of N+ active outside NWell from a substrate tie, in nm; None where there is no N+."""
    path: str
    worst: float | None
    point: tuple
    tie: tuple
    shape: db.Box
    shapes: int
    ties: int
    limit: int = LIMIT

    @property
    def margin(self):
        return None if self.worst is None else self.limit - self.worst

    @property
    def passed(self):
        return self.worst is None or self.worst <= self.limit

    def lines(self):
        if self.worst is None:
            return [f"LU.b {self.path}: no N+ active outside NWell, nothing to measure",
                    f"LU.b pass, limit {microns(self.limit)} um"]
        box = self.shape
        return [
            f"LU.b {self.path}: {count(self.shapes, 'N+ shape')} outside NWell, {count(self.ties, 'substrate tie')}",
            f"farthest N+ point {place(*self.point)} um, in the shape "
            f"{place(box.left, box.bottom)}-{place(box.right, box.top)}",
            f"nearest tie at {place(*self.tie)} um, {microns(self.worst)} um away "
            f"(within {TOLERANCE:g} nm)",
            f"LU.b {'pass' if self.passed else 'MISS'}, limit {microns(self.limit)} um, "
            f"margin {microns(self.margin)} um",
        ]


def regions(path):
    """N+ active outside NWell and substrate ties of the GDS at `path`, flattened."""
    try:
        layout, top = routes.read(path)
    except RouteError as error:
        raise LatchupError(str(error)) from None

    # copy every layer flat, so that shapes inside placed cells count
    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    activ, psd, nwell = flat("Activ"), flat("pSD"), flat("NWell")
    if activ.is_empty():
        raise LatchupError(f"{path}: no Activ on {'/'.join(map(str, LAYERS['Activ']))}")
    outside = activ - nwell
    return outside - psd, outside & psd


def trapezoids(region):
    """Horizontal trapezoids of `region` as rows (y0, y1, left0, right0, left1, right1) and the index of each one's shape."""
    rows, owners = [], []
    for index, polygon in enumerate(region.each()):
        for piece in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in piece.each_point()]
            low = min(y for _, y in points)
            high = max(y for _, y in points)
            bottom = [x for x, y in points if y == low]
            top = [x for x, y in points if y == high]
            if len(bottom) + len(top) != len(points):
                raise LatchupError(f"trapezoid {piece} has a corner between its bottom and top")
            rows.append((low, high, min(bottom), max(bottom), min(top), max(top)))
            owners.append(index)
    return np.array(rows, dtype=float), np.array(owners)


class Ties:
    """Exact distance from points to the nearest tie edge, with the edges sorted into square tiles.

    A point looks only at the edges that can be nearest to some point of its tile. Every
    point of the tile lies within `bound` of some edge, bound being the least over the edges
    of an edge's greatest distance to a tile corner, so an edge whose bounding box lies
    farther than bound from the tile is never the nearest one.
    """

    def __init__(self, region):
        self.edges = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()],
                              dtype=float)
        self.boxes = np.stack([np.minimum(self.edges[:, 0], self.edges[:, 2]), np.minimum(self.edges[:, 1], self.edges[:, 3]),
                               np.maximum(self.edges[:, 0], self.edges[:, 2]), np.maximum(self.edges[:, 1], self.edges[:, 3])],
                              axis=1)
        self.tiles = {}

    def candidates(self, tile):
        """Indices of the edges that can be nearest to a point of `tile`."""
        if tile not in self.tiles:
            left, bottom = tile[0] * TILE, tile[1] * TILE
            box = np.array([[left, bottom], [left + TILE, bottom], [left, bottom + TILE], [left + TILE, bottom + TILE]])
            bound = nearest(box, self.edges)[0].max(axis=0).min()
            dx = np.maximum(0.0, np.maximum(self.boxes[:, 0] - (left + TILE), left - self.boxes[:, 2]))
            dy = np.maximum(0.0, np.maximum(self.boxes[:, 1] - (bottom + TILE), bottom - self.boxes[:, 3]))
            self.tiles[tile] = np.flatnonzero(np.hypot(dx, dy) <= bound + SLACK)
        return self.tiles[tile]

    def distances(self, points):
        """Distance of each point to the nearest tie edge, and the nearest point on that edge."""
        reach = np.empty(len(points))
        foot = np.empty_like(points)

        # group the points by tile
        keys, inverse, counts = np.unique(np.floor(points / TILE).astype(np.int64), axis=0,
                                          return_inverse=True, return_counts=True)
        groups = np.split(np.argsort(inverse.ravel(), kind="stable"), np.cumsum(counts)[:-1])

        for key, members in zip(keys, groups):
            edges = self.edges[self.candidates(tuple(int(value) for value in key))]
            step = max(1, BATCH // len(edges))
            for first in range(0, len(members), step):
                chunk = members[first:first + step]
                gap, closest = nearest(points[chunk], edges)
                which = gap.argmin(axis=1)
                rows = np.arange(len(chunk))
                reach[chunk] = gap[rows, which]
                foot[chunk] = closest[rows, which]
        return reach, foot


def nearest(points, edges):
    """Distance from each point to each edge, shape (points, edges), and the nearest points on the edges."""
    start, direction = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-12)

    # project on each edge, clamped to its ends
    offset = points[:, None, :] - start[None, :, :]
    along = np.clip((offset * direction[None, :, :]).sum(axis=2) / length2[None, :], 0.0, 1.0)
    closest = start[None, :, :] + along[:, :, None] * direction[None, :, :]
    return np.hypot(points[:, None, 0] - closest[:, :, 0], points[:, None, 1] - closest[:, :, 1]), closest


def corners(cells):
    """The four corners of each trapezoid, shape (cells, 4, 2)."""
    low, high, left0, right0, left1, right1 = cells.T
    return np.stack([np.stack([left0, low], axis=1), np.stack([right0, low], axis=1),
                     np.stack([right1, high], axis=1), np.stack([left1, high], axis=1)], axis=1)


def halve(cells):
    """Each trapezoid cut in two across its longer direction."""
    low, high, left0, right0, left1, right1 = cells.T
    middle = (low + high) / 2
    left, right = (left0 + left1) / 2, (right0 + right1) / 2
    across = (high - low) >= np.maximum(right0 - left0, right1 - left1)

    # lower and upper halves
    lower = np.stack([low, middle, left0, right0, left, right], axis=1)
    upper = np.stack([middle, high, left, right, left1, right1], axis=1)

    # left and right halves
    centre0, centre1 = (left0 + right0) / 2, (left1 + right1) / 2
    west = np.stack([low, high, left0, centre0, left1, centre1], axis=1)
    east = np.stack([low, high, centre0, right0, centre1, right1], axis=1)

    first = np.where(across[:, None], lower, west)
    second = np.where(across[:, None], upper, east)
    return np.concatenate([first, second])


def farthest(cells, ties):
    """Greatest tie distance over the trapezoids, its point, its nearest tie point and the trapezoid that holds it.

    The search is a branch and bound, bounded rather than exact. The distance to the ties
    changes by at most 1 nm per nm moved, so no point of a cell lies farther from a tie than
    the distance at the cell's centre plus the centre's distance to its farthest corner. A
    cell is halved while that bound exceeds the farthest distance found so far plus
    TOLERANCE, and dropped otherwise. Every distance counted is taken at a corner or centre
    of a cell, which lies in the N+ region, so the figure never exceeds the true one, and no
    dropped cell held a point more than TOLERANCE beyond it, so the figure is never under the
    true one by more than TOLERANCE. The corners alone would miss the ridge midway between
    two ties, where the farthest point often lies.
    """
    worst, point, tie, source = -math.inf, None, None, None
    owners = np.arange(len(cells))
    for _ in range(DEPTH):
        if not len(cells):
            return worst, point, tie, source

        # distance at the corners and centre of each cell
        vertices = corners(cells)
        centre = vertices.mean(axis=1)
        samples = np.concatenate([vertices, centre[:, None, :]], axis=1)
        reach, feet = ties.distances(samples.reshape(-1, 2))
        reach = reach.reshape(len(cells), 5)
        feet = feet.reshape(len(cells), 5, 2)

        # keep the farthest point found so far
        index = np.unravel_index(reach.argmax(), reach.shape)
        if reach[index] > worst:
            worst = float(reach[index])
            point = tuple(float(value) for value in samples[index])
            tie = tuple(float(value) for value in feet[index])
            source = int(owners[index[0]])

        # drop the cells that cannot hold a farther point
        radius = np.hypot(*(vertices - centre[:, None, :]).transpose(2, 0, 1)).max(axis=1)
        open_ = reach[:, 4] + radius > worst + TOLERANCE
        cells, owners = halve(cells[open_]), np.tile(owners[open_], 2)
    raise LatchupError(f"the farthest point was not bounded within {TOLERANCE:g} nm after {DEPTH} halvings")


def measure(path):
    """The farthest point of N+ active outside NWell from a substrate tie in the GDS at `path`."""
    nplus, ties = regions(path)
    shapes = list(nplus.each())
    if not shapes:
        return Latchup(str(path), None, None, None, None, 0, ties.count())
    if ties.is_empty():
        raise LatchupError(f"{path}: {count(len(shapes), 'N+ shape')} outside NWell and no substrate tie")

    cells, owners = trapezoids(nplus)
    worst, point, tie, source = farthest(cells, Ties(ties))
    return Latchup(str(path), worst, point, tie, shapes[owners[source]].bbox(), len(shapes), ties.count())


def judge(report):
    """Raise LatchupError when `report` is past the limit."""
    if not report.passed:
        raise LatchupError(f"{report.path}: N+ at {place(*report.point)} um lies {microns(report.worst)} um "
                           f"from the nearest substrate tie, past LU.b's {microns(report.limit)} um "
                           f"by {microns(-report.margin)} um")
    return report


def check(path):
    """The LU.b report of the GDS at `path`; raises LatchupError on a miss."""
    return judge(measure(path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m howsize.layout.latchup GDS", file=sys.stderr)
        return 2
    try:
        report = measure(argv[0])
        for line in report.lines():
            print(line)
        judge(report)
    except LatchupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
