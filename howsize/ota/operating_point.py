"""OTA operating point from the tables"""

import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from howsize.ota.small_signal import reciprocal_capacitances
from howsize.tables import grid, spice
from howsize.tables.lookup import open_table
from howsize.tables.store import TablesError

# node solve: damping, tolerance in V and most rounds
DAMPING = 0.5
TOLERANCE = 1e-5
ROUNDS = 200

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd",
              "thermal_noise", "flicker_noise_1k")
SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "thermal_noise", "flicker_noise_1k")
SHIFTED = ("vth", "vdsat")

# drain and source junction conductances, which the tables do not hold
JUNCTIONS = ("gjd", "gjs")

# the kit's capacitance matrix over drain, gate, source and bulk, and its overlap and junction parts
TERMINALS = "dgsb"
MATRIX = tuple(f"c{first}{second}" for first in TERMINALS for second in TERMINALS)
LINEAR = {"cgsol": (1, 2), "cgdol": (1, 0), "cjd": (0, 3), "cjs": (2, 3)}
PRINTED = re.compile(r"^@n\.x(\w+)_(drawn|reference)\.n\w+\[(\w+)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


class OperatingPointError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    """The drawn device against the tables' reference device at one bias, from the kit's models"""
    factors: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)
    junctions: dict = field(default_factory=dict)
    remainder: tuple = ()


@dataclass(frozen=True)
class Bias:
    """Terminal voltages of one device, as magnitudes for a PMOS"""
    vgs: float
    vds: float
    vsb: float


class Models:
    """The NMOS and PMOS tables of one corner"""

    def __init__(self, corner, folder, kit):
        self.corner = corner
        self.tables = {kind: open_table(kind, corner.process, corner.temperature, folder, kit)
                       for kind in grid.DEVICES}
        self.geometries = {}

    def table(self, device):
        return self.tables[device.kind]

    def scale(self, device, quantity="id"):
        """Width over the table's width, times the drawn geometry's factor where one is known"""
        geometry = self.geometries.get(device.name, Geometry())
        return device.width_um / self.table(device).width * geometry.factors.get(quantity, 1.0)

    def current(self, device, vgs, vds, vsb):
        return self.table(device).value("id", device.length_um, vgs, vds, vsb) * self.scale(device)

    def gate_voltage(self, device, current, vds, vsb):
        """The VGS at which the device carries the current"""
        target = current / self.scale(device)
        sweep = self.table(device).gate_sweep("id", device.length_um, vds, vsb)
        if not sweep[0] < target < sweep[-1]:
            raise OperatingPointError(f"{device.name} can't carry {1e6 * current:.3g} uA at "
                                      f"VDS = {vds:.3f} V, VSB = {vsb:.3f} V ({self.corner.name})")
        curve = PchipInterpolator(grid.VGS, np.log(np.maximum(sweep, 1e-30)))
        return brentq(lambda vgs: curve(vgs) - math.log(target), grid.VGS[0], grid.VGS[-1], xtol=1e-7)

    def diode_voltage(self, device, current):
        """The VGS = VDS of a diode-connected device"""
        low, high = 0.05, grid.VGS[-1]
        excess = lambda vgs: self.current(device, vgs, vgs, 0.0) - current
        if not excess(low) < 0 < excess(high):
            raise OperatingPointError(f"diode {device.name} can't carry {1e6 * current:.3g} uA "
                                      f"({self.corner.name})")
        return brentq(excess, low, high, xtol=1e-7)

    def source_voltage(self, device, current, gate, drain):
        """The source voltage of an NMOS with its bulk at ground that carries the current"""
        excess = lambda source: self.current(device, gate - source, drain - source, source) - current
        low, high = 0.0, min(gate, drain) - 1e-4
        if not excess(low) > 0 > excess(high):
            raise OperatingPointError(f"{device.name} can't carry {1e6 * current:.3g} uA with its gate at "
                                      f"{gate:.3f} V and its drain at {drain:.3f} V ({self.corner.name})")
        return brentq(excess, low, high, xtol=1e-7)

    def point(self, device, bias):
        """Every table quantity of a device at its drawn width and geometry, with the junction conductances
        and the capacitance remainder once the geometry run has given them"""
        table = self.table(device)
        geometry = self.geometries.get(device.name, Geometry())
        values = {quantity: table.value(quantity, device.length_um, bias.vgs, bias.vds, bias.vsb)
                  for quantity in QUANTITIES}
        for quantity in SCALED:
            values[quantity] *= self.scale(device, quantity)
        for quantity in SHIFTED:
            values[quantity] += geometry.shifts.get(quantity, 0.0)
        for quantity in JUNCTIONS:
            values[quantity] = geometry.junctions.get(quantity, 0.0)
        if geometry.remainder:
            values["remainder"] = geometry.remainder
        return values


