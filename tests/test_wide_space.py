"""Space beside wide metal"""

import klayout.db as db
import pytest

from howsize.layout import wide_space
from howsize.layout.wide_space import NUMBERS, REACH, WideSpaceError
from test_layout_ota import ota  # noqa: F401

LAYERS = {**NUMBERS, "Activ": (1, 0)}


def drawn(folder, shapes, name="case", child=()):
    """A GDS of boxes in nm, given as {layer: [(left, bottom, right, top)]}; `child` goes into a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        number = LAYERS[layer]
        for box in boxes:
            top.shapes(layout.layer(*number)).insert(db.Box(*box))
    if child:
        cell = layout.create_cell("child")
        for layer, box in child:
            cell.shapes(layout.layer(*NUMBERS[layer])).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def row(results, rule):
    [found] = [item for item in results if item.rule == rule]
    print(found.describe())
    return found


def pair(wide, space, run=3_000, narrow=200, length=5_000):
    """A wide line along x and a narrow one above it, `space` apart and beside it over `run`."""
    return [(0, 0, length, wide), (1_000, wide + space, 1_000 + run, wide + space + narrow)]


def test_hand_figure(tmp_path):
    # A 1.00 um wide line from y 0 to 1.00 and a 0.20 um line from y 1.25 to 1.45 over
    # x 1.00 to 4.00 are 0.25 um apart over a 3.00 um run, 0.03 um more than M1.e needs.
    path = drawn(tmp_path, {"Metal1": [(0, 0, 5_000, 1_000), (1_000, 1_250, 4_000, 1_450)]})
    results = wide_space.check(path)
    print("\n".join(wide_space.lines(results)))
    found = row(results, "M1.e")
    assert (found.least, found.margin, found.needed) == (250, 30, 220)
    assert found.place == db.Box(1_000, 1_000, 4_000, 1_250)
    assert found.passed
    assert not row(results, "M1.f").wide
    assert all(not item.wide for item in results if item.layer != "Metal1")


@pytest.mark.parametrize("layer, rule, wide, space, passes", [
    ("Metal1", "M1.e", 400, 220, True),
    ("Metal1", "M1.e", 400, 215, False),
    ("Metal2", "M2.e", 400, 240, True),
    ("Metal2", "M2.e", 400, 235, False),
    ("Metal5", "M5.e", 400, 235, False),
])
def test_space_at_the_limit(tmp_path, layer, rule, wide, space, passes):
    path = drawn(tmp_path, {layer: pair(wide, space)})
    found = row(wide_space.measure(path), rule)
    assert found.least == space
    assert found.passed == passes
    if passes:
        wide_space.check(path)
    else:
        with pytest.raises(WideSpaceError, match=rule.replace(".", r"\.")):
            wide_space.check(path)


@pytest.mark.parametrize("layer, rule, wide, space, judged", [
    ("Metal1", "M1.e", 300, 215, False),
    ("Metal1", "M1.e", 305, 215, True),
    ("Metal2", "M2.e", 390, 235, False),
    ("Metal2", "M2.e", 395, 235, True),
])
def test_width_at_the_limit(tmp_path, layer, rule, wide, space, judged):
    found = row(wide_space.measure(drawn(tmp_path, {layer: pair(wide, space)})), rule)
    assert found.wide == judged
    assert found.least == (space if judged else None)
    assert found.passed != judged


@pytest.mark.parametrize("run, judged", [(995, False), (1_000, False), (1_005, True)])
def test_run_at_the_limit(tmp_path, run, judged):
    found = row(wide_space.measure(drawn(tmp_path, {"Metal1": pair(1_000, 215, run)})), "M1.e")
    assert found.wide
    assert found.least == (215 if judged else None)
    assert found.passed != judged


@pytest.mark.parametrize("layer, prefix", [("Metal1", "M1"), ("Metal3", "M3")])
@pytest.mark.parametrize("wide, run, space, judged, passes", [
    (10_005, 10_005, 595, True, False),
    (10_005, 10_005, 600, True, True),
    (10_000, 10_005, 595, False, True),
    (10_005, 10_000, 595, False, True),
])
def test_ten_micron_rule(tmp_path, layer, prefix, wide, run, space, judged, passes):
    path = drawn(tmp_path, {layer: pair(wide, space, run, length=12_000)})
    results = wide_space.measure(path)

    # the narrower rule applies as well, and is met
    assert row(results, f"{prefix}.e").least == space
    found = row(results, f"{prefix}.f")
    assert found.wide == (wide > 10_000)
    assert found.least == (space if judged else None)
    assert found.passed == passes


@pytest.mark.parametrize("space, passes", [(4_995, False), (5_000, True)])
def test_top_metal2(tmp_path, space, passes):
    path = drawn(tmp_path, {"TopMetal2": pair(5_005, space, 50_005, narrow=2_000, length=52_000)})
    found = row(wide_space.measure(path), "TM2.bR")
    assert found.least == space
    assert found.passed == passes


def test_narrow_beside_narrow_is_not_judged(tmp_path):
    path = drawn(tmp_path, {"Metal1": pair(300, 180, narrow=300)})
    results = wide_space.check(path)
    print("\n".join(wide_space.lines(results)))
    assert all(not item.wide and item.least is None and item.passed for item in results)
    assert "no wide metal" in wide_space.lines(results)[1]


@pytest.mark.parametrize("first, second", [(250, 300), (300, 250), (215, 230), (230, 215)])
def test_least_of_two_pairs(tmp_path, first, second):
    shapes = pair(1_000, first)
    shapes += [(low + 10_000, bottom, high + 10_000, top) for low, bottom, high, top in pair(1_000, second)]
    found = row(wide_space.measure(drawn(tmp_path, {"Metal2": shapes})), "M2.e")
    least = min(first, second)
    shift = 0 if first < second else 10_000
    assert found.least == least
    assert found.place == db.Box(1_000 + shift, 1_000, 4_000 + shift, 1_000 + least)
    assert found.passed == (least >= 240)


def test_notch_counts(tmp_path):
    # a wide and a narrow arm of one shape, joined at the bottom, 0.215 um apart
    shape = [(0, 0, 500, 3_000), (0, 0, 1_000, 200), (715, 0, 915, 3_000)]
    found = row(wide_space.measure(drawn(tmp_path, {"Metal1": shape})), "M1.e")
    assert found.least == 215
    assert found.place == db.Box(500, 200, 715, 3_000)
    assert not found.passed


def test_two_wide_lines(tmp_path):
    found = row(wide_space.measure(drawn(tmp_path, {"Metal2": [(0, 0, 5_000, 1_000), (0, 1_235, 5_000, 2_235)]})),
                "M2.e")
    assert found.least == 235
    assert not found.passed


def test_metal_between_hides_the_far_line(tmp_path):
    # A 0.5 um stub at 0.215 um runs too short to be judged, and the line beyond it is
    # judged only where the stub does not stand between.
    shapes = [(0, 0, 5_000, 1_000), (0, 1_215, 500, 1_415), (0, 1_600, 5_000, 1_800)]
    found = row(wide_space.measure(drawn(tmp_path, {"Metal1": shapes})), "M1.e")
    assert found.least == 600
    assert found.place == db.Box(500, 1_000, 5_000, 1_600)
    assert found.passed


def test_stub_splits_the_run(tmp_path):
    # a stub between two wide lines leaves 0.9 um either side of it, so none is judged
    shapes = [(0, 0, 2_000, 1_000), (0, 1_220, 2_000, 2_220), (900, 1_000, 1_100, 1_220)]
    found = row(wide_space.measure(drawn(tmp_path, {"Metal1": shapes})), "M1.e")
    assert found.wide and found.least is None and found.passed


def test_nothing_within_reach(tmp_path):
    path = drawn(tmp_path, {"Metal1": pair(1_000, 220 + REACH)})
    found = row(wide_space.measure(path), "M1.e")
    assert found.wide and found.least is None and found.passed
    assert "> 2.22" in wide_space.lines([found])[1]


def test_shapes_in_a_subcell_count(tmp_path):
    # the wide line is drawn in a subcell turned by 90 degrees, so it runs along y at x -1.00 to 0
    path = drawn(tmp_path, {"Metal1": [(215, 1_000, 415, 4_000)]}, child=[("Metal1", (0, 0, 5_000, 1_000))])
    found = row(wide_space.measure(path), "M1.e")
    assert found.least == 215
    assert found.place == db.Box(0, 1_000, 215, 4_000)


def test_layout_without_metal_fails(tmp_path):
    with pytest.raises(WideSpaceError, match="no metal"):
        wide_space.check(drawn(tmp_path, {"Activ": [(0, 0, 1_000, 1_000)]}))


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(WideSpaceError, match="no such file"):
        wide_space.check(tmp_path / "missing.gds")

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all" * 8)
    with pytest.raises(WideSpaceError) as error:
        wide_space.check(garbled)
    print(error.value)

    whole = drawn(tmp_path, {"Metal1": pair(1_000, 250)}).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(WideSpaceError) as error:
        wide_space.check(cut)
    print(error.value)


def test_command_line(tmp_path, capsys):
    met = drawn(tmp_path, {"Metal1": pair(1_000, 250)}, "met")
    missed = drawn(tmp_path, {"Metal1": pair(1_000, 215)}, "missed")
    assert wide_space.main([str(met)]) == 0
    assert wide_space.main([str(missed)]) == 1
    assert "M1.e on Metal1" in capsys.readouterr().err
    assert wide_space.main([str(tmp_path / "missing.gds")]) == 2
    assert wide_space.main([]) == 2


def test_ota(ota):
    results = wide_space.check(ota)
    print("\n".join(wide_space.lines(results)))
    assert len(results) == len(wide_space.RULES)
    assert any(item.least is not None for item in results)
