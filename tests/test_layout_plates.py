"""Shield plates around the output run"""

import klayout.db as db
import pytest

from howsize.layout import shield
from howsize.layout.draw import GRID, LAYERS, STRAP, WIRE, nm
from howsize.layout.shield import GAP, _pieces

START, END = 0, nm(20)
PITCH = nm(0.6)


def boxes(layout, cell, name):
    region = db.Region(cell.shapes(layout.layer(*LAYERS[name]))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def drawn(columns=(), straps=()):
    layout = db.Layout()
    cell = layout.create_cell("run")
    plates = shield.draw(cell, 0, START, END, list(columns), PITCH, list(straps))
    return layout, cell, plates


# plate pieces

@pytest.mark.parametrize("width, kept", [(WIRE, True), (WIRE - GRID, False)])
def test_narrowest_piece(width, kept):
    # a hole leaves `width` at the start, and the same at the end
    holes = [(width, nm(5)), (nm(15), END - width)]
    pieces = _pieces(START, END, holes)
    print(f"pieces {pieces}")
    assert ((START, width) in pieces) == kept
    assert ((END - width, END) in pieces) == kept
    assert (nm(5), nm(15)) in pieces


@pytest.mark.parametrize("holes", [
    [(nm(2), nm(3)), (nm(10), nm(11))],
    [(nm(10), nm(11)), (nm(2), nm(3))],
])
def test_holes_in_either_order(holes):
    assert _pieces(START, END, holes) == [(START, nm(2)), (nm(3), nm(10)), (nm(11), END)]


@pytest.mark.parametrize("holes", [
    [(nm(2), nm(6)), (nm(3), nm(4))],
    [(nm(3), nm(4)), (nm(2), nm(6))],
])
def test_nested_hole_leaves_no_piece_inside(holes):
    assert _pieces(START, END, holes) == [(START, nm(2)), (nm(6), END)]


def test_holes_past_the_ends():
    assert _pieces(START, END, [(-nm(1), nm(1)), (nm(19), nm(21))]) == [(nm(1), nm(19))]
    assert _pieces(START, END, [(-nm(5), -nm(4)), (nm(30), nm(31))]) == [(START, END)]
    assert _pieces(START, END, [(-nm(1), END + nm(1))]) == []


# drawn plates

def test_plates_split_around_the_runs_own_columns_and_straps():
    column, strap = nm(5), nm(12)
    layout, cell, plates = drawn([column], [strap])
    metal2, metal4 = boxes(layout, cell, "Metal2"), boxes(layout, cell, "Metal4")
    print(f"Metal2 {[str(box) for box in metal2]}, Metal4 {[str(box) for box in metal4]}")
    over, under = WIRE // 2 + GAP, STRAP // 2 + GAP
    assert [(box.left, box.right) for box in metal4] == [(START, column - over), (column + over, END)]
    assert [(box.left, box.right) for box in metal2] == [(START, strap - under), (strap + under, END)]
    assert plates == metal2

    # check that the plates cover both grounded lines, each a pitch from the run
    lines = boxes(layout, cell, "Metal3")
    assert sorted(box.center().y for box in lines) == [-PITCH, PITCH]
    assert all(box.bottom == -PITCH - WIRE // 2 and box.top == PITCH + WIRE // 2 for box in metal2 + metal4)


def test_vias_only_on_plates():
    layout, cell, _ = drawn([nm(5)], [nm(12)])
    for via, plate in (("Via2", "Metal2"), ("Via3", "Metal4")):
        plates = db.Region(cell.shapes(layout.layer(*LAYERS[plate])))
        vias = db.Region(cell.shapes(layout.layer(*LAYERS[via])))
        print(f"{via}: {vias.count()} vias")
        assert vias.count() > 0 and (vias - plates).is_empty()
        assert {box.center().y for box in (polygon.bbox() for polygon in vias.each())} == {-PITCH, PITCH}


@pytest.mark.parametrize("width, kept", [(WIRE, True), (WIRE - GRID, False)])
def test_sliver_beside_a_strap_is_left_out(width, kept):
    strap = START + width + GAP + STRAP // 2
    layout, cell, plates = drawn(straps=[strap])
    assert any(box.left == START for box in plates) == kept
    assert len(boxes(layout, cell, "Metal2")) == len(plates)


def test_reversed_run_fails():
    with pytest.raises(ValueError):
        layout = db.Layout()
        shield.draw(layout.create_cell("run"), 0, END, START, [], PITCH)
