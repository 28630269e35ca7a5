"""Table files"""

import json
import os
import zipfile
from pathlib import Path

import numpy as np

from howsize import KIT
from howsize.tables import grid

FORMAT = 2


class TablesError(Exception):
    pass


def header(device, corner, temperature, kit_version, kit=KIT):
    return {
        "format": FORMAT,
        "generator": "howsize tables",
        "kit": kit,
        "kit_version": kit_version,
        "device": f"sg13_lv_{device}",
        "corner": corner,
        "temperature": temperature,
        "width_um": grid.WIDTH,
        "fingers": 1,
        "axes": {name: [float(value) for value in values] for name, values in grid.axes().items()},
        "quantities": {name: {"unit": unit, "sum_of": list(names)}
                       for name, (names, unit) in grid.QUANTITIES.items()},
    }


def write(path, head, tables):
    """Write one table file, whole or not at all"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".partial")
    with open(scratch, "wb") as stream:
        np.savez_compressed(stream, header=np.array(json.dumps(head)),
                            **{name: np.asarray(values, dtype=np.float32) for name, values in tables.items()})
    os.replace(scratch, path)


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"table {path} is missing; build the tables with 'make tables'")
    try:
        with np.load(path) as archive:
            head = json.loads(str(archive["header"]))
    except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError) as error:
        raise TablesError(f"table {path} is unreadable or truncated ({error})")
    return head


def check_header(path, head, kit=KIT):
    if head.get("format") != FORMAT:
        raise TablesError(f"table {path} has format {head.get('format')}, expected {FORMAT}")
    if head.get("kit") != kit:
        raise TablesError(f"table {path} was built for kit {head.get('kit')}, not {kit}")
    axes = head.get("axes", {})
    for name, values in grid.axes().items():
        stored = np.array(axes.get(name, []), dtype=float)
        if stored.shape != values.shape or not np.allclose(stored, values, atol=1e-9):
            raise TablesError(f"table {path} was built on another grid ({name} differs); rebuild it")
    if head.get("width_um") != grid.WIDTH:
        raise TablesError(f"table {path} was swept at W = {head.get('width_um')} um, not {grid.WIDTH} um")
    missing = sorted(set(grid.QUANTITIES) - set(head.get("quantities", {})))
    if missing:
        raise TablesError(f"table {path} lacks {', '.join(missing)}")


def read(path, kit=KIT):
    """Read a whole table file and check it against the grid"""
    head = read_header(path)
    check_header(path, head, kit)
    tables = {}
    try:
        with np.load(path) as archive:
            for name in grid.QUANTITIES:
                tables[name] = archive[name]
    except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError) as error:
        raise TablesError(f"table {path} is unreadable or truncated ({error})")
    for name, values in tables.items():
        if values.shape != grid.shape() or not np.isfinite(values).all():
            raise TablesError(f"table {path}: {name} has shape {values.shape} or holds no number")
    return head, tables
