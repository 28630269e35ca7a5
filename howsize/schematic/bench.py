"""Testbench schematics"""

import re
from dataclasses import dataclass
from pathlib import Path

from howsize.schematic.drawing import Sheet
from howsize.schematic.placement import BENCH_GRID, BENCH_PARTS, BENCH_ROUTES
from howsize.schematic.xschem import SchematicError, device_symbol, netlist

GENERATOR = "howsize schematic (howsize.schematic.bench)"


@dataclass(frozen=True)
class Part:
    symbol: str          # "ota" (the project's ota.sym) or an xschem device symbol such as "vsource", "isource", "capa", "res", "vcvs"
    name: str            # instance name, e.g. "VDD", "IB", "CL", "x1"
    pins: dict           # symbol pin name -> net, e.g. {"p": "vdd", "m": "0"}
    attributes: dict     # e.g. {"value": "{vdd}"} or {"value": "5p"}


@dataclass(frozen=True)
class Bench:
    name: str            # file stem: loop, psrr, op, offset, cmrr, noise, ripple
    title: str           # the deck's first line, e.g. "* ota loop gain, unity-gain follower into 5 pF"
    parts: tuple         # of Part
    code: str            # the rest of the deck (.param lines, .control ... .endc) placed in a code_shown block
    source: str = ""     # the specification file the values come from, named in the generator lines
    layout: str = "follower"  # the routes of placement.BENCH_ROUTES that wire it


def _symbol(part, symbol_folder):
    """The symbol reference written into the schematic and the file its pins are read from"""
    if part.symbol == "ota":
        path = Path(symbol_folder) / "ota.sym"
        if not path.is_file():
            raise SchematicError(f"{part.name}: no OTA symbol {path}; write the OTA schematics first")
        return "ota.sym", path
    return f"{part.symbol}.sym", device_symbol(part.symbol)


def bench_sheet(bench, symbol_folder):
    """The bench as a schematic: the title as a header block, the parts wired as placed, the code below"""
    if not re.fullmatch(r"[A-Za-z0-9_]+", bench.name):
        raise SchematicError(f"bench name {bench.name!r} is not a plain file stem")
    if not bench.title.strip() or "\n" in bench.title.strip():
        raise SchematicError(f"bench {bench.name}: the title must be one line")
    if bench.layout not in BENCH_ROUTES:
        raise SchematicError(f"bench {bench.name}: no layout {bench.layout!r}")
    generator = f"{GENERATOR} from {bench.source}" if bench.source else GENERATOR
    sheet = Sheet(f"{generator}, bench {bench.name}", BENCH_GRID)

    # The title goes into a header block, which xschem netlists right after its own path comment.
    # The deck names its generator on the second line, because the first belongs to the title.
    sheet.code("title", 0, -200, f"{bench.title.strip()}\n* netlisted by xschem from {bench.name}.sch, "
               f"written by {generator}, do not edit", header=True)

    for part in bench.parts:
        reference, path = _symbol(part, symbol_folder)
        if "name" in part.attributes:
            raise SchematicError(f"{part.name}: the instance name goes into Part.name, not its attributes")
        if part.name not in BENCH_PARTS:
            raise SchematicError(f"bench {bench.name}: {part.name} has no place in placement.BENCH_PARTS")
        x, y, rotation, flip = BENCH_PARTS[part.name]
        values = {"name": part.name, **part.attributes}
        sheet.place(part.name, reference, path, x, y, values, part.pins, rotation, flip)

    for text in BENCH_ROUTES[bench.layout]:
        sheet.route(None, text)
    sheet.code("deck", 0, BENCH_GRID["gnd"] + 80, bench.code.rstrip("\n"))
    return sheet


def deck(text, bench, path):
    """Turn xschem's netlist of a bench into a plain ngspice deck whose first line is the title.

    xschem always starts a netlist with a '** sch_path:' comment, so that line and the
    blank lines after it are dropped, and the header block with the title comes first.
    """
    lines = text.splitlines()
    if not lines or not lines[0].startswith("** sch_path:"):
        raise SchematicError(f"{path}: xschem's netlist does not start with its sch_path line")
    lines = lines[1:]
    while lines and not lines[0].strip():
        lines.pop(0)

    # xschem breaks a line past 130 characters, a comment into '*+' lines, so those are joined back
    joined = []
    for line in lines:
        if line.startswith("*+") and joined and joined[-1].startswith("*"):
            joined[-1] += line[2:]
        else:
            joined.append(line)
    lines = joined

    title = bench.title.strip()
    if not lines or lines[0] != title:
        raise SchematicError(f"{path}: the title {title!r} is not the first line after xschem's header")

    # check what signoff relies on
    body = "\n".join(line.rstrip() for line in lines)
    code = "\n".join(line.rstrip() for line in bench.code.strip("\n").splitlines())
    if code and code not in body:
        raise SchematicError(f"{path}: the code block did not come through unchanged; xschem replaces "
                             "@name, @value and similar tokens in it")
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word in (".lib", ".include", ".inc"):
            raise SchematicError(f"{path}: the bench loads its own models or cells ({line.strip()}); "
                                 "signoff supplies them")
        if word == ".subckt" and line.split()[1:2] == ["ota"]:
            raise SchematicError(f"{path}: the bench holds a copy of the OTA ({line.strip()})")
    for part in bench.parts:
        if part.symbol == "ota" and not any(line.split()[:1] == [part.name] and line.split()[-1] == "ota"
                                            for line in lines):
            raise SchematicError(f"{path}: no instance line '{part.name} ... ota'")
    if lines[-1].strip().lower() != ".end":
        raise SchematicError(f"{path}: xschem's netlist does not end with .end")
    return "\n".join(lines) + "\n"


def write_bench(bench, schematic_folder="xschem/benches", netlist_folder="benches", symbol_folder="xschem"):
    """Write NAME.sch into schematic_folder and its netlisted deck NAME.spice into netlist_folder.

    The OTA is netlisted as a plain instance of subcircuit ota, because ota.sym is an xschem
    primitive; signoff supplies the models and the OTA's netlist. Returns (sch_path, spice_path).
    """
    schematic_folder = Path(schematic_folder)
    sheet = bench_sheet(bench, symbol_folder)
    schematic = sheet.write(schematic_folder / f"{bench.name}.sch")

    # netlist the top level into the netlist folder and make it a plain deck
    spice = netlist(schematic, netlist_folder, f"{bench.name}.spice", as_subcircuit=False,
                    libraries=[symbol_folder])
    spice.write_text(deck(spice.read_text(), bench, spice))
    return schematic, spice
