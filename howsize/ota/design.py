"""Folded-cascode sizing"""

import math
from dataclasses import dataclass

from howsize.ota import small_signal
from howsize.ota.circuit import Device
from howsize.ota.operating_point import Bias, Models
from howsize.tables import grid
from howsize.tables.store import TablesError

# gm/ID per role in 1/V: sources and mirror low for matching and noise, cascodes high for headroom
GM_OVER_ID = {"tail": 8.0, "source": 14.0, "cascode": 18.0, "mirror": 8.0}

# Start every length at 0.7 um or more and keep fingers at 0.5 um or wider, because the layout's
# unit transistor needs that room for its gate strap and contacts.
START_LENGTHS = {"input": 1.0, "tail": 4.0, "source": 2.0, "pcascode": 0.7, "ncascode": 0.7, "mirror": 2.0}

# bias diodes are long so that they sit in strong inversion
DIODE_LENGTH = 8.0

# folding-source headroom candidates at the lowest supply, V
SOURCE_HEADROOM = (0.20, 0.225, 0.25)

# cascode-branch current as a share of the input device current, with the source and bias-diode units
BRANCH_SHARES = ((1.0, 4, 4), (0.5, 6, 8), (1 / 3, 4, 6))

UNITS = {"M1": 8, "M3": 4, "M6": 2, "M8": 2, "M10": 4, "MB1": 4, "MB2": 4, "MB4": 1, "MB5": 1, "MB7": 1}
FINGER_STEP = 0.05
MAX_FINGER = 5.0
MIN_FINGER = 0.5


# device type of every signal-path role, and the gm/ID of each role but the input pair's
ROLE_KIND = {"input": "nmos", "tail": "nmos", "source": "pmos", "pcascode": "pmos", "ncascode": "nmos",
             "mirror": "nmos"}
ROLE_GM_OVER_ID = {"tail": "tail", "source": "source", "pcascode": "cascode", "ncascode": "cascode",
                   "mirror": "mirror"}


class DesignError(Exception):
    pass


def role_biases(spec, vdd, source_headroom, source):
    """VDS and VSB of every signal-path role at the lowest supply, where its design point is read"""
    half = spec.output_v / 2
    return {"input": (vdd - source_headroom - source, source),
            "tail": (source, 0.0),
            "source": (source_headroom, 0.0),
            "pcascode": (vdd - source_headroom - spec.output_v, source_headroom),
            "ncascode": (half, half),
            "mirror": (half, 0.0)}


@dataclass(frozen=True)
class Step:
    """One move of a lever, with the estimate at the lowest supply after it"""
    lever: str
    source_headroom: float
    lengths: dict
    branch_share: float
    gain_db: float
    offset_mv: float


@dataclass
class Plan:
    """The free choices that the levers move"""
    lengths: dict
    source_headroom: float
    branch_share: int = 0

    def key(self):
        return (tuple(sorted(self.lengths.items())), self.source_headroom, self.branch_share)


def units_and_fingers(width, units, fingers=None):
    """Unit width per device, rounded to the finger step"""
    unit = width / units
    fingers = fingers or max(1, math.ceil(unit / MAX_FINGER))
    finger = max(MIN_FINGER, round(unit / fingers / FINGER_STEP) * FINGER_STEP)
    return round(finger * fingers, 4), fingers


