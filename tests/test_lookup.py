"""Table lookup against an analytic device"""

import math

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

import synthetic_table as device
from howsize.tables import grid
from howsize.tables.lookup import Table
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
