"""Schematic geometry and wire routes"""

from dataclasses import dataclass

from howsize.schematic.xschem import SchematicError


def transform(x, y, rotation=0, flip=False):
    """A symbol's local point as placed, xschem's order: flip first, then quarter turns"""
    if flip:
        x = -x
    for _ in range(rotation % 4):
        x, y = -y, x
    return x, y


@dataclass(frozen=True)
class Segment:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x1 != self.x2 and self.y1 != self.y2:
            raise SchematicError(f"wire {self.ends()} is not orthogonal")

    def ends(self):
        return (self.x1, self.y1), (self.x2, self.y2)

    def touches(self, point):
        """Whether a point lies on the segment, its ends included"""
        x, y = point
        return (min(self.x1, self.x2) <= x <= max(self.x1, self.x2)
                and min(self.y1, self.y2) <= y <= max(self.y1, self.y2)
                and (self.x1 == self.x2 == x or self.y1 == self.y2 == y))

    def inside(self, point):
        return self.touches(point) and point not in self.ends()

    @property
    def length(self):
        return abs(self.x2 - self.x1) + abs(self.y2 - self.y1)


def split(segments, points):
    """Cut every segment at the points that lie inside it, so that each junction is a wire end"""
    result = []
    for segment in segments:
        cuts = sorted({point for point in points if segment.inside(point)},
                      key=lambda point: abs(point[0] - segment.x1) + abs(point[1] - segment.y1))
        start = (segment.x1, segment.y1)
        for point in cuts + [(segment.x2, segment.y2)]:
            result.append(Segment(*start, *point))
            start = point
    return result


def resolve(token, grid):
    """A coordinate: a number or a name from the grid"""
    if token in grid:
        return grid[token]
    try:
        return float(token)
    except ValueError:
        raise SchematicError(f"route coordinate {token!r} is neither a number nor a grid name") from None


def route(text, grid, pin_point):
    """The segments of one route.

    A route is a list of waypoints: a pin (INSTANCE.PIN or port:NET), an absolute point
    @X,Y, or x=X / y=Y, which moves along one axis. Two waypoints that differ in both
    coordinates are joined horizontally first, or vertically first when the second starts
    with ^. Coordinates are numbers or names from the grid.
    Returns the segments and the pins named on the way.
    """
    points = []
    pins = []
    for token in text.split():
        vertical = token.startswith("^")
        token = token.lstrip("^")
        if token.startswith(("x=", "y=")):
            if not points:
                raise SchematicError(f"route {text!r} starts with a move, not a point")
            value = resolve(token[2:], grid)
            point = (value, points[-1][1]) if token[0] == "x" else (points[-1][0], value)
        elif token.startswith("@"):
            parts = token[1:].split(",")
            if len(parts) != 2:
                raise SchematicError(f"route point {token!r} is not @X,Y")
            point = (resolve(parts[0], grid), resolve(parts[1], grid))
        else:
            point = pin_point(token)
            pins.append(token)
        if points and point[0] != points[-1][0] and point[1] != points[-1][1]:
            previous = points[-1]
            points.append((previous[0], point[1]) if vertical else (point[0], previous[1]))
        points.append(point)
    if len(points) < 2:
        raise SchematicError(f"route {text!r} needs two points")
    segments = [Segment(*start, *end) for start, end in zip(points, points[1:]) if start != end]
    if not segments:
        raise SchematicError(f"route {text!r} has no length")
    return segments, pins
