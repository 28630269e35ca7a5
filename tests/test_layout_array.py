"""Arrays of several devices"""

import math

import klayout.db as db
import pytest

from howsize.layout import routes
from howsize.netlist import patterns
from howsize.layout.array import DEVICE_PROPERTY, UNIT_PROPERTY
from howsize.layout.draw import GRID, LAYERS
from howsize.netlist.patterns import PatternError
from howsize.layout.routes import RouteError
from test_layout_ring import draw_case

COUNTS = {"MD": 3, "MB": 2, "MC": 2}
# the case's diode, its ring of dummies and the two leftover places of a 3 by 3 grid
DIODE = "MD"
DUMMIES = 5 * 5 - 9 + 2


def read_units(path):
    """(device, centre x, centre y, instance) of every unit instance in the top cell of the GDS at `path`."""
    layout, top = routes.read(path)
    units = []
    for instance in top.each_inst():
        letter = instance.property(UNIT_PROPERTY)
        if letter is None:
            continue
        device = instance.property(DEVICE_PROPERTY)
        if device is None:
            raise RouteError(f"{path}: unit {letter} names no device")
        centre = instance.bbox().center()
        units.append((device, centre.x, centre.y, instance))
    if not units:
        raise RouteError(f"{path}: no instance carries property {UNIT_PROPERTY}")
    return layout, top, units


def dummy_nets(path):
    """The label of the net that each dummy's Metal1 block sits on."""
    layout, top, units = read_units(path)
    dummies = [(instance.bbox().center(), instance) for device, _, _, instance in units if device == "dummy"]
    top.flatten(-1, True)
    extractor, layers = routes.extract(layout, top)
    nets = []
    for centre, _ in dummies:
        net = extractor.probe_net(layers["Metal1"], db.Point(centre.x, centre.y))
        nets.append(net.name if net is not None else None)
    return nets


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    return draw_case("array", tmp_path_factory.mktemp("array"))


def test_units_and_dummies(array):
    _, _, units = read_units(array)
    found = {}
    for device, _, _, _ in units:
        found[device] = found.get(device, 0) + 1
    print(f"units drawn: {found}")
    assert found == {**COUNTS, "dummy": DUMMIES}


def test_diode_in_the_middle(array):
    _, _, units = read_units(array)
    real = [unit for unit in units if unit[0] != "dummy"]
    xs, ys = [unit[1] for unit in real], [unit[2] for unit in real]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    nearest = min(real, key=lambda unit: math.hypot(unit[1] - centre[0], unit[2] - centre[1]))
    print(f"array centre {centre}, nearest unit {nearest[0]} at {nearest[1:3]}")
    assert nearest[0] == DIODE
    assert math.hypot(nearest[1] - centre[0], nearest[2] - centre[1]) <= GRID

    # check that every device shares the centroid
    for device in COUNTS:
        places = [(x, y, name) for name, x, y, _ in real]
        x, y = patterns.centroid(places, device)
        assert math.hypot(x - centre[0], y - centre[1]) <= GRID, device


def test_every_dummy_on_the_body(array):
    nets = dummy_nets(array)
    print(f"{len(nets)} dummies on {sorted(set(map(str, nets)))}")
    assert len(nets) == DUMMIES
    assert set(nets) == {"VSS"}


def test_unlabelled_ring_leaves_dummies_unnamed(array, tmp_path):
    # Remove the ring's label. The dummies' net is then unnamed, so the check can't pass by default.
    layout, top = routes.read(array)
    top.shapes(layout.layer(LAYERS["Metal1"][0], 25)).clear()
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    assert "VSS" not in dummy_nets(path)


def test_unmarked_case_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP")
    path = tmp_path / "unmarked.gds"
    layout.write(str(path))
    with pytest.raises(RouteError, match="no instance carries property"):
        read_units(path)


def test_missing_case_fails(tmp_path):
    with pytest.raises(RouteError, match="no such file"):
        read_units(tmp_path / "absent.gds")


# the placement itself

@pytest.mark.parametrize("counts, rows, columns, middle", [
    ([("A", 3), ("B", 2), ("C", 2)], 3, 3, "A"),
    ([("A", 4), ("B", 4), ("C", 4), ("E", 1)], 2, 7, "A"),
    ([("A", 4), ("B", 1)], 2, 3, "A"),
])
def test_centred_places_the_first_device_in_the_middle(counts, rows, columns, middle):
    grid = patterns.centred(counts, rows, columns)
    print("\n".join(reversed(grid)))
    places = [(column, row, letter) for row, letters in enumerate(grid) for column, letter in enumerate(letters)]
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    nearest = min((place for place in places if place[2] != "D"),
                  key=lambda place: math.hypot(place[0] - centre[0], place[1] - centre[1]))
    assert nearest[2] == middle
    assert all(sum(letter == name for *_, letter in places) == count for name, count in counts)

    # check the centroid of every device that can keep it
    for name, count in counts:
        if count % 2 == 0 or name == middle:
            assert patterns.centroid(places, name) == pytest.approx(centre), name


@pytest.mark.parametrize("counts, rows, columns, message", [
    ([("A", 5), ("B", 5)], 3, 3, "can't hold"),
    ([("A", 1), ("D", 1)], 1, 3, "D marks a dummy"),
    ([("A", 1), ("A", 1)], 1, 3, "letter of its own"),
    ([("A", 0)], 1, 1, "at least one unit"),
])
def test_centred_refuses_bad_counts(counts, rows, columns, message):
    with pytest.raises(PatternError, match=message):
        patterns.centred(counts, rows, columns)
