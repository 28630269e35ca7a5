"""OUT's coupling and the layout record"""

import json
import re
import tomllib

import pytest

from howsize.reports import coupling, layout_record
from howsize.reports.coupling import CouplingError
from howsize.reports.rows import DatasheetError

# Sums of tests/cases/coupling/small.spice in fF, by hand:
#   VSS    Cw2 4 (VSS first) + Cw7 1 (OUT first)       = 5
#   MIR    Cw0 1.5 (OUT first) + Cw4 2.5 (MIR first)   = 4
#   VDD    Cw6 3 (VDD first)                           = 3
#   FOLD2  Cw3 2 (OUT first)                           = 2
#   X2     Cw1 0.75 (X2 first) + Cw5 0.5f (OUT first)  = 1.25
#   INP    only Cw9 to VSS, continued on a '+' line    = 0
#   total                                                15.25
# Cw8 joins MIR and FOLD2 and does not touch OUT.
SMALL = {"VSS": 5.0, "MIR": 4.0, "VDD": 3.0, "FOLD2": 2.0, "X2": 1.25, "INP": 0.0}


@pytest.fixture
def small(cases):
    return cases / "coupling" / "small.spice"


def changed(small, tmp_path, old, new):
    """The small case with one line replaced"""
    text = small.read_text()
    assert old in text
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(old, new))
    return path


def test_small_case_sums_both_orders(small):
    found = coupling.coupling(small)
    print("\n".join(coupling.table(found)))
    assert found.net == "OUT"
    assert found.femtofarads == pytest.approx(SMALL)
    assert found.total == pytest.approx(15.25)


@pytest.mark.parametrize("line, order", [
    ("Cw0 OUT__label5xn1 mir__a_20920_834n0 1.5e-15", ["VSS", "MIR", "VDD", "FOLD2", "X2", "INP"]),
    ("Cw0 OUT__label5xn1 mir__a_20920_834n0 3.5e-15", ["MIR", "VSS", "VDD", "FOLD2", "X2", "INP"]),
])
def test_largest_first_whatever_the_file_order(small, tmp_path, line, order):
    # MIR comes before VSS in the file, so 4 fF against 5 fF and 6 fF against 5 fF take both orders.
    path = changed(small, tmp_path, "Cw0 OUT__label5xn1 mir__a_20920_834n0 1.5e-15", line)
    found = coupling.coupling(path)
    print(f"order: {list(found.femtofarads)}")
    assert list(found.femtofarads) == order


def test_total_equals_every_capacitor_on_out(small):
    # a second count: every capacitor line with a node of OUT, read without the module
    units = {"": 1.0, "f": 1e-15}
    text = re.sub(r"\n\+", " ", small.read_text())
    second = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C") and any(re.match(r"(?i)out(__|$)", node) for node in words[1:3]):
            number, scale = re.fullmatch(r"([\d.e+-]+)(f?)", words[3]).groups()
            second += float(number) * units[scale] * 1e15
    assert coupling.coupling(small).total == pytest.approx(second)
    print(f"OUT in all: {second:.4g} fF by a second count")


CW2 = "Cw2 VSS__label1xt3 OUT__label5xn1"


@pytest.mark.parametrize("old, new, message", [
    (f"{CW2} 4e-15", f"{CW2} 4e-1x5", "cannot read the capacitor"),
    (f"{CW2} 4e-15", CW2, "cannot read the capacitor"),
    (f"{CW2} 4e-15", f"{CW2} -4e-15", "cannot read the capacitor"),
    (f"{CW2} 4e-15", f"{CW2} 4e-15 m=2", "cannot read the capacitor"),
    ("Cw7 OUT__label5xt1 VSS 1e-15", "Cw7 OUT__label5xt1 a_120_44 1e-15", "a_120_44 belongs to no net"),
    ("Cw8 mir__a_20920_834n0 fold2", "Cw8 mirror__a_20920_834n0 fold2", "mirror__a_20920_834n0 belongs to no net"),
    (".ends ota", ".ends ota\n.subckt other A B\n.ends other", "2 subcircuits"),
])
def test_garbled_netlist_fails(small, tmp_path, old, new, message):
    with pytest.raises(CouplingError, match=message):
        coupling.coupling(changed(small, tmp_path, old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CouplingError, match="no extracted netlist"):
        coupling.coupling(tmp_path / "none.spice")


def test_net_without_capacitors_fails(small, tmp_path):
    path = tmp_path / "no_out.spice"
    path.write_text("".join(line + "\n" for line in small.read_text().splitlines()
                            if not (line.startswith("Cw") and re.search(r"(?i) out(__\S*)?( |$)", line))))
    with pytest.raises(CouplingError, match="OUT has no capacitor"):
        coupling.coupling(path)
    with pytest.raises(CouplingError, match="TAIL has no capacitor"):
        coupling.coupling(small, "TAIL")
    with pytest.raises(CouplingError, match="OUTPUT is not a net"):
        coupling.coupling(small, "OUTPUT")


def sign_off(tmp_path, corners=("tt", "ss_hot", "ff_cold"), netlist="layout"):
    """A report and a values file as a sign-off run leaves them"""
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "PASS", "figures": {"ota.area_um2": 6400.5, "ota.wiring_fF": 321.25}}))
    lines = ["row,where,value,unit,netlist"]
    for number, corner in enumerate(corners):
        lines.append(f"dc_gain,{corner},{65 + number},dB,{netlist}")
        lines += [f'offset,"{corner}, 3sigma of 40 samples",{value},mV,{netlist}' for value in (-3.5, 2.5 + number)]
    values = tmp_path / "values.csv"
    values.write_text("\n".join(lines) + "\n")
    return report, values


