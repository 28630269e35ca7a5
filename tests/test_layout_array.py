"""Arrays of several devices"""

import dataclasses
import math
from dataclasses import dataclass

import klayout.db as db
import pytest

from howsize.layout import array as array_module
from howsize.layout import batch, blocks, routes
from howsize.netlist import patterns
from howsize.layout.array import DEVICE_PROPERTY, UNIT_GAP, UNIT_PROPERTY, ArrayError, Plan, build
from howsize.layout.draw import GRID, LAYERS, STRAP, TEXT_TYPE, nm
from howsize.netlist.patterns import PatternError
from howsize.layout.routes import RouteError
from howsize.layout.units import Shape
from howsize.ota.circuit import Device
from test_layout_ring import ROOT, draw_case, region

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


# compact arrays drawn with end dummies

def units_by_row(path):
    """The layout and every unit instance of the GDS at `path`, row by row from the bottom, left to right.

    The instances live only as long as the returned layout does, so a caller must keep it.
    """
    layout, top = routes.read(path)
    rows = {}
    for instance in top.each_inst():
        if instance.property(UNIT_PROPERTY) is not None:
            rows.setdefault(instance.trans.disp.y, []).append(instance)
    return layout, top, [sorted(row, key=lambda instance: instance.trans.disp.x) for _, row in sorted(rows.items())]


