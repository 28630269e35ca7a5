"""Transmission-gate sizing"""

import math
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT
from howsize.filter import netlist, runs
from howsize.filter.units import STEP_V

# the most gate units a switch may take before the request is refused
MOST_UNITS = 64


class SwitchError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    name: str
    units: int
    on_resistance: float
    capacitance: float

    @property
    def zero_hz(self):
        return zero_hz(self.on_resistance, self.capacitance)


def zero_hz(on_resistance, capacitance):
    """The zero that the on-resistance adds in series with its capacitor"""
    return 1 / (2 * math.pi * on_resistance * capacitance)


def deck(spec, units):
    lines = runs.header(f"transmission gate of {units} units, {spec.switch_process} {spec.switch_temperature:g} C",
                        spec.switch_process, spec.switch_temperature)
    lines += netlist.gate("switch", units)
    middle = spec.common_mode_v
    lines += [
        f"vdd vdd 0 {spec.switch_vdd:g}",
        f"va a 0 dc {middle + STEP_V:g}",
        f"vb b 0 dc {middle - STEP_V:g}",
        f"xs a b vdd 0 vdd 0 {netlist.TOP}_switch",
        ".control",
        "op",
        f"let on_resistance = {2 * STEP_V:g}/(-i(va))",
        "print on_resistance",
        ".endc",
        ".end",
    ]
    return lines


def on_resistance(spec, units, folder, kit=KIT):
    value = runs.run(Path(folder) / f"gate_{units}", deck(spec, units), ("on_resistance",), kit)["on_resistance"]
    if not math.isfinite(value) or value <= 0:
        raise SwitchError(f"{folder}: on-resistance of {units} gate units is {value:g}")
    return value


def units_for(unit_resistance, capacitance, zero_min_hz):
    """The fewest parallel gate units whose zero lies above zero_min_hz"""
    return max(1, math.ceil(unit_resistance * 2 * math.pi * zero_min_hz * capacitance * (1 + 1e-9)))


def size(spec, name, capacitance, unit_resistance, folder, kit=KIT):
    """Size one switch for its largest capacitance and confirm the zero with a run of the chosen gate"""
    units = units_for(unit_resistance, capacitance, spec.zero_min_hz)
    while units <= MOST_UNITS:
        switch = Switch(name, units, on_resistance(spec, units, folder, kit), capacitance)
        if switch.zero_hz >= spec.zero_min_hz:
            return switch
        units += 1
    raise SwitchError(f"switch {name}: {MOST_UNITS} gate units leave the zero below "
                      f"{1e-3 * spec.zero_min_hz:g} kHz with {1e12 * capacitance:.2f} pF")
