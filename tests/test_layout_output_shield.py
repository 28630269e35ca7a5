"""Output shield over the whole OTA"""

import klayout.db as db
import pytest

from howsize.layout import routes, shield_check
from howsize.layout.draw import LAYERS
from howsize.layout.shield_check import SIDES, ShieldError
from test_layout_ota import ota  # noqa: F401


def without_line(path, report):
    """A flattened copy of the GDS without the longest ground line beside a shielded piece of OUT.

    Returns the copy, the piece and the side the line was on.
    """
    layout, top = routes.read(path)
    top.flatten(-1, True)
    extractor, layers = routes.extract(layout, top)
    ground = routes.net_of(path, routes.labelled(path, extractor, top), "VSS")
    earth = extractor.shapes_of_net(ground, layers["Metal3"], True).merged()
    metal3 = top.shapes(layout.layer(*LAYERS["Metal3"]))

    # pick the longest grounded shape in a side strip of a shielded piece
    best = None
    for piece in report.pieces:
        if piece.unshielded:
            continue
        for side, strip in zip(SIDES[:2], shield_check.beside(piece.box)):
            for shape in metal3.each_overlapping(strip):
                drawn = db.Region(shape.polygon)
                overlap = (drawn & db.Region(strip)).bbox()
                if overlap.empty() or (drawn & earth).is_empty():
                    continue
                length = max(overlap.width(), overlap.height())
                if best is None or length > best[0]:
                    best = (length, shape, piece, side)
    assert best, "no ground line lies within reach of a shielded piece of OUT"
    length, shape, piece, side = best
    print(f"removing the {length / 1000:.2f} um ground line {shape.bbox()} ({side}) of {piece.describe()}")
    metal3.erase(shape)

    copy = path.with_name("ota_without_line.gds")
    layout.write(str(copy))
    return copy, piece, side


def test_every_piece_of_the_output_shielded(ota):
    report = shield_check.measure(ota)
    for line in report.lines():
        print(line)
    print(f"OUT: {report.length / 1000:.2f} um of Metal3 in {len(report.pieces)} pieces, "
          f"{report.shielded / 1000:.2f} um shielded, {len(report.neighbours)} neighbours")
    assert report.pieces
    shield_check.judge(ota, report)


def test_removed_shield_line_fails(ota):
    report = shield_check.measure(ota)
    copy, piece, side = without_line(ota, report)

    # the same piece, now bare on the side that lost its line
    after = shield_check.measure(copy)
    [same] = [item for item in after.pieces if item.box == piece.box]
    print(same.describe())
    assert same.bare[side] > piece.bare[side]
    assert after.shielded < report.shielded
    with pytest.raises(ShieldError) as error:
        shield_check.check(copy)
    assert same.describe() in str(error.value)
    assert f"{side} {shield_check.microns(same.bare[side])} um bare" in str(error.value)
