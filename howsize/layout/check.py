"""Layout check"""

import importlib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from howsize.layout import rings_check, routes, shield_check
from howsize.layout.routes import RouteError
from howsize.layout.shield_check import SIDES, microns, place
from howsize.netlist.sizes import SizesError
from howsize.ota.circuit import CELLS


class MissingMeasurement(Exception):
    pass


@dataclass
class Part:
    """One section of the report: its heading, its Markdown lines and its misses."""
    title: str
    lines: list = field(default_factory=list)
    misses: list = field(default_factory=list)


def _cell(path):
    layout, top = routes.read(path)
    return top.name


def rings(path, sizes, net, ground):
    report = rings_check.measure(path, rings_check.required(sizes, _cell(path)))
    return report.lines(), report.misses()


def _labelled(path, net):
    """Whether any text of the layout, at any depth and on any layer, reads `net`."""
    layout, top = routes.read(path)
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        if any(item.shape().text_string == net for item in shapes.each()):
            return True
    return False


def shield(path, sizes, net, ground):
    # A central cell whose ports lack the net has nothing to shield. Every other layout must
    # carry the net's label, so that a lost label is a miss rather than an N/A.
    cell = _cell(path)
    if cell in CELLS and net not in CELLS[cell].ports and not _labelled(path, net):
        return [f"N/A: no {net} in this cell."], []

    report = shield_check.measure(path, net, ground)
    lines = ["| run (um) | length (um) | shielded (um) | bare |", "|---|---|---|---|"]
    for piece in report.pieces:
        bare = ", ".join(f"{side} {microns(piece.bare[side])} um" for side in SIDES if piece.bare[side]) or "none"
        lines.append(f"| {place(piece.box)} | {microns(piece.length)} | {microns(piece.shielded)} | {bare} |")
    lines += [""] + [f"Neighbour {item.describe()}." for item in report.neighbours] + [f"{report.total()}."]
    misses = [f"{path}: {net} is bare along {piece.describe()}" for piece in report.bare]
    misses += [f"{path}: {net} has the neighbour {item.describe()}" for item in report.neighbours]
    return lines, misses


def _module(name):
    # A missing rule module is a miss, because its rule then goes unmeasured.
    try:
        return importlib.import_module(f"howsize.layout.{name}")
    except ModuleNotFoundError as error:
        raise MissingMeasurement(f"howsize.layout.{name} is missing ({error})") from None


def latchup(path, sizes, net, ground):
    report = _module("latchup").measure(path)
    misses = [] if report.passed else [f"{path}: LU.b miss, margin {microns(report.margin)} um"]
    return ["```", *report.lines(), "```"], misses


def wide_space(path, sizes, net, ground):
    module = _module("wide_space")
    results = module.measure(path)
    misses = [f"{path}: wide-metal space miss, {item.describe()}" for item in results if not item.passed]
    return ["```", *module.lines(results), "```"], misses


PARTS = {
    "Guard rings": rings,
    "Output shield": shield,
    "LU.b": latchup,
    "Wide-metal space": wide_space,
}


def run(path, sizes, net="OUT", ground="VSS"):
    """Every part of the check on the GDS at `path`; raises RouteError when the GDS can't be read."""
    routes.read(path)
    parts = []
    for title, measure in PARTS.items():
        try:
            parts.append(Part(title, *measure(path, sizes, net, ground)))
        except (RouteError, ValueError, SizesError, MissingMeasurement) as error:
            parts.append(Part(title, [f"Not measured: {error}."], [f"{path}: {title} could not run: {error}"]))
    return parts


def text(path, parts):
    """The report as one Markdown page, ending in its verdict."""
    lines = [f"# Layout check of {Path(path).name}", ""]
    for part in parts:
        lines += [f"## {part.title}", "", *part.lines, ""]
    misses = [miss for part in parts for miss in part.misses]
    lines += ["## Verdict", ""]
    lines += [f"- MISS {miss}" for miss in misses] + [""] if misses else []
    lines.append(f"check-layout: {'FAIL' if misses else 'PASS'}, {len(misses)} misses in {path}")
    return "\n".join(lines) + "\n"


def main(gds, sizes, net="OUT", ground="VSS", report=None):
    """Print the report of the GDS at `gds` and write it to `report`; returns 1 on any miss."""
    try:
        parts = run(gds, sizes, net, ground)
    except RouteError as error:
        print(f"check-layout: FAIL, {error}")
        return 1
    page = text(gds, parts)
    print(page, end="")
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(page)
        print(f"wrote {report}")
    return 1 if any(part.misses for part in parts) else 0
