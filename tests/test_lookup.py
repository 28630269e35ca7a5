"""Table lookup against an analytic device"""

import math
import re

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

import synthetic_table as device
from howsize.tables import grid
from howsize.tables.lookup import Table, falling_branch, open_table
from howsize.tables.store import TablesError

POINT = dict(length=1.2, vds=0.325, vsb=0.25)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    print("writing the analytic table")
    return Table(device.write(tmp_path_factory.mktemp("synthetic") / "nmos_tt_27C.npz"))


def gm_over_id(vgs, length, vds, vsb):
    values = device.terms(length, vgs, vds, vsb)
    return values["gm"] / values["id"]


@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "cgg"])
def test_value_between_grid_lines(table, quantity):
    expected = device.terms(vgs=0.555, **POINT)[quantity]
    assert table.value(quantity, vgs=0.555, **POINT) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("target", [22.0, 12.0, 6.0])
def test_vgs_for_gm_over_id(table, target):
    # solve the analytic curve on its falling side, above the leakage peak
    expected = brentq(lambda vgs: gm_over_id(vgs, **POINT) - target, 0.3, 1.32)
    assert table.vgs_for(target, **POINT) == pytest.approx(expected, abs=0.002)


def test_higher_gm_over_id_gives_lower_vgs(table):
    # both orders of two unequal targets
    low, high = table.vgs_for(20.0, **POINT), table.vgs_for(10.0, **POINT)
    assert low < high
    assert table.vgs_for(10.0, **POINT) > table.vgs_for(20.0, **POINT)


def test_rising_part_is_not_used(table):
    # Leakage makes gm/ID rise from VGS = 0 to a peak, so a target below the peak
    # crosses the curve twice. The strong-inversion crossing must be returned.
    curve = gm_over_id(grid.VGS, **POINT)
    peak = int(np.argmax(curve))
    assert 0 < peak < len(curve) - 1
    assert table.vgs_for(curve[0] * 1.01, **POINT) > grid.VGS[peak]


def test_design_point(table):
    vgs = brentq(lambda value: gm_over_id(value, **POINT) - 15.0, 0.3, 1.32)
    values = device.terms(vgs=vgs, **POINT)
    result = table.design_point(15.0, **POINT)
    assert result["gm_over_id"] == pytest.approx(15.0, rel=0.005)
    assert result["id_per_width"] == pytest.approx(values["id"] / grid.WIDTH, rel=0.01)
    assert result["intrinsic_gain"] == pytest.approx(values["gm"] / values["gds"], rel=0.01)
    assert result["ft"] == pytest.approx(values["gm"] / (2 * math.pi * values["cgg"]), rel=0.01)


def test_gm_over_id_beyond_weak_inversion_fails(table):
    # the analytic curve never exceeds 1 / (n UT), about 29.8
    with pytest.raises(TablesError, match="gm/ID = 35 lies outside"):
        table.vgs_for(35.0, **POINT)


@pytest.mark.parametrize("point", [
    (1.2, 0.555, 0.325, 0.25),
    (0.14, 0.005, 0.02, 0.01),
    (7.5, 1.315, 1.31, 0.59),
    (2.0, 0.6, 0.3, 0.2),
])
def test_window_equals_whole_grid(table, point):
    # the local window must give exactly what PCHIP over the whole grid gives
    whole = RegularGridInterpolator(table._axes, table._values("id"), method="pchip")
    expected = whole([(math.log(point[0]), *point[1:])])[0]
    assert table.value("id", *point) == pytest.approx(expected, rel=1e-12)


# gm/ID range, just inside and just past each end

def branch(table, point):
    """gm/ID at the weak- and strong-inversion ends of the falling branch, with their grid VGS"""
    ratio, start, stop = falling_branch(table.gate_sweep("id", **point), table.gate_sweep("gm", **point))
    return {"high": (ratio[start], grid.VGS[start]), "low": (ratio[stop], grid.VGS[stop])}


def check_range_ends(table, point, end):
    ends = branch(table, point)
    edge, edge_vgs = ends[end]
    step = 1e-9 if end == "high" else -1e-9
    inside, outside = edge * (1 - step), edge * (1 + step)
    print(f"{table.path.name} {end} end: gm/ID {edge:.6f} at VGS {edge_vgs:.3f} V")

    assert table.vgs_for(inside, **point) == pytest.approx(edge_vgs, abs=1e-6)
    message = (f"gm/ID = {outside:g} lies outside {ends['low'][0]:.6g} to {ends['high'][0]:.6g} "
               f"at L = {point['length']:g} um, VDS = {point['vds']:g} V, VSB = {point['vsb']:g} V")
    with pytest.raises(TablesError, match=re.escape(message)):
        table.vgs_for(outside, **point)
    with pytest.raises(TablesError, match=re.escape(message)):
        table.design_point(outside, **point)


@pytest.mark.parametrize("end", ["low", "high"])
def test_gm_over_id_just_past_either_end_fails(table, end):
    check_range_ends(table, POINT, end)


def test_gm_over_id_range_is_the_whole_falling_branch(table):
    # the analytic peak, and the analytic value at the top of the VGS grid
    ends = branch(table, POINT)
    curve = gm_over_id(grid.VGS, **POINT)
    assert ends["high"][0] == pytest.approx(curve.max(), rel=0.01)
    assert ends["low"][0] == pytest.approx(curve[-1], rel=0.01)
    assert ends["low"][1] == grid.VGS[-1]


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("device_type", ["nmos", "pmos"])
def test_built_table_gm_over_id_just_past_either_end_fails(tables, device_type, end):
    check_range_ends(open_table(device_type, "tt", 27, tables), dict(length=1.0, vds=0.3, vsb=0.2), end)


@pytest.mark.parametrize("target", [math.nan, math.inf, -math.inf])
def test_non_finite_gm_over_id_fails(table, target):
    with pytest.raises(TablesError, match="lies outside"):
        table.vgs_for(target, **POINT)
