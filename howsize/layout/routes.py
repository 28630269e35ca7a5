"""Matched routing"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from howsize.layout.draw import GRID, LAYERS, METALS, TEXT_TYPE, VIAS, WIRE

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
RELATIVE = 0.005
# a minimum wire one grid step long, in nm2
ABSOLUTE_NM2 = WIRE * GRID


class RouteError(Exception):
    pass


class RouteMismatch(RouteError):
    def __init__(self, first, second, differences):
        failing = [item for item in differences if not item.within]
        details = ", ".join(item.describe() for item in failing)
        super().__init__(f"{first} and {second} differ: {details}")
        self.differences = differences


@dataclass(frozen=True)
class NetRoute:
    """Metal area in nm2 and merged via count of one net, per layer."""
    name: str
    areas: dict
    vias: dict


@dataclass(frozen=True)
class Difference:
    layer: str
    first: int
    second: int
    allowed: float

    @property
    def delta(self):
        return self.second - self.first

    @property
    def within(self):
        return abs(self.delta) <= self.allowed

    def describe(self):
        if self.layer in VIAS:
            return f"{self.layer} {self.first} against {self.second} vias"
        return (f"{self.layer} {self.first / 1e6:.4f} against {self.second / 1e6:.4f} um2 "
                f"({self.delta / 1e6:+.4f}, allowed {self.allowed / 1e6:.4f})")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RouteError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RouteError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def extract(layout, top):
    """Connect the metal stack and its labels; returns the extractor and its layers by name."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in STACK:
        layers[name] = extractor.make_layer(layout.layer(*LAYERS[name]), name)
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name in METALS:
        number, _ = LAYERS[name]
        text = extractor.make_text_layer(layout.layer(number, TEXT_TYPE), f"{name}_label")
        extractor.connect(layers[name], text)
    extractor.extract_netlist()
    return extractor, layers


def labelled(path, extractor, top):
    """The top cell's nets grouped by label: {label: [(net, all labels of that net)]}."""
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise RouteError(f"{path}: no circuit was extracted for {top.name}")
    found = {}
    for net in circuit.each_net():
        labels = sorted(set(filter(None, net.name.split(",")))) if net.name else []
        for label in labels:
            found.setdefault(label, []).append((net, labels))
    return found


def net_of(path, found, name):
    """The one net labelled `name` alone, from labelled()."""
    if name not in found:
        listed = ", ".join(sorted(found)) or "none"
        raise RouteError(f"{path}: no net is labelled {name} (labels found: {listed})")
    if len(found[name]) > 1:
        raise RouteError(f"{path}: label {name} sits on {len(found[name])} separate nets")
    net, labels = found[name][0]
    if len(labels) > 1:
        raise RouteError(f"{path}: {name} is shorted to {', '.join(label for label in labels if label != name)}")
    return net


def measure(path, names=None):
    """Route of each labelled net in the GDS at `path`, or of `names` only; returns {name: NetRoute}."""
    layout, top = read(path)

    # bring the labels of placed arrays up to the top cell, where their nets are named
    top.flatten(-1, True)
    extractor, layers = extract(layout, top)
    scale = (layout.dbu * 1000) ** 2

    # group the top cell's nets by label
    found = labelled(path, extractor, top)
    wanted = list(names) if names is not None else sorted(found)
    routes = {}
    for name in wanted:
        net = net_of(path, found, name)
        areas, vias = {}, {}
        for layer in STACK:
            region = extractor.shapes_of_net(net, layers[layer], True).merged()
            if layer in VIAS:
                vias[layer] = region.count()
            else:
                areas[layer] = int(round(region.area() * scale))
        routes[name] = NetRoute(name, areas, vias)
    return routes


def compare(first, second, relative=RELATIVE, absolute=ABSOLUTE_NM2):
    """Differences of two partner nets, layer by layer; raises RouteMismatch when one is out of tolerance.

    A metal area may differ by the larger of `relative` times the larger area and `absolute` nm2.
    Via counts must be equal.
    """
    for route in (first, second):
        missing = [layer for layer in STACK if layer not in {**route.areas, **route.vias}]
        if missing:
            raise RouteError(f"{route.name}: no measurement on {', '.join(missing)}")

    differences = []
    for layer in STACK:
        if layer in VIAS:
            differences.append(Difference(layer, first.vias[layer], second.vias[layer], 0))
        else:
            a, b = first.areas[layer], second.areas[layer]
            differences.append(Difference(layer, a, b, max(relative * max(a, b), absolute)))
    if not all(item.within for item in differences):
        raise RouteMismatch(first.name, second.name, differences)
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howsize.layout.routes")
    parser.add_argument("gds")
    parser.add_argument("pairs", nargs="+", help="partner nets as FIRST:SECOND")
    args = parser.parse_args(argv)

    try:
        pairs = [pair.split(":") for pair in args.pairs]
        if any(len(pair) != 2 for pair in pairs):
            raise RouteError(f"pairs are written FIRST:SECOND, got {' '.join(args.pairs)}")
        routes = measure(args.gds, [name for pair in pairs for name in pair])

        # print one table per pair, then the verdict
        failed = 0
        for first, second in pairs:
            print(f"{first} against {second}")
            try:
                differences = compare(routes[first], routes[second])
            except RouteMismatch as error:
                differences = error.differences
                failed += 1
            for item in differences:
                print(f"  {'ok  ' if item.within else 'FAIL'} {item.describe()}")
    except RouteError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
