"""Output shield"""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from howsize.layout import shield_check
from howsize.layout.draw import LAYERS, TEXT_TYPE
from howsize.layout.routes import RouteError
from howsize.layout.shield_check import SIDES, ShieldError

CASE = Path(__file__).resolve().parent / "cases" / "layout_shield.toml"
RUN = 20_000


def draw(name, folder, labels=None):
    """The GDS of one case of tests/cases/layout_shield.toml."""
    case = tomllib.loads(CASE.read_text())
    chosen = case["cases"][name]
    shapes = {key: value for key, value in case["shapes"].items() if key not in chosen["without"]}
    shapes.update({key: case["spare"][key] for key in chosen.get("with", [])})

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for shape in shapes.values():
        top.shapes(layout.layer(*LAYERS[shape["layer"]])).insert(db.Box(*shape["box"]))
    for text, place in ({**case["labels"], **chosen.get("labels", {})} if labels is None else labels).items():
        number, _ = LAYERS[place["layer"]]
        top.shapes(layout.layer(number, TEXT_TYPE)).insert(db.Text(text, db.Trans(*place["at"])))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def test_shielded_run_passes(tmp_path):
    report = shield_check.check(draw("shielded", tmp_path))
    print("\n".join(report.lines()))
    assert [piece.length for piece in report.pieces] == [RUN]
    assert (report.length, report.shielded, report.neighbours) == (RUN, RUN, [])


@pytest.mark.parametrize("name, side, bare", [
    ("no_metal4", "Metal4 over", RUN - 600),
    ("short_metal4", "Metal4 over", RUN - 15_000),
    ("narrow_metal4", "Metal4 over", RUN - 600),
    ("narrow_metal2", "Metal2 under", RUN),
    ("no_metal2", "Metal2 under", RUN),
    ("one_side", "Metal3 below", RUN),
    ("floating_side", "Metal3 below", RUN),
])
def test_missing_shield_fails(tmp_path, name, side, bare):
    path = draw(name, tmp_path)
    report = shield_check.measure(path)
    print("\n".join(report.lines()))
    [piece] = report.pieces
    assert piece.bare == {**dict.fromkeys(SIDES, 0), side: bare}
    assert report.shielded == RUN - bare
    with pytest.raises(ShieldError, match=side):
        shield_check.check(path)


def test_unlabelled_ground_fails(tmp_path):
    path = draw("shielded", tmp_path, labels={"OUT": {"layer": "Metal3", "at": [19500, 0]}})
    with pytest.raises(RouteError, match="no net is labelled VSS"):
        shield_check.check(path)


