"""Output shield check"""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from howsize.layout import routes
from howsize.layout.draw import nm
from howsize.layout.routes import RouteError
from howsize.layout.shield import GAP

# a side line counts when it lies within this distance of the run's edge
REACH = nm(1.0)
# another signal's shape this close to the net, edge to edge, is a neighbour
NEAR = nm(0.5)
SIDES = ("Metal3 above", "Metal3 below", "Metal2 under", "Metal4 over")
JUDGED = ("Metal2", "Metal3", "Metal4")
SUPPLIES = ("VDD",)


class ShieldError(RouteError):
    pass


def microns(length):
    # Print to the nanometre when hundredths would hide the length, so that a bare
    # stretch of a few nm never reads as 0.00 um.
    return f"{length / 1000:.2f}" if length % 10 == 0 else f"{length / 1000:.3f}"


def place(box):
    return f"({microns(box.left)},{microns(box.bottom)};{microns(box.right)},{microns(box.top)})"


@dataclass
class Coverage:
    """One Metal3 piece of the net, the length each grounded shield leaves bare and the length all four cover, in nm."""
    box: db.Box
    bare: dict
    shielded: int

    @property
    def length(self):
        return max(self.box.width(), self.box.height())

    @property
    def unshielded(self):
        return self.length - self.shielded

    def describe(self):
        sides = ", ".join(f"{side} {microns(self.bare[side])} um bare" for side in SIDES if self.bare[side])
        return f"run {place(self.box)} of {microns(self.length)} um: {sides or 'shielded'}"


@dataclass
class Neighbour:
    """Another signal's shapes on one layer within reach of the net: length alongside and least space, in nm."""
    net: str
    layer: str
    alongside: int
    space: int
    box: db.Box

    def describe(self):
        return (f"{self.net} on {self.layer} runs {microns(self.alongside)} um alongside "
                f"at {microns(self.space)} um, near {place(self.box)}")


@dataclass
class Report:
    """Shield coverage of one net: its Metal3 pieces, worst first, and its neighbours, longest first."""
    net: str
    pieces: list
    neighbours: list = field(default_factory=list)

    @property
    def length(self):
        return sum(piece.length for piece in self.pieces)

    @property
    def shielded(self):
        return sum(piece.shielded for piece in self.pieces)

    @property
    def bare(self):
        return [piece for piece in self.pieces if piece.unshielded]

    def total(self):
        return f"{self.net} Metal3 {microns(self.length)} um, {microns(self.shielded)} um shielded"

    def lines(self):
        return ([piece.describe() for piece in self.pieces]
                + [f"neighbour {item.describe()}" for item in self.neighbours] + [self.total()])


def merge_spans(spans):
    """Sorted, non-overlapping union of (low, high) spans."""
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def _spans(region, horizontal):
    """Spans along the run that the shapes of `region` reach over."""
    boxes = (polygon.bbox() for polygon in region.each())
    return merge_spans((box.left, box.right) if horizontal else (box.bottom, box.top) for box in boxes)


def gaps(spans, low, high):
    """Parts of low..high that `spans` leave out."""
    gaps, reach = [], low
    for start, end in spans:
        if start > reach:
            gaps.append((reach, min(start, high)))
        reach = max(reach, end)
    if reach < high:
        gaps.append((reach, high))
    return [(start, end) for start, end in gaps if end > start]


def _length(spans):
    return sum(high - low for low, high in spans)


def beside(box):
    """The strips within REACH of a run's two long sides: above and below, or right and left when it is vertical."""
    if box.width() >= box.height():
        return (db.Box(box.left, box.top, box.right, box.top + REACH),
                db.Box(box.left, box.bottom - REACH, box.right, box.bottom))
    return (db.Box(box.right, box.bottom, box.right + REACH, box.top),
            db.Box(box.left - REACH, box.bottom, box.left, box.top))


def _cover(polygon, sides, planes):
    """Bare spans of one piece along its run, per side."""
    box = polygon.bbox()
    horizontal = box.width() >= box.height()
    low, high = (box.left, box.right) if horizontal else (box.bottom, box.top)

    bare = {}
    for side, strip in zip(SIDES[:2], beside(box)):
        bare[side] = gaps(_spans(sides & db.Region(strip), horizontal), low, high)
    for side, plane in zip(SIDES[2:], planes):
        bare[side] = _spans(db.Region(polygon) - plane, horizontal)
    return box, bare