def device_boxes(layout, instance, name):
    """Boxes on layer `name` of the kit device inside a unit instance, in top-cell coordinates, left first."""
    [child] = [layout.cell(index) for index in instance.cell.each_child_cell()]
    region = db.Region(child.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    boxes = [polygon.bbox().transformed(instance.trans) for polygon in region.each()]
    return sorted(boxes, key=lambda box: box.left)


def strip_centres(layout, instance):
    return [box.center().x for box in device_boxes(layout, instance, "Metal1")]


def activ(layout, instance):
    [box] = device_boxes(layout, instance, "Activ")
    return box


def neighbours(rows):
    return [(left, right) for row in rows for left, right in zip(row, row[1:])]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compact")
    return {case: draw_case(case, folder) for case in ("ends", "shared", "two_sources", "one_sided", "external")}


def test_end_dummies_close_every_row(drawn):
    _layout, _, rows = units_by_row(drawn["ends"])
    letters = ["".join(instance.property(UNIT_PROPERTY) for instance in row) for row in rows]
    print(f"rows from the bottom: {letters}")
    assert letters == patterns.with_end_dummies(["AB", "BA"]) == ["DABD", "DBAD"]


def test_end_dummies_have_one_finger(drawn):
    layout, _, rows = units_by_row(drawn["ends"])
    for row in rows:
        fingers = [device_boxes(layout, instance, "GatPoly") for instance in row]
        print(f"fingers per unit: {[len(unit) for unit in fingers]}")
        assert [len(unit) for unit in fingers] == [1, 3, 3, 1]

        # check that the dummy keeps the unit's finger width and length
        assert {activ(layout, instance).height() for instance in row} == {nm(1.0)}
        assert len({(box.width(), box.height()) for unit in fingers for box in unit}) == 1
        assert fingers[0][0].width() == nm(1.0)


def test_spare_unit_cells_are_pruned(drawn):
    layout, _ = routes.read(drawn["ends"])
    names = sorted(cell.name for cell in layout.each_cell())
    print(f"cells: {names}")
    assert [cell.name for cell in layout.top_cells()] == ["case"]
    assert "ends_dummy" not in names


def test_abutted_pitch_by_hand(drawn):
    layout, _, [row] = units_by_row(drawn["shared"])
    first, second = row[2], row[3]
    pitch = second.trans.disp.x - first.trans.disp.x
    strips = strip_centres(layout, first)

    # Two fingers of length L with one contact strip between them: from the first strip centre
    # to the last is two fingers and two contact strips, since each end strip counts half.
    gates = device_boxes(layout, first, "GatPoly")
    length = gates[0].width()
    contact_strip = gates[1].left - gates[0].right
    hand = 2 * (length + contact_strip)
    print(f"pitch {pitch} nm, strips {strips[0]} to {strips[-1]}, "
          f"L {length} + strip {contact_strip} nm, by hand {hand} nm")
    assert length == nm(1.0) and len(strips) == 3
    assert pitch == strips[-1] - strips[0] == hand


def test_common_source_units_share_strips(drawn):
    layout, _, rows = units_by_row(drawn["shared"])
    for left, right in neighbours(rows):
        assert strip_centres(layout, left)[-1] == strip_centres(layout, right)[0]


@pytest.mark.parametrize("case", ["two_sources", "one_sided"])
def test_units_that_may_not_share_keep_apart(drawn, case):
    layout, _, rows = units_by_row(drawn[case])
    gaps = [activ(layout, right).left - activ(layout, left).right for left, right in neighbours(rows)]
    print(f"{case}: gaps between units {gaps} nm")
    assert gaps and set(gaps) == {UNIT_GAP}


def test_external_straps_leave_through_the_ring(drawn):
    layout, top, [row] = units_by_row(drawn["external"])
    ring = region(layout, top, "Activ").merged().bbox()
    straps = [polygon.bbox() for polygon in db.Region(top.shapes(layout.layer(*LAYERS["Metal2"]))).merged().each()
              if polygon.bbox().top == ring.top]
    drains = [strip_centres(layout, instance)[1] for instance in row if instance.property(UNIT_PROPERTY) == "A"]
    print(f"ring top {ring.top}, straps {[str(box) for box in straps]}, OUT drains at {drains}")
    assert sorted(box.center().x for box in straps) == drains and len(drains) == 2
    assert {box.width() for box in straps} == {STRAP}

    # check that OUT has no track of its own
    texts = top.shapes(layout.layer(LAYERS["Metal4"][0], TEXT_TYPE))
    assert "OUT" not in {shape.text.string for shape in texts.each()}


@pytest.mark.parametrize("case", ["external_lower", "external_ring"])
def test_external_net_below_the_top_row_fails(case, tmp_path):
    path = tmp_path / f"{case}.gds"
    result = batch.run(ROOT / "tests" / "cases" / "layout_draw.py",
                       {"root": ROOT, "case": case, "out": path, "kit": "ihp-sg13g2"}, capture=True)
    print(result.stderr)
    assert result.returncode != 0 and not path.exists()
    assert "external net OUT must drain only units of the top row" in result.stderr


@pytest.mark.parametrize("dummies", ["", "Ring", "end", "none", None])
def test_unknown_dummies_fail(dummies):
    layout = db.Layout()
    top = layout.create_cell("case")
    plan = Plan(nets={"A": {"D": "OUT", "G": "IN", "S": "VSS"}}, left=[], right=[], body="VSS", tap="ptap1",
                grid=["AA"], dummies=dummies)
    with pytest.raises(ArrayError, match="dummies must be ring or ends"):
        build(top, Shape("case", "sg13_lv_nmos", 1.0, 1.0, 1), plan)


# shared strips and row tracks

@dataclass
class Strips:
    strips: list


NETS = {"A": {"D": "OUTA", "G": "BIAS", "S": "VSS"}, "B": {"D": "OUTB", "G": "BIAS", "S": "TAIL"}}
PLAN = Plan(nets=NETS, left=[], right=[], body="VSS", tap="ptap1")


@pytest.mark.parametrize("letter, side, strips, net", [
    ("A", "first", 2, "VSS"),
    ("A", "last", 2, "OUTA"),
    ("A", "last", 3, "VSS"),
    ("B", "first", 3, "TAIL"),
    ("D", "first", 2, "VSS"),
    ("D", "last", 2, "VSS"),
])
def test_strip_nets(letter, side, strips, net):
    assert array_module._strip_net(letter, side, Strips([None] * strips), PLAN) == net


@pytest.mark.parametrize("left, right, strips, shares", [
    ("A", "A", 3, True),
    ("A", "A", 2, False),
    ("D", "A", 2, True),
    ("A", "D", 3, True),
    ("A", "D", 2, False),
    ("D", "B", 3, False),
    ("B", "D", 3, False),
])
def test_shares_in_both_orders(left, right, strips, shares):
    assert array_module._shares(left, right, Strips([None] * strips), PLAN) == shares


@dataclass
class Rows:
    bottom: int = -nm(0.3)
    top: int = nm(1.0)


def test_rows_put_tracks_around_real_rows_only():
    origins, tracks = array_module._rows(["DDD", "DAD", "DBD", "DDD"], Rows(), ["GA", "GB"], ["S"], ["DA", "DB"])
    print(f"origins {origins}")
    assert tracks[0] == tracks[3] == {}
    for row in (1, 2):
        below = [y for (side, _), y in tracks[row].items() if side == "below"]
        above = [y for (side, _), y in tracks[row].items() if side == "above"]
        assert len(below) == 3 and len(above) == 2
        assert max(below) == origins[row] + Rows.bottom - array_module.CLEAR
        assert min(above) == origins[row] + Rows.top + array_module.CLEAR
    assert origins == sorted(origins)

    # check that the gates swap places from row to row
    order = [sorted(["GA", "GB"], key=lambda net: tracks[row][("below", net)]) for row in (1, 2)]
    assert order[0] == order[1][::-1]


# blocks of the OTA

def cascodes(units):
    return {name: Device(name, 1.0, 1.0, 2, units) for name in ("M8", "M9")}


def test_block_rows_and_dummies_reach_the_plan():
    block = blocks.BLOCKS["cascodes_n"]
    plan = blocks.plan(block, cascodes(2))
    print(f"{block.name}: rows {plan.grid}, dummies {plan.dummies}, external {plan.external}")
    assert plan.grid == ["ABBA"]
    assert (plan.dummies, plan.external) == ("ends", ("OUT",))
    assert blocks.BLOCKS["mirror"].dummies == "ring"


def test_two_matched_devices_take_two_rows_by_default():
    block = blocks.Block("pair", ("M8", "M9"), (), ())
    assert blocks.grid(block, cascodes(2)) == ["AB", "BA"]
    assert blocks.grid(dataclasses.replace(block, rows=1), cascodes(2)) == ["ABBA"]
