"""xschem symbols read back"""

import re
from dataclasses import dataclass
from pathlib import Path

from howsize.schematic.xschem import SchematicError

# pin box of a symbol: B 5 x1 y1 x2 y2 {properties}
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$")
PROPERTY = re.compile(r'([A-Za-z_][A-Za-z0-9_]*)\s*=\s*("(?:[^"\\]|\\.)*"|[^\s"]+)')

# symbols that name a net rather than hold a device
NAMING_TYPES = ("label", "ipin", "opin", "iopin")


@dataclass(frozen=True)
class Pin:
    name: str
    x: float
    y: float
    direction: str


@dataclass(frozen=True)
class Symbol:
    pins: tuple
    box: tuple   # x1, y1, x2, y2 of every drawn line, box, polygon and arc
    type: str


def read_pins(path):
    """Pins of an xschem symbol in their order in the file, which is the @pinlist order"""
    return read_symbol(path).pins


def read_symbol(path, pins_required=True):
    """Pins, outline and type of an xschem symbol"""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such symbol")
    pins = []
    xs, ys = [], []
    kind = ""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if line.startswith("K {") and "type=" in line:
            kind = line.split("type=", 1)[1].split()[0].strip("}\"")
        if line.startswith("B 5 "):
            match = PIN_BOX.match(line)
            if match is None:
                raise SchematicError(f"{path}:{number}: pin box not understood: {line}")
            properties = parse_properties(match.group(5))
            if "name" not in properties:
                raise SchematicError(f"{path}:{number}: pin box without a name")
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins.append(Pin(properties["name"], (x1 + x2) / 2, (y1 + y2) / 2, properties.get("dir", "inout")))
        if words[:1] in (["L"], ["B"]) and len(words) >= 6:
            xs += [float(words[2]), float(words[4])]
            ys += [float(words[3]), float(words[5])]
        elif words[:1] == ["P"] and len(words) >= 3:
            count = int(words[2])
            values = [float(value) for value in words[3:3 + 2 * count]]
            xs += values[0::2]
            ys += values[1::2]
        elif words[:1] == ["A"] and len(words) >= 5:
            x, y, radius = (float(value) for value in words[2:5])
            xs += [x - radius, x + radius]
            ys += [y - radius, y + radius]
    if not pins and pins_required:
        raise SchematicError(f"{path}: symbol without pins")
    if not xs:
        xs, ys = [0], [0]
    return Symbol(tuple(pins), (min(xs), min(ys), max(xs), max(ys)), kind)


def parse_properties(text):
    """key=value properties of an instance or a pin box, with quoted values unescaped"""
    values = {}
    for key, value in PROPERTY.findall(text):
        if value.startswith('"'):
            value = value[1:-1].replace('\\"', '"').replace("\\\\", "\\")
        values[key] = value
    return values
