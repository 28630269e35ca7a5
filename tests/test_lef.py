"""LEF abstracts"""

import re

import klayout.db as db
import pytest

from howsize.layout import batch, lef
from howsize.layout.draw import LAYERS, METALS, TEXT_TYPE
from howsize.layout.lef import GENERATOR, LefError
from howsize.layout.routes import RouteError

from conftest import ROOT, SIZES

PORTS = {
    "ota": "VDD VSS INP INN OUT IBIAS",
    "ota_input_pair": "INP INN FOLD1 FOLD2 TAIL VSS",
    "ota_source_array": "BIASP FOLD1 FOLD2 VDD",
}


def parse(text):
    """Pins and obstructions of one macro: ({pin: {"DIRECTION": .., "USE": .., layer: [rect]}}, {layer: [rect]})."""
    pins, obstructions = {}, {}
    section = None
    layer = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "PIN":
            section = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            section = obstructions
        elif words[0] in ("DIRECTION", "USE") and section is not None:
            section[words[0]] = words[1]
        elif words[0] == "LAYER" and section is not None:
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            section.setdefault(layer, []).append(" ".join(words[:-1]))
        elif words[0] == "END" and len(words) > 1 and section is not obstructions:
            section = None
    return pins, obstructions


def figure(text, keyword):
    return re.search(rf"^  {keyword} (.*) ;$", text, re.MULTILINE).group(1)


