"""Matched routing"""

import klayout.db as db
import pytest

from howsize.layout import routes
from howsize.layout.array import TRACK_PITCH
from howsize.layout.draw import LAYERS, METALS, TEXT_TYPE, VIAS
from howsize.layout.routes import ABSOLUTE_NM2, STACK, NetRoute, RouteError, RouteMismatch

PARTNERS = [
    ("ota_input_pair", "INP", "INN"),
    ("ota_input_pair", "FOLD1", "FOLD2"),
    ("ota_source_array", "FOLD1", "FOLD2"),
]


def route(name, areas=None, vias=None):
    """A net of 1 um2 on every metal and 4 vias on every via layer, with `areas` and `vias` replaced."""
    return NetRoute(name, {**{metal: 1_000_000 for metal in METALS}, **(areas or {})},
                    {**{level: 4 for level in VIAS}, **(vias or {})})


def route_with(name, layer, value):
    return route(name, areas={layer: value}) if layer in METALS else route(name, vias={layer: value})


# drawn cells

@pytest.mark.parametrize("name, first, second", PARTNERS)
def test_partners_match(gds, name, first, second):
    measured = routes.measure(gds[name], [first, second])
    differences = routes.compare(measured[first], measured[second])
    for item in differences:
        print(f"{name} {first}/{second}: {item.describe()}")
    assert [item.delta for item in differences] == [0] * len(STACK)

    # an empty pair would match trivially
    for net in (first, second):
        assert all(area > 0 for area in measured[net].areas.values()), measured[net]
        assert all(count > 0 for count in measured[net].vias.values()), measured[net]


def test_every_label_measured(gds):
    assert sorted(routes.measure(gds["ota_input_pair"])) == ["FOLD1", "FOLD2", "INN", "INP", "TAIL", "VSS"]
    assert sorted(routes.measure(gds["ota_source_array"])) == ["BIASP", "FOLD1", "FOLD2", "VDD"]


def test_command_line(gds, capsys):
    assert routes.main([str(gds["ota_input_pair"]), "INP:INN", "FOLD1:FOLD2"]) == 0
    assert routes.main([str(gds["ota_input_pair"]), "INP:NOPE"]) == 1
    assert "no net is labelled NOPE" in capsys.readouterr().err


# comparison

def test_equal_routes_pass():
    assert all(item.within for item in routes.compare(route("A"), route("B")))


@pytest.mark.parametrize("layer", STACK)
@pytest.mark.parametrize("larger", ["first", "second"])
def test_unequal_routes_fail(layer, larger):
    # one via, or 1 % of the area, more on one side
    value = 5 if layer in VIAS else 1_010_000
    bigger, smaller = route_with("A", layer, value), route("B")
    first, second = (bigger, smaller) if larger == "first" else (smaller, bigger)
    with pytest.raises(RouteMismatch, match=layer) as caught:
        routes.compare(first, second)
    assert [item.layer for item in caught.value.differences if not item.within] == [layer]


@pytest.mark.parametrize("larger", ["first", "second"])
@pytest.mark.parametrize("base, inside", [
    (100_000, ABSOLUTE_NM2),  # one grid-step wire binds on a small area
    (2_000_000, 10_050),  # 0.5 % of the larger area binds on a large one
])
def test_tolerance_edges(larger, base, inside):
    def pair(extra):
        bigger, smaller = route("A", {"Metal3": base + extra}), route("B", {"Metal3": base})
        return (bigger, smaller) if larger == "first" else (smaller, bigger)

    routes.compare(*pair(inside))
    with pytest.raises(RouteMismatch, match="Metal3"):
        routes.compare(*pair(inside + 1))


def test_incomplete_route_fails():
    partial = NetRoute("A", {"Metal2": 1}, {"Via1": 1})
    with pytest.raises(RouteError, match="A: no measurement on Metal1, Via2, Metal3, Via3, Metal4"):
        routes.compare(partial, route("B"))


# measurement of a drawn case

