"""Via stacks"""

import klayout.db as db
import pytest

from howsize.layout import routes
from howsize.layout.draw import LAYERS, METALS, VIA, VIAS, nm
from howsize.layout.routes import RouteError
from test_layout_ring import draw_case, region

# the kit's least areas in nm2 (M1.d, Mn.d) and via end enclosure (V1.c1, Vn.c1)
LEAST_AREA = {"Metal1": 90_000, "Metal2": 144_000, "Metal3": 144_000, "Metal4": 144_000}
ENCLOSURE = nm(0.05)


def check_stack(path):
    """The landing area on each metal of the one via stack in the GDS at `path`; fails unless every level
    from Via1 to Via3 has exactly one via, all on one centre, and each landing meets the least area."""
    layout, top = routes.read(path)
    vias = {}
    for name in VIAS:
        shapes = region(layout, top, name).merged()
        if shapes.count() != 1:
            raise RouteError(f"{path}: {shapes.count()} vias on {name}, expected one")
        box = shapes.bbox()
        if box.width() != VIA or box.height() != VIA:
            raise RouteError(f"{path}: the via on {name} is {box.width()} by {box.height()} nm")
        vias[name] = box
    if len({box.center() for box in vias.values()}) != 1:
        raise RouteError(f"{path}: the vias are not stacked: {sorted(str(box) for box in vias.values())}")

    areas = {}
    for index, metal in enumerate(METALS):
        landing = region(layout, top, metal).merged()
        if landing.count() != 1:
            raise RouteError(f"{path}: {landing.count()} landings on {metal}, expected one")
        areas[metal] = landing.area()
        if areas[metal] < LEAST_AREA[metal]:
            raise RouteError(f"{path}: the {metal} landing has {areas[metal]} nm2, under {LEAST_AREA[metal]}")
        for name in VIAS[max(index - 1, 0):index + 1]:
            if not vias[name].enlarged(ENCLOSURE, ENCLOSURE).inside(landing.bbox()):
                raise RouteError(f"{path}: the {metal} landing encloses {name} by less than {ENCLOSURE} nm")
    return areas


@pytest.fixture(scope="module")
def stack(tmp_path_factory):
    return draw_case("stack", tmp_path_factory.mktemp("stack"))


def _edited(path, folder, change):
    layout, top = routes.read(path)
    change(layout, top)
    out = folder / "edited.gds"
    layout.write(str(out))
    return out


def test_one_via_per_level_on_landings_of_least_area(stack):
    areas = check_stack(stack)
    print({metal: area / 1e6 for metal, area in areas.items()})
    assert list(areas) == list(METALS)


def test_second_via_fails(stack, tmp_path):
    def add(layout, top):
        top.shapes(layout.layer(*LAYERS["Via2"])).insert(db.Box(nm(1), 0, nm(1) + VIA, VIA))
    with pytest.raises(RouteError, match="2 vias on Via2"):
        check_stack(_edited(stack, tmp_path, add))


def test_small_landing_fails(stack, tmp_path):
    def shrink(layout, top):
        shapes = top.shapes(layout.layer(*LAYERS["Metal4"]))
        shapes.clear()
        shapes.insert(db.Box(-nm(0.145), -nm(0.145), nm(0.145), nm(0.145)))
    with pytest.raises(RouteError, match="Metal4 landing has 84100 nm2"):
        check_stack(_edited(stack, tmp_path, shrink))


def test_missing_stack_fails(tmp_path):
    with pytest.raises(RouteError, match="no such file"):
        check_stack(tmp_path / "absent.gds")


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(RouteError, match="0 vias on Via1"):
        check_stack(path)
