"""OTA gain, poles and offset from device operating points"""

import math
from functools import cached_property

import numpy as np
from scipy.optimize import brentq


def cascode_resistance(cascode, below):
    """Output resistance of a cascode over a conductance `below`"""
    own = 1 / cascode["gds"]
    lower = 1 / below
    return own + lower + (cascode["gm"] + cascode["gmb"]) * own * lower


def drain_junction(point):
    return point.get("gjd", 0.0)


def output_branches(points):
    """Output resistance of the folding side and of the mirror side, each with its drain junction on OUT"""
    below = points["M5"]["gds"] + points["M2"]["gds"]
    folding = 1 / (1 / cascode_resistance(points["M7"], below) + drain_junction(points["M7"]))
    mirror = 1 / (1 / cascode_resistance(points["M9"], points["M11"]["gds"]) + drain_junction(points["M9"]))
    return folding, mirror


def source_capacitance(point):
    # the source junction is taken equal to the drain junction of the same device
    return point["cgs"] + point["cdd"] - point["cgd"]


def node_poles(points):
    """Poles of the inner nodes in Hz"""
    def pole(conductance, capacitance):
        return conductance / (2 * math.pi * capacitance)

    return {
        "FOLD1": pole(points["M6"]["gm"] + points["M6"]["gmb"],
                      points["M1"]["cdd"] + points["M4"]["cdd"] + source_capacitance(points["M6"])),
        "FOLD2": pole(points["M7"]["gm"] + points["M7"]["gmb"],
                      points["M2"]["cdd"] + points["M5"]["cdd"] + source_capacitance(points["M7"])),
        "MIR": pole(points["M10"]["gm"],
                    points["M10"]["cgg"] + points["M11"]["cgg"] + points["M6"]["cdd"] + points["M8"]["cdd"]),
        "X2": pole(points["M9"]["gm"] + points["M9"]["gmb"],
                   points["M11"]["cdd"] + source_capacitance(points["M9"])),
    }


def reciprocal_capacitances(point):
    """Terminal capacitance matrix (drain, gate, source, bulk) from the tables' cgg, cgs, cgd and cdd.

    The gate's rest goes to the bulk, and the source junction is taken equal to the drain junction.
    """
    junction = point["cdd"] - point["cgd"]
    branches = (((1, 2), point["cgs"]), ((1, 0), point["cgd"]),
                ((1, 3), max(point["cgg"] - point["cgs"] - point["cgd"], 0.0)), ((0, 3), junction), ((2, 3), junction))
    matrix = np.zeros((4, 4))
    for (first, second), value in branches:
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value
    return matrix


def capacitances(point):
    """The reciprocal matrix plus the remainder, which holds the kit's transcapacitances where known"""
    matrix = reciprocal_capacitances(point)
    if "remainder" in point:
        matrix = matrix + np.asarray(point["remainder"])
    return matrix


# Small-signal nodes. The supplies, the bias nodes and INP are AC ground in the follower's loop.
NODES = ("INN", "TAIL", "FOLD1", "FOLD2", "MIR", "X1", "X2", "OUT")

# the loop bench reads the DC gain at 1 Hz
DC_HZ = 1.0

# search grid for the crossover, points per decade and highest frequency
POINTS_PER_DECADE = 10
HIGHEST_HZ = 1e11


class ResponseError(Exception):
    pass


