"""OTA sizing run"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from howsize.ota import design, predict

# rounds of sizing against the full predictions, and the extra targets of each further round
ROUNDS = 8
GAIN_STEP_DB = 0.1
OFFSET_STEP_MV = 0.02
UGF_STEP = 0.01
PHASE_STEP_DEG = 0.5
POLE_STEP = 0.05

# the diode-side cascode may sit below its VDSAT, because only the mirror's VDS copy depends on it
DIODE_SIDE = ("M8",)


class MismatchFitError(Exception):
    pass


@dataclass
class Result:
    spec: object
    need: object
    ugf_target: float
    plan: object
    steps: list
    devices: dict
    roles: dict
    source_voltage: float
    predictions: dict
    rounds: list
    misses: list
    mismatch: dict
    blocked: tuple = ()

    @property
    def gm1(self):
        return self.need.gm1


@dataclass(frozen=True)
class Round:
    number: int
    gain_target: float
    offset_target: float
    ugf_target: float
    lever: str
    tail_units: int
    branch_share: float
    gain_db: float
    offset_mv: float
    misses: int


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


def tail_room(spec, prediction, plan, need):
    """The refusal where the current budget binds a raised tail: the largest ratio that the budget
    leaves at the corner, and the gm/ID that the input pair would need there"""
    folding = prediction.points["M4"]["id"] + prediction.points["M5"]["id"]
    rest = prediction.supply_current - folding
    base = design.UNITS["MB1"]

    # M4 and M5 scale with the tail, the bias branches do not
    room = plan.tail_units * (1e-6 * spec.current_budget_ua - rest) / folding
    units = math.floor(room + 1e-9)
    head = (f"supply current at {prediction.corner.name} is {1e6 * prediction.supply_current:.1f} uA with the "
            f"tail at {design.tail_ratio(plan.tail_units)} of IBIAS, above the {spec.current_budget_ua:g} uA budget")
    if units < base:
        return f"{head}, which leaves no room to raise the tail"
    current = 1e-6 * spec.bias_ua * units / base / 2
    gm_over_id = need.gm1 / current
    if gm_over_id > need.limit:
        against = "above"
    elif design.source_units(units, plan.branch_share) is None:
        against = "which M4 and M5 can't mirror in whole units at this branch-current share, below"
    else:
        against = "at or below"
    return (f"{head}, and at the {design.tail_ratio(units)} that fits, gm1 of {1e6 * need.gm1:.1f} uS would need "
            f"gm/ID {gm_over_id:.1f} in M1 and M2 ({1e6 * current:.2f} uA each), {against} {need.limit:.1f} "
            f"({100 * design.PEAK_SHARE:.0f} % of the tables' highest gm/ID, {need.peak:.2f} at "
            f"{spec.lowest_supply.name})")


class Miss(str):
    """The text of a missed target, with the requirement that it belongs to and how far it falls
    short, in the target's own unit"""

    def __new__(cls, requirement, text, shortfall=0.0):
        miss = super().__new__(cls, text)
        miss.requirement = requirement
        miss.shortfall = shortfall
        return miss


def misses(spec, predictions):
    """Every target that the predictions leave unmet, with its figure"""
    found = []
    design_point = predictions[spec.lowest_supply.name]
    if design_point.dc_gain_db < spec.dc_gain_db:
        folding, mirror = design_point.branches
        if 1 / folding >= 1 / mirror:
            boost = f"the folding branch leads with {100 * mirror / (folding + mirror):.0f} % of the output conductance, so boost M7 with M6 first"
        else:
            boost = f"the mirror branch leads with {100 * folding / (folding + mirror):.0f} % of the output conductance, so boost M9 with M8 first"
        found.append(Miss("dc_gain", f"DC gain at {spec.lowest_supply.name} is {design_point.dc_gain_db:.1f} dB, "
                                     f"below the {spec.dc_gain_db:g} dB target; {boost}",
                          spec.dc_gain_db - design_point.dc_gain_db))
    for name, prediction in predictions.items():
        pole_name, pole = prediction.lowest_pole
        ratio = pole / prediction.ugf_wired_hz
        if ratio < spec.pole_ratio:
            found.append(Miss("pole_ratio", f"the {pole_name} pole at {name} is {ratio:.1f} times the unity-gain "
                                            f"frequency, below {spec.pole_ratio:g}", spec.pole_ratio - ratio))
        if prediction.phase_margin_deg < spec.phase_margin_deg:
            found.append(Miss("phase_margin", f"the phase margin at {name} is {prediction.phase_margin_deg:.1f} "
                                              f"degrees, below the {spec.phase_margin_deg:g} degree target",
                              spec.phase_margin_deg - prediction.phase_margin_deg))
        if 1e-6 * prediction.ugf_wired_hz < spec.ugf_mhz:
            found.append(Miss("unity_gain_frequency", f"the unity-gain frequency at {name} is "
                                                      f"{1e-6 * prediction.ugf_wired_hz:.2f} MHz, below the "
                                                      f"{spec.ugf_mhz:g} MHz target",
                              spec.ugf_mhz - 1e-6 * prediction.ugf_wired_hz))
        offset = 3e3 * prediction.offset_sigma
        if offset > spec.offset_3sigma_mv:
            found.append(Miss("offset", f"3 sigma offset at {name} is {offset:.2f} mV, above "
                                        f"{spec.offset_3sigma_mv:g} mV", offset - spec.offset_3sigma_mv))
        current = 1e6 * prediction.supply_current
        if current > spec.current_budget_ua:
            found.append(Miss("supply_current", f"supply current at {name} is {current:.1f} uA, above "
                                                f"{spec.current_budget_ua:g} uA", current - spec.current_budget_ua))
        for device, margin in prediction.margins.items():
            if device not in DIODE_SIDE and margin < spec.vdsat_margin_v:
                found.append(Miss("vdsat", f"{device} at {name} has {1e3 * margin:.0f} mV above VDSAT, "
                                           f"below {1e3 * spec.vdsat_margin_v:.0f} mV", spec.vdsat_margin_v - margin))
    return found


