"""Space beside wide metal"""

import sys
from dataclasses import dataclass

import klayout.db as db

from howsize.layout import routes
from howsize.layout.draw import LAYERS
from howsize.layout.routes import RouteError
from howsize.layout.shield_check import gaps, merge_spans, microns, place

# the metals that the rules cover, from the bottom
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
NUMBERS = {metal: LAYERS[metal] for metal in METALS}

# SG13G2 layout rules 5.16, 5.17 and 5.25, in nm: a shape wider than `wider` needs
# `space` to any metal that runs beside it for more than `run`
RULES = (
    # layer, rule, wider, run, space
    ("Metal1", "M1.e", 300, 1_000, 220),
    ("Metal1", "M1.f", 10_000, 10_000, 600),
    ("Metal2", "M2.e", 390, 1_000, 240),
    ("Metal2", "M2.f", 10_000, 10_000, 600),
    ("Metal3", "M3.e", 390, 1_000, 240),
    ("Metal3", "M3.f", 10_000, 10_000, 600),
    ("Metal4", "M4.e", 390, 1_000, 240),
    ("Metal4", "M4.f", 10_000, 10_000, 600),
    ("Metal5", "M5.e", 390, 1_000, 240),
    ("Metal5", "M5.f", 10_000, 10_000, 600),
    ("TopMetal2", "TM2.bR", 5_000, 50_000, 5_000),
)
# TM2.bR is a recommended rule that the kit skips inside IND. It is measured
# everywhere here, because no layout of the project draws an inductor.

# neighbours are looked for this far beyond the needed space
REACH = 2_000


class WideSpaceError(ValueError):
    pass


@dataclass(frozen=True)
class LayerSpace:
    """One rule on one layer, in nm: the least space found beside its wide metal and where.

    `least` is None when the layer has no wide metal (`wide` false) or nothing runs beside it within REACH.
    """
    layer: str
    rule: str
    wider: int
    run: int
    needed: int
    least: int | None
    place: db.Box | None
    wide: bool

    @property
    def margin(self):
        return None if self.least is None else self.least - self.needed

    @property
    def passed(self):
        return self.least is None or self.least >= self.needed

    def found(self):
        if not self.wide:
            return "no wide metal"
        if self.least is None:
            return f"nothing within {microns(self.needed + REACH)} um"
        return f"{microns(self.least)} um, margin {self.margin / 1000:+.3f} um at {place(self.place)}"

    def describe(self):
        return (f"{self.rule} on {self.layer} (wider than {microns(self.wider)} um, run over "
                f"{microns(self.run)} um) needs {microns(self.needed)} um: {self.found()}")


def _clear(pair, metal):
    """The unobstructed stretches of a facing edge pair, as (distance, box) per stretch."""
    first, second = pair.first, pair.second
    horizontal = first.dy() == 0 and second.dy() == 0
    if not horizontal and not (first.dx() == 0 and second.dx() == 0):
        raise WideSpaceError(f"edges {first} and {second} are off the axes; only Manhattan metal is measured")

    # work along the run, across the gap
    def along(edge):
        return sorted((edge.x1, edge.x2) if horizontal else (edge.y1, edge.y2))

    def box(start, end):
        return db.Box(start, near, end, far) if horizontal else db.Box(near, start, far, end)

    low, high = max(along(first)[0], along(second)[0]), min(along(first)[1], along(second)[1])
    near, far = sorted((first.y1, second.y1) if horizontal else (first.x1, second.x1))

    # Any metal inside the gap hides the two edges from each other along its length, so
    # only the stretches left over are spaces between these two edges.
    blocked = []
    for polygon in (metal & db.Region(box(low, high))).each():
        bounds = polygon.bbox()
        blocked.append((bounds.left, bounds.right) if horizontal else (bounds.bottom, bounds.top))
    return [(far - near, box(start, end)) for start, end in gaps(merge_spans(blocked), low, high)]


def _least(metal, rule):
    """Least space beside the wide parts of `metal` over a run above the rule's, or None, and whether any is wide."""
    _, name, wider, run, needed = rule
    if wider % 2:
        raise WideSpaceError(f"{name}: width {wider} nm is odd, so the opening can't select it exactly")

    # Shrinking by half the width and growing back keeps exactly the parts wider than it.
    wide = metal.sized(-(wider // 2)).sized(wider // 2)
    if wide.is_empty():
        return None, None, False

    # Shielding is applied below rather than by klayout, because each wide edge lies on
    # a metal edge of its own and klayout then treats the pair as obstructed.
    pairs = metal.separation_check(wide, needed + REACH, False, db.Metrics.Projection, None, run + 1, None, False)
    found = []
    for pair in pairs.each():
        for distance, box in _clear(pair, metal):
            length = max(box.width(), box.height())
            if length > run:
                found.append((distance, box.bottom, box.left, box))
    if not found:
        return None, None, True
    distance, _, _, box = min(found, key=lambda item: item[:3])
    return distance, box, True


def measure(path):
    """Every wide-metal space rule measured on the merged, flattened layers of the GDS at `path`."""
    try:
        layout, top = routes.read(path)
    except RouteError as error:
        raise WideSpaceError(str(error)) from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise WideSpaceError(f"{path}: database unit {layout.dbu} um, expected 0.001 um")

    # merge each layer once, flattened
    metals = {}
    for layer, (number, datatype) in NUMBERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        metals[layer] = region.merged()
    if all(region.is_empty() for region in metals.values()):
        raise WideSpaceError(f"{path}: no metal on {', '.join(NUMBERS)}")

    results = []
    for rule in RULES:
        least, box, wide = _least(metals[rule[0]], rule)
        results.append(LayerSpace(*rule, least, box, wide))
    return results


def lines(results):
    """The results as a plain text table."""
    rows = [("layer", "rule", "wider (um)", "run (um)", "needed (um)", "least (um)", "margin (um)", "place (um)")]
    for item in results:
        if not item.wide:
            least, margin, where = "no wide metal", "N/A", ""
        elif item.least is None:
            least, margin, where = f"> {microns(item.needed + REACH)}", f"> {REACH / 1000:+.3f}", ""
        else:
            least, margin, where = microns(item.least), f"{item.margin / 1000:+.3f}", place(item.place)
        rows.append((item.layer, item.rule, microns(item.wider), microns(item.run), microns(item.needed),
                     least, margin, where))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def judge(path, results):
    """Raise WideSpaceError naming every rule whose least space is under the needed one."""
    misses = [item.describe() for item in results if not item.passed]
    if misses:
        raise WideSpaceError(f"{path}: wide-metal space missed: " + "; ".join(misses))
    return results


def check(path):
    return judge(path, measure(path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m howsize.layout.wide_space GDS", file=sys.stderr)
        return 2
    try:
        results = measure(argv[0])
    except WideSpaceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in lines(results):
        print(line)
    try:
        judge(argv[0], results)
    except WideSpaceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wide-metal space: every rule met in {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
