"""Channel track order around a shielded run"""

import klayout.db as db
import pytest

from howsize.layout import channels
from howsize.layout.channels import SEPARATION, SHORTEST_TRACK, Channel, ChannelError
from howsize.layout.draw import GRID, LAYERS, STRAP, VIA, VIA_SPACE, WIRE, nm

BOTTOM = 0
ABOVE = nm(50)
BELOW = -nm(50)


def guarded_channel():
    # OUT runs from 10 um to 30 um, with its own columns from both rows
    channel = Channel("test")
    channel.add("OUT", nm(10), ABOVE)
    channel.add("OUT", nm(30), BELOW)
    channel.guard("OUT")
    return channel


def slots(channel):
    return [group[0] for group in channel.order(BOTTOM)]


def test_column_from_above_inside_the_run_lands_over_it():
    channel = guarded_channel()
    channel.add("FOLD2", nm(5), BELOW)
    channel.add("FOLD2", nm(20), ABOVE)
    order = slots(channel)
    assert order.index("FOLD2") < order.index("OUT")


def test_column_from_below_inside_the_run_lands_under_it():
    channel = guarded_channel()
    channel.add("BIASNC", nm(20), BELOW)
    channel.add("BIASNC", nm(40), ABOVE)
    order = slots(channel)
    assert order.index("BIASNC") > order.index("OUT")


@pytest.mark.parametrize("x, inside", [(nm(9.3), True), (nm(9.25), False), (nm(30.7), True), (nm(30.75), False)])
def test_run_edges(x, inside):
    # the span is the pins' extent and half a wire, widened by the column separation
    channel = guarded_channel()
    channel.add("FOLD2", x, BELOW)
    channel.add("FOLD2", nm(20), ABOVE)
    if inside:
        with pytest.raises(ChannelError):
            channel.order(BOTTOM)
    else:
        order = slots(channel)
        assert order.index("FOLD2") < order.index("OUT")


def test_net_crossing_the_run_from_both_sides_fails():
    channel = guarded_channel()
    channel.add("FOLD2", nm(15), BELOW)
    channel.add("FOLD2", nm(25), ABOVE)
    with pytest.raises(ChannelError):
        channel.order(BOTTOM)


def test_unguarded_run_leaves_the_order_free():
    channel = Channel("test")
    channel.add("OUT", nm(10), ABOVE)
    channel.add("OUT", nm(30), BELOW)
    channel.add("FOLD2", nm(20), ABOVE)
    channel.add("FOLD2", nm(5), BELOW)
    assert slots(channel) == ["OUT", "FOLD2"]


# vias of one net

def landing(*xs):
    channel = Channel("test")
    for x in xs:
        channel.add("BIAS", x)
    return channel


@pytest.mark.parametrize("gap, fits", [(SEPARATION, True), (SEPARATION - GRID, False), (0, True)])
@pytest.mark.parametrize("reverse", [False, True])
def test_columns_of_one_net_meet_or_keep_apart(gap, fits, reverse):
    xs = [nm(10), nm(10) + gap]
    assert landing(*(xs[::-1] if reverse else xs)).fits(BOTTOM) == fits


@pytest.mark.parametrize("gap, fits", [(VIA + VIA_SPACE, True), (VIA + VIA_SPACE - GRID, False)])
def test_via_space_rules_when_columns_may_stand_closer(monkeypatch, gap, fits):
    monkeypatch.setattr(channels, "SEPARATION", nm(0.3))
    assert landing(nm(10), nm(10) + gap).fits(BOTTOM) == fits


def test_columns_without_vias_are_free():
    channel = landing(nm(10))
    channel.add("BIAS", nm(10) + GRID, via=False)
    assert channel.fits(BOTTOM)


def test_crossing_channel_does_not_fit():
    channel = Channel("test")
    channel.add("FOLD1", nm(5), ABOVE)
    channel.add("FOLD1", nm(20), BELOW)
    channel.add("FOLD2", nm(5), BELOW)
    channel.add("FOLD2", nm(20), ABOVE)
    assert not channel.fits(BOTTOM)


# drawn tracks and columns

def routed(channel):
    layout = db.Layout()
    cell = layout.create_cell("channel")
    tracks = channel.route(cell, BOTTOM)
    boxes = {name: sorted((shape.box for shape in cell.shapes(layout.layer(*LAYERS[name])).each()),
                          key=lambda box: (box.left, box.bottom))
             for name in ("Metal2", "Metal3", "Metal4", "Via2", "Via3")}
    return tracks, boxes, layout


def test_strap_lands_through_via2_and_column_through_via3():
    channel = Channel("test")
    channel.add("OUT", nm(10), ABOVE, layer="Metal2")
    channel.add("OUT", nm(20), ABOVE)
    tracks, boxes, _layout = routed(channel)
    y = tracks["OUT"]
    [strap] = [box for box in boxes["Metal2"] if box.height() > WIRE]
    [column] = [box for box in boxes["Metal4"] if box.height() > WIRE]
    print(f"track at {y}, strap {strap}, column {column}")
    assert (strap.center().x, strap.width(), strap.top) == (nm(10), STRAP, ABOVE)
    assert (column.center().x, column.width(), column.top) == (nm(20), WIRE, ABOVE)
    assert [box.center() for box in boxes["Via2"]] == [db.Point(nm(10), y)]
    assert [box.center() for box in boxes["Via3"]] == [db.Point(nm(20), y)]


@pytest.mark.parametrize("gap, length", [
    (None, SHORTEST_TRACK),
    (SHORTEST_TRACK - WIRE - GRID, SHORTEST_TRACK),
    (SHORTEST_TRACK - WIRE, SHORTEST_TRACK),
    (SHORTEST_TRACK - WIRE + GRID, SHORTEST_TRACK + GRID),
])
def test_short_track_is_drawn_at_least_shortest(gap, length):
    channel = Channel("test")
    channel.add("BIAS", nm(10), via=False)
    if gap is not None:
        channel.add("BIAS", nm(10) + gap, via=False)
    _, boxes, _layout = routed(channel)
    [track] = boxes["Metal3"]
    print(f"pins {gap} nm apart: track {track.width()} nm")
    assert track.width() == length and track.left == nm(10) - WIRE // 2


@pytest.mark.parametrize("layer", ["Metal3", "Metal5", "metal2"])
def test_column_on_a_wrong_layer_fails(layer):
    channel = Channel("test")
    with pytest.raises(ChannelError, match=f"runs on {layer}"):
        channel.add("OUT", nm(10), ABOVE, layer=layer)
