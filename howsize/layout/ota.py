"""Whole OTA layout"""

from dataclasses import dataclass

import klayout.db as db

from howsize.layout import shield
from howsize.layout.array import Built
from howsize.layout.blocks import BLOCKS, BlockError, draw_block, draw_central
from howsize.layout.channels import PITCH, Channel
from howsize.layout.draw import GRID, WIRE, label, new_layout, nm, rect, via
from howsize.layout.rings import TAP_WIDTH

# space between the rings of neighbouring arrays in a row
GAP = nm(2.0)
# the port tracks run this far past the outermost ring
PORT_REACH = nm(2.0)
# the bias bus keeps this far left of the arrays
BUS_CLEAR = nm(1.0)
BUS = ("BIASP", "BIASPC", "BIASNC")
CENTRAL = {"pair": "ota_input_pair", "sources": "ota_source_array"}
TOP_ROW = ("bias_p", "sources", "diode_p", "cascodes_p")


@dataclass
class Site:
    """A placed array: what was built in its own cell, and its offset in the top cell."""
    built: Built
    dx: int = 0
    dy: int = 0

    @property
    def outer(self):
        return self.built.outer.moved(self.dx, self.dy)

    @property
    def centre(self):
        return self.built.centre + self.dx

    def x(self, net, side="left"):
        xs = self.built.trunks[net]
        return (min(xs) if side == "left" else max(xs)) + self.dx

    def low(self, net):
        return self.built.spans[net][0] + self.dy

    def high(self, net):
        return self.built.spans[net][1] + self.dy

    def put(self, left=None, right=None, centre=None, bottom=None, top=None):
        box = self.built.outer
        if left is not None:
            self.dx = left - box.left
        if right is not None:
            self.dx = right - box.right
        if centre is not None:
            self.dx = GRID * round((centre - self.built.centre) / GRID)
        if bottom is not None:
            self.dy = bottom - box.bottom
        if top is not None:
            self.dy = top - box.top


def draw(arrays, kit, devices):
    """The top cell `ota`; returns the layout, its top cell and every unit placed."""
    layout, top = new_layout(kit, "ota")
    cells, sites = {}, {}
    for name, cell_name in CENTRAL.items():
        cells[name], built = draw_central(layout, cell_name, arrays)
        sites[name] = Site(built)
    for name, block in BLOCKS.items():
        cells[name], built = draw_block(layout, block, devices)
        sites[name] = Site(built)

    _place_columns(sites)
    bus = _bus(sites)
    # the port tracks reach past the bus and past any array that stands out further left
    left = min(min(bus.values()) - BUS_CLEAR, min(site.outer.left for site in sites.values()) - PORT_REACH)
    edges = (left, max(site.outer.right for site in sites.values()) + PORT_REACH)

    # size the channels, then stack the rows around them
    _place_rows(sites, _main_channel(sites, bus, edges), *_lower_channels(sites, bus, edges, {}))
    _check_clear(sites)
    for name, site in sites.items():
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(site.dx, site.dy)))

    # route the main channel first, so that the bus knows where to land
    main = _main_channel(sites, bus, edges)
    tracks = main.route(top, sites["pair"].outer.top)
    main.match(top, "FOLD1", "FOLD2", edges)
    lower_left, lower_right = _lower_channels(sites, bus, edges, tracks)
    lower_left.route(top, max(sites[name].outer.top for name in ("bias_n", "diode_n")))
    lower_left.match(top, "INP", "INN", edges)
    lower_right.route(top, sites["mirror"].outer.top)
    lower_right.match(top, "X1", "X2", edges)

    _shield_output(top, sites, main)
    _supplies(top, sites)

    # label the signal ports at the ends of their tracks
    for net in ("INP", "INN", "IBIAS"):
        label(top, "Metal3", net, edges[0] + WIRE, lower_left.tracks[net])
    label(top, "Metal3", "OUT", edges[1] - WIRE, main.tracks["OUT"])

    placed = [unit for site in sites.values() for unit in site.built.placed]
    return layout, top, placed


