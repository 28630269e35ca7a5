"""Table files and grid edges"""

import json
import zipfile

import numpy as np
import pytest

from howsize.tables.spice import KitError
from howsize.tables import build, grid, lookup, store
from howsize.tables.store import TablesError
from synthetic_table import write as write_synthetic

# a point well inside the grid
INSIDE = {"length": 1.0, "vgs": 0.6, "vds": 0.3, "vsb": 0.2}

# each axis just past its lower and upper edge, and just inside
EDGES = [
    ("length", 0.1299, 0.1301),
    ("length", 8.001, 7.999),
    ("vgs", -0.001, 0.001),
    ("vgs", 1.321, 1.319),
    ("vds", -0.001, 0.001),
    ("vds", 1.321, 1.319),
    ("vsb", -0.001, 0.001),
    ("vsb", 0.601, 0.599),
]


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    path = tmp_path_factory.mktemp("synthetic") / "nmos_tt_27C.npz"
    write_synthetic(path)
    return path


@pytest.mark.parametrize("axis, outside, inside", EDGES)
def test_lookup_past_each_edge_fails(synthetic, axis, outside, inside):
    table = lookup.Table(synthetic)
    assert np.isfinite(table.value("id", **{**INSIDE, axis: inside}))
    with pytest.raises(TablesError, match=f"{axis} = {outside:g} lies outside the grid"):
        table.value("id", **{**INSIDE, axis: outside})


@pytest.mark.parametrize("axis, outside, inside", [edge for edge in EDGES if edge[0] != "vgs"])
def test_gm_over_id_lookup_past_each_edge_fails(synthetic, axis, outside, inside):
    table = lookup.Table(synthetic)
    point = {name: value for name, value in {**INSIDE, axis: inside}.items() if name != "vgs"}
    assert table.vgs_for(14, **point) > 0
    with pytest.raises(TablesError, match=f"{axis} = {outside:g} lies outside the grid"):
        table.design_point(14, **{**point, axis: outside})


def test_input_pair_source_reaches_grid_at_slow_cold(tables):
    # finding 7: ss has a -40 C table, and its source-bulk axis covers 0.40 V to 0.56 V
    table = lookup.open_table("nmos", "ss", -40, tables)
    assert table.header["corner"] == "ss" and table.header["temperature"] == -40
    for vsb in (0.40, 0.56):
        assert table.value("gmb", 1.0, 0.6, 0.3, vsb) > 0
    with pytest.raises(TablesError, match="vsb = 0.61 lies outside the grid"):
        table.value("gmb", 1.0, 0.6, 0.3, 0.61)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TablesError, match="missing; build the tables"):
        lookup.open_table("nmos", "tt", 27, tmp_path)


def test_truncated_file_fails(synthetic, tmp_path):
    path = tmp_path / "nmos_tt_27C.npz"
    content = synthetic.read_bytes()
    path.write_bytes(content[:len(content) // 2])
    with pytest.raises(TablesError, match="unreadable or truncated"):
        lookup.Table(path)


def test_garbled_quantity_fails(synthetic, tmp_path):
    path = tmp_path / "nmos_tt_27C.npz"
    with zipfile.ZipFile(synthetic) as source, zipfile.ZipFile(path, "w") as target:
        for item in source.infolist():
            if item.filename != "gm.npy":
                target.writestr(item, source.read(item))
    with pytest.raises(TablesError, match="unreadable or truncated"):
        lookup.Table(path)


@pytest.mark.parametrize("change, message", [
    ({"axes": {**store.header("nmos", "tt", 27, "v")["axes"], "vsb": [0.0, 0.1, 0.2, 0.3, 0.4]}},
     "another grid \\(vsb differs\\)"),
    ({"width_um": 1.0}, "swept at W = 1.0 um"),
    ({"format": 1}, "has format 1, expected 2"),
    ({"kit": "nokit"}, "built for kit nokit"),
])
def test_other_grid_or_kit_fails(tmp_path, change, message):
    # a table whose header differs in one entry from the grid
    path = tmp_path / "nmos_tt_27C.npz"
    head = {**store.header("nmos", "tt", 27, "test version"), **change}
    tables = {quantity: np.ones(grid.shape()) for quantity in grid.QUANTITIES}
    store.write(path, head, tables)
    with pytest.raises(TablesError, match=message):
        lookup.Table(path)


def test_wrong_shape_fails(tmp_path):
    path = tmp_path / "nmos_tt_27C.npz"
    tables = {quantity: np.ones(grid.shape()) for quantity in grid.QUANTITIES}
    tables["gds"] = tables["gds"][:, :, :-1, :]
    store.write(path, store.header("nmos", "tt", 27, "test version"), tables)
    with pytest.raises(TablesError, match="gds has shape"):
        lookup.Table(path)


def test_table_of_nokit_is_refused(synthetic):
    with pytest.raises(TablesError, match="not nokit"):
        lookup.Table(synthetic, kit="nokit")


def test_build_for_nokit_writes_nothing(tmp_path):
    out = tmp_path / "tables"
    with pytest.raises(KitError, match="kit nokit is not installed"):
        build.build(out, 1, kit="nokit", selection=[("nmos", "tt", 27)])
    assert not out.exists()


def test_command_for_nokit_writes_nothing(howsize, tmp_path):
    out = tmp_path / "tables"
    result = howsize("tables", "-j", "1", "--kit", "nokit", "--out", out)
    assert result.returncode == 1
    assert "kit nokit is not installed" in result.stderr
    assert not out.exists()


def test_build_stamp_names_every_table(tables):
    stamp = json.loads((tables / build.STAMP).read_text())
    assert stamp["tables"] == [grid.table_name(*entry) for entry in grid.every_table()]
