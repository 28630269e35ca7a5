"""Wired schematics: the drawing checks, the routes and the pictures"""

import os
from pathlib import Path

import pytest

from howsize.netlist.sizes import load_devices
from howsize.ota.circuit import CELLS, PORTS
from howsize.schematic import check
from howsize.schematic.bench import write_bench
from howsize.schematic.benches import benches
from howsize.schematic.compare import NetlistError, flatten, require_equal
from howsize.schematic.drawing import Sheet
from howsize.schematic.ota import Transistor, draw, write_all
from howsize.schematic.placement import OTA, Block
from howsize.schematic.pictures import export_all
from howsize.schematic.wiring import Segment, route, split
from howsize.schematic.xschem import SchematicError, export_svg, netlist

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "ota" / "sizes.toml"
COMMITTED = ROOT / "xschem"

# nets inside the OTA that must be drawn as wires
INNER = ("FOLD1", "FOLD2", "TAIL", "MIR", "X1", "X2", "BIASP", "BIASPC", "BIASNC")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn") / "xschem"
    write_all(SIZES, folder)
    print(f"drew the OTA and its cells into {folder}")
    return folder


def _read(path, folder):
    return check.read_sheet(path, check.resolver(folder))


# the OTA sheet

@pytest.mark.parametrize("source", ["fresh", "committed"])
def test_ota_nets_are_wires(drawn, source):
    folder = drawn if source == "fresh" else COMMITTED
    drawing = _read(folder / "ota.sch", folder)
    table = check.require_drawn(drawing, PORTS, OTA.labelled)
    for net in INNER:
        print(f"{net}: {table[net].wires} wires, {table[net].labels} labels, {table[net].tags} names")
        assert table[net].wires >= 1
    assert sum(count.wires for count in table.values()) >= 60
    labelled = {net for net, count in table.items() if count.labels}
    assert labelled <= set(PORTS) | set(OTA.labelled)
    assert not drawing.problems
    assert not check.overlaps(drawing)


def test_ota_instances_are_arrays(drawn):
    drawing = _read(drawn / "ota.sch", drawn)
    names = {instance.name for instance in drawing.instances if instance.reference.startswith("sg13g2_pr/")}
    devices = load_devices(SIZES)
    expected = {f"{name}[1:{device.units}]" if device.units > 1 else f"{name}_1"
                for name, device in devices.items() if name not in ("M1", "M2", "M4", "M5")}
    assert names == expected
    assert {"xpair", "xsources"} <= {instance.name for instance in drawing.instances}


def test_ota_topology_reads_top_down(drawn):
    drawing = _read(drawn / "ota.sch", drawn)
    middle = {instance.name.split("[")[0]: (instance.box[1] + instance.box[3]) / 2 for instance in drawing.instances}

    # VDD above the cascodes above OUT above the NMOS cascodes above the mirror
    assert middle["xsources"] < middle["M6"] == middle["M7"] < middle["M8"] == middle["M9"] < middle["M10"]
    ports = {instance.net: instance.pins["p"] for instance in drawing.instances
             if instance.type in ("ipin", "opin", "iopin")}
    assert ports["VDD"][1] < ports["OUT"][1] < ports["VSS"][1]
    assert ports["INP"][0] == ports["INN"][0] < ports["OUT"][0]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cells_are_wired(drawn, cell):
    drawing = _read(drawn / f"{cell}.sch", drawn)
    table = check.require_drawn(drawing, CELLS[cell].ports, ())
    print(cell, {net: count.wires for net, count in table.items()})
    assert not drawing.problems and not check.overlaps(drawing)


def test_benches_are_wired(drawn, tmp_path):
    from howsize.ota import spec

    design = spec.load(ROOT / "specs" / "ota.toml", ROOT)
    for bench in benches(design):
        schematic, _ = write_bench(bench, tmp_path / "sch", tmp_path / "decks", drawn)
        drawing = _read(schematic, drawn)
        table = check.counts(drawing)
        print(bench.name, {net: count.wires for net, count in sorted(table.items())})
        assert not any(count.labels for count in table.values()), f"{bench.name} joins a net by label"
        assert all(count.wires for count in table.values())
        assert not drawing.problems and not check.overlaps(drawing)


