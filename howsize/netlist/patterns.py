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


def with_end_dummies(grid):
    """The grid with a dummy unit at both ends of every row, marked D."""
    return ["D" + row + "D" for row in grid]


def dummy_count(units, rows):
    columns = 2 * units // rows
    return (columns + 2) * (rows + 2) - 2 * units


def centroid(places, label):
    points = [(x, y) for (x, y, name) in places if name == label]
    if not points:
        raise PatternError(f"no unit is marked {label}")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def centred(counts, rows, columns, aspect=1.0):
    """Rows of letters, bottom row first, with each device on pairs of places mirrored through the centre.

    `counts` lists (letter, units) with the device to sit nearest the centre first, such as a mirror's
    diode. A device with an odd count takes the centre place when the grid has one. `aspect` is the
    row pitch over the column pitch. Places left over are dummies (D).
    """
    total = sum(count for _, count in counts)
    if rows < 1 or columns < 1 or rows * columns < total:
        raise PatternError(f"{rows} rows of {columns} can't hold {total} units")
    if any(count < 1 for _, count in counts) or len({letter for letter, _ in counts}) != len(counts):
        raise PatternError(f"every device needs a letter of its own and at least one unit, got {counts}")
    if any(letter == "D" for letter, _ in counts):
        raise PatternError("D marks a dummy and can't name a device")

    # pair the places mirrored through the centre, nearest first
    def distance(place):
        row, column = place
        return (column - (columns - 1) / 2) ** 2 + (aspect * (row - (rows - 1) / 2)) ** 2

    places = sorted(((row, column) for row in range(rows) for column in range(columns)), key=lambda p: (distance(p), p))
    pairs, seen, centre = [], set(), None
    for place in places:
        if place in seen:
            continue
        partner = (rows - 1 - place[0], columns - 1 - place[1])
        seen.update({place, partner})
        if partner == place:
            centre = place
        else:
            pairs.append((place, partner))

    # give the centre to the first device with an odd count
    grid = [["D"] * columns for _ in range(rows)]
    left = dict(counts)
    odd = [letter for letter, count in counts if count % 2]
    if centre is not None and odd:
        grid[centre[0]][centre[1]] = odd[0]
        left[odd[0]] -= 1

    # fill whole pairs first, then place the units left without a partner
    for letter, _ in counts:
        while left[letter] >= 2:
            first, second = pairs.pop(0)
            grid[first[0]][first[1]] = grid[second[0]][second[1]] = letter
            left[letter] -= 2
    spare = [place for pair in pairs for place in pair]
    if centre is not None and grid[centre[0]][centre[1]] == "D":
        spare.insert(0, centre)
    for letter, _ in counts:
        if left[letter]:
            row, column = spare.pop(0)
            grid[row][column] = letter
    return ["".join(row) for row in grid]
