"""Output shield"""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from howsize.layout import shield
from howsize.layout.draw import LAYERS, TEXT_TYPE
from howsize.layout.routes import RouteError
from howsize.layout.shield import SIDES, ShieldError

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
    for text, place in (case["labels"] if labels is None else labels).items():
        number, _ = LAYERS[place["layer"]]
        top.shapes(layout.layer(number, TEXT_TYPE)).insert(db.Text(text, db.Trans(*place["at"])))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def test_shielded_run_passes(tmp_path):
    pieces = shield.check(draw("shielded", tmp_path))
    for piece in pieces:
        print(piece.describe())
    assert [piece.length for piece in pieces] == [RUN]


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
    [piece] = shield.measure(path)
    print(piece.describe())
    assert piece.bare == {**dict.fromkeys(SIDES, 0), side: bare}
    with pytest.raises(ShieldError, match=side):
        shield.check(path)


def test_unlabelled_ground_fails(tmp_path):
    path = draw("shielded", tmp_path, labels={"OUT": {"layer": "Metal3", "at": [19500, 0]}})
    with pytest.raises(RouteError, match="no net is labelled VSS"):
        shield.check(path)


def test_run_only_in_a_subcell_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(draw("shielded", tmp_path)))
    top = layout.top_cell()
    child = layout.create_cell("CHILD")
    child.copy_shapes(top)
    top.clear_shapes()
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    for text, x, y in (("OUT", 19500, 0), ("VSS", 19500, 2500)):
        top.shapes(layout.layer(LAYERS["Metal3"][0], TEXT_TYPE)).insert(db.Text(text, db.Trans(x, y)))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    with pytest.raises(ShieldError, match="OUT has no Metal3 in the top cell TOP"):
        shield.check(path)


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(RouteError, match="no such file"):
        shield.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("OUT VSS\n")
    with pytest.raises(RouteError, match="not a readable layout"):
        shield.check(garbled)


def test_command_line(tmp_path, capsys):
    assert shield.main([str(draw("shielded", tmp_path))]) == 0
    assert shield.main([str(draw("one_side", tmp_path))]) == 1
    assert "Metal3 below 20.00 um bare" in capsys.readouterr().err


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
    pieces = shield.check(drawn(name, tmp_path, orientation))
    for piece in pieces:
        print(piece.describe())
    assert [(piece.length, piece.bare) for piece in pieces] == [(RUN, dict.fromkeys(SIDES, 0))]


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
    [piece] = shield.measure(path)
    print(piece.describe())
    assert piece.bare == {**dict.fromkeys(SIDES, 0), side: bare}
    with pytest.raises(ShieldError, match=says):
        shield.check(path)