# the checks on hand-written sheets

def test_labels_only_fails(cases):
    drawing = _read(cases / "schematic_labels_only.sch", cases)
    assert not drawing.problems
    with pytest.raises(SchematicError, match="net MID has no wire") as error:
        check.require_drawn(drawing, ("OUT", "INP", "VSS"), ("BIAS",))
    assert "net MID is joined by 2 labels" in str(error.value)


def test_one_wire_is_enough(cases):
    drawing = _read(cases / "schematic_wired.sch", cases)
    table = check.require_drawn(drawing, ("OUT", "INP", "VSS"), ("BIAS",))
    assert table["MID"] == check.NetCount(1, 0, 1)


def test_unlisted_bias_label_fails(cases):
    with pytest.raises(SchematicError, match="net BIAS is joined by 1 labels"):
        check.require_drawn(_read(cases / "schematic_wired.sch", cases), ("OUT", "INP", "VSS"), ())


@pytest.mark.parametrize("case, message", [
    ("schematic_short.sch", "nets A, B are shorted"),
    ("schematic_floating.sch", r"pin M1.G at \(-20.0, 0.0\) reaches no wire"),
    ("schematic_loose_wire.sch", r"wire end \(100.0, 0.0\) of A touches no wire"),
])
def test_connection_faults_found(cases, case, message):
    drawing = _read(cases / case, cases)
    print(drawing.problems)
    with pytest.raises(SchematicError, match=message):
        check.require_nets(drawing, {})


@pytest.mark.parametrize("case", ["schematic_unbalanced.sch", "schematic_garbage.sch", "schematic_absent.sch"])
def test_garbled_sheet_fails(cases, case):
    with pytest.raises(SchematicError):
        _read(cases / case, cases)


def test_overlap_found_touching_passes(cases):
    assert check.overlaps(_read(cases / "schematic_overlap.sch", cases)) == ["M1 and M2 overlap"]
    assert check.overlaps(_read(cases / "schematic_touching.sch", cases)) == []


# the routes

def test_route_corners():
    points = {"A.p": (0, 0), "B.p": (100, 50)}
    segments, pins = route("A.p B.p", {}, points.get)
    assert segments == [Segment(0, 0, 100, 0), Segment(100, 0, 100, 50)]
    segments, _ = route("A.p ^B.p", {}, points.get)
    assert segments == [Segment(0, 0, 0, 50), Segment(0, 50, 100, 50)]
    segments, _ = route("A.p y=low x=right", {"low": 80, "right": 30}, points.get)
    assert segments == [Segment(0, 0, 0, 80), Segment(0, 80, 30, 80)]
    assert pins == ["A.p", "B.p"]


@pytest.mark.parametrize("text, message", [
    ("x=10 A.p", "starts with a move"),
    ("A.p y=nowhere", "neither a number nor a grid name"),
    ("A.p", "needs two points"),
    ("A.p @0,0", "has no length"),
    ("A.p @1", "is not @X,Y"),
])
def test_bad_routes_fail(text, message):
    with pytest.raises(SchematicError, match=message):
        route(text, {}, {"A.p": (0, 0)}.get)


def test_diagonal_wire_fails():
    with pytest.raises(SchematicError, match="not orthogonal"):
        Segment(0, 0, 10, 10)


def test_split_at_junctions():
    pieces = split([Segment(0, 0, 100, 0)], {(40, 0), (100, 0), (40, 10)})
    assert pieces == [Segment(0, 0, 40, 0), Segment(40, 0, 100, 0)]


def _pair(routes, labels=()):
    """Two transistors whose drains a route joins"""
    block = Block(grid={"a": 0, "b": 200, "row": 0, "edge": -100},
                  devices={"A": ("a", "row", False), "B": ("b", "row", False)},
                  ports={"VSS": ("inout", "edge", 100, 0, True)},
                  routes=routes, labels=labels)
    transistors = {"A": Transistor("M1", "sg13_lv_nmos", 1, 1, 1, 2, ("D1", "G1", "VSS", "VSS")),
                   "B": Transistor("M2", "sg13_lv_nmos", 1, 1, 1, 1, ("D2", "G2", "VSS", "VSS"))}
    return draw(block, "test", transistors)


