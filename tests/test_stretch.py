"""Stretch rows against the pending list"""

import pytest

from howsize.reports import stretch
from howsize.reports.rows import DatasheetError, read_rows
from howsize.reports.values import read_extracted

ROWS, CORNERS = read_rows("signoff/ota.limits.toml")
ALL = {f"howsize:stretch:ota:{row.name}" for row in ROWS if row.stretch}


def extracted(cmrr=80.0, netlist="extracted", corners=CORNERS):
    values = {}
    for corner in corners:
        values[("cmrr", corner)] = [cmrr]
        values[("psrr_1m", corner)] = [40.0]
        values[("noise_1k", corner)] = [250.0]
        values[("supply_ripple", corner)] = [0.9]
    return values


@pytest.mark.parametrize("cmrr, listed, problems", [
    (65.0, False, 0),       # met at the limit, not listed
    (64.99, False, 1),      # just past the limit and not listed
    (64.99, True, 0),       # just past the limit and listed
    (65.0, True, 1),        # met but still listed
])
def test_cmrr_against_its_row(cmrr, listed, problems):
    pending = ALL if listed else ALL - {"howsize:stretch:ota:cmrr"}
    pending = pending - {f"howsize:stretch:ota:{name}" for name in ("psrr_1m", "noise_1k", "supply_ripple")}
    verdicts, found = stretch.judge("ota", ROWS, CORNERS, extracted(cmrr), pending)
    assert len(found) == problems, found


def test_unmeasured_row_must_be_listed():
    values = extracted(corners=CORNERS[:2])
    verdicts, found = stretch.judge("ota", ROWS, CORNERS, values, set())
    assert verdicts["cmrr"] == "not measured after extraction"
    assert len(found) == 4
    _, listed = stretch.judge("ota", ROWS, CORNERS, values, ALL)
    assert listed == []


def test_worst_corner_decides_in_both_orders():
    for low in CORNERS:
        values = extracted(80.0)
        values[("cmrr", low)] = [60.0]
        verdicts, _ = stretch.judge("ota", ROWS, CORNERS, values, ALL)
        assert verdicts["cmrr"] == "missed", low


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncmrr,tt,abc,dB,extracted\n")
    with pytest.raises(DatasheetError, match="unreadable"):
        read_extracted(path)


def test_schematic_values_do_not_count(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncmrr,tt,90,dB,schematic\n")
    assert read_extracted(path) == {}


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no values"):
        read_extracted(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="no pending list"):
        stretch.pending_keys(tmp_path / "pending")


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}    stretch row not met yet\n" for key in sorted(ALL)))
    return path


def values_file(path, header, line):
    rows = [line.format(name=row.name, corner=corner, unit=row.unit) for row in ROWS for corner in CORNERS]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


@pytest.mark.parametrize("header, line, says", [
    ("row,where,value,unit", "{name},{corner},80,{unit}", "garbled, no column netlist"),
    ("row,where,value,netlist", "{name},{corner},80,extracted", "garbled, no column unit"),
    ("row,where,value,unit,netlist", "{name},{corner},80,{unit},", "unreadable line"),
])
def test_values_without_netlist_or_unit_fail_the_check(tmp_path, pending, header, line, says):
    print(f"stretch check of values with the columns {header}")
    path = values_file(tmp_path / "values.csv", header, line)
    with pytest.raises(DatasheetError, match=says):
        stretch.check("ota", "signoff/ota.limits.toml", path, pending)


def test_whole_values_pass_the_check(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("howsize:lef    the LEF abstracts are not built yet\n")
    path = values_file(tmp_path / "values.csv", "row,where,value,unit,netlist", "{name},{corner},80,{unit},extracted")
    assert stretch.check("ota", "signoff/ota.limits.toml", path, pending) == 0
