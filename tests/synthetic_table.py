"""Analytic table on the real grid"""

import numpy as np

from howsize.tables import grid, store

# EKV-style device: slope factor, thermal voltage, threshold and its body effect
SLOPE = 1.3
THERMAL_VOLTAGE = 0.02585
THRESHOLD = 0.35
BODY = 0.15
SPECIFIC_CURRENT = 2e-6
EARLY_LENGTH = 5.0
LEAKAGE = 1e-12
CGG_PER_LENGTH = 2e-15


def terms(length, vgs, vds, vsb):
    x = (vgs - THRESHOLD - BODY * vsb) / (2 * SLOPE * THERMAL_VOLTAGE)
    soft = np.logaddexp(0, x)
    sigmoid = 1 / (1 + np.exp(-x))
    early = EARLY_LENGTH * length
    specific = SPECIFIC_CURRENT * grid.WIDTH / length
    channel = specific * soft**2
    return {
        "id": channel * (1 + vds / early) + LEAKAGE,
        "gm": specific * soft * sigmoid / (SLOPE * THERMAL_VOLTAGE) * (1 + vds / early),
        "gds": channel / early,
        "gmb": BODY * specific * soft * sigmoid / (SLOPE * THERMAL_VOLTAGE) * (1 + vds / early),
        "cgg": CGG_PER_LENGTH * length + 0 * vgs,
    }


def write(path, kit="ihp-sg13g2"):
    axes = grid.axes()
    length, vgs, vds, vsb = np.meshgrid(axes["length"], axes["vgs"], axes["vds"], axes["vsb"], indexing="ij")
    values = terms(length, vgs, vds, vsb)
    ones = np.ones(grid.shape())
    tables = {quantity: values.get(quantity, ones) for quantity in grid.QUANTITIES}
    store.write(path, store.header("nmos", "tt", 27, "synthetic", kit), tables)
    return path
