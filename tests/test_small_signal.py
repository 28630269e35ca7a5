"""Follower loop gain and the drawn devices"""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from howsize import KIT
from howsize.netlist.sizes import load_devices
from howsize.ota import predict, size, small_signal, spec
from howsize.ota.circuit import Device
from howsize.ota.operating_point import (Geometry, OperatingPointError, geometry_deck, printed_names,
                                         read_geometries, remainder)
from howsize.ota.spec import Corner
from howsize.reports import agreement as agree

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "ota" / "sizes.toml"

# one transconductor from INN to OUT: gm 100 uS, gds 0.1 uS, 1 pF on its gate, into 5 pF
GM = 100e-6
GDS = 0.1e-6
GATE = 1e-12
LOAD = 5e-12


def point(**values):
    base = {"gm": 0.0, "gmb": 0.0, "gds": 0.0, "cgg": 0.0, "cgs": 0.0, "cgd": 0.0, "cdd": 0.0}
    base.update(values)
    return base


def device(*nets):
    return SimpleNamespace(nets=nets)


def single_pole(**gate):
    points = {"A": point(gm=GM, gds=GDS, **gate)}
    return small_signal.Response(points, LOAD, {"A": device("OUT", "INN", "VSS", "VSS")})


# hand calculations of the loop gain

@pytest.mark.parametrize("gate", [{"cgg": GATE, "cgs": GATE}, {"cgg": GATE}],
                         ids=["gate to source", "gate to bulk"])
def test_single_pole_against_hand_calculation(gate):
    # T = gm / (gds + s (CL + Cgate)), with the gate on INN and so on OUT
    response = single_pole(**gate)
    total = LOAD + GATE
    crossing = math.sqrt(GM**2 - GDS**2) / (2 * math.pi * total)
    print(f"single pole: {crossing / 1e6:.4f} MHz by hand, {response.unity_gain_frequency() / 1e6:.4f} MHz found")
    assert response.unity_gain_frequency() == pytest.approx(crossing, rel=1e-6)
    assert response.phase_margin() == pytest.approx(
        180 - math.degrees(math.atan(2 * math.pi * crossing * total / GDS)), abs=1e-4)
    assert response.dc_gain == pytest.approx(GM / math.hypot(GDS, 2 * math.pi * total), rel=1e-9)

    # without the gate the crossover would be 20 % higher
    assert single_pole().unity_gain_frequency() == pytest.approx(crossing * total / LOAD, rel=1e-6)


def test_two_poles_against_hand_calculation():
    # A drives FOLD2, and the cascode B, whose source node holds 1 pF, passes it to OUT,
    # so T = gmA / ((1 + s Cx / gmB) (gjd + s (CL + Cgate)))
    cascode = 1e-12
    node = np.zeros((4, 4))
    node[2, 2] = node[3, 3] = cascode
    node[2, 3] = node[3, 2] = -cascode
    points = {"A": point(gm=GM, cgg=GATE, cgs=GATE), "B": point(gm=GM, gjd=GDS, remainder=node)}
    devices = {"A": device("FOLD2", "INN", "VSS", "VSS"), "B": device("OUT", "BIASPC", "FOLD2", "VSS")}
    response = small_signal.Response(points, LOAD, devices)

    # |T| = 1 is a quadratic in omega squared
    total = LOAD + GATE
    delay = cascode / GM
    a, b, c = total**2 * delay**2, total**2 + GDS**2 * delay**2, GDS**2 - GM**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega * total / GDS)) - math.degrees(math.atan(omega * delay))
    print(f"two poles: {omega / 2 / math.pi / 1e6:.4f} MHz and {margin:.2f} degrees by hand")
    assert response.unity_gain_frequency() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert response.phase_margin() == pytest.approx(margin, abs=1e-3)
    assert response.dc_gain == pytest.approx(GM / GDS, rel=1e-3)


def test_drain_junction_lowers_the_gain():
    # gm / (gds + gjd) = 100 uS / 0.125 uS; the source junction sits between two grounds
    points = {"A": point(gm=GM, gds=GDS, gjd=0.025e-6, gjs=1e-3)}
    response = small_signal.Response(points, LOAD, {"A": device("OUT", "INN", "VSS", "VSS")})
    assert small_signal.decibels(response.dc_gain) == pytest.approx(20 * math.log10(800), abs=1e-4)