def _settle(update, start, name, corner):
    """Iterate a damped update of node voltages until it settles"""
    state = dict(start)
    for _ in range(ROUNDS):
        new = update(state)
        change = max(abs(new[key] - state[key]) for key in state)
        state = {key: state[key] + DAMPING * (new[key] - state[key]) for key in state}
        if change < TOLERANCE:
            return state
    raise OperatingPointError(f"the {name} did not settle in {ROUNDS} rounds ({corner})")


def _sink_into_diode(models, sink, sink_vgs, diode, vdd):
    """A mirror output that feeds a diode from the other rail: the diode's VGS and the current"""
    def update(state):
        current = models.current(sink, sink_vgs, vdd - state["diode"], 0.0)
        return {"diode": models.diode_voltage(diode, current)}

    state = _settle(update, {"diode": 0.5}, f"bias branch of {diode.name}", models.corner.name)
    return state["diode"], models.current(sink, sink_vgs, vdd - state["diode"], 0.0)


def solve(devices, models, vdd, common_mode, output, bias_current, start=None):
    """Node voltages and device biases of the OTA as a unity-gain follower, the signal path's search
    begun from the nodes of `start` where given"""
    d = devices
    nodes = {"VDD": vdd, "INP": common_mode, "OUT": output}
    try:
        # bias branches
        nodes["IBIAS"] = models.diode_voltage(d["MB1"], bias_current)
        source_gate, _ = _sink_into_diode(models, d["MB2"], nodes["IBIAS"], d["MB3"], vdd)
        nodes["BIASP"] = vdd - source_gate
        cascode_gate, _ = _sink_into_diode(models, d["MB4"], nodes["IBIAS"], d["MB5"], vdd)
        nodes["BIASPC"] = vdd - cascode_gate
        nodes["BIASNC"], _ = _sink_into_diode(models, d["MB6"], source_gate, d["MB7"], vdd)

        # signal path: the follower balances the output branch against the mirror
        def currents(state):
            tail = models.current(d["M3"], nodes["IBIAS"], state["TAIL"], 0.0)
            fold1 = models.current(d["M4"], source_gate, vdd - state["FOLD1"], 0.0)
            fold2 = models.current(d["M5"], source_gate, vdd - state["FOLD2"], 0.0)

            # The mirror copies the branch current with the ratio its drain voltages give,
            # so the branch currents follow from the sources and the tail in closed form.
            ratio = (models.current(d["M11"], state["MIR"], state["X2"], 0.0)
                     / models.current(d["M10"], state["MIR"], state["X1"], 0.0))
            branch1 = (fold1 + fold2 - tail) / (1 + ratio)
            branch2 = ratio * branch1
            input2 = fold2 - branch2
            input1 = tail - input2
            flows = {"M1": input1, "M2": input2, "M3": tail, "M4": fold1, "M5": fold2,
                     "M6": branch1, "M7": branch2}
            starved = [name for name, value in flows.items() if value <= 0]
            if starved:
                raise OperatingPointError(f"{', '.join(starved)} carry no current ({models.corner.name})")
            return flows

        def update(state):
            flows = currents(state)
            mir = models.gate_voltage(d["M10"], flows["M6"], state["X1"], 0.0)
            # The diode-side cascode may leave saturation, so its source is solved directly.
            x1 = models.source_voltage(d["M8"], flows["M6"], nodes["BIASNC"], state["MIR"])
            x2 = models.source_voltage(d["M9"], flows["M7"], nodes["BIASNC"], output)
            fold1 = nodes["BIASPC"] + models.gate_voltage(d["M6"], flows["M6"], state["FOLD1"] - state["MIR"],
                                                          vdd - state["FOLD1"])
            fold2 = nodes["BIASPC"] + models.gate_voltage(d["M7"], flows["M7"], state["FOLD2"] - output,
                                                          vdd - state["FOLD2"])
            tail = common_mode - models.gate_voltage(d["M1"], flows["M1"], state["FOLD1"] - state["TAIL"],
                                                     state["TAIL"])
            return {"TAIL": tail, "FOLD1": fold1, "FOLD2": fold2, "MIR": mir, "X1": x1, "X2": x2}

        first = {"TAIL": 0.35, "FOLD1": vdd - 0.25, "FOLD2": vdd - 0.25, "MIR": 0.45, "X1": 0.3, "X2": 0.3}
        if start is not None:
            first = {net: start[net] for net in first}
        nodes.update(_settle(update, first, "signal path", models.corner.name))
        flows = currents(nodes)
        nodes["INN"] = nodes["TAIL"] + models.gate_voltage(d["M2"], flows["M2"], nodes["FOLD2"] - nodes["TAIL"],
                                                           nodes["TAIL"])
    except TablesError as error:
        raise OperatingPointError(f"a device left the tables' grid ({models.corner.name}): {error}") from None
    nodes["VSS"] = 0.0
    return nodes, biases(devices, nodes)


