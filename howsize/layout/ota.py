"""Whole OTA layout"""

import klayout.db as db

from howsize.layout import shield
from howsize.layout.blocks import BLOCKS, BlockError, draw_block, draw_central
from howsize.layout.channels import PITCH, Channel
from howsize.layout.draw import GRID, WIRE, label, new_layout, nm, rect, via
from howsize.layout.rings import TAP_WIDTH
from howsize.layout.site import Site

# space between the rings of neighbouring arrays
GAP = nm(2.0)
# the port tracks run this far past the outermost ring
PORT_REACH = nm(2.0)
# the bias bus keeps this far left of the arrays
BUS_CLEAR = nm(1.0)
# a column passing an array keeps this far from its ring
PASSING = nm(0.6)
BUS = ("BIASP", "BIASPC", "VDD")
# an array may slide this many grid steps either way to route its channel
SLIDE_STEPS = 600
CENTRAL = {"pair": "ota_input_pair", "sources": "ota_source_array"}
# the PMOS row from the left; the PMOS cascodes are turned over so that their drains face the NMOS cascodes
TOP_ROW = ("bias_p", "sources", "cascodes_p")
FLIPPED = ("cascodes_p",)


def draw(arrays, kit, devices):
    """The top cell `ota`; returns the layout, its top cell and every unit placed."""
    layout, top = new_layout(kit, "ota")
    cells, sites = {}, {}
    for name, cell_name in CENTRAL.items():
        cells[name], built = draw_central(layout, cell_name, arrays)
        sites[name] = Site(built)
    for name, block in BLOCKS.items():
        cells[name], built = draw_block(layout, block, devices)
        sites[name] = Site(built, flipped=name in FLIPPED)

    _place_columns(sites)
    bus = _bus(sites)

    # size the channels, stack the rows around them, then slide the arrays over and under channels until they route
    edges = _edges(sites, bus)
    _place_rows(sites, _main_channel(sites, bus, edges), *_lower_channels(sites, bus, edges, {}))
    _fit_top_row(sites, bus)
    _fit_mirror(sites, bus, _edges(sites, bus))
    edges = _edges(sites, bus)
    _check_clear(sites)
    for name, site in sites.items():
        top.insert(db.CellInstArray(cells[name].cell_index(), site.trans))

    # route the main channel first, so that the bus knows where to land
    main = _main_channel(sites, bus, edges)
    tracks = main.route(top, sites["pair"].outer.top)
    main.match(top, "FOLD1", "FOLD2", edges)
    lower_left, lower_right = _lower_channels(sites, bus, edges, tracks)
    lower_left.route(top, max(sites[name].outer.top for name in ("bias_n", "diode_p")))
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
    """Horizontal places: the input side on the left, the output stack of cascodes and mirror on the right."""
    pair, cascodes_n = sites["pair"], sites["cascodes_n"]
    pair.put(left=0)
    cascodes_n.put(left=pair.outer.right + GAP)
    sites["mirror"].put(centre=cascodes_n.centre)
    sites["cascodes_p"].put(centre=cascodes_n.centre)
    for name, right in zip(reversed(TOP_ROW[:-1]), reversed(TOP_ROW[1:])):
        sites[name].put(right=sites[right].outer.left - GAP)

    # the NMOS bias arrays and the PMOS diode under the pair
    sites["bias_n"].put(left=pair.outer.left)
    sites["diode_p"].put(left=sites["bias_n"].outer.right + GAP)
    _under_mirror(sites)


def _under_mirror(sites):
    """The NMOS diode under the mirror, with its column passing the mirror on the right."""
    diode, mirror = sites["diode_n"], sites["mirror"]
    diode.dx = max(mirror.outer.right + PASSING + WIRE // 2 - diode.built.trunks["BIASNC"][0],
                   sites["diode_p"].outer.right + GAP - diode.built.outer.left)


