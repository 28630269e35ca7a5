"""Unit resistor and capacitor at each corner"""

import math
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT
from howsize.filter import runs

# test frequency of the capacitance runs, low enough that every unit reads as a capacitor
TEST_HZ = 1e3

# half the voltage across the resistor unit, centred on the common mode
STEP_V = 0.005


@dataclass(frozen=True)
class Values:
    corner: str
    resistance: float
    spread: float
    capacitance: float


def resistor_line(name, plus, minus, body, unit):
    return f"{name} {plus} {minus} {body} {unit.device} w={unit.width_um:g}e-6 l={unit.length_um:g}e-6 b=0 m=1"


def capacitor_line(name, plus, minus, unit):
    return f"{name} {plus} {minus} {unit.device} w={unit.width_um:g}e-6 l={unit.length_um:g}e-6"


def deck(spec, corner):
    lines = runs.header(f"shelf filter units, {corner.name}", corner.process, corner.temperature, corner.res,
                        corner.cap)
    middle = spec.common_mode_v
    lines += [
        "* resistance across the unit",
        f"va a 0 dc {middle + STEP_V:g}",
        f"vb b 0 dc {middle - STEP_V:g}",
        resistor_line("xr", "a", "b", "0", spec.resistor),
        "* the unit's own capacitance to its body, both ends driven",
        f"vd d 0 dc {middle:g} ac 1",
        resistor_line("xd", "d", "d", "0", spec.resistor),
        "* one capacitor unit",
        f"vc c 0 dc {middle:g} ac 1",
        capacitor_line("xc", "c", "0", spec.capacitor),
        ".control",
        "op",
        f"let resistance = {2 * STEP_V:g}/(-i(va))",
        "print resistance",
        f"ac lin 1 {TEST_HZ:g} {TEST_HZ:g}",
        f"let spread = imag(-i(vd))/(2*pi*{TEST_HZ:g})",
        f"let capacitance = imag(-i(vc))/(2*pi*{TEST_HZ:g})",
        "print spread capacitance",
        ".endc",
        ".end",
    ]
    return lines


def measure(spec, folder, jobs=3, kit=KIT):
    """{corner name: Values} from one small run per corner"""
    def one(corner):
        found = runs.run(Path(folder) / f"units_{corner.name}", deck(spec, corner),
                         ("resistance", "spread", "capacitance"), kit)
        for name, value in found.items():
            if not math.isfinite(value) or value <= 0:
                raise runs.SpiceError(f"{folder}: unit {name} at {corner.name} is {value:g}")
        return Values(corner.name, found["resistance"], found["spread"], found["capacitance"])

    return {values.corner: values for values in runs.parallel(one, spec.corners, jobs)}
