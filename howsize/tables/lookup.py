"""Table lookup"""

import math
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from howsize import KIT
from howsize.tables import grid, store
from howsize.tables.store import TablesError

DEFAULT_FOLDER = Path("build/tables")

# grid lines per axis in a local interpolation window
WINDOW = 4


def window(axes, point):
    """Four grid lines around the point on each axis, shifted inward at an edge"""
    slices = []
    for values, coordinate in zip(axes, point):
        index = int(np.searchsorted(values, coordinate, side="right")) - 1
        start = min(max(index - 1, 0), len(values) - WINDOW)
        slices.append(slice(start, start + WINDOW))
    return tuple(slices)


def falling_branch(current, gm):
    """gm/ID over a gate sweep, and the index range where it falls from weak into strong inversion"""
    ratio = gm / np.maximum(current, 1e-30)
    start = int(np.argmax(np.where(current > 1e-15, ratio, -np.inf)))
    rising = np.flatnonzero(np.diff(ratio[start:]) >= 0)
    stop = start + int(rising[0]) if rising.size else len(ratio) - 1
    return ratio, start, stop


def vgs_on_branch(ratio, start, stop, gm_over_id):
    """The grid VGS where the falling branch has the given gm/ID, by PCHIP along the branch"""
    inverse = PchipInterpolator(ratio[start:stop + 1][::-1], grid.VGS[start:stop + 1][::-1])
    return float(inverse(gm_over_id))


class Table:
    """One device type at one process corner and temperature"""

    def __init__(self, path, kit=KIT):
        self.path = Path(path)
        self.header, self._data = store.read(self.path, kit)
        self.device = self.header["device"]
        self.corner = self.header["corner"]
        self.temperature = self.header["temperature"]
        self.width = self.header["width_um"]
        self._interpolators = {}
        self._sweeps = {}

    @cached_property
    def _axes(self):
        axes = grid.axes()
        return (np.log(axes["length"]), axes["vgs"], axes["vds"], axes["vsb"])

    def _values(self, quantity):
        if quantity not in self._data:
            raise TablesError(f"{self.path}: no quantity {quantity}")
        if quantity not in self._interpolators:
            self._interpolators[quantity] = self._data[quantity].astype(np.float64)
        return self._interpolators[quantity]

    def _interpolate(self, values, axes, point):
        # The PCHIP slopes on an interval depend only on the grid lines either side of
        # it, so a window of four lines per axis gives the whole grid's result quickly.
        part = window(axes, point)
        local = RegularGridInterpolator([line[cut] for line, cut in zip(axes, part)], values[part],
                                        method="pchip")
        return local([point])[0]

    def check(self, **point):
        axes = grid.axes()
        for axis, value in point.items():
            values = np.atleast_1d(value)
            low, high = axes[axis][0], axes[axis][-1]
            outside = values[(values < low - 1e-9) | (values > high + 1e-9) | ~np.isfinite(values)]
            if outside.size:
                raise TablesError(f"{self.path.name}: {axis} = {outside[0]:g} lies outside the grid "
                                  f"({low:g} to {high:g})")

    def value(self, quantity, length, vgs, vds, vsb):
        """Any stored quantity at (L in um, VGS, VDS, VSB in V) for the table's width"""
        self.check(length=length, vgs=vgs, vds=vds, vsb=vsb)
        scalar = all(np.ndim(value) == 0 for value in (length, vgs, vds, vsb))
        values = self._values(quantity)
        length, vgs, vds, vsb = np.broadcast_arrays(length, vgs, vds, vsb)
        result = np.array([self._interpolate(values, self._axes, point)
                           for point in zip(np.log(length).flat, vgs.flat, vds.flat, vsb.flat)])
        return float(result[0]) if scalar else result.reshape(length.shape)

    def at(self, length, vgs, vds, vsb):
        """Every stored quantity at one bias point"""
        return {quantity: self.value(quantity, length, vgs, vds, vsb) for quantity in grid.QUANTITIES}

    def gate_sweep(self, quantity, length, vds, vsb):
        """A quantity at every grid VGS, for one length and drain and bulk bias"""
        self.check(length=length, vds=vds, vsb=vsb)

        # interpolate whole gate sweeps at once, with VGS as the value axis
        if quantity not in self._sweeps:
            self._sweeps[quantity] = np.moveaxis(self._values(quantity), 1, -1)
        axes = (self._axes[0], self._axes[2], self._axes[3])
        return self._interpolate(self._sweeps[quantity], axes, (math.log(length), vds, vsb))

    def vgs_for(self, gm_over_id, length, vds, vsb):
        """The gate-source voltage where gm/ID has the given value"""
        self.check(length=length, vds=vds, vsb=vsb)
        ratio, start, stop = falling_branch(self.gate_sweep("id", length, vds, vsb),
                                            self.gate_sweep("gm", length, vds, vsb))
        if not ratio[stop] <= gm_over_id <= ratio[start]:
            raise TablesError(f"{self.path.name}: gm/ID = {gm_over_id:g} lies outside "
                              f"{ratio[stop]:.6g} to {ratio[start]:.6g} at L = {length:g} um, "
                              f"VDS = {vds:g} V, VSB = {vsb:g} V")
        return vgs_on_branch(ratio, start, stop, gm_over_id)

    def design_point(self, gm_over_id, length, vds, vsb):
        """What sizing needs at a given gm/ID, per um of width where it scales with width"""
        vgs = self.vgs_for(gm_over_id, length, vds, vsb)
        point = self.at(length, vgs, vds, vsb)
        return {
            "vgs": vgs,
            "id_per_width": point["id"] / self.width,
            "vdsat": point["vdsat"],
            "vth": point["vth"],
            "gm_over_id": point["gm"] / point["id"],
            "intrinsic_gain": point["gm"] / point["gds"],
            "ft": point["gm"] / (2 * math.pi * point["cgg"]),
            "point": point,
        }


def open_table(device, corner, temperature, folder=DEFAULT_FOLDER, kit=KIT):
    if device not in grid.DEVICES:
        raise TablesError(f"no table for device {device}")
    if corner not in grid.CORNERS:
        raise TablesError(f"no table for process corner {corner}")
    if temperature not in grid.TEMPERATURES:
        raise TablesError(f"no table at {temperature} C; tables hold {grid.TEMPERATURES}")
    return Table(Path(folder) / f"{grid.table_name(device, corner, temperature)}.npz", kit)
