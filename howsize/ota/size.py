"""OTA sizing run"""

import json
from dataclasses import dataclass
from pathlib import Path

from howsize.ota import predict
from howsize.ota.design import Sizer

# rounds of sizing against the full predictions, and the extra targets of each further round
ROUNDS = 3
GAIN_STEP_DB = 0.1
OFFSET_STEP_MV = 0.02

# the diode-side cascode may sit below its VDSAT, because only the mirror's VDS copy depends on it
DIODE_SIDE = ("M8",)


class MismatchFitError(Exception):
    pass


@dataclass
class Result:
    spec: object
    gm1_ugf: float
    gm1_filter: float
    gm1: float
    plan: object
    steps: list
    devices: dict
    roles: dict
    source_voltage: float
    predictions: dict
    rounds: list
    misses: list
    mismatch: dict


def read_mismatch(tables):
    path = Path(tables) / "mismatch.json"
    if not path.is_file():
        raise MismatchFitError(f"{path} is missing; build it with 'make tables'")
    try:
        devices = json.loads(path.read_text())["devices"]
        for fit in devices.values():
            float(fit["avt_mv_um"]), float(fit["abeta_percent_um"]), float(fit["uncertainty_percent"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MismatchFitError(f"{path} is unreadable ({error})") from None
    return devices


def misses(spec, predictions):
    """Every target that the predictions leave unmet, with its figure"""
    found = []
    design = predictions[spec.lowest_supply.name]
    if design.dc_gain_db < spec.dc_gain_db:
        folding, mirror = design.branches
        if 1 / folding >= 1 / mirror:
            boost = f"the folding branch leads with {100 * mirror / (folding + mirror):.0f} % of the output conductance, so boost M7 with M6 first"
        else:
            boost = f"the mirror branch leads with {100 * folding / (folding + mirror):.0f} % of the output conductance, so boost M9 with M8 first"
        found.append(f"DC gain at {spec.lowest_supply.name} is {design.dc_gain_db:.1f} dB, "
                     f"below the {spec.dc_gain_db:g} dB target; {boost}")
    for name, prediction in predictions.items():
        pole_name, pole = prediction.lowest_pole
        ratio = pole / prediction.ugf_wired_hz
        if ratio < spec.pole_ratio:
            found.append(f"the {pole_name} pole at {name} is {ratio:.1f} times the unity-gain frequency, "
                         f"below {spec.pole_ratio:g}")
        if 1e-6 * prediction.ugf_wired_hz < spec.ugf_mhz:
            found.append(f"the unity-gain frequency at {name} is {1e-6 * prediction.ugf_wired_hz:.2f} MHz, "
                         f"below the {spec.ugf_mhz:g} MHz target")
        offset = 3e3 * prediction.offset_sigma
        if offset > spec.offset_3sigma_mv:
            found.append(f"3 sigma offset at {name} is {offset:.2f} mV, above {spec.offset_3sigma_mv:g} mV")
        current = 1e6 * prediction.supply_current
        if current > spec.current_budget_ua:
            found.append(f"supply current at {name} is {current:.1f} uA, above {spec.current_budget_ua:g} uA")
        for device, margin in prediction.margins.items():
            if device not in DIODE_SIDE and margin < spec.vdsat_margin_v:
                found.append(f"{device} at {name} has {1e3 * margin:.0f} mV above VDSAT, "
                             f"below {1e3 * spec.vdsat_margin_v:.0f} mV")
    return found


def run(spec, tables, kit, jobs=1):
    """Size the OTA, predict it at every corner, and tighten the targets where the prediction falls short"""
    mismatch = read_mismatch(tables)
    sizer = Sizer(spec, tables, kit, mismatch)
    gm1_ugf, gm1_filter = sizer.input_transconductance()
    gm1 = max(gm1_ugf, gm1_filter)

    gain_target, offset_target = spec.dc_gain_db, spec.offset_3sigma_mv
    rounds = []
    for number in range(1, ROUNDS + 1):
        # size with the levers, then predict every corner
        plan, steps = sizer.levers(gm1, gain_target)
        plan = sizer.offset_levers(plan, gm1, steps, offset_target)
        devices, roles, source = sizer.devices(plan, gm1)
        predictions = predict.at_corners(spec, devices, tables, kit, mismatch, jobs)

        # raise the targets by what the predictions fall short
        design = predictions[spec.lowest_supply.name]
        shortfall = spec.dc_gain_db - design.dc_gain_db
        excess = max(3e3 * prediction.offset_sigma for prediction in predictions.values()) - spec.offset_3sigma_mv
        rounds.append((number, gain_target, offset_target, design.dc_gain_db, excess + spec.offset_3sigma_mv))
        print(f"size: round {number}, predicted {design.dc_gain_db:.2f} dB at {spec.lowest_supply.name} and "
              f"{excess + spec.offset_3sigma_mv:.2f} mV of 3 sigma offset", flush=True)
        if shortfall <= 0 and excess <= 0:
            break
        if shortfall > 0:
            gain_target += shortfall + GAIN_STEP_DB
        if excess > 0:
            offset_target -= excess + OFFSET_STEP_MV

    return Result(spec, gm1_ugf, gm1_filter, gm1, plan, steps, devices, roles, source, predictions, rounds,
                  misses(spec, predictions), mismatch)
