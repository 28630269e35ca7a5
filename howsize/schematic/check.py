"""Schematic drawing checks"""

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from howsize.schematic.symbols import NAMING_TYPES, parse_properties, read_symbol
from howsize.schematic.wiring import Segment, transform
from howsize.schematic.xschem import SchematicError

RECORDS = set("vGKVSEFTLBPAN") | {"C"}


@dataclass(frozen=True)
class Instance:
    name: str
    reference: str
    type: str
    net: str          # the net that a label or port names, else ""
    pins: dict        # pin: (x, y)
    box: tuple


@dataclass(frozen=True)
class Drawing:
    path: str
    instances: tuple
    wires: tuple      # (Segment, net)
    nets: dict        # (instance, pin): net, None where no name reaches it
    problems: tuple   # connection faults found while reading


def _records(text, path):
    """(line, fields) of every record; a braced field may span lines and escapes \\, { and }"""
    records = []
    index = 0
    while index < len(text):
        if text[index] in " \t\r\n":
            index += 1
            continue
        line = text.count("\n", 0, index) + 1
        fields = []
        while index < len(text) and text[index] != "\n":
            if text[index] in " \t\r":
                index += 1
            elif text[index] == "{":
                depth, characters = 0, []
                while index < len(text):
                    character = text[index]
                    if character == "\\" and index + 1 < len(text):
                        characters.append(text[index + 1])
                        index += 2
                        continue
                    depth += {"{": 1, "}": -1}.get(character, 0)
                    index += 1
                    if depth == 0:
                        break
                    if not (character == "{" and depth == 1):
                        characters.append(character)
                if depth:
                    raise SchematicError(f"{path}:{line}: a brace opened here is never closed")
                fields.append("".join(characters))
            else:
                end = index
                while end < len(text) and text[end] not in " \t\r\n":
                    end += 1
                fields.append(text[index:end])
                index = end
        records.append((line, fields))
    return records


def _numbers(fields, count, path, line):
    try:
        return [float(value) for value in fields[:count]]
    except ValueError:
        raise SchematicError(f"{path}:{line}: coordinates not understood: {' '.join(fields[:count])}") from None


def read_sheet(path, resolve):
    """Read a schematic and join its pins, wires and labels by their coordinates, as xschem does.

    resolve maps a symbol reference to its file, or to None when it is unknown.
    """

    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    instances, wires = [], []
    for line, fields in _records(path.read_text(), path):
        kind = fields[0]
        if kind not in RECORDS:
            raise SchematicError(f"{path}:{line}: record {kind!r} not understood")
        if kind == "N":
            if len(fields) < 5:
                raise SchematicError(f"{path}:{line}: wire without four coordinates")
            wires.append(Segment(*_numbers(fields[1:], 4, path, line)))
        elif kind == "C":
            if len(fields) < 7:
                raise SchematicError(f"{path}:{line}: instance record too short")
            reference = fields[1]
            x, y, rotation, flip = _numbers(fields[2:], 4, path, line)
            values = parse_properties(fields[6])
            symbol_path = resolve(reference)
            if symbol_path is None:
                raise SchematicError(f"{path}:{line}: symbol {reference} not found")
            symbol = read_symbol(symbol_path, pins_required=False)
            pins = {}
            for pin in symbol.pins:
                dx, dy = transform(pin.x, pin.y, int(rotation), bool(flip))
                pins[pin.name] = (x + dx, y + dy)
            corners = [transform(cx, cy, int(rotation), bool(flip))
                       for cx, cy in ((symbol.box[0], symbol.box[1]), (symbol.box[2], symbol.box[3]))]
            box = (x + min(c[0] for c in corners), y + min(c[1] for c in corners),
                   x + max(c[0] for c in corners), y + max(c[1] for c in corners))
            net = values.get("lab", "") if symbol.type in NAMING_TYPES else ""
            instances.append(Instance(values.get("name", f"line {line}"), reference, symbol.type, net, pins, box))

    nets, named, problems = _connect(instances, wires)
    return Drawing(str(path), tuple(instances), tuple(zip(wires, named)), nets, tuple(problems))


