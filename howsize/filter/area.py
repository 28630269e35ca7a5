"""Filter area estimate"""

import re
from dataclasses import dataclass

from howsize.filter.design import GATE_NMOS, GATE_PMOS, INVERTER_NMOS, INVERTER_PMOS

# room beside and beyond each rppd unit for spacing and its contact heads
RESISTOR_SPACE_UM = 1.0
RESISTOR_HEADS_UM = 4.0

# room between cap_cmim units for the plate wiring
CAPACITOR_SPACE_UM = 2.0

# a transistor's diffusion and contacts
TRANSISTOR_SPACE_UM = 1.0

# Dummies, rings, shields and wiring, taken from the drawn OTA: its outline of 171.9 um by
# 80.44 um over the 1,086.6 um2 that its devices take by the rule above.
TRANSISTOR_OVERHEAD = 12.7

MOS = re.compile(r"^\s*x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_[np]mos\s+w=([\d.]+)u\s+l=([\d.]+)u", re.IGNORECASE)


@dataclass(frozen=True)
class Area:
    strings: float
    array: float
    switches: float
    ota: float

    @property
    def total(self):
        return self.strings + self.array + self.switches + self.ota


def transistor(width_um, length_um):
    return (width_um + TRANSISTOR_SPACE_UM) * (length_um + TRANSISTOR_SPACE_UM)


def strings(design):
    units = design.r1_units + design.r2_units + design.resistor_dummies
    unit = design.resistor
    return units * (unit.width_um + RESISTOR_SPACE_UM) * (unit.length_um + RESISTOR_HEADS_UM)


def array(design):
    columns, rows = design.array
    unit = design.capacitor
    return ((columns + 2) * (unit.width_um + CAPACITOR_SPACE_UM)
            * (rows + 2) * (unit.length_um + CAPACITOR_SPACE_UM))


def switches(design):
    gate = transistor(GATE_NMOS.width_um, GATE_NMOS.length_um) + transistor(GATE_PMOS.width_um, GATE_PMOS.length_um)
    inverter = (transistor(INVERTER_NMOS.width_um, INVERTER_NMOS.length_um)
                + transistor(INVERTER_PMOS.width_um, INVERTER_PMOS.length_um))
    units = design.s1_units + design.s2_units + 2 * design.clamp_units
    return TRANSISTOR_OVERHEAD * (units * gate + 4 * inverter)


def ota(netlist_text):
    """The OTA's transistors by the same rule as the switches"""
    total = 0.0
    for line in netlist_text.splitlines():
        match = MOS.match(line)
        if match:
            total += transistor(float(match.group(1)), float(match.group(2)))
    return TRANSISTOR_OVERHEAD * total


def estimate(design, ota_netlist_text):
    return Area(strings(design), array(design), switches(design), ota(ota_netlist_text))
