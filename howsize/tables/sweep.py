"""Device sweeps in ngspice"""

import numpy as np

from howsize.tables import spice
from howsize.tables import grid

# drain sweeps per source-bulk step: start, stop, step in V
DRAIN_SWEEPS = ((0.0, 0.35, 0.01), (0.40, 1.30, 0.05), (1.32, 1.32, 0.01))


def instance(index):
    return f"xl{index}"


def opvar(device, index, name):
    return f"@n.{instance(index)}.nsg13_lv_{device}[{name}]"


def deck(device, corner, temperature):
    sign = -1 if device == "pmos" else 1
    lines = [
        f"* gm/ID sweep of sg13_lv_{device}, {corner}, {temperature} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temperature}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    for index, length in enumerate(grid.LENGTHS):
        lines.append(f"{instance(index)} d g 0 b sg13_lv_{device} w={grid.WIDTH}u l={length}u ng=1")

    # save only the operating-point values and the swept nodes
    names = [opvar(device, index, name)
             for index in range(len(grid.LENGTHS)) for name in grid.operating_point_names()]
    lines += [".control", "set filetype=binary", "save v(g) v(d) " + " ".join(names)]

    # A PMOS is swept with its gate and drain below the source and its bulk above.
    stop_vgs = grid.VGS[-1]
    for vsb_index, vsb in enumerate(grid.VSB):
        lines.append(f"alter vb dc = {-sign * vsb:.3f}")
        for part, (start, stop, step) in enumerate(DRAIN_SWEEPS):
            lines.append(f"dc vg 0 {sign * stop_vgs:.3f} {sign * 0.01:.3f} "
                         f"vd {sign * start:.3f} {sign * stop:.3f} {sign * step:.3f}")
            lines.append(f"write {raw_name(vsb_index, part)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def raw_name(vsb_index, part):
    return f"vsb{vsb_index}_part{part}.raw"


def run(device, corner, temperature, folder, kit):
    """Sweep one device type at one corner and return {quantity: array on the grid}"""
    spice.run(folder, deck(device, corner, temperature), kit=kit, name="sweep.cir")
    sign = -1 if device == "pmos" else 1
    tables = {quantity: np.full(grid.shape(), np.nan, dtype=np.float32) for quantity in grid.QUANTITIES}

    for vsb_index in range(len(grid.VSB)):
        for part in range(len(DRAIN_SWEEPS)):
            path = folder / raw_name(vsb_index, part)
            (plot,) = spice.read_raw(path)
            vgs, vds = _sweep_axes(plot, sign, path)
            rows = [np.flatnonzero(np.isclose(grid.VDS, value, atol=1e-6)) for value in vds]
            for row, value in zip(rows, vds):
                if len(row) == 0 and value > 0.045:
                    raise spice.SpiceError(f"{path}: VDS {value} V is not on the grid")
            for quantity, (names, _) in grid.QUANTITIES.items():
                for index in range(len(grid.LENGTHS)):
                    values = sum(_vector(plot, opvar(device, index, name), path) for name in names)
                    values = values.reshape(len(vds), len(vgs))
                    for drain, row in enumerate(rows):
                        if len(row):
                            tables[quantity][index, :, row[0], vsb_index] = _magnitude(quantity, values[drain])
            path.unlink()

    missing = [quantity for quantity, values in tables.items() if np.isnan(values).any()]
    if missing:
        raise spice.SpiceError(f"{folder}: the sweep left points of {', '.join(missing)} empty")
    return tables


def _vector(plot, key, path):
    # ngspice writes some operating-point values as i(...) or v(...)
    for name in (key, f"i({key})", f"v({key})"):
        if name in plot:
            return plot[name]
    raise spice.SpiceError(f"{path} holds no {key}")


def _sweep_axes(plot, sign, path):
    gate = sign * plot.get("v(g)", np.array([]))
    drain = sign * plot.get("v(d)", np.array([]))
    count = len(grid.VGS)
    if len(gate) == 0 or len(gate) % count:
        raise spice.SpiceError(f"{path}: {len(gate)} points is not a whole number of gate sweeps")
    vgs = gate[:count]
    if not np.allclose(vgs, grid.VGS, atol=1e-6):
        raise spice.SpiceError(f"{path}: the gate sweep is not the grid's")
    vds = drain[::count]
    return vgs, vds


def _magnitude(quantity, values):
    # PSP reports a PMOS current, threshold and saturation voltage as negative
    if quantity in ("id", "vth", "vdsat"):
        return np.abs(values)
    if quantity == "flicker_noise_1k":
        # the kit's flicker exponent (efo) is 1, and PSP reports the density at 1 Hz
        return values / 1e3
    return values
