"""Layout check"""

import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from howsize.layout import batch, check
from howsize.layout.blocks import BLOCKS
from howsize.layout.draw import nm
from test_layout_ring import ROOT
from test_rings_check import Sketch

SIZES = ROOT / "design" / "ota" / "sizes.toml"
FAULT = ROOT / "tests" / "faults" / "guard_ring_removed.patch"
RING_ROW = re.compile(r"^\| \d+ \| (ptap|ntap) \|", re.MULTILINE)


def draw_ota(root, path):
    """The whole OTA drawn with the layout code under `root`."""
    result = batch.run(root / "howsize" / "layout" / "build.py",
                       {"root": root, "cell": "ota", "sizes": SIZES, "out": path, "kit": "ihp-sg13g2"}, capture=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and path.is_file(), "the OTA was not drawn"
    return path


@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    return draw_ota(ROOT, tmp_path_factory.mktemp("ota") / "ota.gds")


@pytest.fixture
def two_unit_sizes(tmp_path):
    """The committed sizes with one unit each of M1 and M2, so that ota_input_pair needs two transistors."""
    text = SIZES.read_text()
    for device in ("M1", "M2"):
        text = re.sub(rf"(\[devices\.{device}\][^\[]*?units = )\d+", r"\g<1>1", text)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def input_pair_sketch(broken):
    """Two NMOS in a ptap ring, in a cell named after the input pair, with a Metal1 strip for the metal rules."""
    sketch = Sketch("ota_input_pair")
    sketch.ring("ptap", 0, 0, nm(10), nm(8), broken)
    sketch.gate(nm(5), nm(2.5))
    sketch.gate(nm(5), nm(5.5))
    sketch.box("Metal1", nm(1), nm(1), nm(9), nm(1.3))
    return sketch


def test_whole_ota_passes_and_prints_its_table(ota, howsize, tmp_path):
    report = tmp_path / "ota.md"
    result = howsize("check-layout", ota, "--sizes", SIZES, "--report", report)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert f"check-layout: PASS, 0 misses in {ota}" in result.stdout

    # one ring for every block and each central cell, and every part measured
    assert len(RING_ROW.findall(result.stdout)) == len(BLOCKS) + 2
    for heading in check.PARTS:
        assert f"## {heading}" in result.stdout
    assert "OUT Metal3" in result.stdout and "Not measured" not in result.stdout
    assert report.read_text() == result.stdout.replace(f"wrote {report}\n", "")


@pytest.mark.parametrize("cell", ["ota_input_pair", "ota_source_array"])
def test_central_cells_pass_without_out(gds, howsize, cell):
    result = howsize("check-layout", gds[cell], "--sizes", SIZES)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "N/A: no OUT in this cell." in result.stdout
    assert len(RING_ROW.findall(result.stdout)) == 1


def test_ota_without_its_out_label_fails(ota, howsize, tmp_path):
    layout = db.Layout()
    layout.read(str(ota))
    for index in layout.layer_indexes():
        for cell in layout.each_cell():
            for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                if shape.text_string == "OUT":
                    shape.delete()
    path = tmp_path / "ota.gds"
    layout.write(str(path))

    result = howsize("check-layout", path, "--sizes", SIZES)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "Output shield could not run" in result.stdout and "no net is labelled OUT" in result.stdout


def test_small_ring_passes_and_broken_ring_fails(howsize, two_unit_sizes, tmp_path):
    closed = input_pair_sketch(broken=False).write(tmp_path / "closed.gds")
    result = howsize("check-layout", closed, "--sizes", two_unit_sizes)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "2 transistors found, real and dummy, 0 outside a ring of their kind; at least 2 needed." in result.stdout

    broken = input_pair_sketch(broken=True).write(tmp_path / "broken.gds")
    result = howsize("check-layout", broken, "--sizes", two_unit_sizes)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout.count("lies in no closed ptap ring") == 4
    assert f"check-layout: FAIL, 2 misses in {broken}" in result.stdout


def test_fewer_transistors_than_the_sizes_fail(howsize, tmp_path):
    path = input_pair_sketch(broken=False).write(tmp_path / "short.gds")
    result = howsize("check-layout", path, "--sizes", SIZES)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "2 transistors found, fewer than the 16 units of the sizes" in result.stdout


def test_missing_and_garbled_inputs_fail(howsize, tmp_path):
    result = howsize("check-layout", tmp_path / "absent.gds", "--sizes", SIZES)
    assert result.returncode == 1 and "check-layout: FAIL" in result.stdout and "no such file" in result.stdout

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    result = howsize("check-layout", garbled, "--sizes", SIZES)
    assert result.returncode == 1 and "not a readable layout" in result.stdout

    path = input_pair_sketch(broken=False).write(tmp_path / "closed.gds")
    result = howsize("check-layout", path, "--sizes", tmp_path / "absent.toml")
    print(result.stdout, result.stderr)
    assert result.returncode == 1 and "Guard rings could not run" in result.stdout


@pytest.mark.parametrize("module, title", [("latchup", "LU.b"), ("wide_space", "Wide-metal space")])
def test_missing_measurement_fails(monkeypatch, two_unit_sizes, tmp_path, module, title):
    # a None entry makes the import raise ModuleNotFoundError, as a module not yet written does
    monkeypatch.setitem(sys.modules, f"howsize.layout.{module}", None)
    path = input_pair_sketch(broken=False).write(tmp_path / "closed.gds")
    parts = {part.title: part for part in check.run(path, two_unit_sizes)}
    assert len(parts[title].misses) == 1
    assert parts[title].misses[0].startswith(f"{path}: {title} could not run: howsize.layout.{module} is missing")
    assert check.main(path, two_unit_sizes) == 1


def test_guard_ring_removed_fault_is_caught(howsize, tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")

    # plant the fault in a copy of the layout code and draw the OTA with it
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "howsize", copy / "howsize", ignore=shutil.ignore_patterns("__pycache__"))
    planted = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    print(planted.stdout, planted.stderr)
    assert planted.returncode == 0
    path = draw_ota(copy, tmp_path / "ota.gds")

    result = howsize("check-layout", path, "--sizes", SIZES)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "lies in no closed ptap ring" in result.stdout
    assert len(RING_ROW.findall(result.stdout)) == len(BLOCKS) + 1


def test_lu_b_miss_fails_the_check(two_unit_sizes, tmp_path):
    # Hand figure: one gate sits at the centre of a 44 um ring, whose hole begins 0.78 um in, so that
    # the centre lies 22 - 0.78 = 21.22 um from the nearest tie, 1.22 um past 20 um.
    sketch = Sketch("ota_input_pair")
    sketch.ring("ptap", 0, 0, nm(44), nm(44))
    sketch.gate(nm(22), nm(22))
    sketch.gate(nm(5), nm(5))
    sketch.box("Metal1", nm(1), nm(1), nm(9), nm(1.3))
    path = sketch.write(tmp_path / "far_tie.gds")

    parts = {part.title: part for part in check.run(path, two_unit_sizes)}
    print(check.text(path, parts.values()))
    assert parts["LU.b"].misses == [f"{path}: LU.b miss, margin -1.22 um"]
    assert [title for title, part in parts.items() if part.misses] == ["LU.b"]
    assert check.main(path, two_unit_sizes) == 1


def test_bare_output_fails_the_check(tmp_path):
    # an OUT line on Metal3 with no shield at all, and VSS elsewhere
    sketch = Sketch("ota")
    sketch.box("Metal3", 0, 0, nm(10), nm(0.3))
    sketch.box("Metal3", 0, nm(5), nm(10), nm(5.3))
    for text, y in (("OUT", nm(0.15)), ("VSS", nm(5.15))):
        sketch.top.shapes(sketch.layout.layer(30, 25)).insert(db.Text(text, db.Trans(nm(5), y)))
    path = sketch.write(tmp_path / "bare.gds")

    parts = {part.title: part for part in check.run(path, SIZES)}
    print(check.text(path, parts.values()))
    misses = parts["Output shield"].misses
    assert len(misses) == 1
    assert misses[0].startswith(f"{path}: OUT is bare along run (0.00,0.00;10.00,0.30) of 10.00 um")
