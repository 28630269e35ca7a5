"""Kit selection"""

import pytest

from howsize import KIT
from howsize.netlist.sizes import SizesError, load


def test_layout_with_unknown_kit_writes_no_gds(howsize, tmp_path):
    result = howsize("layout", "--kit", "nokit", "--out", tmp_path / "gds")
    assert result.returncode != 0
    assert "'nokit'" in result.stderr
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.parametrize("case, found", [("sizes_nokit.toml", "'nokit'"), ("sizes_no_kit_key.toml", "None")])
def test_sizes_with_unknown_kit_fail(cases, case, found):
    path = cases / case
    with pytest.raises(SizesError) as caught:
        load(path)
    assert caught.value.key == "kit"
    assert str(caught.value).startswith(f"{path}: kit: {found} is not a kit")
    assert repr(KIT) in str(caught.value)


def test_layout_with_nokit_sizes_writes_no_gds(howsize, cases, tmp_path):
    path = cases / "sizes_nokit.toml"
    result = howsize("layout", "--sizes", path, "--out", tmp_path / "gds")
    assert result.returncode != 0
    assert f"{path}: kit: 'nokit'" in result.stderr
    assert not list(tmp_path.rglob("*.gds"))
