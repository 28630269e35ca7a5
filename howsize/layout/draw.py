"""Drawing primitives on SG13G2"""

import klayout.db as db

from howsize import KIT

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS = ("Via1", "Via2", "Via3")
TEXT_TYPE = 25

# rule values in nm, from the SG13G2 layout rules
GRID = 5
CONT = 160
VIA = 190
VIA_SPACE = 220
VIA_END = 50
WIRE = 300
STRAP = 260


class KitError(Exception):
    pass


def nm(value_um):
    """A length in um as an integer number of nm on the 5 nm grid."""
    value = int(round(value_um * 1000))
    return GRID * int(round(value / GRID))


def new_layout(kit, top_name):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not on this machine, expected {KIT!r}")
    if db.Library.library_by_name("SG13_dev") is None:
        raise KitError("the SG13_dev PCell library is not loaded; run under klayout with KLAYOUT_PATH set to the kit's klayout folder")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top_name)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(db.Box(left, bottom, right, top))


def label(cell, metal, text, x, y):
    layout = cell.layout()
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, TEXT_TYPE)).insert(db.Text(text, db.Trans(x, y)))


def via(cell, level, x, y):
    """One via between Metal<level> and Metal<level+1>, centred at (x, y), with square landings."""
    half = VIA // 2
    pad = half + VIA_END
    rect(cell, VIAS[level - 1], x - half, y - half, x + half, y + half)
    rect(cell, METALS[level - 1], x - pad, y - pad, x + pad, y + pad)
    rect(cell, METALS[level], x - pad, y - pad, x + pad, y + pad)


def via_stack(cell, low, high, x, y):
    """One via on each level from Metal<low> up to Metal<high>, centred at (x, y)."""
    for level in range(low, high):
        via(cell, level, x, y)

    # pad every landing to the least metal area
    pad = nm(0.2)
    for level in range(low, high + 1):
        rect(cell, METALS[level - 1], x - pad, y - pad, x + pad, y + pad)


def via_column(cell, level, x, bottom, top):
    """Vias along a vertical strip from bottom to top; returns the span they need on each metal."""
    pitch = VIA + VIA_SPACE
    count = (top - bottom - 2 * VIA_END + VIA_SPACE) // pitch
    if count < 1:
        raise ValueError(f"a strip of {(top - bottom) / 1000} um has no room for a via")
    used = count * pitch - VIA_SPACE
    start = bottom + (top - bottom - used) // 2
    start -= start % GRID
    half = VIA // 2
    for index in range(count):
        low = start + index * pitch
        rect(cell, VIAS[level - 1], x - half, low, x + half, low + VIA)
    return start - VIA_END, start + used + VIA_END
