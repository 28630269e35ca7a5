"""OTA predictions at each corner"""

import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from howsize.ota import small_signal
from howsize.ota.operating_point import Bias, Models, OperatingPointError, measure_geometries, solve

# devices that must stay saturated, and the diodes, which always are
SATURATED = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "MB2", "MB4", "MB6")

# geometry rounds: most runs, and the largest node change in V that ends them
GEOMETRY_ROUNDS = 4
GEOMETRY_TOLERANCE = 2e-4


@dataclass
class Prediction:
    corner: object
    nodes: dict
    biases: dict
    points: dict
    dc_gain_db: float
    ugf_hz: float
    ugf_wired_hz: float
    phase_margin_deg: float
    phase_margin_unwired_deg: float
    lowest_pole: tuple
    poles: dict
    branches: tuple
    supply_current: float
    offset_sigma: float
    offset_terms: dict
    margins: dict
    output_range: tuple
    ugf_tail_halved_hz: float


def operating_point(spec, devices, models, vdd, start=None):
    nodes, biases = solve(devices, models, vdd, spec.common_mode_v, spec.output_v, 1e-6 * spec.bias_ua, start)
    points = {name: models.point(device, biases[name]) for name, device in devices.items()}
    return nodes, biases, points


def supply_current(points, bias):
    return bias + sum(points[name]["id"] for name in ("MB2", "MB4", "MB6", "M4", "M5"))


def drawn_operating_point(spec, devices, models, corner, kit):
    """The operating point with the drawn geometry and the junctions of every device.

    The tables hold one 2 um finger, and narrower or wider fingers shift the threshold, so the kit's
    ratio of the drawn device to that finger, taken at the solved point, scales every table value.
    The same run gives the junction conductances, which load OUT at 125 C.
    """
    nodes, biases, points = operating_point(spec, devices, models, corner.vdd)
    with tempfile.TemporaryDirectory(prefix=f"howsize-geometry-{corner.name}-") as folder:
        for number in range(GEOMETRY_ROUNDS):
            models.geometries = measure_geometries(devices, nodes, corner, Path(folder) / f"round{number}", kit)
            previous = nodes
            nodes, biases, points = operating_point(spec, devices, models, corner.vdd, previous)
            if max(abs(nodes[net] - previous[net]) for net in nodes) < GEOMETRY_TOLERANCE:
                return nodes, biases, points
    raise OperatingPointError(f"the drawn geometry did not settle in {GEOMETRY_ROUNDS} runs ({corner.name})")


def at_corner(spec, devices, corner, folder, kit, mismatch):
    models = Models(corner, folder, kit)
    nodes, biases, points = drawn_operating_point(spec, devices, models, corner, kit)

    # loop gain of the follower on the schematic and with the wiring allowance
    load = 1e-12 * spec.load_pf
    response = small_signal.Response(points, load, devices)
    wired = small_signal.Response(points, load + 1e-12 * spec.wiring_pf, devices)
    sigma, terms = small_signal.offset_sigma(points, devices, mismatch)

    # With half the tail, each input device keeps its drain and bulk voltages and carries half the current.
    input_bias = biases["M1"]
    gate = models.gate_voltage(devices["M1"], points["M1"]["id"] / 2, input_bias.vds, input_bias.vsb)
    halved_gm = models.point(devices["M1"], Bias(gate, input_bias.vds, input_bias.vsb))["gm"]
    tail_halved = wired.unity_gain_frequency() * halved_gm / points["M1"]["gm"]

    margins = {name: biases[name].vds - points[name]["vdsat"] for name in SATURATED}
    output_range = (nodes["X2"] + points["M9"]["vdsat"], nodes["FOLD2"] - points["M7"]["vdsat"])
    return Prediction(
        corner=corner,
        nodes=nodes,
        biases=biases,
        points=points,
        dc_gain_db=small_signal.decibels(response.dc_gain),
        ugf_hz=response.unity_gain_frequency(),
        ugf_wired_hz=wired.unity_gain_frequency(),
        phase_margin_deg=wired.phase_margin(),
        phase_margin_unwired_deg=response.phase_margin(),
        lowest_pole=wired.lowest_pole(),
        poles=wired.poles,
        branches=small_signal.output_branches(points),
        supply_current=supply_current(points, 1e-6 * spec.bias_ua),
        offset_sigma=sigma,
        offset_terms=terms,
        margins=margins,
        output_range=output_range,
        ugf_tail_halved_hz=tail_halved,
    )


def _one_corner(arguments):
    spec, devices, corner, folder, kit, mismatch = arguments
    return corner.name, at_corner(spec, devices, corner, folder, kit, mismatch)


def at_corners(spec, devices, folder, kit, mismatch, jobs=1):
    """Predictions at every corner of the limits, one process per corner"""
    work = [(spec, devices, corner, folder, kit, mismatch) for corner in spec.corners]
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
            results = dict(pool.map(_one_corner, work))
    else:
        results = dict(map(_one_corner, work))
    return {corner.name: results[corner.name] for corner in spec.corners}