def nested(path, whole):
    """The case with its shapes moved into a placed cell, turned and shifted: every shape, or the run and its column only."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    child = layout.create_cell("CHILD")
    moved = {LAYERS["Metal3"]: {(0, -150, 20000, 150)}, LAYERS["Metal4"]: {(0, -150, 300, 5000)}}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in list(top.shapes(index).each()):
            box = shape.bbox()
            if whole or (box.left, box.bottom, box.right, box.top) in moved.get((info.layer, info.datatype), ()):
                child.shapes(index).insert(shape)
                top.shapes(index).erase(shape)

    # turn both a quarter clockwise, so that the lower line lies left
    placement = db.Trans(db.Trans.R270, 40_000, 5_000)
    top.transform(placement)
    top.insert(db.CellInstArray(child.cell_index(), placement))
    result = path.with_name(f"{path.stem}_nested_{'whole' if whole else 'run'}.gds")
    layout.write(str(result))
    return result


@pytest.mark.parametrize("whole", [True, False])
def test_shielded_run_in_a_subcell_passes(tmp_path, whole):
    report = shield_check.check(nested(draw("shielded", tmp_path), whole))
    print("\n".join(report.lines()))
    assert [(piece.length, piece.shielded) for piece in report.pieces] == [(RUN, RUN)]
    assert report.pieces[0].box == db.Box(39_850, -15_000, 40_150, 5_000)


@pytest.mark.parametrize("whole", [True, False])
def test_unshielded_run_in_a_subcell_fails(tmp_path, whole):
    path = nested(draw("one_side", tmp_path), whole)
    report = shield_check.measure(path)
    print("\n".join(report.lines()))
    assert [piece.bare for piece in report.pieces] == [{**dict.fromkeys(SIDES, 0), "Metal3 below": RUN}]
    with pytest.raises(ShieldError, match="Metal3 below 20.00 um bare"):
        shield_check.check(path)


def test_shorted_output_fails(tmp_path):
    with pytest.raises(RouteError, match="OUT is shorted to VSS"):
        shield_check.check(draw("shorted", tmp_path))


def test_output_without_metal3_fails(tmp_path):
    with pytest.raises(ShieldError, match="OUT has no Metal3"):
        shield_check.check(draw("no_run", tmp_path))


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(RouteError, match="no such file"):
        shield_check.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("OUT VSS\n")
    with pytest.raises(RouteError, match="not a readable layout"):
        shield_check.check(garbled)


def test_command_line(tmp_path, capsys):
    assert shield_check.main([str(draw("shielded", tmp_path))]) == 0
    assert "OUT Metal3 20.00 um, 20.00 um shielded" in capsys.readouterr().out
    assert shield_check.main([str(draw("one_side", tmp_path)), "OUT", "VSS"]) == 1
    printed = capsys.readouterr()
    assert "OUT Metal3 20.00 um, 0.00 um shielded" in printed.out
    assert "Metal3 below 20.00 um bare" in printed.err
    assert shield_check.main([str(tmp_path / "absent.gds")]) == 1
    assert shield_check.main([str(draw("shielded", tmp_path)), "OUT"]) == 2


# reach and gap limits, 1 nm either side

def turned(path):
    """The same case turned a quarter clockwise, so that the run is vertical and its upper line lies right"""
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().transform(db.Trans(db.Trans.R270))
    vertical = path.with_name(f"{path.stem}_vertical.gds")
    layout.write(str(vertical))
    return vertical


def drawn(name, folder, orientation):
    path = draw(name, folder)
    return turned(path) if orientation == "vertical" else path


@pytest.mark.parametrize("orientation", ["horizontal", "vertical"])
@pytest.mark.parametrize("name", ["gap_inside", "reach_above_inside", "reach_below_inside"])
def test_shield_just_inside_its_limits_passes(tmp_path, name, orientation):
    report = shield_check.check(drawn(name, tmp_path, orientation))
    print("\n".join(report.lines()))
    assert [(piece.length, piece.bare) for piece in report.pieces] == [(RUN, dict.fromkeys(SIDES, 0))]


@pytest.mark.parametrize("orientation", ["horizontal", "vertical"])
@pytest.mark.parametrize("name, side, bare, says", [
    ("gap_past", "Metal4 over", 1, "Metal4 over 0.001 um bare"),
    ("reach_above_past", "Metal3 above", RUN - 1000, "Metal3 above 19.00 um bare"),
    ("reach_below_past", "Metal3 below", RUN, "Metal3 below 20.00 um bare"),
    ("no_line_above", "Metal3 above", RUN - 1000, "Metal3 above 19.00 um bare"),
])
def test_shield_just_past_its_limits_fails(tmp_path, name, side, bare, says, orientation):
    # the ground tab at the right end lies within reach above the run's last 1 um
    path = drawn(name, tmp_path, orientation)
    [piece] = shield_check.measure(path).pieces
    print(piece.describe())
    assert piece.bare == {**dict.fromkeys(SIDES, 0), side: bare}
    with pytest.raises(ShieldError, match=says):
        shield_check.check(path)


# the run's own Metal2 under it, and another net's

@pytest.mark.parametrize("name", ["own_stub", "own_stub_gap_inside"])
def test_own_metal2_under_the_run_passes(tmp_path, name):
    report = shield_check.check(draw(name, tmp_path))
    print("\n".join(report.lines()))
    assert (report.length, report.shielded) == (RUN, RUN)


@pytest.mark.parametrize("name, bare, says", [
    ("foreign_stub", 900, "Metal2 under 0.90 um bare"),
    ("own_stub_gap_past", 1, "Metal2 under 0.001 um bare"),
])
def test_other_metal2_under_the_run_fails(tmp_path, name, bare, says):
    path = draw(name, tmp_path)
    report = shield_check.measure(path)
    print("\n".join(report.lines()))
    assert [piece.bare for piece in report.pieces] == [{**dict.fromkeys(SIDES, 0), "Metal2 under": bare}]
    assert report.shielded == RUN - bare
    with pytest.raises(ShieldError, match=says):
        shield_check.check(path)


# other signals beside the net, 0.5 um and one grid step either side

@pytest.mark.parametrize("layer, net, alongside", [("metal3", "MIR", 10_000), ("metal4", "FOLD2", 3_500)])
@pytest.mark.parametrize("space", [450, 500])
def test_signal_within_reach_fails(tmp_path, layer, net, alongside, space):
    path = draw(f"{layer}_signal_{space}", tmp_path)
    report = shield_check.measure(path)
    print("\n".join(report.lines()))
    assert report.shielded == RUN
    [neighbour] = report.neighbours
    assert (neighbour.net, neighbour.layer, neighbour.alongside, neighbour.space) == (net, layer.title(), alongside, space)
    with pytest.raises(ShieldError, match=f"neighbour {net} on {layer.title()} runs {alongside / 1000:.2f} um alongside"):
        shield_check.check(path)


@pytest.mark.parametrize("name", ["metal3_signal_505", "metal3_signal_550", "metal4_signal_505",
                                  "metal4_signal_550", "metal4_supply_450"])
def test_signal_out_of_reach_or_supply_passes(tmp_path, name):
    report = shield_check.check(draw(name, tmp_path))
    print("\n".join(report.lines()))
    assert (report.shielded, report.neighbours) == (RUN, [])


@pytest.mark.parametrize("name, listed", [
    ("long_metal3_signal", [("MIR", "Metal3", 10_000), ("FOLD2", "Metal4", 3_500)]),
    ("short_metal3_signal", [("FOLD2", "Metal4", 3_500), ("MIR", "Metal3", 2_000)]),
])
def test_neighbours_listed_longest_first(tmp_path, name, listed):
    path = draw(name, tmp_path)
    report = shield_check.measure(path)
    print("\n".join(report.lines()))
    assert [(item.net, item.layer, item.alongside) for item in report.neighbours] == listed
    (first, _, _), (second, _, _) = listed
    with pytest.raises(ShieldError, match=f"neighbour {first} .*neighbour {second} "):
        shield_check.check(path)


# two pieces with unequal bare lengths, the worse one drawn first and drawn last

def stacked(lower, upper, folder):
    """Case `lower` with case `upper` mirrored above it, their columns and ground tabs joined."""
    layout = db.Layout()
    layout.read(str(draw(lower, folder)))
    top = layout.top_cell()
    other = db.Layout()
    other.read(str(draw(upper, folder, labels={})))
    mirrored = db.Trans(db.Trans.M0, 0, 10_000)
    for index in other.layer_indexes():
        info = other.get_info(index)
        target = top.shapes(layout.layer(info))
        for shape in other.top_cell().shapes(index).each():
            target.insert(shape.polygon.transformed(mirrored))
    top.shapes(layout.layer(*LAYERS["Metal3"])).insert(db.Box(19_000, 3_000, 20_000, 7_000))
    path = Path(folder) / f"{lower}_{upper}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("lower, upper, worst_bottom", [
    ("no_metal4", "short_metal4", -150),
    ("short_metal4", "no_metal4", 9_850),
])
def test_bare_pieces_listed_worst_first(tmp_path, lower, upper, worst_bottom):
    path = stacked(lower, upper, tmp_path)
    report = shield_check.measure(path)
    print("\n".join(report.lines()))
    assert [piece.unshielded for piece in report.pieces] == [RUN - 600, RUN - 15_000]
    assert report.pieces[0].box.bottom == worst_bottom
    assert (report.length, report.shielded) == (2 * RUN, 600 + 15_000)
    with pytest.raises(ShieldError, match="Metal4 over 19.40 um bare.*Metal4 over 5.00 um bare"):
        shield_check.check(path)