def _place_columns(sites):
    """Horizontal places: the input side on the left, the cascode column on the right."""
    pair, cascodes_n = sites["pair"], sites["cascodes_n"]
    pair.put(left=0)
    cascodes_n.put(left=pair.outer.right + GAP)
    sites["mirror"].put(centre=cascodes_n.centre)
    sites["bias_n"].put(left=pair.outer.left)
    sites["diode_n"].put(left=sites["bias_n"].outer.right + GAP)

    # line the PMOS row up leftwards from the cascodes, which sit over their NMOS partners
    sites["cascodes_p"].put(centre=cascodes_n.centre)
    for name, right in zip(reversed(TOP_ROW[:-1]), reversed(TOP_ROW[1:])):
        sites[name].put(right=sites[right].outer.left - GAP)


def _bus(sites):
    """Columns that carry the bias nets from the bottom row up past the input pair."""
    start = min(sites[name].outer.left for name in ("pair", "bias_n")) - BUS_CLEAR
    return {net: start - index * PITCH for index, net in enumerate(BUS)}


def _place_rows(sites, main, lower_left, lower_right):
    """Vertical places: the bottom row, each lower channel, the NMOS arrays, the main channel, the PMOS row."""
    for name in ("bias_n", "diode_n", "mirror"):
        sites[name].put(bottom=0)
    pair_bottom = max(sites[name].outer.top for name in ("bias_n", "diode_n")) + lower_left.height
    cascodes_bottom = sites["mirror"].outer.top + lower_right.height
    nmos_top = max(pair_bottom + sites["pair"].outer.height(), cascodes_bottom + sites["cascodes_n"].outer.height())
    for name in ("pair", "cascodes_n"):
        sites[name].put(top=nmos_top)
    for name in TOP_ROW:
        sites[name].put(bottom=nmos_top + main.height)


