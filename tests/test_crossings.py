"""Crossing study"""

import os
import shutil
import stat
import sys
from pathlib import Path

import pytest

from howsize.study import StudyError, crossings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
ROWS = crossings.binding_rows(LIMITS)
STUDY = crossings.read_crossings(CASES / "study.toml")


def figures(name="values.csv", netlist="schematic"):
    return crossings.read_figures(CASES / name, STUDY, ROWS, netlist)


def row(name):
    return next(each for each in ROWS if each.name == name)


def test_crossings_of_the_study_span_the_ranges():
    found = crossings.read_crossings(ROOT / crossings.CONFIG)
    assert {(each.process, each.temp, each.vdd) for each in found} == {
        ("ss", -40, 1.08), ("ss", -40, 1.32), ("ff", 125, 1.08),
        ("sf", -40, 1.32), ("sf", 125, 1.08), ("fs", -40, 1.32), ("fs", 125, 1.08)}


def test_binding_rows_leave_out_stretch_rows():
    assert [each.name for each in ROWS] == ["dc_gain", "unity_gain_frequency", "phase_margin", "psrr_1k",
                                            "supply_current", "offset"]


def test_bench_without_a_bounded_row_fails():
    with pytest.raises(StudyError, match="no bounded row"):
        crossings.binding_rows(LIMITS, ("noise",))


@pytest.mark.parametrize("name, message", [
    ("study_bad_process.toml", "process must be one of"),
    ("study_text_temp.toml", "temp must be a number"),
    ("study_twice.toml", "named twice"),
    ("study_no_corner.toml", "no \\[\\[corner\\]\\] of its own"),
    ("study_garbled.toml", "not TOML"),
    ("study_absent.toml", "no such study configuration"),
])
def test_bad_study_fails(name, message):
    with pytest.raises(StudyError, match=message):
        crossings.read_crossings(CASES / name)


def test_figures_are_read_per_crossing():
    found = figures()
    assert found["sf_hot_low"]["dc_gain"] == (64.4,)
    assert found["ss_cold_low"]["offset"] == (-2.55, 2.68)
    assert "psrr_1m" not in found["sf_hot_low"]


@pytest.mark.parametrize("name, message", [
    ("values_missing_row.csv", "phase_margin at sf_hot_low on the schematic netlist: 1 values expected, found 0"),
    ("values_twice.csv", "dc_gain at sf_hot_low on the schematic netlist: 1 values expected, found 2"),
    ("values_one_offset_bound.csv", "offset at sf_hot_low on the schematic netlist: 2 values expected, found 1"),
    ("values_garbled.csv", "unreadable line"),
    ("values_no_value_column.csv", "garbled, no column value"),
    ("values_extracted.csv", "1 values expected, found 0"),
    ("values_absent.csv", "signoff sim left no values"),
])
def test_bad_values_fail(name, message):
    with pytest.raises(StudyError, match=message):
        figures(name)


def test_extracted_values_are_read_as_layout():
    assert figures("values_extracted.csv", "layout")["sf_hot_low"]["dc_gain"] == (64.4,)


@pytest.mark.parametrize("name, value, met", [
    ("dc_gain", 59.99, False), ("dc_gain", 60.01, True),
    ("unity_gain_frequency", 0.799, False), ("unity_gain_frequency", 0.801, True),
    ("phase_margin", 54.99, False), ("phase_margin", 55.01, True),
    ("psrr_1k", 49.99, False), ("psrr_1k", 50.01, True),
    ("supply_current", 30.01, False), ("supply_current", 29.99, True),
    ("offset", (-5.01, 1.0), False), ("offset", (-4.99, 1.0), True),
    ("offset", (-1.0, 5.01), False), ("offset", (-1.0, 4.99), True),
])
def test_figure_just_past_each_limit(name, value, met):
    found = figures()
    found["sf_hot_low"][name] = value if isinstance(value, tuple) else (value,)
    judged = crossings.judge(STUDY, ROWS, found)
    item = next(each for each in judged if each.row.name == name and each.crossing.name == "sf_hot_low")
    assert item.met == met
    assert all(each.met for each in judged if each is not item)


@pytest.mark.parametrize("low, high", [(61.0, 70.0), (70.0, 61.0)])
def test_worst_crossing_in_both_orders(low, high):
    found = figures()
    found["ss_cold_low"]["dc_gain"] = (low,)
    found["sf_hot_low"]["dc_gain"] = (high,)
    least = crossings.worst(crossings.judge(STUDY, ROWS, found))["dc_gain"]
    assert least.crossing.name == ("ss_cold_low" if low < high else "sf_hot_low")
    assert least.margin == pytest.approx(1.0)


def test_worst_crossing_on_a_tie_is_the_first():
    found = figures()
    found["ss_cold_low"]["supply_current"] = found["sf_hot_low"]["supply_current"] = (20.0,)
    assert crossings.worst(crossings.judge(STUDY, ROWS, found))["supply_current"].crossing.name == "ss_cold_low"


