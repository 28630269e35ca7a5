"""Filter sizes"""

import math
from dataclasses import dataclass

from howsize.filter.spec import Unit

# dummy resistor units at each end of the interleaved row
RESISTOR_END_DUMMIES = 2


@dataclass(frozen=True)
class Transistor:
    model: str
    width_um: float
    length_um: float


# the transmission-gate unit, repeated for a lower on-resistance
GATE_NMOS = Transistor("sg13_lv_nmos", 1.0, 0.13)
GATE_PMOS = Transistor("sg13_lv_pmos", 1.0, 0.13)

# the control inverters
INVERTER_NMOS = Transistor("sg13_lv_nmos", 0.5, 0.13)
INVERTER_PMOS = Transistor("sg13_lv_pmos", 1.0, 0.13)

# the clamp that holds an open capacitor's plate at VCM
CLAMP_UNITS = 1


@dataclass(frozen=True)
class Design:
    resistor: Unit
    capacitor: Unit
    r1_units: int
    r2_units: int
    c2_units: int
    s1_units: int
    s2_units: int

    # C1a, C1b and C2 are equal, C1c is twice C1a
    @property
    def c1a_units(self):
        return self.c2_units

    @property
    def c1b_units(self):
        return self.c2_units

    @property
    def c1c_units(self):
        return 2 * self.c2_units

    @property
    def resistor_dummies(self):
        return 2 * RESISTOR_END_DUMMIES

    @property
    def capacitor_units(self):
        return self.c1a_units + self.c1b_units + self.c1c_units + self.c2_units

    @property
    def array(self):
        """Columns and rows of the common-centroid array, without its dummy ring"""
        columns = math.ceil(math.sqrt(self.capacitor_units))
        return columns, math.ceil(self.capacitor_units / columns)

    @property
    def capacitor_dummies(self):
        """The ring around the array and the places left empty inside it"""
        columns, rows = self.array
        return (columns + 2) * (rows + 2) - self.capacitor_units

    @property
    def clamp_units(self):
        return CLAMP_UNITS
