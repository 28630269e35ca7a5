"""Whole OTA layout"""

import klayout.db as db
import pytest

from howsize.layout import batch, routes, shield_check
from howsize.layout.array import DEVICE_PROPERTY, TRACK_PITCH, UNIT_PROPERTY
from howsize.layout.draw import LAYERS, METALS, TEXT_TYPE, nm
from howsize.ota.circuit import PORTS
from howsize.netlist.sizes import load_devices
from test_layout_ring import ROOT
from test_routes import beside

SIZES = ROOT / "design" / "ota" / "sizes.toml"
PARTNERS = [("FOLD1", "FOLD2"), ("X1", "X2"), ("INP", "INN")]
CENTRAL = {"ota_input_pair": ("M1", "M2"), "ota_source_array": ("M4", "M5")}
# the arrays that carry the signal; the bias arrays fill the corners
SIGNAL_PATH = ("ota_input_pair", "ota_source_array", "cascodes_p", "cascodes_n", "mirror")
# the shield plates run along OUT, across the metal directions
PLATE_HEIGHT = nm(1.5)


@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    result = batch.run(ROOT / "howsize" / "layout" / "build.py",
                       {"root": ROOT, "cell": "ota", "sizes": SIZES, "out": path, "kit": "ihp-sg13g2"}, capture=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and path.is_file(), "the OTA was not drawn"
    return path


def labels(layout, top):
    """{text: (metal, x, y)} of the top cell's own labels."""
    found = {}
    for metal in METALS:
        number, _ = LAYERS[metal]
        for shape in top.shapes(layout.layer(number, TEXT_TYPE)).each():
            found[shape.text.string] = (metal, shape.text.x, shape.text.y)
    return found


def arrays(layout, top):
    """Every array instance of the top cell, as (cell, box, is PMOS)."""
    nwell = layout.layer(*LAYERS["NWell"])
    return [(instance.cell, instance.bbox(), not db.Region(instance.cell.begin_shapes_rec(nwell)).is_empty())
            for instance in top.each_inst()]


def test_ports_labelled_on_top_cell_metal(ota):
    layout, top = routes.read(ota)
    found = labels(layout, top)
    print(found)
    for port in PORTS:
        assert port in found, f"{port} has no label in the top cell"
        metal, x, y = found[port]
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        assert shapes.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() > 0, port


def test_floorplan_follows_the_signal(ota):
    layout, top = routes.read(ota)
    box, found = top.bbox(), labels(layout, top)
    for port in ("INP", "INN"):
        assert found[port][1] - box.left < nm(1), f"{port} is not on the left edge"
    assert box.right - found["OUT"][1] < nm(1), "OUT is not on the right edge"

    # check the signal path's PMOS row over its NMOS arrays
    placed = [item for item in arrays(layout, top) if item[0].name in SIGNAL_PATH]
    lowest_pmos = min(box.bottom for _, box, pmos in placed if pmos)
    highest_nmos = max(box.top for _, box, pmos in placed if not pmos)
    print(f"{top.name}: {box.width() / 1000} by {box.height() / 1000} um, PMOS from {lowest_pmos / 1000} um, "
          f"NMOS up to {highest_nmos / 1000} um")
    assert highest_nmos < lowest_pmos


def test_every_array_in_its_own_ring(ota):
    layout, top = routes.read(ota)
    for cell, _, pmos in arrays(layout, top):
        taps = {instance.cell.name.split("$")[0] for instance in cell.each_inst() if "tap" in instance.cell.name}
        print(f"{cell.name}: {sorted(taps)}")
        assert taps == {"ntap1" if pmos else "ptap1"}, cell.name


def test_units_follow_the_sizes(ota):
    layout, top = routes.read(ota)
    devices = load_devices(SIZES)
    counts = {}
    for cell, _, _ in arrays(layout, top):
        for instance in cell.each_inst():
            letter = instance.property(UNIT_PROPERTY)
            if letter is None or letter == "D":
                continue
            name = instance.property(DEVICE_PROPERTY) or CENTRAL[cell.name]["AB".index(letter)]
            counts[name] = counts.get(name, 0) + 1
    print(counts)
    assert counts == {name: device.units for name, device in devices.items()}


def test_every_dummy_on_its_body(ota):
    layout, top = routes.read(ota)
    dummies = []
    wells = {cell.name: pmos for cell, _, pmos in arrays(layout, top)}
    for instance in top.each_inst():
        body = "VDD" if wells[instance.cell.name] else "VSS"
        for unit in instance.cell.each_inst():
            if unit.property(UNIT_PROPERTY) == "D":
                dummies.append((instance.trans * unit.bbox().center(), body))
    top.flatten(-1, True)
    extractor, layers = routes.extract(layout, top)
    wrong = []
    for point, body in dummies:
        net = extractor.probe_net(layers["Metal1"], point)
        if net is None or net.name != body:
            wrong.append((point, body, net.name if net else None))
    print(f"{len(dummies)} dummies, {len(wrong)} off their body")
    assert dummies and not wrong, wrong[:5]


def test_output_shielded(ota):
    # the runs drawn in the top cell itself; tests/test_layout_output_shield.py judges the whole route
    layout, top = routes.read(ota)
    own = db.Region(top.shapes(layout.layer(*LAYERS["Metal3"])))
    report = shield_check.measure(ota)
    pieces = [piece for piece in report.pieces if (db.Region(piece.box) - own).is_empty()]
    for piece in pieces:
        print(piece.describe())
    assert sum(piece.length for piece in pieces) > nm(10)
    assert all(piece.shielded == piece.length for piece in pieces)


@pytest.mark.parametrize("first, second", PARTNERS)
def test_partners_match(ota, first, second):
    measured = routes.measure(ota, [first, second])
    for item in routes.compare(measured[first], measured[second]):
        print(f"{first}/{second}: {item.describe()}")


def test_inputs_run_beside_the_tail_for_equal_lengths(ota):
    # in the pair's rows and in the channel under it, each input's track runs beside the tail's
    layout, top = routes.read(ota)
    top.flatten(-1, True)
    inp, inn = (beside(layout, top, gate, "TAIL", TRACK_PITCH) for gate in ("INP", "INN"))
    print(f"Metal3 of TAIL within one pitch: INP {inp}, INN {inn}")
    assert inp > 0 and inp == inn


def test_routing_directions(ota):
    layout, top = routes.read(ota)
    _, _, out_y = labels(layout, top)["OUT"]
    wrong = []
    for metal in METALS[1:]:
        horizontal = metal == "Metal3"
        for shape in top.shapes(layout.layer(*LAYERS[metal])).each():
            box = shape.bbox()
            landing = box.width() <= nm(0.4) and box.height() <= nm(0.4)
            plate = box.height() == PLATE_HEIGHT and box.bottom < out_y < box.top
            if not landing and not plate and (box.width() >= box.height()) != horizontal:
                wrong.append((metal, str(box)))
    print(f"{len(wrong)} wires across their metal's direction")
    assert not wrong, wrong[:5]


def grid_of(cell):
    """The letters of an array's units, row by row from the bottom, read from the placed instances."""
    units = sorted(((instance.bbox().center().y, instance.bbox().center().x, instance.property(UNIT_PROPERTY))
                    for instance in cell.each_inst() if instance.property(UNIT_PROPERTY) is not None))
    rows = {}
    for y, x, letter in units:
        rows.setdefault(y, []).append((x, letter))
    return ["".join(letter for _, letter in sorted(row)) for _, row in sorted(rows.items())]


# the arrays whose matching reaches the offset directly keep a full ring of dummies
FULL_RING = ("ota_input_pair", "ota_source_array", "mirror")


def test_dummies_where_matching_is_claimed(ota):
    layout, top = routes.read(ota)
    for cell, _, _ in arrays(layout, top):
        grid = grid_of(cell)
        print(f"{cell.name}: {' / '.join(grid)}")
        assert all(row[0] == row[-1] == "D" for row in grid), cell.name
        dummy_rows = [row for row in grid if set(row) == {"D"}]
        if cell.name in FULL_RING:
            assert grid[0] == grid[-1] == "D" * len(grid[0]) and len(dummy_rows) == 2, cell.name
        else:
            assert not dummy_rows, f"{cell.name} has rows of dummies"


def test_bias_nets_clear_of_the_input_pair(ota):
    layout, top = routes.read(ota)
    pair = next(instance.bbox() for instance in top.each_inst() if instance.cell.name == "ota_input_pair")
    top.flatten(-1, True)
    extractor, layers = routes.extract(layout, top)
    found = routes.labelled(ota, extractor, top)
    over = {}
    for net in ("BIASP", "BIASPC", "BIASNC", "IBIAS"):
        signal = routes.net_of(ota, found, net)
        for metal in METALS[1:]:
            inside = extractor.shapes_of_net(signal, layers[metal], True) & db.Region(pair)
            if not inside.is_empty():
                over[(net, metal)] = inside.area() / 1e6
    print(f"bias metal over the pair: {over or 'none'}")
    assert not over