def _draw(path):
    """Two nets of known area, LEFT labelled on Metal4 and RIGHT on Metal1; RIGHT has one more Via1.

    LEFT's two Via1 squares overlap, so they merge into one. SPLIT is labelled on two separate
    wires, and JOINED carries the labels JOINED and OTHER.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")

    def box(name, left, bottom, right, top_edge, dy=0):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(left, bottom + dy, right, top_edge + dy))

    def text(metal, label, x, y):
        top.shapes(layout.layer(LAYERS[metal][0], TEXT_TYPE)).insert(db.Text(label, db.Trans(x, y)))

    for dy, via_boxes in [(0, [(100, 100, 290, 290), (200, 200, 390, 390)]),
                          (10_000, [(100, 100, 290, 290), (600, 100, 790, 290)])]:
        box("Metal1", 0, 0, 1000, 1000, dy)
        for via in via_boxes:
            box("Via1", *via, dy)
        box("Metal2", 0, 0, 10_000, 500, dy)
        box("Via2", 9000, 100, 9190, 290, dy)
        box("Metal3", 8000, 0, 10_000, 2000, dy)
        box("Via3", 9500, 1500, 9690, 1690, dy)
        box("Metal4", 9000, 1000, 10_000, 3000, dy)
    text("Metal4", "LEFT", 9800, 2800)
    text("Metal1", "RIGHT", 500, 10_500)

    box("Metal2", 20_000, 0, 21_000, 300)
    box("Metal2", 20_000, 1000, 21_000, 1300)
    text("Metal2", "SPLIT", 20_500, 150)
    text("Metal2", "SPLIT", 20_500, 1150)
    box("Metal3", 20_000, 5000, 21_000, 5300)
    text("Metal3", "JOINED", 20_100, 5150)
    text("Metal3", "OTHER", 20_900, 5150)
    layout.write(str(path))
    return path


@pytest.fixture
def drawn(tmp_path):
    return _draw(tmp_path / "case.gds")


def test_measure_drawn_case(drawn):
    measured = routes.measure(drawn, ["LEFT", "RIGHT"])
    expected_areas = {"Metal1": 1_000_000, "Metal2": 5_000_000, "Metal3": 4_000_000, "Metal4": 2_000_000}
    assert measured["LEFT"].areas == expected_areas
    assert measured["RIGHT"].areas == expected_areas
    assert measured["LEFT"].vias == {"Via1": 1, "Via2": 1, "Via3": 1}
    assert measured["RIGHT"].vias == {"Via1": 2, "Via2": 1, "Via3": 1}


@pytest.mark.parametrize("first, second", [("LEFT", "RIGHT"), ("RIGHT", "LEFT")])
def test_drawn_via_mismatch_fails(drawn, first, second):
    measured = routes.measure(drawn, [first, second])
    with pytest.raises(RouteMismatch, match="Via1"):
        routes.compare(measured[first], measured[second])


def test_missing_label_fails(drawn):
    with pytest.raises(RouteError, match="no net is labelled NOPE"):
        routes.measure(drawn, ["LEFT", "NOPE"])


def test_label_on_separate_nets_fails(drawn):
    with pytest.raises(RouteError, match="label SPLIT sits on 2 separate nets"):
        routes.measure(drawn, ["SPLIT"])


def test_shorted_labels_fail(drawn):
    with pytest.raises(RouteError, match="JOINED is shorted to OTHER"):
        routes.measure(drawn, ["JOINED"])


def test_measuring_every_label_fails_on_a_fault(drawn):
    with pytest.raises(RouteError, match="JOINED is shorted to OTHER"):
        routes.measure(drawn)


def test_missing_gds_fails(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(RouteError, match=f"{path}: no such file"):
        routes.measure(path, ["INP"])


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(RouteError, match="not a readable layout"):
        routes.measure(path, ["INP"])


def beside(layout, top, net_name, other_name, reach):
    """Metal3 area of `other_name` within `reach` above or below `net_name`'s Metal3, in nm2."""
    extractor, layers = routes.extract(layout, top)
    found = routes.labelled("case", extractor, top)
    net, other = (routes.net_of("case", found, name) for name in (net_name, other_name))
    grown = extractor.shapes_of_net(net, layers["Metal3"], True).merged().sized(db.Vector(0, reach))
    return (grown & extractor.shapes_of_net(other, layers["Metal3"], True)).area()


def test_gates_run_beside_the_tail_for_equal_lengths(gds):
    # a gate track next to the tail couples the input to it; both inputs must see the same length
    layout, top = routes.read(gds["ota_input_pair"])
    top.flatten(-1, True)
    reach = TRACK_PITCH
    inp, inn = (beside(layout, top, gate, "TAIL", reach) for gate in ("INP", "INN"))
    print(f"Metal3 of TAIL within one pitch: INP {inp}, INN {inn}")
    assert inp > 0 and inp == inn