def test_route_to_a_foreign_pin_fails():
    with pytest.raises(SchematicError, match="reaches B.D on D2"):
        _pair({"D1": ("A.D B.D",)})


def test_sheet_with_a_short_fails_on_write(tmp_path):
    # D1 runs across the drain of B, which is on D2
    sheet = _pair({"D1": ("A.D x=300",), "VSS": ("port:VSS x=b", "A.S y=100", "B.S y=100")},
                  labels=("A.G", "B.G", "B.D"))
    with pytest.raises(SchematicError, match="shorted|is on"):
        sheet.write(tmp_path / "short.sch")


def test_sheet_with_a_floating_gate_fails_on_write(tmp_path):
    sheet = _pair({"VSS": ("port:VSS x=b", "A.S y=100", "B.S y=100")}, labels=("A.D", "A.G", "B.D"))
    with pytest.raises(SchematicError, match="pin M2_1.G .* reaches no wire"):
        sheet.write(tmp_path / "floating.sch")


def test_zero_units_fail():
    block = Block(grid={"a": 0, "row": 0}, devices={"A": ("a", "row", False)})
    with pytest.raises(SchematicError, match="has 0 units"):
        draw(block, "test", {"A": Transistor("M1", "sg13_lv_nmos", 1, 1, 1, 0, ("D", "G", "S", "S"))})


# instance arrays in the comparison

def test_array_units_compare_as_numbered(cases):
    require_equal(cases / "schematic_bracket.spice", cases / "schematic_bracket_python.spice")
    assert sorted(flatten(cases / "schematic_bracket.spice")) == ["xm1_1", "xm1_2"]


def test_unit_under_two_names_fails(cases):
    with pytest.raises(NetlistError, match="XM1_1 appears twice"):
        flatten(cases / "schematic_bracket_twice.spice")


def test_xschem_expands_the_arrays(drawn, tmp_path):
    written = netlist(drawn / "ota.sch", tmp_path, "ota", libraries=(drawn,))
    lines = written.read_text().splitlines()
    units = [line for line in lines if line.startswith("XM3[")]
    print("\n".join(units))
    assert len(units) == load_devices(SIZES)["M3"].units
    assert all(line.endswith(" m=1") for line in units)
    require_equal(ROOT / "netlist" / "ota.spice", written)


# pictures

def test_svg_pictures(drawn, tmp_path):
    picture = export_svg(drawn / "ota.sch", tmp_path / "ota.svg", libraries=(drawn,))
    text = picture.read_text()
    assert text.lstrip().startswith("<svg")
    assert text.count("<path") > 100
    for net in ("FOLD1", "MIR", "OUT"):
        assert f">{net}<" in text.replace("\n", "")


def test_every_schematic_gets_a_picture(drawn, tmp_path):
    (drawn / "benches").mkdir(exist_ok=True)
    written = export_all(drawn, tmp_path / "pictures")
    assert sorted(path.name for path in written) == sorted(f"{name}.svg" for name in ["ota", *CELLS])


@pytest.mark.parametrize("case, message", [
    ("schematic_absent.sch", "no such schematic"),
    ("schematic_missing_symbol.sch", "Symbol not found"),
])
def test_broken_picture_fails(cases, tmp_path, case, message):
    with pytest.raises(SchematicError, match=message):
        export_svg(cases / case, tmp_path / "broken.svg")


def test_empty_folder_has_no_pictures(tmp_path):
    with pytest.raises(SchematicError, match="no schematic to draw"):
        export_all(tmp_path, tmp_path / "pictures")


def test_picture_run_without_output_fails(drawn, tmp_path, monkeypatch):
    # an xschem that exits cleanly and draws nothing
    fake = tmp_path / "bin" / "xschem"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(SchematicError, match="wrote no SVG picture"):
        export_svg(drawn / "ota.sch", tmp_path / "ota.svg")
