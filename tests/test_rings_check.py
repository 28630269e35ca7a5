"""Guard ring check"""

import klayout.db as db
import pytest

from howsize.layout import rings_check
from howsize.layout.draw import LAYERS, nm
from howsize.layout.routes import RouteError
from howsize.netlist.sizes import SizesError
from test_layout_ring import ROOT

SIZES = ROOT / "design" / "ota" / "sizes.toml"
TAP = nm(0.78)
GAP = nm(0.5)


class Sketch:
    """A small layout on plain layers: tap rings, wells and single-gate transistors, in nm."""

    def __init__(self, cell="rings_case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(left, bottom, right, top))

    def frame(self, name, left, bottom, right, top, width, broken=False):
        """Four sides of `width` inside the box; a broken frame has a gap in its right side."""
        self.box(name, left, bottom, right, bottom + width)
        self.box(name, left, top - width, right, top)
        self.box(name, left, bottom, left + width, top)
        if broken:
            middle = (bottom + top) // 2
            self.box(name, right - width, bottom, right, middle - GAP // 2)
            self.box(name, right - width, middle + GAP // 2, right, top)
        else:
            self.box(name, right - width, bottom, right, top)

    def ring(self, kind, left, bottom, right, top, broken=False):
        """A ptap ring under a pSD frame, or an ntap ring in an NWell frame that covers only the ring."""
        self.frame("Activ", left, bottom, right, top, TAP, broken)
        margin = nm(0.1) if kind == "ptap" else nm(0.3)
        layer = "pSD" if kind == "ptap" else "NWell"
        self.frame(layer, left - margin, bottom - margin, right + margin, top + margin, TAP + 2 * margin, broken)

    def gate(self, x, y, pmos=False):
        """One transistor centred at (x, y): 2 by 1 um of active under a 0.5 um gate."""
        self.box("Activ", x - nm(1.0), y - nm(0.5), x + nm(1.0), y + nm(0.5))
        self.box("GatPoly", x - nm(0.25), y - nm(0.8), x + nm(0.25), y + nm(0.8))
        if pmos:
            self.box("pSD", x - nm(1.2), y - nm(0.7), x + nm(1.2), y + nm(0.7))

    def write(self, path):
        self.layout.write(str(path))
        return path


def one_ring(kind="ptap", broken=False, pmos=False, well=False):
    """A ring of 10 by 8 um at the origin with one transistor in its middle."""
    sketch = Sketch()
    sketch.ring(kind, 0, 0, nm(10), nm(8), broken)
    if well:
        sketch.box("NWell", -nm(0.3), -nm(0.3), nm(10.3), nm(8.3))
    sketch.gate(nm(5), nm(4), pmos)
    return sketch


def test_closed_ring_around_one_gate_passes(tmp_path):
    path = one_ring().write(tmp_path / "closed.gds")
    report = rings_check.judge(rings_check.measure(path, 1))
    print("\n".join(report.lines()))

    # hand figures: the drawn box, and the hole one tap width inside it
    assert len(report.rings) == 1
    ring = report.rings[0]
    assert (ring.kind, ring.box) == ("ptap", db.Box(0, 0, 10000, 8000))
    assert ring.hole.bbox() == db.Box(780, 780, 9220, 7220)
    assert len(ring.transistors) == 1
    assert (report.transistors[0].kind, report.transistors[0].box) == ("NMOS", db.Box(4750, 3200, 5250, 4800))


def test_ring_broken_in_one_place_fails(tmp_path):
    path = one_ring(broken=True).write(tmp_path / "broken.gds")
    report = rings_check.measure(path, 1)
    print("\n".join(report.lines()))
    assert [ring.closed for ring in report.rings] == [False]
    assert "| 1 | ptap | (0.00,0.00;10.00,8.00) | open | 0 |" in report.lines()
    assert report.transistors[0].problems == ["lies in no closed ptap ring"]
    with pytest.raises(rings_check.RingError, match="NMOS at .* lies in no closed ptap ring"):
        rings_check.judge(report)


def test_nmos_in_ntap_ring_fails(tmp_path):
    path = one_ring("ntap").write(tmp_path / "nmos_in_ntap.gds")
    report = rings_check.measure(path, 1)
    print("\n".join(report.lines()))
    assert report.rings[0].kind == "ntap" and report.rings[0].closed
    assert report.transistors[0].problems == ["its innermost ring is ntap, not ptap"]
    with pytest.raises(rings_check.RingError, match="ntap, not ptap"):
        rings_check.judge(report)


def test_pmos_in_ntap_ring_inside_nwell_passes(tmp_path):
    path = one_ring("ntap", pmos=True, well=True).write(tmp_path / "pmos.gds")
    report = rings_check.judge(rings_check.measure(path, 1))
    assert [item.kind for item in report.transistors] == ["PMOS"]
    assert len(report.rings[0].transistors) == 1


def test_pmos_outside_nwell_fails(tmp_path):
    # the well covers the ring only, so the ring is an ntap ring and the gate lies outside the well
    path = one_ring("ntap", pmos=True).write(tmp_path / "pmos_no_well.gds")
    report = rings_check.measure(path, 1)
    assert report.transistors[0].kind == "PMOS"
    assert report.transistors[0].problems == ["PMOS outside NWell"]
    with pytest.raises(rings_check.RingError, match="PMOS outside NWell"):
        rings_check.judge(report)


def test_nmos_inside_nwell_fails(tmp_path):
    sketch = one_ring("ptap")
    sketch.box("NWell", nm(3), nm(2), nm(7), nm(6))
    report = rings_check.measure(sketch.write(tmp_path / "nmos_in_well.gds"), 1)
    assert report.transistors[0].problems == ["NMOS inside NWell"]


def test_part_implanted_gate_fails(tmp_path):
    sketch = one_ring("ptap")
    sketch.box("pSD", nm(4), nm(3), nm(5), nm(5))
    report = rings_check.measure(sketch.write(tmp_path / "half_implant.gds"), 1)
    assert "pSD covers part of its channel" in report.transistors[0].problems


def test_gate_outside_every_ring_fails(tmp_path):
    sketch = one_ring()
    sketch.gate(nm(14), nm(4))
    report = rings_check.measure(sketch.write(tmp_path / "outside.gds"), 2)
    assert [item.problems for item in report.transistors] == [[], ["lies in no closed ptap ring"]]
    assert len(report.misses()) == 1


@pytest.mark.parametrize("counts", [(1, 2), (2, 1)])
def test_two_rings_count_their_own_transistors(tmp_path, counts):
    sketch = Sketch()
    for index, count in enumerate(counts):
        left = index * nm(12)
        sketch.ring("ptap", left, 0, left + nm(10), nm(8))
        for row in range(count):
            sketch.gate(left + nm(5), nm(2.5) + row * nm(3))
    report = rings_check.judge(rings_check.measure(sketch.write(tmp_path / "two.gds"), sum(counts)))
    print("\n".join(report.lines()))
    assert [ring.box.left for ring in report.rings] == [0, nm(12)]
    assert [len(ring.transistors) for ring in report.rings] == list(counts)


@pytest.mark.parametrize("inner, outer, passes", [("ptap", "ntap", True), ("ntap", "ptap", False)])
def test_innermost_ring_decides(tmp_path, inner, outer, passes):
    sketch = Sketch()
    sketch.ring(outer, -nm(4), -nm(4), nm(14), nm(12))
    sketch.ring(inner, 0, 0, nm(10), nm(8))
    sketch.gate(nm(5), nm(4))
    report = rings_check.measure(sketch.write(tmp_path / "nested.gds"), 1)
    assert report.transistors[0].ring.kind == inner
    assert (not report.misses()) == passes


def test_count_just_at_and_past_the_sizes(tmp_path):
    path = one_ring().write(tmp_path / "one.gds")
    assert rings_check.judge(rings_check.measure(path, 1))
    with pytest.raises(rings_check.RingError, match="1 transistors found, fewer than the 2 units"):
        rings_check.judge(rings_check.measure(path, 2))


def test_no_transistor_fails(tmp_path):
    sketch = Sketch()
    sketch.ring("ptap", 0, 0, nm(10), nm(8))
    with pytest.raises(rings_check.RingError, match="no transistor found"):
        rings_check.judge(rings_check.measure(sketch.write(tmp_path / "empty.gds"), 0))


def test_required_units_from_the_sizes():
    # M1 and M2 have 8 units each, M4 and M5 6 each; the whole OTA has 69
    assert rings_check.required(SIZES, "ota_input_pair") == 16
    assert rings_check.required(SIZES, "ota_source_array") == 12
    assert rings_check.required(SIZES, "ota") == 69


def test_central_cell_short_of_its_units_fails(tmp_path):
    sketch = Sketch("ota_input_pair")
    sketch.ring("ptap", 0, 0, nm(10), nm(8))
    sketch.gate(nm(5), nm(4))
    with pytest.raises(rings_check.RingError, match="fewer than the 16 units"):
        rings_check.check(sketch.write(tmp_path / "short.gds"), SIZES)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(RouteError, match="no such file"):
        rings_check.measure(tmp_path / "absent.gds", 1)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(RouteError, match="not a readable layout"):
        rings_check.check(garbled, SIZES)
    with pytest.raises(SizesError):
        rings_check.check(one_ring().write(tmp_path / "one.gds"), tmp_path / "absent.toml")
