"""OTA schematics"""

from dataclasses import dataclass, replace
from pathlib import Path

from howsize.netlist.sizes import load, load_devices
from howsize.netlist.write import check_cells
from howsize.ota.circuit import CELL_DEVICES, CELLS, PORTS
from howsize.schematic import check
from howsize.schematic.drawing import Sheet, symbol_text
from howsize.schematic.placement import BODY_REACH, CELL_BLOCKS, OTA, SYMBOLS
from howsize.schematic.xschem import SchematicError, kit_symbol

GENERATOR = "howsize schematic (howsize.schematic.ota)"

# port directions of the symbols
DIRECTIONS = {
    "ota": {"INP": "in", "INN": "in", "IBIAS": "in", "OUT": "out"},
    "ota_input_pair": {"INP": "in", "INN": "in"},
    "ota_source_array": {"BIASP": "in"},
}


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    width_um: float
    length_um: float
    fingers: int
    units: int
    nets: tuple  # drain, gate, source, bulk


def ports(name, order):
    return [(port, DIRECTIONS[name].get(port, "inout")) for port in order]


def _micron(value):
    return f"{value:g}u"


def _units(transistor):
    # xschem netlists M3[1:4] as XM3[1] to XM3[4], one m=1 unit each; a single unit keeps its own name
    if transistor.units == 1:
        return f"{transistor.name}_1"
    return f"{transistor.name}[1:{transistor.units}]"


def draw(block, generator, transistors, cells=None, folder=None):
    """A sheet drawn from a block's placement data"""
    cells = cells or {}
    sheet = Sheet(generator, block.grid)

    def at(value):
        return block.grid[value] if isinstance(value, str) else value

    for net, (direction, x, y, rotation, flip) in block.ports.items():
        sheet.port(net, direction, at(x), at(y), rotation, flip)

    # place each role as one array of units, its drain and source at x
    for role, (x, y, flipped) in block.devices.items():
        transistor = transistors[role]
        if transistor.units < 1:
            raise SchematicError(f"{role} ({transistor.name}) has {transistor.units} units")
        reference = f"sg13g2_pr/{transistor.model}.sym"
        values = {"name": _units(transistor), "model": transistor.model, "spiceprefix": "X",
                  "w": _micron(transistor.width_um), "l": _micron(transistor.length_um),
                  "ng": transistor.fingers, "m": 1}
        origin = at(x) + (20 if flipped else -20)
        sheet.place(role, reference, kit_symbol(reference), origin, at(y), values,
                    dict(zip("DGSB", transistor.nets)), flip=flipped)
        count = f"{transistor.units} unit{'s' if transistor.units > 1 else ''}"
        sheet.text(at(x) + (-11 if flipped else 11), at(y) + 38, count, flip=flipped)

    for instance, (cell, x, y) in block.cells.items():
        sheet.place(instance, f"{cell}.sym", Path(folder) / f"{cell}.sym", at(x), at(y), {"name": instance},
                    {port: port for port in CELLS[cell].ports})

    for net, routes in block.routes.items():
        for text in routes:
            sheet.route(net, text)

    # tie each body to its source, or label it clear of the device's own text
    for role in block.devices:
        drain, gate, source, body = transistors[role].nets
        if body == source:
            sheet.route(body, f"{role}.B {role}.S")
        else:
            sheet.label(f"{role}.B", reach=BODY_REACH)
    for reference in block.labels:
        sheet.label(reference)
    return sheet


def _transistor(device, name=None, nets=None):
    return Transistor(name or device.name, device.model, device.unit_width_um, device.length_um, device.fingers,
                      device.units, tuple(nets or device.nets))


def cell_sheet(cell, devices, source):
    """A central cell: its two devices A and B, each one array"""
    transistors = {}
    for letter, name in cell.devices.items():
        nets = cell.nets[letter]
        transistors[letter] = _transistor(devices[name], nets=(nets["D"], nets["G"], nets["S"], cell.body))
    return draw(CELL_BLOCKS[cell.name], f"{GENERATOR} from {source}", transistors)


def ota_sheet(devices, folder, source):
    """The whole OTA: the bias network, the two cells and the folded branches"""
    transistors = {name: _transistor(device) for name, device in devices.items() if name not in CELL_DEVICES}
    return draw(OTA, f"{GENERATOR} from {source}", transistors, folder=folder)


def _caption(cell, devices):
    first, second = (devices[name] for name in cell.devices.values())
    return (f"{first.name}, {second.name}", f"{first.units} + {second.units} units",
            f"W/L {first.unit_width_um:g}/{first.length_um:g} um, ng {first.fingers}")


def write_all(sizes_path="design/ota/sizes.toml", out_folder="xschem"):
    """Write the symbols and schematics of the two central cells and the OTA; returns their paths"""
    arrays = load(sizes_path)
    devices = load_devices(sizes_path)
    check_cells(arrays, devices, sizes_path)
    source = str(sizes_path)
    folder = Path(out_folder)
    folder.mkdir(parents=True, exist_ok=True)
    generator = f"{GENERATOR} from {source}"
    written = []

    # write the cells, each symbol ahead of its schematic
    for cell in CELLS.values():
        symbol = folder / f"{cell.name}.sym"
        box = replace(SYMBOLS[cell.name], caption=_caption(cell, devices))
        symbol.write_text(symbol_text(ports(cell.name, cell.ports), generator, box=box))
        written.append(symbol)
        sheet = cell_sheet(cell, devices, source)
        written.append(sheet.write(folder / f"{cell.name}.sch"))
        check.require_drawn(sheet.drawing, cell.ports, ())

    # The OTA symbol is a primitive for xschem, so a testbench netlists it as a plain
    # instance and takes the OTA's netlist from netlist/ota.spice.
    symbol = folder / "ota.sym"
    symbol.write_text(symbol_text(ports("ota", PORTS), generator, primitive=True, box=SYMBOLS["ota"]))
    written.append(symbol)
    sheet = ota_sheet(devices, folder, source)
    written.append(sheet.write(folder / "ota.sch"))
    check.require_drawn(sheet.drawing, PORTS, OTA.labelled)
    return written
