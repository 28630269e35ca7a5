"""Matched-array patterns"""

PATTERNS = ("ABBA", "ABAB")
SWAP = str.maketrans("AB", "BA")


class PatternError(ValueError):
    pass


def rows_for(pattern, units, rows):
    """Unit letters row by row, bottom row first, for `units` devices of each of A and B."""
    if pattern not in PATTERNS:
        raise PatternError(f"unknown pattern {pattern!r}, expected one of {', '.join(PATTERNS)}")
    if units < 1 or rows < 1:
        raise PatternError(f"{pattern} needs at least one unit and one row, got {units} units in {rows} rows")
    total = 2 * units
    if total % rows:
        raise PatternError(f"{pattern} can't share {total} units among {rows} rows")
    per_row = total // rows
    if per_row % 2:
        raise PatternError(f"{pattern} needs an even count in each row, got {per_row} ({units} units in {rows} rows)")

    # a lone row of ABAB, or an odd number of rows, can't share one centroid
    if pattern == "ABAB" and rows % 2:
        raise PatternError(f"ABAB needs an even number of rows, got {rows}")
    if pattern == "ABBA" and rows % 2 and per_row % 4:
        raise PatternError(f"ABBA in an odd number of rows needs a multiple of 4 in each row, got {per_row}")

    first = "".join(pattern[i % 4] for i in range(per_row))
    return [first if row % 2 == 0 else first.translate(SWAP) for row in range(rows)]


def with_dummy_ring(grid):
    """The grid inside a ring of dummy units, marked D."""
    width = len(grid[0]) + 2
    return ["D" * width] + ["D" + row + "D" for row in grid] + ["D" * width]


def dummy_count(units, rows):
    columns = 2 * units // rows
    return (columns + 2) * (rows + 2) - 2 * units


def centroid(places, label):
    points = [(x, y) for (x, y, name) in places if name == label]
    if not points:
        raise PatternError(f"no unit is marked {label}")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
