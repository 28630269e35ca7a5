"""Shielded output route"""

import sys
from dataclasses import dataclass

import klayout.db as db

from howsize.layout import routes
from howsize.layout.draw import VIA, VIA_SPACE, WIRE, layer, nm, rect, via
from howsize.layout.routes import RouteError

# Metal4 over the run keeps this far from the net's own Metal4 columns
GAP = nm(0.3)
# a side line counts when it lies within this distance of the run's edge
REACH = nm(1.0)
VIA_STEP = nm(2.0)
SIDES = ("Metal3 above", "Metal3 below", "Metal2 under", "Metal4 over")


class ShieldError(RouteError):
    pass


def draw(cell, y, start, end, columns, pitch):
    """Grounded lines and plates around a horizontal Metal3 run at `y` from `start` to `end`.

    `columns` are the x of the run's own Metal4 columns, which the Metal4 plate leaves room for.
    Returns the Metal2 plate, for the caller to tie to ground.
    """
    low, high = y - pitch - WIRE // 2, y + pitch + WIRE // 2
    for line in (y - pitch, y + pitch):
        rect(cell, "Metal3", start, line - WIRE // 2, end, line + WIRE // 2)
    plate = db.Box(start, low, end, high)
    rect(cell, "Metal2", plate.left, plate.bottom, plate.right, plate.top)

    # split the Metal4 plate around the run's own columns
    edges = [start]
    for x in sorted(columns):
        edges += [x - WIRE // 2 - GAP, x + WIRE // 2 + GAP]
    edges.append(end)
    pieces = [(left, right) for left, right in zip(edges[::2], edges[1::2]) if right - left >= VIA + 2 * GAP]
    for left, right in pieces:
        rect(cell, "Metal4", left, low, right, high)

    # tie the lines to both plates
    pad = VIA // 2 + VIA_SPACE
    for line in (y - pitch, y + pitch):
        for x in range(start + pad, end - pad + 1, VIA_STEP):
            via(cell, 2, x, line)
        for left, right in pieces:
            for x in range(left + pad, right - pad + 1, VIA_STEP):
                via(cell, 3, x, line)
    return plate


@dataclass
class Coverage:
    """Length of a run piece and the length of it that each grounded shield leaves bare, in nm."""
    box: db.Box
    bare: dict

    @property
    def length(self):
        return max(self.box.width(), self.box.height())

    def describe(self):
        sides = ", ".join(f"{side} {microns(self.bare[side])} um bare" for side in SIDES if self.bare[side])
        return f"run {self.box} of {microns(self.length)} um: {sides or 'shielded'}"


def microns(length):
    # Print to the nanometre when hundredths would hide the length, so that a bare
    # stretch of a few nm never reads as 0.00 um.
    return f"{length / 1000:.2f}" if length % 10 == 0 else f"{length / 1000:.3f}"


def _spans(region, horizontal):
    """Length along the run that the shapes of `region` reach over."""
    spans = sorted((shape.bbox().left, shape.bbox().right) if horizontal else (shape.bbox().bottom, shape.bbox().top)
                   for shape in region.each())
    total, reach = 0, None
    for low, high in spans:
        if reach is None or low > reach:
            total += high - low
            reach = high
        elif high > reach:
            total += high - reach
            reach = high
    return total


def _covered(region, box, horizontal):
    """Length of `box` along its run that the shapes of `region` reach over."""
    return _spans(region & db.Region(box), horizontal)


def _open(region, box, horizontal):
    """Length of `box` along its run where `region` leaves any part of its width open."""
    return _spans(db.Region(box) - region, horizontal)


def measure(path, net="OUT", ground="VSS"):
    """Coverage of every piece of `net`'s Metal3 drawn in the top cell of the GDS at `path`."""
    layout, top = routes.read(path)
    extractor, layers = routes.extract(layout, top)
    found = routes.labelled(path, extractor, top)
    signal, earth = routes.net_of(path, found, net), routes.net_of(path, found, ground)

    def shapes(which, name):
        return extractor.shapes_of_net(which, layers[name], True).merged()

    own = db.Region(top.shapes(layer(layout, "Metal3"))).merged()
    run = shapes(signal, "Metal3") & own
    if run.is_empty():
        raise ShieldError(f"{path}: {net} has no Metal3 in the top cell {top.name}")
    keep_out = shapes(signal, "Metal4").sized(GAP)

    pieces = []
    for polygon in run.each():
        box = polygon.bbox()
        horizontal = box.width() >= box.height()
        length = box.width() if horizontal else box.height()
        if horizontal:
            beside = (db.Box(box.left, box.top, box.right, box.top + REACH),
                      db.Box(box.left, box.bottom - REACH, box.right, box.bottom))
        else:
            beside = (db.Box(box.right, box.bottom, box.right + REACH, box.top),
                      db.Box(box.left - REACH, box.bottom, box.left, box.top))
        metal3 = shapes(earth, "Metal3")
        bare = {
            SIDES[0]: length - _covered(metal3, beside[0], horizontal),
            SIDES[1]: length - _covered(metal3, beside[1], horizontal),
            SIDES[2]: _open(shapes(earth, "Metal2"), box, horizontal),
            SIDES[3]: _open(shapes(earth, "Metal4") + keep_out, box, horizontal),
        }
        pieces.append(Coverage(box, bare))
    return pieces


def check(path, net="OUT", ground="VSS"):
    """The coverage of `net`'s run; raises ShieldError where any shield leaves part of it bare."""
    pieces = measure(path, net, ground)
    bare = [piece for piece in pieces if any(piece.bare.values())]
    if bare:
        raise ShieldError(f"{path}: {net} is not shielded by {ground}: " + "; ".join(piece.describe() for piece in bare))
    return pieces


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 3):
        print("usage: python3 -m howsize.layout.shield GDS [NET GROUND]", file=sys.stderr)
        return 2
    try:
        pieces = check(*argv)
    except RouteError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for piece in pieces:
        print(piece.describe())
    return 0


if __name__ == "__main__":
    sys.exit(main())