class Sizer:
    def __init__(self, spec, folder, kit, mismatch):
        self.spec = spec
        self.mismatch = mismatch
        self.corner = spec.lowest_supply
        self.models = Models(self.corner, folder, kit)
        self.log = []
        self._points = {}

    # table reads at the design corner, cached by their arguments
    def design_point(self, kind, gm_over_id, length, vds, vsb):
        key = (kind, gm_over_id, length, round(vds, 5), round(vsb, 5))
        if key not in self._points:
            table = self.models.tables[kind]
            try:
                self._points[key] = table.design_point(gm_over_id, length, vds, vsb)
            except TablesError as error:
                raise DesignError(f"no {kind} point at gm/ID {gm_over_id:.1f}, L {length} um: {error}") from None
        return self._points[key]

    def input_transconductance(self):
        """gm1 from the unity-gain frequency with the load and from the filter's loop gain"""
        spec = self.spec
        load = 1e-12 * (spec.load_pf + spec.wiring_pf)
        from_ugf = 2 * math.pi * 1e6 * spec.ugf_mhz * load
        from_filter = spec.loop_gain * 2 * math.pi * 1e3 * spec.f_high_khz * 1e-12 * (5 * spec.load_pf + 4 * spec.c2_pf)
        return from_ugf, from_filter

    def currents(self, plan):
        bias = 1e-6 * self.spec.bias_ua
        share, _, _ = BRANCH_SHARES[plan.branch_share]
        return {"tail": bias, "input": bias / 2, "branch": share * bias / 2, "source": (1 + share) * bias / 2}

    def input_point(self, gm_over_id, length, source_headroom):
        """The input device, with its source voltage found from its own VGS"""
        spec, vdd = self.spec, self.corner.vdd
        source = 0.35
        for _ in range(50):
            point = self.design_point("nmos", gm_over_id, length,
                                      *role_biases(spec, vdd, source_headroom, source)["input"])
            new = spec.common_mode_v - point["vgs"]
            if abs(new - source) < 1e-5:
                return point, new
            source = new
        raise DesignError("the input pair's source voltage did not settle")

    def role_points(self, plan, gm1):
        """Design points of every signal-path role at the lowest supply"""
        current = self.currents(plan)
        lengths = plan.lengths
        input_point, source = self.input_point(gm1 / current["input"], lengths["input"], plan.source_headroom)
        biases = role_biases(self.spec, self.corner.vdd, plan.source_headroom, source)
        points = {"input": input_point}
        for role in ROLE_GM_OVER_ID:
            points[role] = self.design_point(ROLE_KIND[role], GM_OVER_ID[ROLE_GM_OVER_ID[role]], lengths[role],
                                             *biases[role])
        return points, source

    def estimate(self, plan, gm1):
        """Gain, poles and offset at the lowest supply from the design points, with ideal currents"""
        roles, _ = self.role_points(plan, gm1)
        current = self.currents(plan)
        flows = {"input": current["input"], "tail": current["tail"], "source": current["source"],
                 "pcascode": current["branch"], "ncascode": current["branch"], "mirror": current["branch"]}
        names = {"M1": "input", "M2": "input", "M4": "source", "M5": "source", "M6": "pcascode",
                 "M7": "pcascode", "M8": "ncascode", "M9": "ncascode", "M10": "mirror", "M11": "mirror"}
        points = {name: self.scaled(roles[role]["point"], flows[role] / roles[role]["id_per_width"])
                  for name, role in names.items()}

        # The diode-side cascode M8 has only VGS(M10) - VDS(M10) across it, which can
        # leave it out of saturation with a far larger drain capacitance.
        half = self.spec.output_v / 2
        across = roles["mirror"]["vgs"] - half
        if across <= 0:
            raise DesignError(f"VGS(M10) = {roles['mirror']['vgs']:.3f} V leaves M8 no drain voltage")
        diode_side = self.models.tables["nmos"].at(plan.lengths["ncascode"], roles["ncascode"]["vgs"], across, half)
        points["M8"] = self.scaled(diode_side, flows["ncascode"] / roles["ncascode"]["id_per_width"])

        load = 1e-12 * (self.spec.load_pf + self.spec.wiring_pf)
        devices = {name: Device(name, 1.0, 1.0, 1, 1) for name in points}
        return small_signal.Response(points, load, devices), roles, points

    def scaled(self, point, width):
        values = dict(point)
        for quantity in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd"):
            values[quantity] *= width / grid.WIDTH
        return values

    def offset(self, plan, gm1):
        """Input-referred offset sigma at the lowest supply from the design points"""
        roles, _ = self.role_points(plan, gm1)
        _, _, points = self.estimate(plan, gm1)
        devices = {}
        for name, role in (("M1", "input"), ("M4", "source"), ("M10", "mirror")):
            width = points[name]["id"] / roles[role]["id_per_width"]
            devices[name] = Device(name, plan.lengths[role], width, 1, 1)
        return small_signal.offset_sigma(points, devices, self.mismatch)

    def meets(self, response, gain_target=None):
        """Gain target met, and the lowest folding or mirror pole far enough above the crossover"""
        _, pole = response.lowest_pole()
        poles_ok = pole >= self.spec.pole_ratio * response.unity_gain_frequency()
        target = self.spec.dc_gain_db if gain_target is None else gain_target
        return small_signal.decibels(response.dc_gain) >= target, poles_ok

    def levers(self, gm1, gain_target):
        """Move the levers in order until the estimated gain at the lowest supply meets the target"""
        plan = Plan(dict(START_LENGTHS), SOURCE_HEADROOM[0])
        steps = []

        def gain(candidate):
            response, _, _ = self.estimate(candidate, gm1)
            enough, poles_ok = self.meets(response, gain_target)
            return small_signal.decibels(response.dc_gain), enough, poles_ok

        def record(lever, candidate):
            value, enough, _ = gain(candidate)
            steps.append(Step(lever, candidate.source_headroom, dict(candidate.lengths),
                              BRANCH_SHARES[candidate.branch_share][0], value,
                              3e3 * self.offset(candidate, gm1)[0]))
            return enough

        # headroom: the split of the lowest supply between the folding source and its cascode
        options = [Plan(dict(plan.lengths), headroom) for headroom in SOURCE_HEADROOM]
        plan = max(options, key=lambda candidate: gain(candidate)[0])
        if record("headroom", plan):
            return plan, steps

        # lengths, then a longer input pair, then a lower cascode-branch current
        stages = (("lengths", ("source", "pcascode", "ncascode", "mirror")), ("input length", ("input",)))
        for share in range(len(BRANCH_SHARES)):
            if share:
                plan = Plan(dict(plan.lengths), plan.source_headroom, share)
                if record("branch current", plan):
                    return plan, steps
            for lever, roles in stages:
                while True:
                    options = []
                    for role in roles:
                        index = grid.LENGTHS.index(plan.lengths[role])
                        if index + 1 < len(grid.LENGTHS):
                            candidate = Plan({**plan.lengths, role: grid.LENGTHS[index + 1]},
                                             plan.source_headroom, plan.branch_share)
                            value, _, poles_ok = gain(candidate)
                            if poles_ok:
                                options.append((value, role, candidate))
                    current, _, _ = gain(plan)
                    options = [option for option in options if option[0] > current + 0.05]
                    if not options:
                        break
                    _, role, plan = max(options, key=lambda option: option[0])
                    if record(f"{lever}: {role}", plan):
                        return plan, steps
        return plan, steps

    def offset_levers(self, plan, gm1, steps, offset_target):
        """Lengthen the largest offset contributor until 3 sigma meets the target"""
        roles = {"M1": "input", "M4": "source", "M10": "mirror"}
        while True:
            sigma, terms = self.offset(plan, gm1)
            if 3e3 * sigma <= offset_target:
                return plan
            moved = False
            for name in sorted(terms, key=terms.get, reverse=True):
                role = roles[name]
                index = grid.LENGTHS.index(plan.lengths[role])
                if index + 1 == len(grid.LENGTHS):
                    continue
                candidate = Plan({**plan.lengths, role: grid.LENGTHS[index + 1]}, plan.source_headroom,
                                 plan.branch_share)
                response, _, _ = self.estimate(candidate, gm1)
                if not self.meets(response)[1]:
                    continue
                plan = candidate
                steps.append(Step(f"offset: {role}", plan.source_headroom, dict(plan.lengths),
                                  BRANCH_SHARES[plan.branch_share][0], small_signal.decibels(response.dc_gain),
                                  3e3 * self.offset(plan, gm1)[0]))
                moved = True
                break
            if not moved:
                return plan

    def diode(self, kind, current, voltage):
        """Width of a long diode that carries the current at the given VGS"""
        density = self.models.tables[kind].value("id", DIODE_LENGTH, voltage, voltage, 0.0) / grid.WIDTH
        return current / density

    def devices(self, plan, gm1):
        """Device sizes from the plan"""
        roles, source = self.role_points(plan, gm1)
        current = self.currents(plan)
        _, source_units, diode_units = BRANCH_SHARES[plan.branch_share]
        bias = 1e-6 * self.spec.bias_ua

        def width(role, flow):
            return flow / roles[role]["id_per_width"]

        sizes = {}

        def add(name, length, total, units, fingers=None):
            unit, fingers = units_and_fingers(total, units, fingers)
            sizes[name] = Device(name, length, unit, fingers, units)

        # signal path
        lengths = plan.lengths
        for name in ("M1", "M2"):
            add(name, lengths["input"], width("input", current["input"]), UNITS["M1"], 2)
        for name in ("M4", "M5"):
            add(name, lengths["source"], width("source", current["source"]), source_units, 2)
        for name in ("M6", "M7"):
            add(name, lengths["pcascode"], width("pcascode", current["branch"]), UNITS["M6"])
        for name in ("M8", "M9"):
            add(name, lengths["ncascode"], width("ncascode", current["branch"]), UNITS["M8"])
        for name in ("M10", "M11"):
            add(name, lengths["mirror"], width("mirror", current["branch"]), UNITS["M10"])

        # tail and its mirrors share one unit, as do the folding sources and theirs
        add("M3", lengths["tail"], width("tail", current["tail"]), UNITS["M3"])
        tail_unit = sizes["M3"]
        for name in ("MB1", "MB2", "MB4"):
            sizes[name] = tail_unit.resized(name=name, units=UNITS[name])
        source_unit = sizes["M4"]
        sizes["MB3"] = source_unit.resized(name="MB3", units=diode_units)
        sizes["MB6"] = source_unit.resized(name="MB6", units=max(1, round(diode_units / 4)))

        # cascode bias diodes: VGS of the cascode plus the headroom of the device below it
        half = self.spec.output_v / 2
        sink = bias * UNITS["MB4"] / UNITS["MB1"]
        feed = current["source"] * sizes["MB6"].units / sizes["M4"].units
        add("MB5", DIODE_LENGTH, self.diode("pmos", sink, roles["pcascode"]["vgs"] + plan.source_headroom),
            UNITS["MB5"])
        add("MB7", DIODE_LENGTH, self.diode("nmos", feed, roles["ncascode"]["vgs"] + half), UNITS["MB7"])
        return sizes, roles, source
