"""Guard ring check"""

from dataclasses import dataclass, field

import klayout.db as db

from howsize.layout import routes
from howsize.layout.draw import LAYERS
from howsize.layout.routes import RouteError
from howsize.layout.shield_check import place
from howsize.netlist.sizes import load_devices
from howsize.ota.circuit import CELL_DEVICES

# the tap that must ring each kind of transistor
TAPS = {"NMOS": "ptap", "PMOS": "ntap"}


class RingError(RouteError):
    pass


@dataclass
class Ring:
    """One loop of tap active: its kind, its outer box and the hole it encloses (None for an open ring)."""
    kind: str
    box: db.Box
    hole: db.Polygon = None
    transistors: list = field(default_factory=list)

    @property
    def closed(self):
        return self.hole is not None

    @property
    def area(self):
        return self.hole.area() if self.closed else 0


@dataclass
class Transistor:
    """One gate over active: its kind, the box of its gate poly, its ring and what is wrong with it."""
    kind: str
    box: db.Box
    ring: Ring = None
    problems: list = field(default_factory=list)

    def describe(self):
        return f"{self.kind} at {place(self.box)}: {'; '.join(self.problems)}"


@dataclass
class Report:
    """Rings and transistors of one layout, rings in order of place, and the least transistor count."""
    path: str
    cell: str
    rings: list
    transistors: list
    required: int

    @property
    def misplaced(self):
        return [item for item in self.transistors if item.problems]

    def misses(self):
        found = [f"{self.path}: {item.describe()}" for item in self.misplaced]
        if not self.transistors:
            found.append(f"{self.path}: no transistor found")
        if len(self.transistors) < self.required:
            found.append(f"{self.path}: {len(self.transistors)} transistors found, "
                         f"fewer than the {self.required} units of the sizes")
        return found

    def lines(self):
        """The report as Markdown: one row per ring, then every transistor in no ring of its kind."""
        lines = ["| ring | kind | box (um) | inside (um) | transistors |", "|---|---|---|---|---|"]
        for number, ring in enumerate(self.rings, 1):
            inside = place(ring.hole.bbox()) if ring.closed else "open"
            lines.append(f"| {number} | {ring.kind} | {place(ring.box)} | {inside} | {len(ring.transistors)} |")
        if self.misplaced:
            lines += ["", "| transistor | gate (um) | miss |", "|---|---|---|"]
            lines += [f"| {item.kind} | {place(item.box)} | {'; '.join(item.problems)} |" for item in self.misplaced]
        lines += ["", f"{len(self.transistors)} transistors found, real and dummy, "
                      f"{len(self.misplaced)} outside a ring of their kind; at least {self.required} needed."]
        return lines


def required(sizes, cell):
    """The units that a layout of `cell` must hold: those of its devices, or of every device for the whole OTA."""
    devices = load_devices(sizes)
    names = [name for name, owner in CELL_DEVICES.items() if owner == cell] or list(devices)
    return sum(devices[name].units for name in names)


def _flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def _cover(inner, outer):
    """'all', 'none' or 'part' of `inner` that lies in `outer`."""
    if (inner - outer).is_empty():
        return "all"
    return "none" if (inner & outer).is_empty() else "part"


def _rings(taps, implant, well):
    rings = []
    for polygon in taps.each():
        piece = db.Region(polygon)
        implanted, welled = _cover(piece, implant), _cover(piece, well)
        kind = {("all", "none"): "ptap", ("none", "all"): "ntap"}.get((implanted, welled), "mixed tap")
        holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
        if not holes:
            rings.append(Ring(kind, polygon.bbox()))
        rings += [Ring(kind, polygon.bbox(), hole) for hole in holes]
    return sorted(rings, key=lambda ring: (ring.box.bottom, ring.box.left, ring.area))


def _transistor(gate, active, implant, well, rings):
    poly = db.Region(gate)
    channel = poly & active
    implanted, welled = _cover(channel, implant), _cover(channel, well)
    problems = []
    if implanted == "part":
        problems.append("pSD covers part of its channel")
    kind = "PMOS" if implanted == "all" else "NMOS"
    if kind == "PMOS" and welled != "all":
        problems.append("PMOS outside NWell")
    if kind == "NMOS" and welled != "none":
        problems.append("NMOS inside NWell")

    # the innermost closed ring around the gate and its active must be of the transistor's own kind
    footprint = poly + active.interacting(poly)
    around = [ring for ring in rings if ring.closed and (footprint - db.Region(ring.hole)).is_empty()]
    ring = min(around, key=lambda item: item.area) if around else None
    tap = TAPS[kind]
    if ring is None:
        problems.append(f"lies in no closed {tap} ring")
    elif ring.kind != tap:
        problems.append(f"its innermost ring is {ring.kind}, not {tap}")
    transistor = Transistor(kind, gate.bbox(), ring, problems)
    if ring is not None:
        ring.transistors.append(transistor)
    return transistor


def measure(path, required):
    """Rings and transistors of the GDS at `path`, flattened, against `required` transistors at least."""
    layout, top = routes.read(path)
    top.flatten(-1, True)
    active, poly = _flat(layout, top, "Activ"), _flat(layout, top, "GatPoly")
    implant, well = _flat(layout, top, "pSD"), _flat(layout, top, "NWell")

    # active that no gate crosses is tap
    rings = _rings(active.not_interacting(poly), implant, well)
    gates = sorted(poly.interacting(active).each(), key=lambda gate: (gate.bbox().bottom, gate.bbox().left))
    transistors = [_transistor(gate, active, implant, well, rings) for gate in gates]
    return Report(str(path), top.name, rings, transistors, required)


def judge(report):
    """Raise RingError on any transistor outside a ring of its kind, or on too few transistors."""
    misses = report.misses()
    if misses:
        raise RingError("; ".join(misses))
    return report


def check(path, sizes):
    """The ring report of the GDS at `path`; raises RingError on any miss."""
    layout, top = routes.read(path)
    return judge(measure(path, required(sizes, top.name)))
