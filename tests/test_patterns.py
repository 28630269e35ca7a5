"""Matched-array patterns"""

import math
from dataclasses import dataclass

import klayout.db as db
import pytest

from howsize.ota.circuit import CELLS
from howsize.netlist import patterns
from howsize.layout.array import UNIT_PROPERTY
from howsize.layout.draw import GRID
from howsize.netlist.patterns import PatternError


@dataclass(frozen=True)
class Placed:
    letter: str
    x: int
    y: int
    cell: str
    orientation: tuple


def read_units(path):
    """Every instance that carries a unit letter in the top cell of the GDS at `path`."""
    layout = db.Layout()
    layout.read(str(path))
    units = []
    for instance in layout.top_cell().each_inst():
        letter = instance.property(UNIT_PROPERTY)
        if letter is None:
            continue
        assert not instance.is_regular_array(), f"{path}: unit {letter} is placed as an array"
        centre = instance.bbox().center()
        trans = instance.cplx_trans
        units.append(Placed(letter, centre.x, centre.y, instance.cell.name,
                            (trans.angle, trans.is_mirror(), trans.mag)))
    if not units:
        raise PatternError(f"{path}: no instance carries property {UNIT_PROPERTY}")
    return units


def centroid_offset(units):
    places = [(unit.x, unit.y, unit.letter) for unit in units]
    (ax, ay), (bx, by) = patterns.centroid(places, "A"), patterns.centroid(places, "B")
    return math.hypot(ax - bx, ay - by)


def letter_rows(units):
    rows = {}
    for unit in units:
        rows.setdefault(unit.y, []).append(unit)
    return ["".join(unit.letter for unit in sorted(row, key=lambda unit: unit.x)) for _, row in sorted(rows.items())]


# drawn cells

@pytest.mark.parametrize("name", sorted(CELLS))
def test_centroids_coincide(gds, name):
    offset = centroid_offset(read_units(gds[name]))
    print(f"{name}: A and B centroids {offset:.2f} nm apart")
    assert offset <= GRID


@pytest.mark.parametrize("name", sorted(CELLS))
def test_equal_chirality(gds, name):
    units = [unit for unit in read_units(gds[name]) if unit.letter in "AB"]
    kinds = {(unit.cell, unit.orientation) for unit in units}
    assert len(kinds) == 1, f"{name}: A and B units differ in cell or orientation: {sorted(kinds)}"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_unit_and_dummy_counts(gds, arrays, name):
    array = arrays[CELLS[name].section]
    letters = [unit.letter for unit in read_units(gds[name])]
    assert set(letters) == {"A", "B", "D"}
    assert letters.count("A") == letters.count("B") == array.units
    assert letters.count("D") == patterns.dummy_count(array.units, array.rows)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_rows_follow_pattern(gds, arrays, name):
    array = arrays[CELLS[name].section]
    expected = patterns.with_dummy_ring(patterns.rows_for(array.pattern, array.units, array.rows))
    assert letter_rows(read_units(gds[name])) == expected


# the centroid check itself

def _grid_units(offset_x):
    """ABBA over BAAB at a 1000 nm pitch, with the last B moved by `offset_x`."""
    units = []
    for row, letters in enumerate(["ABBA", "BAAB"]):
        for column, letter in enumerate(letters):
            units.append(Placed(letter, column * 1000, row * 1000, "unit", (0, False, 1)))
    last = units[-1]
    units[-1] = Placed(last.letter, last.x + offset_x, last.y, last.cell, last.orientation)
    return units


def test_centroid_offset_just_inside():
    # one B of four moved by 4 grid steps moves their centroid by exactly one step
    assert centroid_offset(_grid_units(4 * GRID)) == GRID


def test_centroid_offset_just_past():
    assert centroid_offset(_grid_units(4 * GRID + 1)) > GRID


def test_centroid_needs_both_letters():
    with pytest.raises(PatternError, match="no unit is marked B"):
        centroid_offset([Placed("A", 0, 0, "unit", (0, False, 1))])


def test_unmarked_gds_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("TOP")
    child = layout.create_cell("unit")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    path = tmp_path / "unmarked.gds"
    layout.write(str(path))
    with pytest.raises(PatternError, match="no instance carries property"):
        read_units(path)


# pattern generator

def test_abba_rows():
    assert patterns.rows_for("ABBA", 8, 2) == ["ABBAABBA", "BAABBAAB"]


def test_abab_rows():
    assert patterns.rows_for("ABAB", 4, 2) == ["ABAB", "BABA"]


def test_smallest_rows():
    assert patterns.rows_for("ABBA", 2, 1) == ["ABBA"]
    assert patterns.rows_for("ABAB", 2, 2) == ["AB", "BA"]


@pytest.mark.parametrize("pattern", patterns.PATTERNS)
@pytest.mark.parametrize("units", [1, 3, 5, 7])
@pytest.mark.parametrize("rows", [1, 2, 3])
def test_odd_unit_count_fails(pattern, units, rows):
    with pytest.raises(PatternError, match=pattern):
        patterns.rows_for(pattern, units, rows)


@pytest.mark.parametrize("units, rows", [(2, 1), (4, 1), (6, 3), (8, 1)])
def test_abab_odd_rows_fails(units, rows):
    with pytest.raises(PatternError, match="ABAB needs an even number of rows"):
        patterns.rows_for("ABAB", units, rows)


def test_abba_odd_rows_needs_four_per_row():
    assert patterns.rows_for("ABBA", 4, 1) == ["ABBAABBA"]
    with pytest.raises(PatternError, match="multiple of 4"):
        patterns.rows_for("ABBA", 3, 1)


@pytest.mark.parametrize("units, rows", [(0, 2), (8, 0), (-2, 2)])
def test_empty_array_fails(units, rows):
    with pytest.raises(PatternError, match="at least one unit and one row"):
        patterns.rows_for("ABBA", units, rows)


def test_rows_must_share_units():
    with pytest.raises(PatternError, match="can't share 16 units among 3 rows"):
        patterns.rows_for("ABBA", 8, 3)


@pytest.mark.parametrize("pattern", ["ABBB", "", "abba"])
def test_unknown_pattern_fails(pattern):
    with pytest.raises(PatternError, match="unknown pattern"):
        patterns.rows_for(pattern, 8, 2)


def test_dummy_ring():
    assert patterns.with_dummy_ring(["AB", "BA"]) == ["DDDD", "DABD", "DBAD", "DDDD"]
    assert patterns.dummy_count(2, 2) == 12
    assert patterns.dummy_count(8, 2) == 24


def test_end_dummies():
    assert patterns.with_end_dummies(["ABBA", "BAAB"]) == ["DABBAD", "DBAABD"]
    assert patterns.with_end_dummies(["AB"]) == ["DABD"]