def biases(devices, nodes):
    """Terminal voltages of every device, as magnitudes for a PMOS"""
    result = {}
    for name, device in devices.items():
        drain, gate, source, bulk = (nodes[net] for net in device.nets)
        sign = 1 if device.kind == "nmos" else -1
        result[name] = Bias(sign * (gate - source), sign * (drain - source), sign * (source - bulk))
    return result


def geometry_deck(devices, nodes, corner):
    """ngspice deck of every device as drawn and as the tables' reference device, both at the solved nets"""
    lines = [f"* drawn devices against the reference device, {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temperature:g}"]
    for net, voltage in sorted(nodes.items()):
        lines.append(f"v{net.lower()} {net.lower()} 0 {voltage:.9g}")
    names = printed_names()
    printed = []
    for name, device in devices.items():
        nets = " ".join(net.lower() for net in device.nets)
        drawn = f"x{name.lower()}_drawn"
        reference = f"x{name.lower()}_reference"
        lines.append(f"{drawn} {nets} {device.model} w={device.unit_width_um:g}u l={device.length_um:g}u "
                     f"ng={device.fingers}")
        lines.append(f"{reference} {nets} {device.model} w={grid.WIDTH:g}u l={device.length_um:g}u ng=1")
        for instance in (drawn, reference):
            printed += [f"print @n.{instance}.n{device.model}[{value}]" for value in names]
    lines += [".control", "op", *printed, ".endc", ".end", ""]
    return "\n".join(lines)


def printed_names():
    """Every kit value that the geometry deck prints of each instance"""
    table = {name for names, _ in (grid.QUANTITIES[quantity] for quantity in QUANTITIES) for name in names}
    return sorted(table | set(JUNCTIONS) | set(MATRIX) | set(LINEAR))


def remainder(values, units):
    """The kit's whole capacitance matrix less the reciprocal one that the tables' four values give"""
    whole = np.array([[values[f"c{first}{second}"] * (1 if first == second else -1) for second in TERMINALS]
                      for first in TERMINALS])
    for name, (first, second) in LINEAR.items():
        whole[first, first] += values[name]
        whole[second, second] += values[name]
        whole[first, second] -= values[name]
        whole[second, first] -= values[name]
    table = {quantity: _quantity(values, quantity) for quantity in ("cgg", "cgs", "cgd", "cdd")}
    difference = units * (whole - reciprocal_capacitances(table))
    return tuple(tuple(float(value) for value in row) for row in difference)


def _quantity(values, quantity):
    names, _ = grid.QUANTITIES[quantity]
    return sum(values[name] for name in names)


def read_geometries(output, devices):
    """Factors, shifts and junctions of every device from the printed values of the geometry deck"""
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            name, kind, quantity, text = match.groups()
            try:
                values[(name.lower(), kind.lower(), quantity.lower())] = float(text)
            except ValueError:
                raise OperatingPointError(f"ngspice printed no number for {name} {kind} {quantity}: {line!r}")

    names = printed_names()
    geometries = {}
    for name, device in devices.items():
        own = {}
        for kind in ("drawn", "reference"):
            own[kind] = {}
            for value in names:
                key = (name.lower(), kind, value)
                if key not in values or not math.isfinite(values[key]):
                    raise OperatingPointError(f"ngspice printed no {value} of {name} {kind}")
                own[kind][value] = values[key]

        # a device of many units is that many drawn units, the reference scaled to the same width
        units = device.units
        width = device.width_um / grid.WIDTH
        factors, shifts = {}, {}
        for quantity in SCALED:
            drawn = units * _quantity(own["drawn"], quantity)
            reference = width * _quantity(own["reference"], quantity)
            factors[quantity] = drawn / reference if reference != 0 else 1.0
        for quantity in SHIFTED:
            shifts[quantity] = abs(_quantity(own["drawn"], quantity)) - abs(_quantity(own["reference"], quantity))
        junctions = {quantity: units * abs(own["drawn"][quantity]) for quantity in JUNCTIONS}
        geometries[name] = Geometry(factors, shifts, junctions, remainder(own["drawn"], units))
    return geometries


def measure_geometries(devices, nodes, corner, folder, kit):
    """Run the geometry deck in its own folder and read it"""
    try:
        output = spice.run(folder, geometry_deck(devices, nodes, corner), kit=kit, name="geometry.cir")
    except spice.SpiceError as error:
        raise OperatingPointError(f"the geometry run failed ({corner.name}): {error}") from None
    return read_geometries(output, devices)