def test_remainder_adds_to_the_reciprocal_capacitances():
    # a remainder of 1 pF from drain to bulk acts as 1 pF more load
    extra = np.zeros((4, 4))
    extra[0, 0] = extra[3, 3] = 1e-12
    extra[0, 3] = extra[3, 0] = -1e-12
    points = {"A": point(gm=GM, gds=GDS, remainder=extra)}
    response = small_signal.Response(points, LOAD, {"A": device("OUT", "INN", "VSS", "VSS")})
    assert response.unity_gain_frequency() == pytest.approx(math.sqrt(GM**2 - GDS**2) / (2 * math.pi * 6e-12),
                                                            rel=1e-6)


def test_gain_below_one_has_no_crossover():
    points = {"A": point(gm=0.5 * GDS, gds=GDS)}
    response = small_signal.Response(points, LOAD, {"A": device("OUT", "INN", "VSS", "VSS")})
    assert response.unity_gain_frequency() == 0.0
    with pytest.raises(small_signal.ResponseError, match="never crosses 1"):
        response.phase_margin()


def test_gain_that_never_falls_fails():
    # a load of 1 aF leaves the loop gain above 1 beyond 100 GHz
    points = {"A": point(gm=GM, gds=GDS)}
    response = small_signal.Response(points, 1e-18, {"A": device("OUT", "INN", "VSS", "VSS")})
    with pytest.raises(small_signal.ResponseError, match="stays above 1"):
        response.unity_gain_frequency()


# the drawn devices against the tables' reference device

DRAWN = {"M1": Device("M1", 4.0, 3.3, 2, 8)}


def geometry_output(drawn_scale=2.0, reference=None, skip=None):
    """Printed values of M1 as the geometry deck prints them"""
    reference = reference or {}
    lines = []
    for kind, scale in (("drawn", drawn_scale), ("reference", 1.0)):
        for name in printed_names():
            if (kind, name) == skip:
                continue
            value = reference.get(name, 1e-6) * scale
            if kind == "reference" and name in ("vth", "vdss"):
                value = 0.28
            if kind == "drawn" and name in ("vth", "vdss"):
                value = 0.30
            lines.append(f"@n.xm1_{kind}.nsg13_lv_nmos[{name}] = {value:.9e}")
    return "\n".join(lines)


def test_geometry_factors_against_hand_calculation():
    geometry = read_geometries(geometry_output(), DRAWN)["M1"]

    # eight drawn units at twice the reference unit's value, against 26.4 um / 2 um reference widths
    assert geometry.factors["gds"] == pytest.approx(8 * 2.0 / 13.2, rel=1e-9)
    assert geometry.factors["id"] == pytest.approx(8 * 2.0 / 13.2, rel=1e-9)
    assert geometry.shifts["vth"] == pytest.approx(0.02, abs=1e-12)
    assert geometry.junctions["gjd"] == pytest.approx(8 * 2e-6, rel=1e-9)


def test_remainder_of_a_reciprocal_matrix_is_the_source_junction_only():
    # intrinsic gate-source 3 fF, gate-drain 1 fF and gate-bulk 2 fF, overlaps, and unequal junctions
    values = {"cgs": 3e-15, "cgd": 1e-15, "cgb": 2e-15, "cgg": 6e-15, "cdg": 1e-15, "cdd": 1e-15, "cds": 0.0,
              "cdb": 0.0, "csg": 3e-15, "css": 3e-15, "csd": 0.0, "csb": 0.0, "cbg": 2e-15, "cbd": 0.0,
              "cbs": 0.0, "cbb": 2e-15, "cgsol": 0.5e-15, "cgdol": 0.4e-15, "cjd": 2e-15, "cjs": 3e-15}
    difference = np.array(remainder(values, 2))
    expected = np.zeros((4, 4))
    expected[2, 2] = expected[3, 3] = 2e-15
    expected[2, 3] = expected[3, 2] = -2e-15
    assert np.allclose(difference, expected, rtol=0, atol=1e-24)


