"""OTA gain, poles and offset from device operating points"""

import math

import numpy as np
from scipy.optimize import brentq


def cascode_resistance(cascode, below):
    """Output resistance of a cascode over a conductance `below`"""
    own = 1 / cascode["gds"]
    lower = 1 / below
    return own + lower + (cascode["gm"] + cascode["gmb"]) * own * lower


def output_branches(points):
    """Output resistance of the folding side and of the mirror side"""
    folding = cascode_resistance(points["M7"], points["M5"]["gds"] + points["M2"]["gds"])
    mirror = cascode_resistance(points["M9"], points["M11"]["gds"])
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


def output_capacitance(points, load):
    return load + points["M7"]["cdd"] + points["M9"]["cdd"]


# small-signal nodes; the supplies, the bias nodes and INN are AC ground in the open-loop response
NODES = ("INP", "TAIL", "FOLD1", "FOLD2", "MIR", "X1", "X2", "OUT")


class Response:
    """Open-loop response from INP to OUT of the linearised OTA, with INN held at AC ground"""

    def __init__(self, points, load, devices):
        folding, mirror = output_branches(points)
        self.resistance = 1 / (1 / folding + 1 / mirror)
        self.capacitance = output_capacitance(points, load)
        self.poles = node_poles(points)
        self.load = load
        self.points = points
        self.devices = devices
        self.dc_gain = abs(self.at(0.0))

    def at(self, frequency):
        index = {node: number for number, node in enumerate(NODES)}
        size = len(NODES)
        matrix = np.zeros((size, size), dtype=complex)
        omega = 2j * math.pi * frequency

        def stamp(node_a, node_b, admittance):
            # a two-terminal admittance; nodes outside the list are AC ground
            for first, second, sign in ((node_a, node_a, 1), (node_b, node_b, 1), (node_a, node_b, -1),
                                        (node_b, node_a, -1)):
                if first in index and second in index:
                    matrix[index[first], index[second]] += sign * admittance

        def source(drain, source_node, control_plus, control_minus, transconductance):
            # a current from drain to source controlled by v(control_plus) - v(control_minus)
            for node, sign in ((drain, 1), (source_node, -1)):
                if node not in index:
                    continue
                for control, polarity in ((control_plus, 1), (control_minus, -1)):
                    if control in index:
                        matrix[index[node], index[control]] += sign * polarity * transconductance

        for name, device in self.devices.items():
            point = self.points[name]
            drain, gate, source_node, bulk = device.nets
            source(drain, source_node, gate, source_node, point["gm"])
            source(drain, source_node, bulk, source_node, point["gmb"])
            stamp(drain, source_node, point["gds"])
            stamp(gate, source_node, omega * point["cgs"])
            stamp(gate, drain, omega * point["cgd"])
            stamp(drain, bulk, omega * (point["cdd"] - point["cgd"]))
            stamp(source_node, bulk, omega * (point["cdd"] - point["cgd"]))
        stamp("OUT", "VSS", omega * self.load)

        # drive INP with 1 V through a unit conductance row
        matrix[index["INP"], :] = 0
        matrix[index["INP"], index["INP"]] = 1
        excitation = np.zeros(size, dtype=complex)
        excitation[index["INP"]] = 1
        return np.linalg.solve(matrix, excitation)[index["OUT"]]

    def unity_gain_frequency(self):
        if self.dc_gain <= 1:
            return 0.0
        dominant = 1 / (2 * math.pi * self.resistance * self.capacitance)
        return math.exp(brentq(lambda logf: abs(self.at(math.exp(logf))) - 1,
                               math.log(dominant / 10), math.log(1e11)))

    def phase_margin(self):
        return 180 + math.degrees(np.angle(self.at(self.unity_gain_frequency())))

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