def test_record_is_written_and_read_back(small, tmp_path):
    report, values = sign_off(tmp_path)
    path, written = layout_record.write(report, values, small, "472e6ef", tmp_path / "layout.toml")
    print(path.read_text())
    assert path.read_text().splitlines()[0] == ("# generated by `howsize layout-record --commit 472e6ef` "
                                                "(howsize.reports.layout_record), do not edit")
    assert tomllib.loads(path.read_text())["coupling"]["fF"] == pytest.approx(SMALL)

    record = layout_record.read(path)
    assert (record.commit, record.verdict, record.area, record.wiring) == ("472e6ef", "PASS", 6400.5, 321.25)
    assert list(record.coupling.femtofarads) == list(SMALL)
    assert record.coupling.total == pytest.approx(15.25)
    assert record.value("dc_gain", "ss_hot") == [66.0]
    assert record.value("offset", "ff_cold") == [-3.5, 4.5]
    assert record.units == {"dc_gain": "dB", "offset": "mV"}
    with pytest.raises(DatasheetError, match="no value of dc_gain at typical"):
        record.value("dc_gain", "typical")


def test_record_cli_prints_the_coupling(small, tmp_path, howsize):
    report, values = sign_off(tmp_path)
    out = tmp_path / "layout.toml"
    done = howsize("layout-record", "--report", report, "--values", values, "--netlist", small, "--commit", "472e6ef",
                   "--out", out)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "OUT to VSS: 5 fF" in done.stdout and "OUT in all: 15.25 fF" in done.stdout
    assert out.is_file()

    done = howsize("layout-record", "--report", report, "--values", values, "--netlist", tmp_path / "none.spice",
                   "--commit", "472e6ef", "--out", tmp_path / "other.toml")
    assert done.returncode == 1 and "no extracted netlist" in done.stderr
    assert not (tmp_path / "other.toml").exists()


def test_record_cli_names_its_run_and_benches(small, tmp_path, howsize):
    report, values = sign_off(tmp_path)
    out = tmp_path / "layout.toml"
    run = "signoff run signoff/ota.toml --only drc,lvs,pex,spec"
    done = howsize("layout-record", "--report", report, "--values", values, "--netlist", small, "--commit", "472e6ef",
                   "--run", run, "--benches", "abc1234", "--out", out)
    assert done.returncode == 0, done.stderr
    record = layout_record.read(out)
    assert (record.run, record.benches) == (run, "abc1234")


@pytest.mark.parametrize("commit", ["nokit", "472E6EF", "472e6e"])
def test_record_needs_a_commit_hash(small, tmp_path, commit):
    report, values = sign_off(tmp_path)
    with pytest.raises(DatasheetError, match="not a commit hash"):
        layout_record.write(report, values, small, commit, tmp_path / "layout.toml")
    assert not (tmp_path / "layout.toml").exists()


def test_values_without_layout_lines_fail(small, tmp_path):
    report, values = sign_off(tmp_path, netlist="schematic")
    with pytest.raises(DatasheetError, match="no value on the layout netlist"):
        layout_record.collect(report, values, small, "472e6ef")


def test_row_missing_at_a_corner_fails(small, tmp_path):
    report, values = sign_off(tmp_path)
    kept = [line for line in values.read_text().splitlines() if line != "dc_gain,ss_hot,66,dB,layout"]
    values.write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match="no layout value of dc_gain at ss_hot"):
        layout_record.collect(report, values, small, "472e6ef")


@pytest.mark.parametrize("old, new, message", [
    ("area_um2 = 6400.5", "area_um2 = \"6400.5\"", "garbled layout record"),
    ("tt = [65.0]", "tt = 65.0", "garbled layout record"),
    ("VSS = 5.0", "VSS = nan", "garbled layout record"),
    ('net = "OUT"', 'net = "MIR"', "not a record of OUT's coupling"),
    ("[coupling.fF]", "[coupling.pF]", "garbled layout record"),
    ('commit = "472e6ef"', 'commit = ""', "not a commit hash"),
    ('commit = "472e6ef"', "commit = 472", "not a commit hash"),
])
def test_garbled_record_fails(small, tmp_path, old, new, message):
    report, values = sign_off(tmp_path)
    path, _ = layout_record.write(report, values, small, "472e6ef", tmp_path / "layout.toml")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        layout_record.read(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no layout record"):
        layout_record.read(tmp_path / "none.toml")