@pytest.mark.parametrize("output, says", [
    (geometry_output(skip=("drawn", "gds")), "no gds of M1 drawn"),
    (geometry_output(skip=("reference", "cjs")), "no cjs of M1 reference"),
    (geometry_output().replace("[gm] = 2", "[gm] = x2", 1), "no number"),
    ("", f"no {printed_names()[0]} of M1 drawn"),
])
def test_garbled_geometry_output_fails(output, says):
    with pytest.raises(OperatingPointError, match=says):
        read_geometries(output, DRAWN)


def test_geometry_deck_draws_both_devices():
    nodes = {"FOLD1": 1.03, "INP": 0.6, "TAIL": 0.35, "VSS": 0.0}
    deck = geometry_deck(DRAWN, nodes, Corner("ss_hot", "ss", 1.08, 125)).splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck
    assert "xm1_drawn fold1 inp tail vss sg13_lv_nmos w=3.3u l=4u ng=2" in deck
    assert "xm1_reference fold1 inp tail vss sg13_lv_nmos w=2u l=4u ng=1" in deck
    assert "vfold1 fold1 0 1.03" in deck
    assert "print @n.xm1_drawn.nsg13_lv_nmos[gjd]" in deck


def test_geometry_that_never_settles_fails(monkeypatch):
    # every solve moves the nodes by 1 mV, above the tolerance
    solves = iter(range(100))

    def moving(*arguments, **keywords):
        step = next(solves)
        return {"OUT": 0.6 + 1e-3 * step}, {}, {}

    monkeypatch.setattr(predict, "operating_point", moving)
    monkeypatch.setattr(predict, "measure_geometries", lambda *arguments: {})
    corner = Corner("tt", "tt", 1.2, 27)
    with pytest.raises(OperatingPointError, match=f"did not settle in {predict.GEOMETRY_ROUNDS} runs"):
        predict.drawn_operating_point(None, {}, SimpleNamespace(geometries={}), corner, KIT)


def test_geometry_that_settles_is_used(monkeypatch):
    solves = iter([0.0, 5e-3, 5.1e-3])

    def settling(*arguments, **keywords):
        return {"OUT": 0.6 + next(solves)}, {}, {}

    measured = []
    monkeypatch.setattr(predict, "operating_point", settling)
    monkeypatch.setattr(predict, "measure_geometries", lambda *arguments: measured.append(1) or {"M1": Geometry()})
    models = SimpleNamespace(geometries={})
    nodes, _, _ = predict.drawn_operating_point(None, {}, models, Corner("tt", "tt", 1.2, 27), KIT)
    assert nodes["OUT"] == pytest.approx(0.6051) and len(measured) == 2 and "M1" in models.geometries


# the committed design against ngspice's loop gain

@pytest.fixture(scope="module")
def committed(tables, tmp_path_factory):
    """Fresh predictions of the committed sizes and the agreement bench's runs of the committed netlist"""
    folder = tmp_path_factory.mktemp("loop")
    design = spec.load(ROOT / "specs" / "ota.toml", ROOT)
    devices = load_devices(SIZES)
    print("predicting the committed sizes at every corner")
    predictions = predict.at_corners(design, devices, tables, KIT, size.read_mismatch(tables), jobs=3)
    netlist = agree.read_netlist(ROOT / "netlist" / "ota.spice")
    simulated = {}
    for corner in design.corners:
        print(f"simulating the follower's loop gain at {corner.name}")
        simulated[corner.name] = agree.simulate(corner, netlist, folder / corner.name, agree.Conditions.of(design))
    return predictions, simulated


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_loop_gain_against_ngspice(committed, corner):
    predictions, simulated = committed
    prediction, figures = predictions[corner], simulated[corner]
    print(f"{corner}: DC gain {prediction.dc_gain_db:.2f} / {figures.dc_gain_db:.2f} dB, "
          f"UGF {1e-6 * prediction.ugf_hz:.4f} / {figures.ugf_mhz:.4f} MHz, "
          f"phase margin {prediction.phase_margin_unwired_deg:.2f} / {figures.phase_margin_deg:.2f} degrees "
          "(predicted / simulated)")
    assert abs(prediction.dc_gain_db - figures.dc_gain_db) <= 0.5
    assert 1e-6 * prediction.ugf_hz == pytest.approx(figures.ugf_mhz, rel=0.02)
    assert prediction.phase_margin_unwired_deg == pytest.approx(figures.phase_margin_deg, abs=1.5)