def _neighbours(extractor, layers, circuit, signal, spared):
    """Every other signal net with shapes within NEAR of the net's own on Metal2 to Metal4."""
    found = []
    for name in JUDGED:
        own = extractor.shapes_of_net(signal, layers[name], True).merged()
        if own.is_empty():
            continue
        zone = own.sized(NEAR + 1)
        for net in circuit.each_net():
            if net.cluster_id == signal.cluster_id or net.cluster_id in spared:
                continue
            other = extractor.shapes_of_net(net, layers[name], True).merged()
            if other.interacting(zone).is_empty():
                continue

            # find where they come within reach, then how far they run side by side
            pairs = [pair for pair in own.separation_check(other, NEAR + 1).each() if pair.distance() <= NEAR]
            if not pairs:
                continue
            facing = own.separation_check(other, NEAR + 1, False, db.Metrics.Projection)
            alongside = db.Edges([pair.first for pair in facing.each() if pair.distance() <= NEAR]).merged()
            where = db.Box()
            for pair in pairs:
                where += pair.bbox()
            label = net.name or f"unlabelled net {net.expanded_name()}"
            found.append(Neighbour(label, name, alongside.length(), min(pair.distance() for pair in pairs), where))
    return sorted(found, key=lambda item: (-item.alongside, item.space, item.net, item.layer))


def measure(path, net="OUT", ground="VSS"):
    """Shield coverage of every Metal3 piece of `net` anywhere in the GDS at `path`, and its other-signal neighbours."""
    layout, top = routes.read(path)

    # flatten, so that runs and labels inside placed cells are seen
    top.flatten(-1, True)
    extractor, layers = routes.extract(layout, top)
    found = routes.labelled(path, extractor, top)
    signal, earth = routes.net_of(path, found, net), routes.net_of(path, found, ground)

    def shapes(which, name):
        return extractor.shapes_of_net(which, layers[name], True).merged()

    run = shapes(signal, "Metal3")
    if run.is_empty():
        raise ShieldError(f"{path}: {net} has no Metal3")

    # grounded shapes, with room left for the net's own vias
    sides = shapes(earth, "Metal3")
    planes = (shapes(earth, "Metal2") + shapes(signal, "Metal2").sized(GAP),
              shapes(earth, "Metal4") + shapes(signal, "Metal4").sized(GAP))

    pieces = []
    for polygon in run.each():
        box, bare = _cover(polygon, sides, planes)
        length = max(box.width(), box.height())
        every = merge_spans(span for spans in bare.values() for span in spans)
        pieces.append(Coverage(box, {side: _length(spans) for side, spans in bare.items()}, length - _length(every)))
    pieces.sort(key=lambda piece: (-piece.unshielded, piece.box.bottom, piece.box.left))

    # supplies are shields, not neighbours
    spared = {match.cluster_id for label in (ground, *SUPPLIES) for match, _ in found.get(label, [])}
    circuit = extractor.netlist().circuit_by_name(top.name)
    return Report(net, pieces, _neighbours(extractor, layers, circuit, signal, spared))


def judge(path, report, ground="VSS"):
    """Raise ShieldError on any bare length or neighbour in `report`, worst first."""
    if report.bare or report.neighbours:
        misses = [piece.describe() for piece in report.bare]
        misses += [f"neighbour {item.describe()}" for item in report.neighbours]
        raise ShieldError(f"{path}: {report.net} is not shielded by {ground}: " + "; ".join(misses))
    return report


def check(path, net="OUT", ground="VSS"):
    """The report on `net`'s shield; raises ShieldError on any bare length or neighbour."""
    return judge(path, measure(path, net, ground), ground)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 3):
        print("usage: python3 -m howsize.layout.shield_check GDS [NET GROUND]", file=sys.stderr)
        return 2
    try:
        report = measure(*argv)
        for line in report.lines():
            print(line)
        judge(argv[0], report, *argv[2:])
    except RouteError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
