"""Hand calculations of the filter's figures against ngspice"""

import cmath
import dataclasses
import math
from pathlib import Path

import pytest

from howsize.filter import bench, netlist, runs, spec, switches, units
from howsize.filter.design import Design

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def ideal():
    """The project's design inputs with an ideal OTA in place of the signed-off one"""
    loaded = spec.load(ROOT / "specs" / "shelf_filter.toml", ROOT)
    return dataclasses.replace(loaded, ota_netlist=str(CASES / "filter_ideal_ota.spice"))


@pytest.fixture(scope="module")
def typical(ideal, tmp_path_factory):
    print("measuring the units at every corner")
    return units.measure(ideal, tmp_path_factory.mktemp("units"))["tt"]


def impedance(resistance, capacitance, omega):
    return resistance / (1 + 1j * omega * resistance * capacitance)


def hand_gain_db(r1, c1, r2, c2, frequency):
    omega = 2 * math.pi * frequency
    return 20 * math.log10(abs(impedance(r2, c2, omega) / impedance(r1, c1, omega)))


def test_passband_gain_from_r2_over_r1(ideal, typical, tmp_path):
    design = Design(ideal.resistor, ideal.capacitor, 20, 40, 8, 2, 4)
    c2 = 8 * typical.capacitance
    f_p = 1 / (2 * math.pi * 40 * typical.resistance * c2)
    gains = bench.evaluate(ideal, design, ideal.corners[0], tmp_path, f_p / 50, 10 * f_p)
    hand = 20 * math.log10(40 / 20)
    print(f"passband: hand {hand:.4f} dB, ngspice {gains['open'][0]:.4f} dB at f_p / 50")
    assert gains["open"][0] == pytest.approx(hand, abs=0.01)
    assert gains["s12"][0] == pytest.approx(hand, abs=0.01)


def test_shelf_gain_from_c1_over_c2(ideal, typical, tmp_path):
    design = Design(ideal.resistor, ideal.capacitor, 20, 40, 8, 2, 4)
    r1, r2 = 20 * typical.resistance, 40 * typical.resistance
    c2 = 8 * typical.capacitance
    f_p = 1 / (2 * math.pi * r2 * c2)
    gains = bench.evaluate(ideal, design, ideal.corners[0], tmp_path, f_p / 50, 10 * f_p)

    # C1 = 4 C2, with -C_d/6 beside each string
    hand = hand_gain_db(r1, 4 * c2 - 20 * typical.spread / 6, r2, c2 - 40 * typical.spread / 6, 10 * f_p)
    ratio = 20 * math.log10(4)
    print(f"shelf, S1 and S2 closed: C1/C2 {ratio:.3f} dB, hand {hand:.4f} dB, ngspice {gains['s12'][1]:.4f} dB")
    assert gains["s12"][1] == pytest.approx(hand, abs=0.03)
    assert abs(hand - ratio) < 0.1


def ladder_deck(ideal, count, frequency):
    corner = ideal.corners[0]
    lines = runs.header("short rppd ladder", corner.process, corner.temperature, corner.res, corner.cap)
    lines += netlist.string("ladder", count, ideal.resistor)
    lines += [
        f"va a 0 dc {ideal.common_mode_v:g} ac 1",
        f"vb b 0 dc {ideal.common_mode_v:g} ac 0",
        f"xl a b 0 {netlist.TOP}_ladder",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let conductance = real(i(vb))",
        "let susceptance = imag(i(vb))",
        "print conductance susceptance",
        ".endc",
        ".end",
    ]
    return lines


def test_distributed_capacitance_is_minus_a_sixth(ideal, typical, tmp_path):
    count = 10
    resistance = count * typical.resistance
    spread = count * typical.spread
    frequency = 0.5 / (2 * math.pi * resistance * spread)
    found = runs.run(tmp_path, ladder_deck(ideal, count, frequency), ("conductance", "susceptance"))

    # the current out of the held end is V y21, and y21 = (1/R) theta / sinh(theta) = 1/R - s C_d / 6
    hand = 2 * math.pi * frequency * spread / 6
    exact = (cmath.sqrt(0.5j) / cmath.sinh(cmath.sqrt(0.5j)) / resistance)
    print(f"ladder of {count} units at {1e-6 * frequency:.2f} MHz: hand -{1e15 * hand / (2 * math.pi * frequency):.2f} "
          f"fF, ngspice {1e15 * found['susceptance'] / (2 * math.pi * frequency):.2f} fF")
    assert found["conductance"] == pytest.approx(exact.real, rel=0.01)
    assert found["susceptance"] == pytest.approx(-hand, rel=0.03)


def test_switch_zero_from_its_on_resistance(ideal, tmp_path):
    units_count = 2
    capacitance = 6.5e-12
    resistance = switches.on_resistance(ideal, units_count, tmp_path)
    zero = switches.zero_hz(resistance, capacitance)
    assert zero == pytest.approx(1 / (2 * math.pi * resistance * capacitance))

    # at the zero the gate's resistance equals the capacitor's reactance
    lines = runs.header("gate and capacitor", ideal.switch_process, ideal.switch_temperature)
    lines += netlist.gate("switch", units_count)
    lines += [
        f"vdd vdd 0 {ideal.switch_vdd:g}",
        f"va a 0 dc {ideal.common_mode_v:g} ac 1",
        f"xs a b vdd 0 vdd 0 {netlist.TOP}_switch",
        f"cs b c {capacitance:g}",
        f"vc c 0 dc {ideal.common_mode_v:g}",
        ".control",
        f"ac lin 1 {zero:g} {zero:g}",
        "let ratio = real(1/i(vc))/imag(1/i(vc))",
        "print ratio",
        ".endc",
        ".end",
    ]
    ratio = runs.run(tmp_path / "zero", lines, ("ratio",))["ratio"]
    print(f"{units_count} gate units: {1e-3 * resistance:.1f} kOhm, zero {1e-3 * zero:.0f} kHz with 6.5 pF, "
          f"resistance over reactance there {abs(ratio):.3f}")
    assert abs(ratio) == pytest.approx(1, abs=0.05)
