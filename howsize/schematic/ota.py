"""OTA schematics"""

from pathlib import Path

from howsize.ota.circuit import CELLS
from howsize.netlist.write import check_cells
from howsize.ota.circuit import CELL_DEVICES, PORTS
from howsize.schematic.drawing import Sheet, symbol_text
from howsize.schematic.xschem import kit_symbol
from howsize.netlist.sizes import load, load_devices

GENERATOR = "howsize schematic (howsize.schematic.ota)"

# port directions of the symbols
DIRECTIONS = {
    "ota": {"INP": "in", "INN": "in", "IBIAS": "in", "OUT": "out"},
    "ota_input_pair": {"INP": "in", "INN": "in"},
    "ota_source_array": {"BIASP": "in"},
}

# instance names of the central cells in the OTA
CELL_INSTANCES = {"ota_input_pair": "xpair", "ota_source_array": "xsources"}

PITCH_X = 240
PITCH_Y = 200
PORT_X = -400


def ports(name, order):
    return [(port, DIRECTIONS[name].get(port, "inout")) for port in order]


def _micron(value):
    return f"{value:g}u"


def _unit(sheet, model, name, x, y, width_um, length_um, fingers, nets):
    """One kit transistor, netlisted as X<name> like the Python writer's units"""
    reference = f"sg13g2_pr/{model}.sym"
    values = {"name": name, "model": model, "spiceprefix": "X", "w": _micron(width_um), "l": _micron(length_um),
              "ng": fingers, "m": 1}
    sheet.place(reference, kit_symbol(reference), x, y, values, dict(zip("DGSB", nets)))


def _ports(sheet, name, order):
    for index, (port, direction) in enumerate(ports(name, order)):
        sheet.port(direction, port, PORT_X, index * 40)


def cell_sheet(cell, array, source):
    """A central cell: every unit of its two devices, one row each"""
    sheet = Sheet(f"{GENERATOR} from {source}")
    _ports(sheet, cell.name, cell.ports)
    for row, letter in enumerate("AB"):
        nets = cell.nets[letter]
        for index in range(1, array.units + 1):
            _unit(sheet, array.device, f"{cell.devices[letter]}_{index}", (index - 1) * PITCH_X, row * PITCH_Y,
                  array.width_um, array.length_um, array.fingers, (nets["D"], nets["G"], nets["S"], cell.body))
    return sheet


def ota_sheet(devices, folder, source):
    """The whole OTA: the two cells, then one row of units for every other device"""
    sheet = Sheet(f"{GENERATOR} from {source}")
    _ports(sheet, "ota", PORTS)

    # place the central cells
    for column, (name, instance) in enumerate(CELL_INSTANCES.items()):
        cell = CELLS[name]
        sheet.place(f"{name}.sym", folder / f"{name}.sym", column * 2 * PITCH_X, 0, {"name": instance},
                    {port: port for port in cell.ports})

    # place the other devices' units
    row = 1
    for name, device in devices.items():
        if name in CELL_DEVICES:
            continue
        for index in range(1, device.units + 1):
            _unit(sheet, device.model, f"{name}_{index}", (index - 1) * PITCH_X, row * PITCH_Y,
                  device.unit_width_um, device.length_um, device.fingers, device.nets)
        row += 1
    return sheet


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
        symbol.write_text(symbol_text(ports(cell.name, cell.ports), generator))
        written.append(symbol)
        written.append(cell_sheet(cell, arrays[cell.section], source).write(folder / f"{cell.name}.sch"))

    # The OTA symbol is a primitive for xschem, so a testbench netlists it as a plain
    # instance and takes the OTA's netlist from netlist/ota.spice.
    symbol = folder / "ota.sym"
    symbol.write_text(symbol_text(ports("ota", PORTS), generator, primitive=True))
    written.append(symbol)
    written.append(ota_sheet(devices, folder, source).write(folder / "ota.sch"))
    return written
