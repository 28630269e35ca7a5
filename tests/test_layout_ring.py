"""Guard rings"""

from pathlib import Path

import klayout.db as db
import pytest

from howsize.layout import batch, routes
from howsize.layout.draw import CONT, LAYERS, nm
from howsize.layout.routes import RouteError

ROOT = Path(__file__).resolve().parent.parent
# the kit's least contact space (Cnt.b)
CONTACT_SPACE = nm(0.18)


def draw_case(case, folder):
    """Draw one case of tests/cases/layout_draw.py with the kit's PCells; returns the GDS path."""
    path = Path(folder) / f"{case}.gds"
    result = batch.run(ROOT / "tests" / "cases" / "layout_draw.py",
                       {"root": ROOT, "case": case, "out": path, "kit": "ihp-sg13g2"}, capture=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and path.is_file(), f"case {case} was not drawn"
    return path


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def check_rings(path, count):
    """The closed diffusion rings of the GDS at `path`; fails unless there are `count` and their contacts
    sit on one grid, with corner contacts either on top of each other or a contact space apart."""
    layout, top = routes.read(path)
    diffusion = region(layout, top, "Activ").merged()
    closed = [polygon for polygon in diffusion.each() if polygon.holes() == 1]
    if len(closed) != count or diffusion.count() != count:
        raise RouteError(f"{path}: {len(closed)} closed rings in {diffusion.count()} diffusion areas, expected {count}")

    contacts = region(layout, top, "Cont").merged()
    if contacts.is_empty():
        raise RouteError(f"{path}: the rings have no contacts")
    for polygon in contacts.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != CONT or box.height() != CONT:
            raise RouteError(f"{path}: contacts overlap in part at {box}")
    close = contacts.space_check(CONTACT_SPACE)
    if not close.is_empty():
        raise RouteError(f"{path}: {close.count()} pairs of contacts under {CONTACT_SPACE / 1000} um apart")
    return closed


@pytest.fixture(scope="module")
def rings(tmp_path_factory):
    return draw_case("ring", tmp_path_factory.mktemp("ring"))


def _edit(path, folder, change):
    """A copy of the GDS at `path` with `change` applied to the first tap side of the P ring."""
    layout, top = routes.read(path)
    side = next(instance for instance in top.each_inst() if instance.cell.name.startswith("ptap1"))
    change(side)
    out = Path(folder) / "edited.gds"
    layout.write(str(out))
    return out


def test_rings_close_around_their_box(rings):
    closed = check_rings(rings, 2)
    inner = [db.Box(0, 0, nm(3.1), nm(2.3)), db.Box(nm(10), 0, nm(13.7), nm(1.9))]
    for ring, box in zip(sorted(closed, key=lambda polygon: polygon.bbox().left), inner):
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        print(f"ring {ring.bbox()} around {box}, opening {hole}")
        assert hole.contains(box.p1) and hole.contains(box.p2)


def test_open_ring_fails(rings, tmp_path):
    with pytest.raises(RouteError, match="1 closed rings"):
        check_rings(_edit(rings, tmp_path, lambda side: side.delete()), 2)


def test_corner_off_the_contact_grid_fails(rings, tmp_path):
    def shift(side):
        side.transform(db.Trans(nm(0.1), 0))
    with pytest.raises(RouteError, match="contacts"):
        check_rings(_edit(rings, tmp_path, shift), 2)


def test_missing_case_fails(tmp_path):
    with pytest.raises(RouteError, match="no such file"):
        check_rings(tmp_path / "absent.gds", 2)


def test_garbled_case_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(RouteError, match="not a readable layout"):
        check_rings(path, 2)