class Response:
    """Loop gain of the OTA as a unity-gain follower, broken between OUT and INN by Tian's probe.

    The probe is that of benches/loop.spice: a voltage source from OUT to INN and a current source into
    INN, each driven in its own run. M2's gate, with its capacitances, hangs on INN, so the loop gain
    carries it, and INP is AC ground. A device's point may hold its drain and source junction
    conductances (gjd, gjs) and the remainder of its capacitance matrix beyond the reciprocal one
    (remainder), which the tables do not.
    """

    def __init__(self, points, load, devices):
        self.load = load
        self.points = points
        self.devices = devices
        self._crossing = None

        # the probe's nodes and every other node that a device reaches
        used = {net for device in devices.values() for net in device.nets}
        self.nodes = tuple(node for node in NODES if node in used or node in ("INN", "OUT"))
        self.conductance, self.capacitance = self.matrices()
        self.dc_gain = abs(self.at(DC_HZ))

    def matrices(self):
        """Conductance and capacitance matrices over the nodes and the probe's branch current"""
        index = {node: number for number, node in enumerate(self.nodes)}
        branch = len(self.nodes)
        conductance = np.zeros((branch + 1, branch + 1))
        capacitance = np.zeros((branch + 1, branch + 1))

        def add(matrix, row, column, value):
            # nodes outside the list are AC ground
            if row in index and column in index:
                matrix[index[row], index[column]] += value

        def stamp(matrix, node_a, node_b, value):
            for first, second, sign in ((node_a, node_a, 1), (node_b, node_b, 1), (node_a, node_b, -1),
                                        (node_b, node_a, -1)):
                add(matrix, first, second, sign * value)

        for name, device in self.devices.items():
            point = self.points[name]
            drain, gate, source, bulk = device.nets

            # currents from drain to source controlled by VGS and VBS
            for control, value in ((gate, point["gm"]), (bulk, point["gmb"])):
                for node, sign in ((drain, 1), (source, -1)):
                    add(conductance, node, control, sign * value)
                    add(conductance, node, source, -sign * value)
            stamp(conductance, drain, source, point["gds"])
            stamp(conductance, drain, bulk, point.get("gjd", 0.0))
            stamp(conductance, source, bulk, point.get("gjs", 0.0))

            terminal = capacitances(point)
            for row, first in enumerate(device.nets):
                for column, second in enumerate(device.nets):
                    add(capacitance, first, second, terminal[row, column])
        stamp(capacitance, "OUT", "VSS", self.load)

        # V(INN) - V(OUT) is the probe voltage, and its branch current leaves INN
        conductance[index["INN"], branch] += 1
        conductance[index["OUT"], branch] -= 1
        conductance[branch, index["INN"]] = 1
        conductance[branch, index["OUT"]] = -1
        return conductance, capacitance

    def at(self, frequency):
        """Tian's loop gain, written as benches/loop.spice writes it"""
        branch = len(self.nodes)
        inn = self.nodes.index("INN")

        # first the probe's voltage source drives, then the current source into INN
        drives = np.zeros((branch + 1, 2), dtype=complex)
        drives[branch, 0] = 1
        drives[inn, 1] = 1
        solution = np.linalg.solve(self.conductance + 2j * math.pi * frequency * self.capacitance, drives)
        v1, i1 = solution[inn, 0], solution[branch, 0]
        v2, i2 = solution[inn, 1], solution[branch, 1]
        return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))

    def _sweep(self):
        """The search grid from 1 Hz up to the first point where the loop gain has fallen below 1"""
        count = int(round(POINTS_PER_DECADE * math.log10(HIGHEST_HZ / DC_HZ))) + 1
        frequencies = DC_HZ * 10 ** (np.arange(count) / POINTS_PER_DECADE)
        values = []
        for frequency in frequencies:
            values.append(self.at(frequency))
            if abs(values[-1]) < 1:
                break
        return frequencies[:len(values)], np.array(values)

    def unity_gain_frequency(self):
        """The first frequency where the loop gain falls through 1, as the bench's fall=1 finds it, or 0
        when the loop gain starts below 1"""
        if self._crossing is None:
            if self.dc_gain <= 1:
                self._crossing = (0.0, None)
                return 0.0
            frequencies, values = self._sweep()
            if abs(values[-1]) >= 1:
                raise ResponseError(f"the loop gain stays above 1 up to {HIGHEST_HZ:g} Hz")
            low, high = math.log(frequencies[-2]), math.log(frequencies[-1])
            crossing = math.exp(brentq(lambda logf: abs(self.at(math.exp(logf))) - 1, low, high, xtol=1e-9))

            # phase continued from 1 Hz, as ngspice's cph gives it
            phases = np.unwrap(np.angle(np.append(values[:-1], self.at(crossing))))
            self._crossing = (crossing, math.degrees(phases[-1]))
        return self._crossing[0]

    def phase_margin(self):
        """180 degrees plus the loop gain's phase at the crossover"""
        self.unity_gain_frequency()
        if self._crossing[1] is None:
            raise ResponseError(f"the loop gain of {self.dc_gain:.3g} at {DC_HZ:g} Hz never crosses 1")
        return 180 + self._crossing[1]

    @cached_property
    def poles(self):
        return node_poles(self.points)

    def lowest_pole(self):
        """The lowest of the folding and mirror poles, which the sizer places above the crossover"""
        name = min(("FOLD1", "FOLD2", "MIR"), key=self.poles.get)
        return name, self.poles[name]


def decibels(ratio):
    return 20 * math.log10(ratio)


# Each Pelgrom coefficient is budgeted at its fit plus this many of the fit's standard uncertainties,
# because 40 pairs per size leave about 9 % of uncertainty in the fit.
UNCERTAINTIES = 2


def budgeted(fit, key):
    return fit[key] * (1 + UNCERTAINTIES * fit.get("uncertainty_percent", 0.0) / 100)


def offset_sigma(points, devices, mismatch):
    """Input-referred offset sigma in V from the Pelgrom fit: pair, folding sources and mirror"""
    gm1 = 0.5 * (points["M1"]["gm"] + points["M2"]["gm"])
    total = 0.0
    terms = {}
    for name, scale in (("M1", 1.0), ("M4", points["M4"]["gm"] / gm1), ("M10", points["M10"]["gm"] / gm1)):
        device = devices[name]
        fit = mismatch[device.model]
        area = device.width_um * device.length_um
        threshold = 1e-3 * budgeted(fit, "avt_mv_um") / math.sqrt(area) * scale
        factor = 1e-2 * budgeted(fit, "abeta_percent_um") / math.sqrt(area) * points[name]["id"] / gm1
        terms[name] = math.hypot(threshold, factor)
        total += threshold**2 + factor**2
    return math.sqrt(total), terms
