"""Arrays placed in the top cell"""

import klayout.db as db
import pytest

from howsize.layout.array import Built
from howsize.layout.draw import GRID, nm
from howsize.layout.site import Site

OUTER = db.Box(-nm(1), -nm(2), nm(9), nm(6))
SPAN = (nm(1), nm(4))
DX, DY = nm(100), nm(50)


def built(trunks=(nm(-0.5), nm(8.5))):
    return Built(placed=[], outer=OUTER, centre=nm(4), trunks={"BIAS": list(trunks)}, spans={"BIAS": SPAN},
                 external={"OUT": [nm(2), nm(6)]})


@pytest.mark.parametrize("flipped", [False, True])
def test_span_follows_the_placement(flipped):
    site = Site(built(), DX, DY, flipped)
    low, high = SPAN
    expected = (DY - high, DY - low) if flipped else (DY + low, DY + high)
    print(f"flipped {flipped}: span {SPAN} placed at {site.low('BIAS'), site.high('BIAS')}")
    assert (site.low("BIAS"), site.high("BIAS")) == expected

    # check against the placement klayout itself applies
    placed = db.Box(0, low, 1, high).transformed(site.trans)
    assert (placed.bottom, placed.top) == expected


@pytest.mark.parametrize("flipped", [False, True])
def test_outer_box_by_hand(flipped):
    site = Site(built(), DX, DY, flipped)
    if flipped:
        expected = db.Box(OUTER.left + DX, DY - OUTER.top, OUTER.right + DX, DY - OUTER.bottom)
    else:
        expected = db.Box(OUTER.left + DX, OUTER.bottom + DY, OUTER.right + DX, OUTER.top + DY)
    assert site.outer == expected


@pytest.mark.parametrize("flipped", [False, True])
def test_straps_leave_on_the_far_side(flipped):
    site = Site(built(), DX, DY, flipped)
    xs, y = site.straps("OUT")
    assert xs == [nm(2) + DX, nm(6) + DX]
    assert y == (site.outer.bottom if flipped else site.outer.top)


@pytest.mark.parametrize("flipped", [False, True])
def test_put_by_each_edge(flipped):
    site = Site(built(), flipped=flipped)
    site.put(left=nm(10), bottom=nm(20))
    assert (site.outer.left, site.outer.bottom) == (nm(10), nm(20))
    site.put(right=nm(40), top=nm(70))
    assert (site.outer.right, site.outer.top) == (nm(40), nm(70))


@pytest.mark.parametrize("centre, dx", [(nm(10), nm(6)), (nm(10) + 2, nm(6)), (nm(10) + 3, nm(6) + GRID)])
def test_put_by_centre_stays_on_grid(centre, dx):
    site = Site(built())
    site.put(centre=centre)
    assert site.dx == dx and site.dx % GRID == 0
    assert abs(site.centre - centre) <= GRID // 2


@pytest.mark.parametrize("trunks", [(nm(-0.5), nm(8.5)), (nm(8.5), nm(-0.5))])
def test_trunk_sides_in_either_order(trunks):
    site = Site(built(trunks), DX, DY)
    assert (site.x("BIAS"), site.x("BIAS", "right")) == (nm(-0.5) + DX, nm(8.5) + DX)


def test_unknown_nets_fail():
    site = Site(built())
    with pytest.raises(KeyError):
        site.low("MIR")
    with pytest.raises(KeyError):
        site.straps("MIR")
    with pytest.raises(TypeError):
        Site(Built([], OUTER, 0, {}, {})).straps("OUT")
