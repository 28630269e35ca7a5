"""OTA specification file"""

import math
from pathlib import Path

import pytest

from howsize.ota import spec
from howsize.ota.design import Sizer
from howsize.ota.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent


def write(tmp_path, cases, old, new):
    text = (cases / "ota_spec_good.toml").read_text()
    assert old in text, old
    path = tmp_path / "ota.toml"
    path.write_text(text.replace(old, new))
    return path


def test_good_spec_loads(cases):
    loaded = spec.load(cases / "ota_spec_good.toml", ROOT)
    assert loaded.lowest_supply.name == "ss_hot"
    assert [corner.name for corner in loaded.corners] == ["tt", "ss_hot", "ff_cold"]


@pytest.mark.parametrize("old, new, message", [
    ("ugf_mhz = 1.0", "ugf_mhz = 0.79", "targets.ugf_mhz = 0.79 is below the limit 0.8 MHz"),
    ("current_budget_ua = 25.0", "current_budget_ua = 30.1", "current_budget_ua = 30.1 is above the limit 30 uA"),
    ("dc_gain_db = 64.0", "dc_gain_db = 59.9", "dc_gain_db = 59.9 is below the limit 60 dB"),
    ("offset_3sigma_mv = 3.5", "offset_3sigma_mv = 5.1", "offset_3sigma_mv = 5.1 is above the limit 5 mV"),
])
def test_target_just_past_a_limit_fails(tmp_path, cases, old, new, message):
    with pytest.raises(SpecError, match=message):
        spec.load(write(tmp_path, cases, old, new), ROOT)


@pytest.mark.parametrize("old, new", [
    ("ugf_mhz = 1.0", "ugf_mhz = 0.8"),
    ("current_budget_ua = 25.0", "current_budget_ua = 30.0"),
])
def test_target_at_a_limit_loads(tmp_path, cases, old, new):
    spec.load(write(tmp_path, cases, old, new), ROOT)


@pytest.mark.parametrize("old, new, message", [
    ("c2_pf = 3.0\n", "", "filter.c2_pf is missing"),
    ("[margins]\nvdsat_v = 0.03\n", "", r"\[margins\] is missing"),
    ("loop_gain = 3.5", 'loop_gain = "high"', "filter.loop_gain must be a positive number"),
    ("wiring_pf = 0.3", "wiring_pf = -0.3", "load.wiring_pf must be a positive number"),
    ("wiring_pf = 0.3", "wiring_pf = 0.3\nstray_pf = 0.1", "unknown key load.stray_pf"),
    ("[filter]", "[filters]", r"unknown section \[filters\]"),
    ('limits = "signoff/ota.limits.toml"', 'limits = "signoff/nokit.limits.toml"', "no such limits file"),
    ("ugf_mhz = 1.0", "ugf_mhz = 1.0 +", "not TOML"),
])
def test_missing_or_garbled_key_fails(tmp_path, cases, old, new, message):
    with pytest.raises(SpecError, match=message):
        spec.load(write(tmp_path, cases, old, new), ROOT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="no such specification file"):
        spec.load(tmp_path / "ota.toml", ROOT)


def test_gm1_from_load_and_filter(cases, tables):
    loaded = spec.load(cases / "ota_spec_good.toml", ROOT)
    from_ugf, from_filter = Sizer(loaded, tables, "ihp-sg13g2", {}).input_transconductance()

    # 2 pi x 1 MHz x 5.3 pF, and 3.5 x 2 pi x 50 kHz x (25 pF + 12 pF)
    assert from_ugf == pytest.approx(2 * math.pi * 1e6 * 5.3e-12, rel=1e-9)
    assert from_ugf == pytest.approx(33.30e-6, rel=1e-3)
    assert from_filter == pytest.approx(40.68e-6, rel=1e-3)


@pytest.mark.parametrize("old, new, message", [
    ('name = "ff_cold"', 'name = "tt"', r"corner\[3\]\.name: 'tt' repeats an earlier corner"),
    ("vdd = 1.08", 'vdd = "low"', r"corner\[2\]\.vdd: expected a number"),
    ("vdd = 1.08", "vdd = 0.0", r"corner\[2\]\.vdd: must be positive"),
    ('process = "ss"', 'process = "ss hot"', r"corner\[2\]\.process: expected a plain name"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit: 'nokit' is not 'ihp-sg13g2'"),
])
def test_garbled_corner_fails(tmp_path, old, new, message):
    text = (ROOT / "signoff" / "ota.limits.toml").read_text()
    assert old in text, old
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SpecError, match=message):
        spec.read_limits(path)