def _check_clear(sites):
    """Fail where sizes have grown two arrays into each other."""
    names = sorted(sites)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if sites[first].outer.enlarged(GAP // 2 - 1, GAP // 2 - 1).overlaps(sites[second].outer):
                raise BlockError(f"the arrays {first} and {second} overlap; the floorplan needs another arrangement")


def _main_channel(sites, bus, edges):
    """The channel between the PMOS row and the NMOS arrays, with OUT's shielded run at its right end."""
    pair, sources, cascodes_p, cascodes_n = (sites[name] for name in ("pair", "sources", "cascodes_p", "cascodes_n"))
    bias_p, diode_p = sites["bias_p"], sites["diode_p"]
    main = Channel("main")
    for net, side in (("FOLD1", "left"), ("FOLD2", "right")):
        main.add(net, pair.x(net, side), pair.high(net))
        main.add(net, sources.x(net, side), sources.low(net))
        main.add(net, cascodes_p.x(net, side), cascodes_p.low(net))
    main.add("BIASP", sources.x("BIASP"), sources.low("BIASP"))
    main.add("BIASP", bias_p.x("BIASP"), bias_p.low("BIASP"))
    main.add("BIASPC", diode_p.x("BIASPC"), diode_p.low("BIASPC"))
    main.add("BIASPC", cascodes_p.x("BIASPC"), cascodes_p.low("BIASPC"))
    main.add("BIASNC", bias_p.x("BIASNC"), bias_p.low("BIASNC"))
    main.add("BIASNC", cascodes_n.x("BIASNC"), cascodes_n.high("BIASNC"))
    for net in BUS:
        main.add(net, bus[net])
    for net, side in (("MIR", "left"), ("OUT", "right")):
        main.add(net, cascodes_p.x(net, side), cascodes_p.low(net))
        main.add(net, cascodes_n.x(net, side), cascodes_n.high(net))
    main.add("OUT", edges[1] - WIRE // 2, via=False)
    main.share("MIR", "OUT")
    main.guard("OUT")
    return main


def _lower_channels(sites, bus, edges, tracks):
    """The channels under the input pair and under the NMOS cascodes; `tracks` are the main channel's."""
    pair, bias_n, diode_n = sites["pair"], sites["bias_n"], sites["diode_n"]
    cascodes_n, mirror = sites["cascodes_n"], sites["mirror"]

    # gather the inputs, the tail and the bias nets for the bus under the pair
    # the tail's slot lies between the inputs' slots, so that each input runs beside it
    left = Channel("lower left")
    left.add("INP", pair.x("INP"), pair.low("INP"))
    for side in ("left", "right"):
        left.add("TAIL", pair.x("TAIL", side), pair.low("TAIL"))
    left.add("INN", pair.x("INN", "right"), pair.low("INN"))
    left.add("TAIL", bias_n.x("TAIL"), bias_n.high("TAIL"))
    for net in ("INP", "INN", "IBIAS"):
        left.add(net, edges[0] + WIRE // 2, via=False)
    left.add("IBIAS", bias_n.x("IBIAS"), bias_n.high("IBIAS"))
    for net, site in (("BIASP", bias_n), ("BIASPC", bias_n), ("BIASNC", diode_n)):
        left.add(net, site.x(net), site.high(net))
        left.add(net, bus[net], tracks.get(net, 0))

    # join the NMOS cascodes to the mirror
    right = Channel("lower right")
    for net, side in (("X1", "left"), ("X2", "right")):
        right.add(net, cascodes_n.x(net, side), cascodes_n.low(net))
        right.add(net, mirror.x(net, side), mirror.high(net))
    right.add("MIR", cascodes_n.x("MIR"), cascodes_n.low("MIR"))
    right.add("MIR", mirror.x("MIR"), mirror.high("MIR"))
    right.share("X1", "X2")
    return left, right


def _shield_output(top, sites, main):
    """Grounded lines and plates along OUT's run, tied to the NMOS cascodes' ring."""
    start, end = main.span("OUT")
    columns = [pin.x for pin in main.pins if pin.net == "OUT" and pin.end is not None]
    plate = shield.draw(top, main.tracks["OUT"], start, end, columns, PITCH)
    ring = sites["cascodes_n"].outer
    x = ring.right - TAP_WIDTH // 2 - nm(0.5)
    ring_y = ring.top - TAP_WIDTH // 2
    rect(top, "Metal2", x - WIRE // 2, ring_y, x + WIRE // 2, plate.bottom + 1)
    via(top, 1, x, ring_y)


def _supplies(top, sites):
    """Join the rings of each supply: Metal1 between neighbours in a row, Metal2 across a channel."""
    def bridge(left, right, y):
        rect(top, "Metal1", left.outer.right - TAP_WIDTH // 2, y, right.outer.left + TAP_WIDTH // 2, y + TAP_WIDTH)
        return (left.outer.right + right.outer.left) // 2, y + TAP_WIDTH // 2

    band = sites["sources"].outer.bottom
    points = [bridge(sites[first], sites[second], band) for first, second in zip(TOP_ROW, TOP_ROW[1:])]
    label(top, "Metal1", "VDD", *points[0])

    nmos_top = sites["pair"].outer.top - TAP_WIDTH
    bridge(sites["pair"], sites["cascodes_n"], nmos_top)
    for first, second in (("bias_n", "diode_n"), ("diode_n", "mirror")):
        point = bridge(sites[first], sites[second], 0)
    label(top, "Metal1", "VSS", *point)

    # strap the rows together across the lower channels
    for low, high in (("bias_n", "pair"), ("mirror", "cascodes_n")):
        below, above = sites[low].outer, sites[high].outer
        x = GRID * round((max(below.left, above.left) + min(below.right, above.right)) / (2 * GRID))
        y0, y1 = below.top - TAP_WIDTH // 2, above.bottom + TAP_WIDTH // 2
        rect(top, "Metal2", x - WIRE // 2, y0, x + WIRE // 2, y1)
        via(top, 1, x, y0)
        via(top, 1, x, y1)
