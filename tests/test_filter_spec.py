"""Shelf filter design inputs"""

import tomllib
from pathlib import Path

import pytest

from howsize.filter import spec
from howsize.ota.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
GOOD = "filter_spec_good.toml"


def dump(data):
    def text(value):
        if isinstance(value, str):
            return f'"{value}"'
        if isinstance(value, list):
            return "[" + ", ".join(text(item) for item in value) + "]"
        return repr(value)

    lines = [f"{key} = {text(value)}" for key, value in data.items() if not isinstance(value, dict)]
    for section, table in data.items():
        if isinstance(table, dict):
            lines += ["", f"[{section}]"] + [f"{key} = {text(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def edited(tmp_path, cases, section, key, value):
    data = tomllib.loads((cases / GOOD).read_text())
    if value is None:
        del data[section][key]
    else:
        data.setdefault(section, {})[key] = value
    path = tmp_path / "shelf_filter.toml"
    path.write_text(dump(data))
    return path


def test_good_spec_loads(cases):
    print("loading the filter's design inputs")
    loaded = spec.load(cases / GOOD, ROOT)
    assert loaded.shelf_db == {"open": 0.0, "s1": 6.0, "s12": 12.0}
    assert (loaded.f_p_min_hz, loaded.f_p_max_hz) == (2e3, 10e3)
    assert loaded.resistor == spec.Unit("rppd", 0.4, 93.6)
    assert loaded.capacitor == spec.Unit("cap_cmim", 22.1, 22.2)
    assert loaded.bias_ua == 4.5
    assert [(corner.name, corner.res, corner.cap) for corner in loaded.corners] == [
        ("tt", "typ", "typ"), ("ss_hot", "wcs", "wcs"), ("ff_cold", "bcs", "bcs")]
    assert spec.windows(loaded)["s12"] == (11.7, 12.3)
    assert spec.outline(loaded) == (418.0, 222.0)


def test_the_project_spec_is_the_good_case(cases):
    project = tomllib.loads((ROOT / "specs" / "shelf_filter.toml").read_text())
    assert project == tomllib.loads((cases / GOOD).read_text())


PAST = []
for section, keys in spec.RANGES.items():
    for key, (low, high) in keys.items():
        step = 1 if f"{section}.{key}" in spec.INTEGERS else 1e-3 * (high - low)
        PAST += [(section, key, low - step), (section, key, high + step)]


@pytest.mark.parametrize("section, key, value", PAST)
def test_value_just_past_its_range_fails(tmp_path, cases, section, key, value):
    print(f"{section}.{key} = {value:g}")
    with pytest.raises(SpecError, match=rf"{section}\.{key} = .* is outside"):
        spec.load(edited(tmp_path, cases, section, key, value), ROOT)


@pytest.mark.parametrize("section, key, value", [(section, key, value) for section, keys in spec.RANGES.items()
                                                 for key, value in keys.items()
                                                 if (section, key) not in (("pole", "f_p_min_khz"),
                                                                           ("pole", "f_p_max_khz"),
                                                                           ("c2", "min_pf"), ("c2", "max_pf"))])
def test_value_at_the_ends_of_its_range_loads(tmp_path, cases, section, key, value):
    for end in value:
        spec.load(edited(tmp_path, cases, section, key, end), ROOT)


@pytest.mark.parametrize("section, key, value, message", [
    ("gain", "r2_over_r1", 2.5, "gain.r2_over_r1 must be a whole number"),
    ("gain", "shelf_steps_db", [0.0, 6.0], "must list 3 gains"),
    ("gain", "shelf_steps_db", [0.0, 6.0, 12.2], "12.2 dB in mode s12 is more than 0.1 dB"),
    ("gain", "shelf_steps_db", [0.0, 12.0, 6.0], "in mode s1 is more than"),
    ("pole", "f_p_min_khz", 10.0, "f_p_min_khz = 10 is not below pole.f_p_max_khz = 10"),
    ("c2", "max_pf", 1.4, "c2.min_pf = 1.5 is not below c2.max_pf = 1.4"),
    ("switches", "process", "nokit", "switches.process = 'nokit' is not one of"),
    ("resistor", "device", "rhigh", "resistor.device = 'rhigh' is not one of rppd"),
    ("capacitor", "device", "cap_rfcmim", "is not one of cap_cmim"),
    ("load", "capacitance_pf", "5 pF", "load.capacitance_pf must be a number"),
    ("load", "capacitance_pf", None, "load.capacitance_pf is missing"),
    ("load", "wiring_pf", 0.3, "unknown key load.wiring_pf"),
    ("filters", "c2_pf", 3.0, r"unknown section \[filters\]"),
    ("ota", "netlist", "netlist/nokit.spice", "ota.netlist: netlist/nokit.spice does not exist"),
    ("ota", "sizes", None, "ota.sizes is missing"),
])
def test_wrong_value_fails(tmp_path, cases, section, key, value, message):
    with pytest.raises(SpecError, match=message):
        spec.load(edited(tmp_path, cases, section, key, value), ROOT)


def test_missing_limits_file_fails(tmp_path, cases):
    path = tmp_path / "shelf_filter.toml"
    path.write_text((cases / GOOD).read_text().replace("shelf_filter.limits.toml", "nokit.limits.toml"))
    with pytest.raises(SpecError, match="no such limits file"):
        spec.load(path, ROOT)


def test_limits_corner_without_resistor_corner_fails(tmp_path, cases):
    limits = (ROOT / "signoff" / "shelf_filter.limits.toml").read_text()
    assert 'res = "wcs"' in limits
    (tmp_path / "limits.toml").write_text(limits.replace('res = "wcs"', 'res = "slow"'))
    path = tmp_path / "shelf_filter.toml"
    path.write_text((cases / GOOD).read_text().replace("signoff/shelf_filter.limits.toml",
                                                       str(tmp_path / "limits.toml")))
    with pytest.raises(SpecError, match="corner ss_hot: res = 'slow' is not one of typ, wcs, bcs"):
        spec.load(path, ROOT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="no such specification file"):
        spec.load(tmp_path / "absent.toml", ROOT)


def test_garbled_file_fails(tmp_path, cases):
    path = tmp_path / "shelf_filter.toml"
    path.write_text((cases / GOOD).read_text().replace("[pole]", "[pole"))
    with pytest.raises(SpecError, match="not TOML"):
        spec.load(path, ROOT)


def test_the_size_command_tells_the_filter_from_the_ota(cases):
    assert spec.is_filter(cases / GOOD)
    assert not spec.is_filter(ROOT / "specs" / "ota.toml")
    assert not spec.is_filter(cases / "absent.toml")