def run(spec, tables, kit, jobs=1):
    """Size the OTA, predict it at every corner, and tighten the targets or move a lever where it falls short"""
    mismatch = read_mismatch(tables)
    sizer = design.Sizer(spec, tables, kit, mismatch)
    lowest = spec.lowest_supply.name

    gain_target, offset_target = spec.dc_gain_db, spec.offset_3sigma_mv
    rounds = []
    best = previous = None
    lever = ""
    for number in range(1, ROUNDS + 1):
        # size with the levers
        plan, steps = sizer.levers(gain_target)
        plan = sizer.offset_levers(plan, steps, offset_target)
        devices, roles, source = sizer.devices(plan)

        # A raised target that the plan already meets, or a miss that no target covers, would
        # repeat the last round, so the next lever is moved instead.
        if devices == previous:
            lever = sizer.next_lever(plan)
            if not lever:
                print(f"size: round {number} would repeat round {number - 1}, and no lever is left", flush=True)
                best.blocked = tuple(sorted(sizer.blocked))
                break
            plan, steps = sizer.levers(gain_target)
            plan = sizer.offset_levers(plan, steps, offset_target)
            devices, roles, source = sizer.devices(plan)
        previous = devices

        # predict every corner
        predictions = predict.at_corners(spec, devices, tables, kit, mismatch, jobs)
        need = sizer.need(plan)
        found = misses(spec, predictions)
        result = Result(spec, need, sizer.ugf_mhz, plan, steps, devices, roles, source, predictions, rounds, found,
                        mismatch)
        if best is None or len(found) < len(best.misses):
            best = result

        gain = predictions[lowest].dc_gain_db
        offset = max(3e3 * prediction.offset_sigma for prediction in predictions.values())
        rounds.append(Round(number, gain_target, offset_target, sizer.ugf_mhz, lever, plan.tail_units,
                            design.BRANCH_SHARES[plan.branch_share][0], gain, offset, len(found)))
        print(f"size: round {number}, tail {design.tail_ratio(plan.tail_units)}, predicted {gain:.2f} dB at "
              f"{lowest} and {offset:.2f} mV of 3 sigma offset, {len(found)} targets missed", flush=True)
        if not found:
            break
        lever = ""

        # raise the targets by what the predictions fall short
        if gain < spec.dc_gain_db:
            gain_target += spec.dc_gain_db - gain + GAIN_STEP_DB
        if offset > spec.offset_3sigma_mv:
            offset_target -= offset - spec.offset_3sigma_mv + OFFSET_STEP_MV
        slowest = min(1e-6 * prediction.ugf_wired_hz for prediction in predictions.values())
        if slowest < spec.ugf_mhz:
            sizer.ugf_mhz *= spec.ugf_mhz / slowest * (1 + UGF_STEP)
        margin = min(prediction.phase_margin_deg for prediction in predictions.values())
        if margin < spec.phase_margin_deg:
            sizer.phase_margin_deg += spec.phase_margin_deg - margin + PHASE_STEP_DEG
        ratio = min(prediction.lowest_pole[1] / prediction.ugf_wired_hz for prediction in predictions.values())
        if ratio < spec.pole_ratio:
            sizer.pole_ratio += spec.pole_ratio - ratio + POLE_STEP

        # the supply current has no target to raise, so a lower branch-current share is its lever
        if max(1e6 * prediction.supply_current for prediction in predictions.values()) > spec.current_budget_ua:
            lever = sizer.next_lever(plan, lengths=False)
            if not lever:
                best.blocked = tuple(sorted(sizer.blocked))
                break
    return best


# the stability targets as a refusal names them: name, target key and unit
STABILITY = {"phase_margin": ("phase margin", "phase_margin_deg", " degrees"),
             "pole_ratio": ("pole ratio", "pole_ratio", "")}


def binding(result):
    """The requirement that stops the sizer: the supply current where it caps a raised tail, else the
    first miss at its worst corner, with the stability targets that refused every lever left"""
    spec = result.spec
    worst = max(result.predictions.values(), key=lambda prediction: prediction.supply_current)
    if result.plan.tail_units != design.UNITS["MB1"] and 1e6 * worst.supply_current > spec.current_budget_ua:
        return tail_room(spec, worst, result.plan, result.need)
    first = result.misses[0]
    same = [miss for miss in result.misses if getattr(miss, "requirement", None) == getattr(first, "requirement", "")]
    first = max(same or [first], key=lambda miss: getattr(miss, "shortfall", 0.0))
    if not result.blocked:
        return first
    targets = [f"the {label} ({getattr(spec, key):g}{unit})"
               for label, key, unit in (STABILITY[name] for name in result.blocked)]
    return f"{first}, and every lever left would break {' and '.join(targets)}"


def refusal(reason, out, further=0):
    """One line for a request that is not met: the binding requirement, its figures, and that nothing was written"""
    others = f" ({further} further miss{'es' if further > 1 else ''})" if further else ""
    return f"size: target missed: {reason}{others}; size: FAIL, nothing was written to {out}"