def _bus(sites):
    """Columns that carry the bias nets and the PMOS diode's supply from the bottom row up past the input pair."""
    start = min(sites[name].outer.left for name in ("pair", "bias_n")) - BUS_CLEAR
    return {net: start - index * PITCH for index, net in enumerate(BUS)}


def _place_rows(sites, main, lower_left, lower_right):
    """Vertical places: the bottom arrays, the lower channels, the NMOS arrays, the main channel, the PMOS row."""
    for name in ("bias_n", "diode_p", "diode_n"):
        sites[name].put(bottom=0)
    pair_bottom = max(sites[name].outer.top for name in ("bias_n", "diode_p")) + lower_left.height
    sites["mirror"].put(bottom=sites["diode_n"].outer.top + GAP)
    cascodes_bottom = sites["mirror"].outer.top + lower_right.height
    nmos_top = max(pair_bottom + sites["pair"].outer.height(), cascodes_bottom + sites["cascodes_n"].outer.height())
    for name in ("pair", "cascodes_n"):
        sites[name].put(top=nmos_top)

    # raise the mirror to its channel under the NMOS cascodes
    sites["mirror"].put(top=sites["cascodes_n"].outer.bottom - lower_right.height)
    for name in TOP_ROW:
        sites[name].put(bottom=nmos_top + main.height)


def _edges(sites, bus):
    """Left and right ends of the port tracks, past the bus and past any array that stands out further."""
    left = min(min(bus.values()) - BUS_CLEAR, min(site.outer.left for site in sites.values()) - PORT_REACH)
    return left, max(site.outer.right for site in sites.values()) + PORT_REACH


def _slide(site, fits, what):
    """Move `site` sideways from where it is, one grid step at a time, until `fits()` holds."""
    start = site.dx
    for step in range(SLIDE_STEPS):
        for dx in (start + step * GRID, start - step * GRID):
            site.dx = dx
            if fits():
                return
    raise BlockError(f"the channel {what} can't be routed within {SLIDE_STEPS * GRID / 1000} um of the centre")


def _fit_top_row(sites, bus):
    """Slide the PMOS row until the main channel routes, with its straps clear of the NMOS cascodes' own."""
    def fits():
        for name, right in zip(reversed(TOP_ROW[:-1]), reversed(TOP_ROW[1:])):
            sites[name].put(right=sites[right].outer.left - GAP)
        return _main_channel(sites, bus, _edges(sites, bus)).fits(sites["pair"].outer.top)
    _slide(sites["cascodes_p"], fits, "over the NMOS arrays")


def _fit_mirror(sites, bus, edges):
    """Slide the mirror until its channel under the NMOS cascodes routes."""
    def fits():
        _under_mirror(sites)
        return _lower_channels(sites, bus, edges, {})[1].fits(sites["mirror"].outer.top)
    _slide(sites["mirror"], fits, "over the mirror")


