"""Channel track order around a shielded run"""

import pytest

from howsize.layout.channels import Channel, ChannelError
from howsize.layout.draw import nm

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
