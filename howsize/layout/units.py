"""Unit transistors"""

from dataclasses import dataclass

import klayout.db as db

from howsize.layout.draw import CONT, GRID, STRAP, VIA, VIA_END, layer, rect, via_column

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# gate bar below the fingers: poly enclosure of the contacts, then Metal1 clear of the strips
BAR = 300
BAR_METAL_GAP = 10
SHORTEST_LENGTH_UM = 0.6
NARROWEST_FINGER_UM = 0.5
# the kit's least Metal1 area (M1.d), in nm2
METAL1_AREA = 90_000


class UnitError(ValueError):
    pass


@dataclass(frozen=True)
class Shape:
    """One unit transistor as drawn: its cell name, model, total width, length and fingers."""
    name: str
    device: str
    width_um: float
    length_um: float
    fingers: int

    @property
    def finger_width_um(self):
        return self.width_um / self.fingers

    def narrowed(self, fingers):
        """The same unit with fewer fingers of the same width, for the dummies at the ends of a row."""
        width = round(self.finger_width_um * fingers, 3)
        return Shape(f"{self.name}_end", self.device, width, self.length_um, fingers)


def _boxes(cell, layout, name):
    region = db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


class Unit:
    """One kit transistor with a gate bar below its fingers, as a cell of its own.

    Real units carry Via1 columns on their strips and one gate via. A dummy's strips and gate
    are joined by one Metal1 block, so all its terminals sit on the net that the block is tied to.
    """

    def __init__(self, layout, array, dummy):
        if array.length_um < SHORTEST_LENGTH_UM:
            raise UnitError(f"{array.name}: length {array.length_um} um is under {SHORTEST_LENGTH_UM} um, "
                            "which leaves no room for the gate strap between the source and drain straps")
        if array.finger_width_um < NARROWEST_FINGER_UM:
            raise UnitError(f"{array.name}: finger width {array.finger_width_um} um is under {NARROWEST_FINGER_UM} um")

        self.layout = layout
        params = {"w": f"{array.width_um}u", "l": f"{array.length_um}u", "ng": str(array.fingers)}
        pcell = layout.create_cell(PCELLS[array.device], "SG13_dev", params)
        self.cell = layout.create_cell(f"{array.name}_{'dummy' if dummy else 'unit'}")
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

        # read the device's own geometry
        self.strips = _boxes(pcell, layout, "Metal1")
        self.fingers = _boxes(pcell, layout, "GatPoly")
        self.active = db.Region(pcell.begin_shapes_rec(layer(layout, "Activ"))).bbox()
        self.implant = db.Region(pcell.begin_shapes_rec(layer(layout, "pSD"))).bbox()
        if len(self.strips) != array.fingers + 1 or len(self.fingers) != array.fingers:
            raise UnitError(f"{array.name}: the PCell drew {len(self.strips)} strips and {len(self.fingers)} fingers "
                            f"for {array.fingers} fingers")
        self.left, self.right = self.active.left, self.active.right
        self.strip_top = max(box.top for box in self.strips)
        self.strip_bottom = min(box.bottom for box in self.strips)
        finger_bottom = min(box.bottom for box in self.fingers)
        self.bottom = finger_bottom - BAR
        self.top = max(box.top for box in self.fingers)

        self._gate_bar(finger_bottom, dummy)
        if dummy:
            rect(self.cell, "Metal1", self.left, self.bottom, self.right, self.strip_top)
        else:
            self._strip_vias()

    @property
    def width(self):
        return self.right - self.left

    def strip_x(self, index):
        return self.strips[index].center().x

    @property
    def sources(self):
        return range(0, len(self.strips), 2)

    @property
    def drains(self):
        return range(1, len(self.strips), 2)

    def _gate_bar(self, finger_bottom, dummy):
        first, last = self.fingers[0], self.fingers[-1]
        rect(self.cell, "GatPoly", first.left, self.bottom, last.right, finger_bottom)

        # one contact under each finger
        contact_bottom = self.bottom + 70
        centres = [finger.center().x for finger in self.fingers]
        for x in centres:
            rect(self.cell, "Cont", x - CONT // 2, contact_bottom, x + CONT // 2, contact_bottom + CONT)
        metal_top = self.strip_bottom - 180 - BAR_METAL_GAP
        left, right = centres[0] - CONT // 2 - 50, centres[-1] + CONT // 2 + 50

        # widen a one-finger bar to the least Metal1 area
        short = -(-METAL1_AREA // (metal_top - self.bottom)) - (right - left)
        if short > 0:
            grow = GRID * -(-short // (2 * GRID))
            left, right = left - grow, right + grow
        rect(self.cell, "Metal1", left, self.bottom, right, metal_top)

        # the gate via sits under the first finger
        self.gate_x = centres[0]
        self.gate_via_bottom = self.bottom + VIA_END
        self.gate_via_top = self.gate_via_bottom + VIA
        if not dummy:
            rect(self.cell, "Via1", self.gate_x - VIA // 2, self.gate_via_bottom, self.gate_x + VIA // 2, self.gate_via_top)

    def _strip_vias(self):
        spans = []
        for index in range(len(self.strips)):
            x = self.strip_x(index)
            strip = self.strips[index]

            # lengthen a narrow finger's strap upwards to the least Metal1 area
            top = max(strip.top, strip.bottom + GRID * -(-METAL1_AREA // (STRAP * GRID)))
            rect(self.cell, "Metal1", x - STRAP // 2, strip.bottom, x + STRAP // 2, top)
            spans.append(via_column(self.cell, 1, x, strip.bottom, strip.top))
        self.via_bottom = min(span[0] for span in spans)
        self.via_top = max(span[1] for span in spans)