def _check_clear(sites):
    """Fail where sizes have grown two arrays into each other."""
    names = sorted(sites)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if sites[first].outer.enlarged(GAP // 2 - 1, GAP // 2 - 1).overlaps(sites[second].outer):
                raise BlockError(f"the arrays {first} and {second} overlap; the floorplan needs another arrangement")


def _main_channel(sites, bus, edges):
    """The channel between the PMOS row and the NMOS arrays, with OUT's shielded run from the cascodes to the right edge."""
    pair, sources, cascodes_p, cascodes_n = (sites[name] for name in ("pair", "sources", "cascodes_p", "cascodes_n"))
    bias_p = sites["bias_p"]
    main = Channel("main")
    for net, side in (("FOLD1", "left"), ("FOLD2", "right")):
        main.add(net, pair.x(net, side), pair.high(net))
        main.add(net, sources.x(net, side), sources.low(net))
        main.add(net, cascodes_p.x(net, side), cascodes_p.low(net))
    main.add("BIASP", sources.x("BIASP"), sources.low("BIASP"))
    main.add("BIASP", bias_p.x("BIASP"), bias_p.low("BIASP"))
    main.add("BIASPC", cascodes_p.x("BIASPC"), cascodes_p.low("BIASPC"))
    main.add("BIASNC", bias_p.x("BIASNC"), bias_p.low("BIASNC"))
    main.add("BIASNC", cascodes_n.x("BIASNC"), cascodes_n.high("BIASNC"))
    main.add("VDD", bias_p.x("VDD"), bias_p.low("VDD"))
    for net in BUS:
        main.add(net, bus[net])
    main.add("MIR", cascodes_p.x("MIR"), cascodes_p.low("MIR"))
    main.add("MIR", cascodes_n.x("MIR"), cascodes_n.high("MIR"))

    # the cascodes' drains drop straight onto OUT's track on Metal2
    for site in (cascodes_p, cascodes_n):
        xs, end = site.straps("OUT")
        for x in xs:
            main.add("OUT", x, end, layer="Metal2")
    main.add("OUT", edges[1] - WIRE // 2, via=False)
    main.guard("OUT")
    return main


def _lower_channels(sites, bus, edges, tracks):
    """The channels under the input pair and under the NMOS cascodes; `tracks` are the main channel's."""
    pair, bias_n, diode_p, diode_n = sites["pair"], sites["bias_n"], sites["diode_p"], sites["diode_n"]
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
    for net in ("BIASP", "BIASPC"):
        left.add(net, bias_n.x(net), bias_n.high(net))
    left.add("BIASPC", diode_p.x("BIASPC"), diode_p.high("BIASPC"))
    left.add("VDD", diode_p.x("VDD"), diode_p.high("VDD"))
    for net in BUS:
        left.add(net, bus[net], tracks.get(net, 0))

    # join the NMOS cascodes to the mirror and to the NMOS diode beyond it
    right = Channel("lower right")
    right.add("BIASNC", cascodes_n.x("BIASNC"), cascodes_n.low("BIASNC"))
    right.add("BIASNC", diode_n.x("BIASNC"), diode_n.high("BIASNC"))
    for net, side in (("X1", "left"), ("X2", "right")):
        right.add(net, cascodes_n.x(net, side), cascodes_n.low(net))
        right.add(net, mirror.x(net, side), mirror.high(net))
    right.add("MIR", cascodes_n.x("MIR"), cascodes_n.low("MIR"))
    right.add("MIR", mirror.x("MIR"), mirror.high("MIR"))
    return left, right


def _shield_output(top, sites, main):
    """Grounded lines and plates along OUT's run, tied to the NMOS cascodes' ring."""
    start, end = main.span("OUT")
    straps = [pin.x for pin in main.pins if pin.net == "OUT" and pin.layer == "Metal2"]
    plates = shield.draw(top, main.tracks["OUT"], start, end, [], PITCH, straps)
    ring = sites["cascodes_n"].outer
    x = ring.right - TAP_WIDTH // 2 - nm(0.5)
    under = [box for box in plates if box.left <= x - WIRE // 2 and x + WIRE // 2 <= box.right]
    if not under:
        raise BlockError("OUT's Metal2 plate does not reach over the NMOS cascodes' ring, where it is tied")
    plate = under[0]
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
    point = bridge(sites["pair"], sites["cascodes_n"], nmos_top)
    label(top, "Metal1", "VSS", *point)

    # strap the arrays together across the lower channels and the gap under the mirror
    for low, high in (("bias_n", "pair"), ("mirror", "cascodes_n"), ("diode_n", "mirror")):
        below, above = sites[low].outer, sites[high].outer
        x = GRID * round((max(below.left, above.left) + min(below.right, above.right)) / (2 * GRID))
        y0, y1 = below.top - TAP_WIDTH // 2, above.bottom + TAP_WIDTH // 2
        rect(top, "Metal2", x - WIRE // 2, y0, x + WIRE // 2, y1)
        via(top, 1, x, y0)
        via(top, 1, x, y1)
