"""Filter candidate choice"""

import math
from pathlib import Path

import pytest

from howsize.filter import search, size, spec
from howsize.filter.design import Design
from howsize.filter.ota_sizes import OtaCorner, loop_gain
from howsize.filter.units import Values

ROOT = Path(__file__).resolve().parent.parent
LOADED = spec.load(ROOT / "specs" / "shelf_filter.toml", ROOT)
WINDOWS = spec.windows(LOADED)


def candidate(c2_units, r1_units, f_p=4e3):
    return search.Candidate(Design(LOADED.resistor, LOADED.capacitor, r1_units, 2 * r1_units, c2_units, 1, 2), f_p)


def gains(hf_open=0.0, hf_s1=6.0, hf_s12=12.0, lf=6.0, corner="ss_hot"):
    found = {name: {"open": (6.0, 0.0), "s1": (6.0, 6.0), "s12": (6.0, 12.0)} for name in ("tt", "ss_hot", "ff_cold")}
    found[corner] = {"open": (lf, hf_open), "s1": (lf, hf_s1), "s12": (lf, hf_s12)}
    return found


def judged(item, found):
    return search.judge(LOADED, item, found, WINDOWS, 6.0, "")


def test_lower_worst_error_ranks_first_in_both_orders():
    small = judged(candidate(4, 120), gains(hf_s12=11.9))
    large = judged(candidate(4, 120), gains(hf_s12=11.8))
    print(f"worst errors {small.worst:.2f} and {large.worst:.2f} dB")
    assert search.order([small, large])[0] is small
    assert search.order([large, small])[0] is small


def test_equal_error_ranks_the_smaller_area_first_in_both_orders():
    small = judged(candidate(4, 100), gains(hf_s12=11.9))
    large = judged(candidate(4, 140), gains(hf_s12=11.9))
    assert small.area < large.area
    assert search.order([small, large])[0] is small
    assert search.order([large, small])[0] is small


def test_area_does_not_outrank_a_lower_error():
    small_area = judged(candidate(3, 80), gains(hf_open=0.25))
    large_area = judged(candidate(8, 60), gains(hf_open=0.1))
    assert small_area.area < large_area.area
    assert search.order([small_area, large_area])[0] is large_area
    assert search.order([large_area, small_area])[0] is large_area


def test_the_worst_error_is_found_at_any_corner_and_mode():
    result = judged(candidate(4, 120), gains(hf_s1=5.75, corner="ff_cold"))
    assert result.worst_at == "ff_cold.s1.hf"
    assert result.worst == pytest.approx(0.25)
    result = judged(candidate(4, 120), gains(lf=6.15, corner="tt"))
    assert result.worst_at.startswith("tt.") and result.worst_at.endswith(".lf")


@pytest.mark.parametrize("mode, inside, outside", [
    ("open", 0.3, 0.301), ("open", -0.3, -0.301), ("s1", 6.3, 6.301), ("s1", 5.7, 5.699),
    ("s12", 12.3, 12.301), ("s12", 11.7, 11.699)])
def test_a_shelf_just_past_its_window_misses(mode, inside, outside):
    keyword = {"open": "hf_open", "s1": "hf_s1", "s12": "hf_s12"}[mode]
    assert judged(candidate(4, 120), gains(**{keyword: inside})).meets
    missed = judged(candidate(4, 120), gains(**{keyword: outside}))
    assert not missed.meets
    assert missed.misses[0][:3] == ("ss_hot", mode, "hf")


@pytest.mark.parametrize("inside, outside", [(6.2, 6.201), (5.8, 5.799)])
def test_a_passband_just_past_its_window_misses(inside, outside):
    assert judged(candidate(4, 120), gains(lf=inside)).meets
    assert not judged(candidate(4, 120), gains(lf=outside)).meets


def test_candidates_keep_c2_and_f_p_inside_their_ranges():
    typical = Values("tt", 59.24e3, 8.14e-15, 739.5e-15)
    found = search.candidates(LOADED, typical, 74.7e3, 813.4e-15)
    assert found
    for item in found:
        c2 = item.design.c2_units * typical.capacitance
        assert 1.5e-12 <= c2 <= 6e-12
        assert 2e3 <= item.f_p <= 10e3
        assert item.design.r2_units == 2 * item.design.r1_units
        assert item.f_p == pytest.approx(1 / (2 * math.pi * item.design.r2_units * typical.resistance * c2))
    assert min(item.design.c2_units for item in found) == 3
    assert max(item.design.c2_units for item in found) == 8


def test_a_low_shelf_names_the_loop_gain_and_c2_it_would_need():
    values = {name: Values(name, 60e3, 8e-15, 740e-15) for name in ("tt", "ss_hot", "ff_cold")}
    ota = {name: OtaCorner(40e-6, 0.4, 0.8) for name in values}
    result = judged(candidate(4, 120, 4e3), gains(hf_s12=11.6))
    line = size.needed(LOADED, result, ota, values)
    print(line)
    now = loop_gain(40e-6, 40e3, 5e-12, 4 * 740e-15)
    assert f"loop gain of {now:.2f}" in line
    assert "it would need a loop gain of" in line and "reaches with C2 of" in line
    needed = float(line.split("it would need a loop gain of ")[1].split(",")[0])
    assert needed > now


def test_a_high_shelf_is_not_mended_by_loop_gain():
    values = {name: Values(name, 60e3, 8e-15, 740e-15) for name in ("tt", "ss_hot", "ff_cold")}
    ota = {name: OtaCorner(40e-6, 0.4, 0.8) for name in values}
    line = size.needed(LOADED, judged(candidate(4, 120), gains(hf_open=0.4)), ota, values)
    assert "a higher loop gain does not lower it" in line
