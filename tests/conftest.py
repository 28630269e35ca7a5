"""Shared test fixtures"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# import the work tree's howsize even when pytest is started from elsewhere
sys.path.insert(0, str(ROOT))

from howsize.netlist.sizes import load  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SIZES = ROOT / "design" / "ota" / "sizes.toml"


def run_howsize(*args):
    return subprocess.run([sys.executable, "-m", "howsize", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def howsize():
    return run_howsize


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def arrays():
    return load(SIZES)


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    """Both cells drawn once from the committed sizes; returns {cell: path}."""
    folder = tmp_path_factory.mktemp("gds")
    result = run_howsize("layout", "--out", folder)
    assert result.returncode == 0, f"howsize layout failed:\n{result.stdout}{result.stderr}"
    paths = {path.stem: path for path in folder.glob("*.gds")}
    assert sorted(paths) == ["ota_input_pair", "ota_source_array"], f"layout wrote {sorted(paths)}"
    return paths


@pytest.fixture(scope="session")
def tables():
    """The built gm/ID tables; a test that needs them fails when they are not built"""
    folder = ROOT / "build" / "tables"
    if not (folder / "complete.json").is_file():
        pytest.fail(f"no complete set of tables in {folder}; run 'make tables' first")
    return folder