def draw(path, labels=None):
    """A small cell: pin A on Metal1 with a Metal2 branch, supply VDD on Metal3, two unlabelled wires.

    Activ reaches past the metal on the left and below, so it sets the outline:
    (-1.0, -0.5) to (6.0, 3.0) um, which is 7.0 by 3.5 um with the origin 1.0 and 0.5 um inside.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")

    def box(name, *edges):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*edges))

    box("Activ", -1000, -500, 6000, 3000)
    box("Metal1", 0, 0, 2000, 300)
    box("Via1", 1800, 50, 1990, 240)
    box("Metal2", 1700, 0, 2000, 2000)
    box("Metal3", 0, 2500, 5000, 2800)
    box("Metal1", 3000, 0, 5000, 300)
    box("Metal2", 3000, 1000, 5000, 1300)

    for metal, name, x, y in labels if labels is not None else [("Metal1", "A", 1000, 150),
                                                                  ("Metal3", "VDD", 2500, 2650)]:
        top.shapes(layout.layer(LAYERS[metal][0], TEXT_TYPE)).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))
    return path


@pytest.fixture
def case(tmp_path):
    return draw(tmp_path / "case.gds")


# a small drawn cell

def test_outline_by_hand(case):
    text = lef.text(case)
    print(text)
    assert text.splitlines()[0] == GENERATOR
    assert "MACRO CASE" in text and "  CLASS BLOCK ;" in text
    assert figure(text, "SIZE") == "7.000 BY 3.500"
    assert figure(text, "ORIGIN") == "1.000 0.500"


def test_pins_and_obstructions_by_hand(case):
    pins, obstructions = parse(lef.text(case))
    assert sorted(pins) == ["A", "VDD"]
    assert pins["A"] == {"DIRECTION": "INOUT", "USE": "SIGNAL", "Metal1": ["RECT 0.000 0.000 2.000 0.300"]}
    assert pins["VDD"] == {"DIRECTION": "INOUT", "USE": "POWER", "Metal3": ["RECT 0.000 2.500 5.000 2.800"]}

    # A's Metal2 branch is not on its label's layer, so it is an obstruction
    assert obstructions == {"Metal1": ["RECT 3.000 0.000 5.000 0.300"],
                            "Metal2": ["RECT 1.700 0.000 2.000 2.000", "RECT 3.000 1.000 5.000 1.300"]}


def test_directions_by_port_name():
    assert lef.kind("VSS") == ("INOUT", "GROUND")
    assert lef.kind("VDD") == ("INOUT", "POWER")
    assert lef.kind("INP") == ("INPUT", "SIGNAL")
    assert lef.kind("OUT") == ("OUTPUT", "SIGNAL")
    assert lef.kind("FOLD1") == ("INOUT", "SIGNAL")


def test_same_input_same_bytes(case, tmp_path):
    first = lef.write(case, tmp_path / "first.lef")
    second = lef.write(case, tmp_path / "second.lef")
    assert first.read_bytes() == second.read_bytes()


def test_label_on_the_edge_counts(tmp_path):
    path = draw(tmp_path / "edge.gds", [("Metal1", "A", 2000, 150)])
    pins, _ = parse(lef.text(path))
    assert pins["A"]["Metal1"] == ["RECT 0.000 0.000 2.000 0.300"]


@pytest.mark.parametrize("x, y", [(2001, 150), (2500, 150), (1000, 301)])
def test_label_on_no_metal_fails(tmp_path, x, y):
    path = draw(tmp_path / "off.gds", [("Metal1", "A", x, y)])
    with pytest.raises(LefError, match="label A at .* is on no Metal1"):
        lef.text(path)


def test_label_on_the_wrong_layer_fails(tmp_path):
    path = draw(tmp_path / "layer.gds", [("Metal4", "A", 1000, 150)])
    with pytest.raises(LefError, match="is on no Metal4"):
        lef.text(path)


def test_label_on_separate_nets_fails(tmp_path):
    path = draw(tmp_path / "split.gds", [("Metal1", "A", 1000, 150), ("Metal1", "A", 4000, 150)])
    with pytest.raises(LefError, match="label A sits on 2 separate nets"):
        lef.text(path)


def test_shorted_ports_fail(tmp_path):
    path = draw(tmp_path / "short.gds", [("Metal1", "A", 1000, 150), ("Metal2", "B", 1850, 1000)])
    with pytest.raises(LefError, match="B is shorted to A"):
        lef.text(path)


def test_label_above_the_stack_fails(tmp_path, case):
    layout = db.Layout()
    layout.read(str(case))
    layout.top_cell().shapes(layout.layer(67, TEXT_TYPE)).insert(db.Text("C", db.Trans(0, 0)))
    path = tmp_path / "metal5.gds"
    layout.write(str(path))
    with pytest.raises(LefError, match="label C is on Metal5"):
        lef.text(path)


def test_unlabelled_cell_fails(tmp_path):
    path = draw(tmp_path / "bare.gds", [])
    with pytest.raises(LefError, match="no port labels"):
        lef.text(path)


def test_ports_held_to_the_labels(case):
    assert sorted(parse(lef.text(case, ["VDD", "A"]))[0]) == ["A", "VDD"]
    with pytest.raises(LefError, match="no label for port B"):
        lef.text(case, ["A", "B", "VDD"])
    with pytest.raises(LefError, match="label VDD names no port"):
        lef.text(case, ["A"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RouteError, match="no such file"):
        lef.text(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(RouteError, match="not a readable layout"):
        lef.text(path)


def test_command_writes_nothing_on_failure(howsize, tmp_path):
    out = tmp_path / "absent.lef"
    result = howsize("lef", tmp_path / "absent.gds", "--out", out)
    assert result.returncode == 1
    assert "error:" in result.stderr and "no such file" in result.stderr
    assert not out.exists()


def test_command_line(howsize, case, tmp_path):
    out = tmp_path / "lef" / "case.lef"
    result = howsize("lef", case, "--out", out, "--ports", "A VDD")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert out.read_text() == lef.text(case)
    assert howsize("lef", case, "--out", out, "--ports", "A").returncode == 1


# the drawn cells

@pytest.fixture(scope="module")
def cells(gds, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "ota.gds"
    result = batch.run(ROOT / "howsize" / "layout" / "build.py",
                       {"root": ROOT, "cell": "ota", "sizes": SIZES, "out": path, "kit": "ihp-sg13g2"}, capture=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and path.is_file(), "the OTA was not drawn"
    return {**gds, "ota": path}


@pytest.mark.parametrize("name", sorted(PORTS))
def test_drawn_cell_read_back(cells, name, tmp_path):
    """klayout's LEF reader gives back the GDS metal, the outline and the ports."""
    out = lef.write(cells[name], tmp_path / f"{name}.lef", PORTS[name].split())
    assert out.read_bytes() == lef.text(cells[name]).encode()

    abstract = db.Layout()
    abstract.read(str(out))
    macro = abstract.cell(name)
    drawn = db.Layout()
    drawn.read(str(cells[name]))
    top = drawn.top_cell()

    outline = [index for index in abstract.layer_indexes() if abstract.get_info(index).name == "OUTLINE"]
    assert db.Region(macro.shapes(outline[0])).bbox() == top.bbox()
    pins, _ = parse(out.read_text())
    assert sorted(pins) == sorted(PORTS[name].split())

    for metal in METALS:
        written = db.Region()
        for index in abstract.layer_indexes():
            if abstract.get_info(index).name in (f"{metal}.PIN", f"{metal}.OBS"):
                written += db.Region(macro.shapes(index))
        metal_drawn = db.Region(top.begin_shapes_rec(drawn.layer(*LAYERS[metal]))).merged()
        print(f"{name} {metal}: {metal_drawn.area() / 1e6:.2f} um2 drawn, "
              f"{(written.merged() ^ metal_drawn).area()} nm2 apart")
        assert not metal_drawn.is_empty()
        assert (written.merged() ^ metal_drawn).is_empty()
