"""OTA specification file"""

import math
from pathlib import Path

import pytest

from howsize.ota import spec
from howsize.ota.design import START_LENGTHS, Plan, Sizer, follower_capacitance
from howsize.ota.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
GOOD = "size_spec_good.toml"


def write(tmp_path, cases, old, new):
    text = (cases / GOOD).read_text()
    assert old in text, old
    path = tmp_path / "ota.toml"
    path.write_text(text.replace(old, new))
    return path


def test_good_spec_loads(cases):
    loaded = spec.load(cases / GOOD, ROOT)
    assert loaded.lowest_supply.name == "ss_hot"
    assert loaded.phase_margin_deg == 70.0
    assert [corner.name for corner in loaded.corners] == ["tt", "ss_hot", "ff_cold"]


@pytest.mark.parametrize("old, new, message", [
    ("ugf_mhz = 1.0", "ugf_mhz = 0.79", "targets.ugf_mhz = 0.79 is below the limit 0.8 MHz"),
    ("current_budget_ua = 25.0", "current_budget_ua = 30.1", "current_budget_ua = 30.1 is above the limit 30 uA"),
    ("dc_gain_db = 64.0", "dc_gain_db = 59.9", "dc_gain_db = 59.9 is below the limit 60 dB"),
    ("offset_3sigma_mv = 3.5", "offset_3sigma_mv = 5.1", "offset_3sigma_mv = 5.1 is above the limit 5 mV"),
    ("phase_margin_deg = 70.0", "phase_margin_deg = 54.9",
     "targets.phase_margin_deg = 54.9 is below the limit 55 degrees of phase_margin"),
])
def test_target_just_past_a_limit_fails(tmp_path, cases, old, new, message):
    with pytest.raises(SpecError, match=message):
        spec.load(write(tmp_path, cases, old, new), ROOT)


@pytest.mark.parametrize("old, new", [
    ("ugf_mhz = 1.0", "ugf_mhz = 0.8"),
    ("current_budget_ua = 25.0", "current_budget_ua = 30.0"),
    ("phase_margin_deg = 70.0", "phase_margin_deg = 55.0"),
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
    ("phase_margin_deg = 70.0\n", "", "targets.phase_margin_deg is missing"),
    ("phase_margin_deg = 70.0", 'phase_margin_deg = "70"', "targets.phase_margin_deg must be a positive number"),
    ("phase_margin_deg = 70.0", "phase_margin_deg = nan", "targets.phase_margin_deg must be a positive number"),
    ("phase_margin_deg = 70.0", "phase_margin = 70.0", "unknown key targets.phase_margin"),
])
def test_missing_or_garbled_key_fails(tmp_path, cases, old, new, message):
    with pytest.raises(SpecError, match=message):
        spec.load(write(tmp_path, cases, old, new), ROOT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="no such specification file"):
        spec.load(tmp_path / "ota.toml", ROOT)


def test_gm1_from_load_and_filter(cases, tables):
    loaded = spec.load(cases / GOOD, ROOT)
    sizer = Sizer(loaded, tables, "ihp-sg13g2", {})
    plan = Plan(dict(START_LENGTHS), 0.2)
    need = sizer.need(plan)
    print(f"gm1 {1e6 * need.gm1:.2f} uS, M2's gate {1e15 * need.gate:.1f} fF, gm/ID {need.gm_over_id:.2f}")

    # 2 pi x 1 MHz x (5.3 pF + M2's gate), and 3.5 x 2 pi x 50 kHz x (25 pF + 12 pF)
    assert need.from_ugf == pytest.approx(2 * math.pi * 1e6 * (5.3e-12 + need.gate), rel=1e-9)
    assert need.from_filter == pytest.approx(40.68e-6, rel=1e-3)
    assert need.gm1 == max(need.from_ugf, need.from_filter)
    assert need.gm_over_id == pytest.approx(need.gm1 / 2.25e-6, rel=1e-9)

    # M2's gate by hand: CGG - CGS/2 of the input point, scaled from the table's 2 um to the pair's width
    point, _ = sizer.input_point(need.gm_over_id, plan.lengths["input"], plan.source_headroom)
    width = 2.25e-6 / point["id_per_width"]
    table = point["point"]
    assert need.gate == pytest.approx((table["cgg"] - table["cgs"] / 2) * width / 2.0, rel=1e-3)
    assert follower_capacitance(table, 2.0) == table["cgg"] - table["cgs"] / 2
    assert 0 < need.gate < 1e-12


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