def _connect(instances, wires):
    """Nets of every pin and wire, and the faults found: shorts, unnamed or floating parts"""
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    pins = [((instance.name, pin), point) for instance in instances for pin, point in instance.pins.items()]
    for index, wire in enumerate(wires):
        find(("wire", index))
        for other in range(index):
            if any(wires[other].touches(end) for end in wire.ends()) or \
                    any(wire.touches(end) for end in wires[other].ends()):
                join(("wire", index), ("wire", other))
        for key, point in pins:
            if wire.touches(point):
                join(key, ("wire", index))
    by_point = {}
    for key, point in pins:
        find(key)
        if point in by_point:
            join(key, by_point[point])
        by_point[point] = key

    # name the groups, then join groups of the same name as xschem does
    names = {}
    for instance in instances:
        if instance.net:
            names.setdefault(find((instance.name, "p")), set()).add(instance.net)
    by_name = {}
    for root, labels in names.items():
        for label in labels:
            if label in by_name:
                join(root, by_name[label])
            by_name[label] = find(root)
    merged = {}
    for root, labels in names.items():
        merged.setdefault(find(root), set()).update(labels)

    problems = []
    for root, labels in merged.items():
        if len(labels) > 1:
            problems.append(f"nets {', '.join(sorted(labels))} are shorted")

    def net_of(node):
        labels = merged.get(find(node), set())
        return sorted(labels)[0] if labels else None

    nets = {key: net_of(key) for key, _ in pins}
    wire_nets = [net_of(("wire", index)) for index in range(len(wires))]

    # find unnamed wires, loose wire ends and pins that reach nothing
    members = Counter(find(node) for node in parent)
    for index, wire in enumerate(wires):
        if wire_nets[index] is None:
            problems.append(f"wire {wire.ends()} belongs to no named net")
        for end in wire.ends():
            others = [other for number, other in enumerate(wires) if number != index and other.touches(end)]
            if not others and end not in by_point:
                problems.append(f"wire end {end} of {wire_nets[index]} touches no wire and no pin")
    for instance in instances:
        for pin, point in instance.pins.items():
            if not instance.net and members[find((instance.name, pin))] == 1:
                problems.append(f"pin {instance.name}.{pin} at {point} reaches no wire, pin or label")
            elif not instance.net and nets[(instance.name, pin)] is None:
                problems.append(f"pin {instance.name}.{pin} at {point} is on a net without a name")
    return nets, wire_nets, problems


def overlaps(drawing):
    """Pairs of symbols whose outlines overlap; labels and ports sit on pins by design"""

    boxes = [instance for instance in drawing.instances if instance.type not in NAMING_TYPES]
    found = []
    for index, first in enumerate(boxes):
        for second in boxes[:index]:
            a, b = first.box, second.box
            if min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1]):
                found.append(f"{second.name} and {first.name} overlap")
    return found


def require_nets(drawing, expected):
    """Raise unless the drawing connects cleanly and every pin is on the net meant for it"""
    problems = list(drawing.problems) + overlaps(drawing)
    for (instance, pin), net in expected.items():
        found = drawing.nets.get((instance, pin), "missing")
        if found != net:
            problems.append(f"pin {instance}.{pin} is on {found}, {net} was meant")
    if problems:
        raise SchematicError(f"{drawing.path}: " + "; ".join(problems))


@dataclass(frozen=True)
class NetCount:
    wires: int
    labels: int       # lab_pin labels, which join a net by name
    tags: int         # lab_wire names on wires


def counts(drawing):
    """Wires, labels and wire names of every net"""
    wires = Counter(net for _, net in drawing.wires if net)
    labels = Counter(instance.net for instance in drawing.instances if instance.reference.endswith("lab_pin.sym"))
    tags = Counter(instance.net for instance in drawing.instances if instance.reference.endswith("lab_wire.sym"))
    return {net: NetCount(wires[net], labels[net], tags[net]) for net in set(wires) | set(labels) | set(tags)}


def require_drawn(drawing, ports, labelled):
    """Raise unless every net inside the cell is wired and labels stand only on ports and listed nets"""
    problems = list(drawing.problems)
    table = counts(drawing)
    inner = sorted({net for net in drawing.nets.values() if net} - set(ports))
    for net in inner:
        if table.get(net, NetCount(0, 0, 0)).wires == 0:
            problems.append(f"net {net} has no wire")
    for net, count in sorted(table.items()):
        if count.labels and net not in ports and net not in labelled:
            problems.append(f"net {net} is joined by {count.labels} labels but is neither a port nor a listed bias net")
    if problems:
        raise SchematicError(f"{drawing.path}: " + "; ".join(problems))
    return table


def resolver(*folders):
    """Find a symbol in the given folders, then in the kit's and xschem's own libraries"""
    from howsize.schematic.xschem import kit_folder, share_folder

    def resolve(reference):
        for folder in [*folders, kit_folder(), share_folder() / "xschem_library" / "devices"]:
            path = Path(folder) / reference
            if path.is_file():
                return path
        return None
    return resolve
