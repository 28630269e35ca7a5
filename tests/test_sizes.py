"""Sizes file"""

import pytest

from howsize.netlist.sizes import SizesError, load

# case file, the key the error must name, and a phrase of its reason
BAD = [
    ("absent.toml", "-", "no such file"),
    ("sizes_broken.toml", "-", "not TOML"),
    ("sizes_missing_key.toml", "input_pair.units", "missing"),
    ("sizes_wrong_type.toml", "input_pair.units", "expected int, found 'eight'"),
    ("sizes_zero_units.toml", "source_array.units", "must be positive"),
]


def test_committed_sizes_load(arrays):
    assert sorted(arrays) == ["input_pair", "source_array"]
    assert arrays["input_pair"].units == 8
    assert arrays["source_array"].device == "sg13_lv_pmos"


@pytest.mark.parametrize("case, key, reason", BAD)
def test_bad_sizes_fail(cases, case, key, reason):
    path = cases / case
    with pytest.raises(SizesError) as caught:
        load(path)
    assert caught.value.path == str(path)
    assert caught.value.key == key
    assert str(caught.value).startswith(f"{path}: {key}: ")
    assert reason in str(caught.value)


@pytest.mark.parametrize("case, key, reason", BAD)
def test_layout_with_bad_sizes_writes_no_gds(howsize, cases, tmp_path, case, key, reason):
    out = tmp_path / "gds"
    result = howsize("layout", "--sizes", cases / case, "--out", out)
    assert result.returncode != 0
    assert f"{cases / case}: {key}: " in result.stderr
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize("case, key, reason", BAD)
def test_netlist_with_bad_sizes_writes_nothing(howsize, cases, tmp_path, case, key, reason):
    out = tmp_path / "netlist"
    result = howsize("netlist", "--sizes", cases / case, "--out", out)
    assert result.returncode != 0
    assert f"{cases / case}: {key}: " in result.stderr
    assert not list(tmp_path.rglob("*.spice"))


def test_layout_with_short_first_cell_writes_no_gds(howsize, cases, tmp_path):
    result = howsize("layout", "--sizes", cases / "sizes_short_input_pair.toml", "--out", tmp_path)
    assert result.returncode != 0
    assert "input_pair: length 0.55 um is under 0.6 um" in result.stderr
    assert not list(tmp_path.rglob("*.gds"))


def test_layout_with_short_second_cell_writes_no_gds(howsize, cases, tmp_path):
    result = howsize("layout", "--sizes", cases / "sizes_short_source_array.toml", "--out", tmp_path)
    assert result.returncode != 0
    assert "source_array: length 0.55 um is under 0.6 um" in result.stderr
    assert not list(tmp_path.rglob("*.gds"))


def test_odd_units_name_file_and_key(cases):
    path = cases / "sizes_odd_units.toml"
    with pytest.raises(SizesError, match="source_array.units"):
        load(path)


def test_layout_with_odd_units_writes_no_gds(howsize, cases, tmp_path):
    path = cases / "sizes_odd_units.toml"
    result = howsize("layout", "--sizes", path, "--out", tmp_path)
    assert result.returncode != 0
    assert "ABAB needs an even count in each row" in result.stderr
    assert not list(tmp_path.rglob("*.gds"))


def test_netlist_with_odd_units_writes_nothing(howsize, cases, tmp_path):
    path = cases / "sizes_odd_units.toml"
    result = howsize("netlist", "--sizes", path, "--out", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert "Traceback" not in result.stderr
    assert not list(tmp_path.rglob("*.spice"))
