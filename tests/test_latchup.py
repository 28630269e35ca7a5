"""Substrate tie distance"""

import math
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from howsize.layout import latchup
from howsize.layout.draw import LAYERS
from howsize.layout.latchup import LIMIT, LatchupError
from conftest import ROOT, run_howsize

CELLS = ("ota_input_pair", "ota_source_array", "ota")
# the stated bound of the figure, in nm
BOUND = 1.0


def tie(box):
    return [("Activ", box), ("pSD", box)]


def nplus(box):
    return [("Activ", box)]


def draw(folder, name, shapes, placement=None):
    """A GDS of (layer, box, point list or polygon) shapes, placed in a child cell under `placement` when it is given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    holder = top if placement is None else layout.create_cell("CHILD")
    for layer, shape in shapes:
        target = holder.shapes(layout.layer(*LAYERS[layer]))
        if isinstance(shape, db.Polygon):
            target.insert(shape)
        elif isinstance(shape[0], tuple):
            target.insert(db.Polygon([db.Point(*point) for point in shape]))
        else:
            target.insert(db.Box(*shape))
    if placement is not None:
        top.insert(db.CellInstArray(holder.cell_index(), placement))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def near(value, expected):
    """The figure lies at most BOUND under the true distance, never over it."""
    return expected - BOUND <= value <= expected + 1e-6


def shown(report):
    print("\n".join(report.lines()))
    return report


# hand calculations

def test_far_corner_matches_hand_calculation(tmp_path):
    # N+ 2 um right of and 2 um above a 1 um tie, 6 um wide and 8 um tall
    path = draw(tmp_path, "corner", tie((0, 0, 1000, 1000)) + nplus((3000, 3000, 9000, 11000)))
    report = shown(latchup.check(path))
    expected = math.hypot(8000, 10000)
    assert near(report.worst, expected), report.worst
    assert report.point == (9000, 11000)
    assert report.tie == (1000, 1000)
    assert report.margin == pytest.approx(LIMIT - expected, abs=BOUND)
    assert (report.shapes, report.ties) == (1, 1)


def test_ridge_between_two_ties(tmp_path):
    # the farthest points lie on the midline, away from every corner
    shapes = tie((0, 0, 1000, 1000)) + tie((31001, 0, 32001, 1000)) + nplus((2000, 0, 30001, 1000))
    report = shown(latchup.check(draw(tmp_path, "ridge", shapes)))
    assert near(report.worst, 15000.5), report.worst
    assert abs(report.point[0] - 16000.5) <= BOUND


@pytest.mark.parametrize("area", [
    [(1500, 0), (19000, 0), (19000, 1000), (1500, 1000)],
    [(1500, 0), (19000, 0), (18000, 1000), (4000, 1000)],
    [(1500, 0), (19000, 0), (1500, 1000)],
])
def test_ridge_off_the_halving_points(tmp_path, area):
    # the midline at x = 10500.5 lies at no binary fraction of the N+ width
    shapes = tie((0, 0, 1000, 1000)) + tie((20001, 0, 21001, 1000)) + [("Activ", area)]
    report = shown(latchup.check(draw(tmp_path, f"off_ridge_{len(area)}", shapes)))
    assert near(report.worst, 9500.5), report.worst
    assert abs(report.point[0] - 10500.5) <= BOUND


def test_partly_covered_activ(tmp_path):
    # pSD over the right part makes it a tie, NWell over the far end drops it
    shapes = [("Activ", (2000, 0, 60000, 1000)), ("pSD", (10000, -500, 12000, 1500)),
              ("NWell", (40000, -1000, 61000, 2000))] + tie((0, 0, 1000, 1000))
    report = shown(latchup.measure(draw(tmp_path, "covered", shapes)))
    assert near(report.worst, 28000), report.worst
    assert report.point[0] == 40000
    assert report.tie[0] == 12000
    assert report.shapes == 2


def test_tie_inside_a_hole(tmp_path):
    # an N+ ring around a tie: the outer corners are farthest
    ring = db.Polygon(db.Box(0, 0, 10000, 10000))
    ring.insert_hole(db.Box(4000, 4000, 6000, 6000))
    report = shown(latchup.check(draw(tmp_path, "hole", [("Activ", ring)] + tie((4500, 4500, 5500, 5500)))))
    assert near(report.worst, math.hypot(4500, 4500)), report.worst
    assert report.point in {(0, 0), (0, 10000), (10000, 10000), (10000, 0)}


def test_slanted_edge(tmp_path):
    # along the slanted edge the distance is convex, so a far corner of the triangle holds the worst
    triangle = [(2000, 0), (12000, 0), (2000, 10000)]
    report = shown(latchup.check(draw(tmp_path, "slant", [("Activ", triangle)] + tie((0, -1000, 1000, 0)))))
    expected = max(math.hypot(11000, 0), math.hypot(1000, 10000))
    assert near(report.worst, expected), report.worst


# limit, 5 nm either side

@pytest.mark.parametrize("far, passes", [(19_995, True), (20_000, True), (20_005, False)])
def test_straight_distance_at_the_limit(tmp_path, far, passes):
    shapes = tie((0, 0, 1000, 10000)) + nplus((2000, 2000, 1000 + far, 8000))
    path = draw(tmp_path, f"straight_{far}", shapes)
    report = shown(latchup.measure(path))
    assert near(report.worst, far)
    assert report.passed is passes
    if passes:
        latchup.check(path)
    else:
        with pytest.raises(LatchupError, match="past LU.b's 20.000 um by 0.005 um"):
            latchup.check(path)


@pytest.mark.parametrize("rise, passes", [(15_995, True), (16_000, True), (16_005, False)])
def test_diagonal_distance_at_the_limit(tmp_path, rise, passes):
    # 12 um by 16 um from the tie's corner is exactly 20 um
    shapes = tie((0, 0, 1000, 1000)) + nplus((3000, 3000, 13000, 1000 + rise))
    path = draw(tmp_path, f"diagonal_{rise}", shapes)
    report = shown(latchup.measure(path))
    assert near(report.worst, math.hypot(12000, rise)), report.worst
    assert report.passed is passes
    if not passes:
        with pytest.raises(LatchupError, match="past LU.b"):
            latchup.check(path)


# the worse of two areas

@pytest.mark.parametrize("left, right", [(5000, 8000), (8000, 5000)])
def test_worse_area_is_named(tmp_path, left, right):
    west = (-left, 0, -2000, 1000)
    east = (3000, 0, 1000 + right, 1000)
    report = shown(latchup.check(draw(tmp_path, f"two_{left}_{right}", tie((0, 0, 1000, 1000)) + nplus(west) + nplus(east))))
    worse = west if left > right else east
    assert near(report.worst, max(left, right))
    assert report.shape == db.Box(*worse)
    assert f"in the shape ({worse[0] / 1000:.3f}" in "\n".join(report.lines())


# hierarchy

def test_shapes_in_a_turned_subcell_count(tmp_path):
    shapes = tie((0, 0, 1000, 1000)) + nplus((3000, 3000, 9000, 11000))
    report = shown(latchup.check(draw(tmp_path, "nested", shapes, db.Trans(db.Trans.R90, 50_000, 7_000))))
    assert near(report.worst, math.hypot(8000, 10000))
    assert report.point == (50_000 - 11000, 7_000 + 9000)


# what is not N+ or not a tie

def test_nplus_inside_nwell_is_ignored(tmp_path):
    shapes = tie((0, 0, 1000, 1000)) + nplus((2000, 0, 4000, 1000)) + nplus((100_000, 0, 120_000, 1000))
    shapes.append(("NWell", (99_000, -1000, 121_000, 2000)))
    report = shown(latchup.check(draw(tmp_path, "nwell", shapes)))
    assert near(report.worst, 3000)
    assert report.shapes == 1


def test_no_tie_fails(tmp_path):
    with pytest.raises(LatchupError, match="no substrate tie"):
        latchup.check(draw(tmp_path, "untied", nplus((0, 0, 1000, 1000))))


def test_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = nplus((0, 0, 1000, 1000)) + tie((2000, 0, 3000, 1000)) + [("NWell", (1500, -500, 3500, 1500))]
    with pytest.raises(LatchupError, match="no substrate tie"):
        latchup.check(draw(tmp_path, "tie_in_nwell", shapes))


def test_layout_without_nplus_has_nothing_to_measure(tmp_path):
    shapes = tie((0, 0, 1000, 1000)) + [("Activ", (5000, 0, 6000, 1000)), ("pSD", (5000, 0, 6000, 1000)),
                                        ("NWell", (4000, -1000, 7000, 2000))]
    report = shown(latchup.check(draw(tmp_path, "pmos_only", shapes)))
    assert (report.worst, report.margin, report.shapes) == (None, None, 0)
    assert "nothing to measure" in report.lines()[0]


def test_layout_without_activ_fails(tmp_path):
    with pytest.raises(LatchupError, match="no Activ"):
        latchup.check(draw(tmp_path, "empty", [("NWell", (0, 0, 1000, 1000))]))


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(LatchupError, match="no such file"):
        latchup.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("Activ pSD NWell\n")
    with pytest.raises(LatchupError, match="not a readable layout"):
        latchup.check(garbled)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(LatchupError):
        latchup.check(empty)
    assert issubclass(LatchupError, ValueError)


def test_command_line(tmp_path, capsys):
    inside = draw(tmp_path, "inside", tie((0, 0, 1000, 10000)) + nplus((2000, 2000, 21000, 8000)))
    past = draw(tmp_path, "past", tie((0, 0, 1000, 10000)) + nplus((2000, 2000, 21005, 8000)))
    assert latchup.main([str(inside)]) == 0
    assert "LU.b pass, limit 20.000 um, margin 0.000 um" in capsys.readouterr().out
    assert latchup.main([str(past)]) == 1
    printed = capsys.readouterr()
    assert "LU.b MISS" in printed.out and "past LU.b" in printed.err
    assert latchup.main([str(tmp_path / "absent.gds")]) == 1
    assert latchup.main([]) == 2
    assert latchup.main([str(inside), str(past)]) == 2


# tiles against every edge

def test_tiles_keep_the_nearest_edge(tmp_path):
    shapes = [tie((i * 3000, j * 7000, i * 3000 + 500, j * 7000 + 400)) for i in range(12) for j in range(6)]
    shapes = [shape for group in shapes for shape in group]
    shapes += [("Activ", [(40000, 0), (52000, 9000), (40000, 9000)]), ("pSD", (39000, -1000, 53000, 10000))]
    _, region = latchup.regions(draw(tmp_path, "tiles", shapes + nplus((-30000, -30000, -29000, -29000))))
    ties = latchup.Ties(region)
    points = np.random.default_rng(14).uniform(-30000, 80000, size=(4000, 2))
    reach, _ = ties.distances(points)
    every = latchup.nearest(points, ties.edges)[0].min(axis=1)
    print(f"{len(ties.edges)} edges, {len(ties.tiles)} tiles, largest difference {abs(reach - every).max():.3g} nm")
    assert np.allclose(reach, every, rtol=0, atol=1e-6)
    assert max(len(kept) for kept in ties.tiles.values()) < len(ties.edges)


# independent check by Minkowski sums

def uncovered(path, radius, sides=512):
    """N+ left outside the ties grown by a polygon inscribed in a circle of `radius` nm."""
    nplus_, ties = latchup.regions(path)
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / sides)),
                                round(radius * math.sin(2 * math.pi * step / sides))) for step in range(sides)])
    return nplus_ - ties.minkowski_sum(disk)


def agrees_with_minkowski(path, worst):
    """Every N+ point lies within worst + BOUND of a tie, and some point lies farther than worst minus a few nm."""
    slack = 5
    grown = (worst + BOUND + slack) / math.cos(math.pi / 512)
    assert uncovered(path, grown).is_empty(), f"N+ lies farther than {grown:.1f} nm from a tie"
    assert not uncovered(path, worst - slack).is_empty(), f"no N+ lies farther than {worst - slack:.1f} nm"


MIXED = (tie((0, 0, 1000, 1000)) + tie((20000, 15000, 21000, 25000))
         + nplus((2000, 0, 15000, 1200)) + nplus((3000, 6000, 9000, 22000))
         + [("Activ", [(24000, 0), (30000, 0), (24000, 9000)])])
# four ties round a square: the point (7.125, 6) um inside it is 7.731 um from three of them
ROUND = (tie((-600, -600, 0, 0)) + tie((12000, -500, 12500, 0)) + tie((12000, 12000, 12400, 12400))
         + tie((-300, 9000, 0, 9300)) + nplus((0, 0, 12000, 12000)))


@pytest.mark.parametrize("name, shapes", [("mixed", MIXED), ("round", ROUND)])
def test_minkowski_agrees(tmp_path, name, shapes):
    path = draw(tmp_path, name, shapes)
    report = shown(latchup.check(path))
    agrees_with_minkowski(path, report.worst)


def test_farthest_point_inside_the_area(tmp_path):
    report = shown(latchup.check(draw(tmp_path, "round", ROUND)))
    assert near(report.worst, math.hypot(7125, 3000)), report.worst
    assert math.dist(report.point, (7125, 6000)) < 10


# the drawn OTA

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The OTA and its two central cells: build/gds when `make gds` has drawn them, else drawn here."""
    built = {cell: ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS}
    if all(path.is_file() for path in built.values()):
        print(f"reading {ROOT / 'build' / 'gds'}")
        return built
    folder = tmp_path_factory.mktemp("latchup_gds")
    print(f"drawing into {folder}")
    result = run_howsize("layout", *CELLS, "--out", folder)
    assert result.returncode == 0, f"howsize layout failed:\n{result.stdout}{result.stderr}"
    return {cell: folder / f"{cell}.gds" for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cells(drawn, cell):
    report = shown(latchup.check(drawn[cell]))
    if report.worst is None:
        # the source array holds PMOS only, in NWell
        assert cell == "ota_source_array"
        return
    assert 0 < report.worst <= LIMIT
    agrees_with_minkowski(drawn[cell], report.worst)
