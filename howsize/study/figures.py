"""Predicted and simulated figures of a variant"""

import math
import tomllib
from pathlib import Path

from howsize.reports.rows import DatasheetError
from howsize.reports.values import value_lines
from howsize.study import StudyError

# spec row and the sizes file's prediction of it at each corner, without the wiring allowance as in the benches
PREDICTED = {
    "dc_gain": "dc_gain_db",
    "unity_gain_frequency": "ugf_mhz",
    "phase_margin": "phase_margin_unwired_deg",
    "supply_current": "supply_current_ua",
}


def predicted(path, corners):
    """{corner: {row: figure}} from the [prediction.CORNER] tables of a sizes file"""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no sizes file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not TOML ({error})") from None

    figures = {}
    tables = data.get("prediction")
    for corner in corners:
        table = tables.get(corner) if isinstance(tables, dict) else None
        if not isinstance(table, dict):
            raise StudyError(f"{path}: no [prediction.{corner}]")
        figures[corner] = {}
        for row, key in PREDICTED.items():
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"{path}: prediction.{corner}.{key}: expected a number, found {value!r}")
            figures[corner][row] = float(value)
    return figures


def tail(path):
    """The tail's unit ratio, M3 to MB1, of a sizes file"""
    path = Path(path)
    try:
        devices = tomllib.loads(path.read_text())["devices"]
        units = [devices[name]["units"] for name in ("M3", "MB1")]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: no unit count of M3 and MB1 ({error})") from None
    if any(isinstance(count, bool) or not isinstance(count, int) or count <= 0 for count in units):
        raise StudyError(f"{path}: unit counts of M3 and MB1 must be positive whole numbers, found {units}")
    return f"{units[0]}:{units[1]}"


def simulated(path, corner, rows):
    """{row: figure} at one corner from the values file of a schematic run, each row exactly once"""
    try:
        lines = value_lines(path, "signoff sim left no values")
    except DatasheetError as error:
        raise StudyError(str(error)) from None
    found = {}
    for line in lines:
        if line.corner != corner or line.netlist != "schematic" or line.row not in rows:
            continue
        if line.row in found:
            raise StudyError(f"{path}: {line.row} at {corner} is given twice")
        found[line.row] = line.value
    missing = [row for row in rows if row not in found]
    if missing:
        raise StudyError(f"{path}: no schematic value of {', '.join(missing)} at {corner}")
    return found