@pytest.mark.parametrize("bounds, margin", [((-4.0, 1.0), 1.0), ((-1.0, 4.5), 0.5)])
def test_offset_margin_is_the_nearer_bound(bounds, margin):
    found = figures()
    found["sf_hot_low"]["offset"] = bounds
    judged = crossings.judge(STUDY, ROWS, found)
    item = next(each for each in judged if each.row.name == "offset" and each.crossing.name == "sf_hot_low")
    assert item.margin == pytest.approx(margin)


def test_table_names_the_missed_row():
    found = figures()
    found["sf_hot_low"]["phase_margin"] = (54.0,)
    table = crossings.crossing_table(STUDY, ROWS, crossings.judge(STUDY, ROWS, found))
    lines = table.splitlines()
    assert lines[2].startswith("| limit |  |  |  | at least 60 |")
    assert lines[3].endswith("| met |")
    assert lines[4].startswith("| sf_hot_low | sf | 125 C | 1.08 V | 64.4 |")
    assert lines[4].endswith("| missed phase_margin |")


def section(text="new table"):
    begin = crossings.BEGIN.format(block="ota", generator=crossings.GENERATOR)
    return f"{begin}\n{text}\n{crossings.END.format(block='ota')}"


def test_page_keeps_other_blocks_and_text():
    page = crossings.place((CASES / "page.md").read_text(), "ota", section())
    assert "new table" in page and "old table" not in page
    assert "filter table" in page
    assert "The OTA's text above its table." in page and "The OTA's text below its table." in page
    assert page.count("## ota") == 1


def test_page_gains_a_section_for_a_new_block():
    page = crossings.place("# Crossing study\n", "ota", section())
    assert page == f"# Crossing study\n\n## ota\n\n{section()}\n"
    assert crossings.place(page, "ota", section("again")) == page.replace("new table", "again")


@pytest.mark.parametrize("name, message", [
    ("page_no_end.md", "1 begin and 0 end"),
    ("page_two_begins.md", "2 begin and 1 end"),
    ("page_end_first.md", "end line comes before"),
])
def test_garbled_page_fails(name, message):
    with pytest.raises(StudyError, match=message):
        crossings.place((CASES / name).read_text(), "ota", section())


# whole runs against a stand-in for signoff

@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "signoff"
    program.write_text(f"#!{sys.executable}\n" + (CASES / "fake_signoff.py").read_text())
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


def study(tmp_path, netlists=("schematic",)):
    return crossings.run("ota", str(CASES / "study.toml"), str(LIMITS), crossings.BENCHES, list(netlists),
                         str(tmp_path / "out"), str(tmp_path / "crossings.md"), ROOT, "howsize crossings")


def test_run_writes_the_page(tmp_path, fake_signoff, capsys):
    fake_signoff.setenv("CROSSINGS_VALUES", str(CASES / "values.csv"))
    assert study(tmp_path) == 0
    page = (tmp_path / "crossings.md").read_text()
    assert page.startswith("## ota\n")
    assert "| sf_hot_low | sf | 125 C | 1.08 V | 64.4 | 1.13 | 83.2 | 76.3 | 18.9 | -3.15 to 2.41 | met |" in page
    assert "Made by `howsize crossings` at commit " in page
    assert "crossings: PASS, 12 figures met" in capsys.readouterr().out


def test_run_with_a_miss_fails_after_writing_the_page(tmp_path, fake_signoff, capsys):
    values = tmp_path / "values.csv"
    text = (CASES / "values.csv").read_text()
    values.write_text(text.replace("dc_gain,sf_hot_low,64.4,", "dc_gain,sf_hot_low,59.9,"))
    fake_signoff.setenv("CROSSINGS_VALUES", str(values))
    fake_signoff.setenv("CROSSINGS_STATUS", "1")
    assert study(tmp_path) == 1
    assert "missed dc_gain" in (tmp_path / "crossings.md").read_text()
    assert "crossings: MISS, dc_gain at sf_hot_low on the schematic netlist: 59.9 dB" in capsys.readouterr().out


def test_run_that_leaves_no_values_fails(tmp_path, fake_signoff):
    fake_signoff.setenv("CROSSINGS_STATUS", "1")
    with pytest.raises(StudyError, match="signoff sim left no values"):
        study(tmp_path)
    assert not (tmp_path / "crossings.md").exists()


def test_broken_signoff_fails(tmp_path, fake_signoff):
    fake_signoff.setenv("CROSSINGS_VALUES", str(CASES / "values.csv"))
    fake_signoff.setenv("CROSSINGS_STATUS", "2")
    with pytest.raises(StudyError, match="failed with exit status 2"):
        study(tmp_path)


def test_unknown_netlist_fails(tmp_path, fake_signoff):
    with pytest.raises(StudyError, match="netlists must be among"):
        study(tmp_path, ["layout"])


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(StudyError, match="signoff is not on PATH"):
        study(tmp_path)
