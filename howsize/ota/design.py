"""Folded-cascode sizing"""

import math
from dataclasses import dataclass, replace
from fractions import Fraction

from howsize.ota import small_signal
from howsize.ota.circuit import Device
from howsize.ota.operating_point import Models
from howsize.tables import grid
from howsize.tables.lookup import falling_branch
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

UNITS = {"M1": 8, "M6": 2, "M8": 2, "M10": 4, "MB1": 4, "MB2": 4, "MB4": 1, "MB5": 1, "MB7": 1}

# Keep the input pair's gm/ID below this share of the tables' highest, because near the peak
# the pair's width, and its gate capacitance on OUT, grow without bound for little more gm1.
PEAK_SHARE = 0.9

# most tail units over MB1's, and most units of each folding source in its array
MAX_TAIL_UNITS = 16
MAX_SOURCE_UNITS = 24

FINGER_STEP = 0.05
MAX_FINGER = 5.0
MIN_FINGER = 0.5


# roles whose length moves the gain
GAIN_ROLES = ("source", "pcascode", "ncascode", "mirror", "input")

# device type of every signal-path role, and the gm/ID of each role but the input pair's
ROLE_KIND = {"input": "nmos", "tail": "nmos", "source": "pmos", "pcascode": "pmos", "ncascode": "nmos",
             "mirror": "nmos"}
ROLE_GM_OVER_ID = {"tail": "tail", "source": "source", "pcascode": "cascode", "ncascode": "cascode",
                   "mirror": "mirror"}


class DesignError(Exception):
    pass


class Refusal(DesignError):
    """A request that no plan meets, named in one line with its binding requirement and figures"""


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
    tail_units: int
    gain_db: float
    offset_mv: float


@dataclass
class Plan:
    """The free choices that the levers move"""
    lengths: dict
    source_headroom: float
    branch_share: int = 0
    tail_units: int = UNITS["MB1"]

    def key(self):
        return (tuple(sorted(self.lengths.items())), self.source_headroom, self.branch_share, self.tail_units)


@dataclass(frozen=True)
class Need:
    """gm1 of one plan, its two sources, and the input pair's gm/ID against the tables' peak"""
    gm1: float
    from_ugf: float
    from_filter: float
    gate: float
    current: float
    gm_over_id: float
    peak: float

    @property
    def limit(self):
        return PEAK_SHARE * self.peak

    @property
    def within(self):
        return self.gm_over_id <= self.limit


def tail_ratio(units):
    return f"{units}:{UNITS['MB1']}"


def source_units(tail_units, share_index):
    """Units of M4 and of MB3 that mirror the folding-source current at the tail's ratio, or None"""
    _, source, diode = BRANCH_SHARES[share_index]
    ratio = Fraction(source * tail_units, diode * UNITS["MB1"])

    # M4 and M5 share a two-row ABAB array, so each needs an even count
    multiple = 1
    while ratio.numerator * multiple <= MAX_SOURCE_UNITS:
        units = ratio.numerator * multiple
        if units % 2 == 0 and units >= source:
            return units, ratio.denominator * multiple
        multiple += 1
    return None


def follower_capacitance(point, width):
    """M2's gate capacitance on OUT in the follower, where TAIL follows half the swing"""
    return (point["cgg"] - point["cgs"] / 2) * width / grid.WIDTH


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

        # targets and floors that later rounds move
        self.ugf_mhz = spec.ugf_mhz
        self.pole_ratio = spec.pole_ratio
        self.phase_margin_deg = spec.phase_margin_deg
        self.least_share = 0
        self.least_lengths = {}
        self.blocked = set()

        self._points = {}
        self._peaks = {}
        self._needs = {}
        self._estimates = {}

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

    def peak(self, length, vds, vsb):
        """The tables' highest NMOS gm/ID at the design corner, at one length and bias"""
        key = (length, round(vds, 5), round(vsb, 5))
        if key not in self._peaks:
            table = self.models.tables["nmos"]
            try:
                ratio, start, _ = falling_branch(table.gate_sweep("id", length, vds, vsb),
                                                 table.gate_sweep("gm", length, vds, vsb))
            except TablesError as error:
                raise DesignError(f"no nmos gm/ID peak at L {length} um: {error}") from None
            self._peaks[key] = float(ratio[start])
        return self._peaks[key]

    def filter_transconductance(self):
        spec = self.spec
        return spec.loop_gain * 2 * math.pi * 1e3 * spec.f_high_khz * 1e-12 * (5 * spec.load_pf + 4 * spec.c2_pf)

    def need(self, plan):
        """gm1 of a plan: the follower's need with M2's gate on OUT, or the filter's where larger"""
        spec = self.spec
        length, headroom = plan.lengths["input"], plan.source_headroom
        key = (length, headroom, plan.tail_units, self.ugf_mhz)
        if key in self._needs:
            return self._needs[key]
        current = self.currents(plan)["input"]
        load = 1e-12 * (spec.load_pf + spec.wiring_pf)
        omega = 2 * math.pi * 1e6 * self.ugf_mhz
        from_filter = self.filter_transconductance()

        # M2's gate capacitance grows with the gm/ID that gm1 asks for, so the two are solved together,
        # with the peak read at the pair's own source voltage. Where gm1 asks for more than the tables
        # hold, the last capacitance is kept, which makes gm1 a lower bound.
        gate, source = 0.0, 0.35
        for _ in range(100):
            gm1 = max(omega * (load + gate), from_filter)
            vds, vsb = role_biases(spec, self.corner.vdd, headroom, source)["input"]
            need = Need(gm1, omega * (load + gate), from_filter, gate, current, gm1 / current,
                        self.peak(length, vds, vsb))
            try:
                point, source = self.input_point(need.gm_over_id, length, headroom)
            except DesignError:
                break
            settled = follower_capacitance(point["point"], current / point["id_per_width"])
            vds, vsb = role_biases(spec, self.corner.vdd, headroom, source)["input"]
            need = replace(need, peak=self.peak(length, vds, vsb))
            if abs(settled - gate) < 1e-18:
                break
            gate = settled
        else:
            raise DesignError("gm1 and the gate capacitance of M2 did not settle")
        self._needs[key] = need
        return need

    def fitted(self, lengths, source_headroom, share):
        """The plan with the fewest tail units that keep the input pair within the gm/ID limit, or None"""
        for units in range(UNITS["MB1"], MAX_TAIL_UNITS + 1):
            if source_units(units, share) is None:
                continue
            plan = Plan(dict(lengths), source_headroom, share, units)
            if self.need(plan).within:
                return plan
        return None

    def out_of_reach(self, lengths, share):
        """The refusal when even the largest tail leaves the input pair above the gm/ID limit"""
        need = self.need(Plan(dict(lengths), SOURCE_HEADROOM[0], share, MAX_TAIL_UNITS))
        return (f"gm1 of {1e6 * need.gm1:.1f} uS at {self.corner.name} needs gm/ID {need.gm_over_id:.1f} or more "
                f"in M1 and M2 even with the tail at its largest ratio, {tail_ratio(MAX_TAIL_UNITS)} "
                f"({1e6 * need.current:.2f} uA in each), above {need.limit:.1f} ({100 * PEAK_SHARE:.0f} % of the "
                f"tables' highest gm/ID, {need.peak:.2f} at {self.corner.name})")

    def currents(self, plan):
        tail = 1e-6 * self.spec.bias_ua * plan.tail_units / UNITS["MB1"]
        share, _, _ = BRANCH_SHARES[plan.branch_share]
        return {"tail": tail, "input": tail / 2, "branch": share * tail / 2, "source": (1 + share) * tail / 2}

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

    def role_points(self, plan):
        """Design points of every signal-path role at the lowest supply"""
        current = self.currents(plan)
        lengths = plan.lengths
        input_point, source = self.input_point(self.need(plan).gm1 / current["input"], lengths["input"],
                                               plan.source_headroom)
        biases = role_biases(self.spec, self.corner.vdd, plan.source_headroom, source)
        points = {"input": input_point}
        for role in ROLE_GM_OVER_ID:
            points[role] = self.design_point(ROLE_KIND[role], GM_OVER_ID[ROLE_GM_OVER_ID[role]], lengths[role],
                                             *biases[role])
        return points, source

    def estimate(self, plan):
        """Gain, poles and offset at the lowest supply from the design points, with ideal currents"""
        key = (plan.key(), self.ugf_mhz)
        if key not in self._estimates:
            self._estimates[key] = self._estimate(plan)
        return self._estimates[key]

    def _estimate(self, plan):
        roles, _ = self.role_points(plan)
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

    def offset(self, plan):
        """Input-referred offset sigma at the lowest supply from the design points"""
        roles, _ = self.role_points(plan)
        _, _, points = self.estimate(plan)
        devices = {}
        for name, role in (("M1", "input"), ("M4", "source"), ("M10", "mirror")):
            width = points[name]["id"] / roles[role]["id_per_width"]
            devices[name] = Device(name, plan.lengths[role], width, 1, 1)
        return small_signal.offset_sigma(points, devices, self.mismatch)

    def unstable(self, response):
        """The stability targets that an estimate misses: the pole ratio and the phase margin"""
        _, pole = response.lowest_pole()
        found = []
        if pole < self.pole_ratio * response.unity_gain_frequency():
            found.append("pole_ratio")
        if response.phase_margin() < self.phase_margin_deg:
            found.append("phase_margin")
        return found

    def meets(self, response, gain_target=None):
        """Gain target met, and the lowest folding or mirror pole far enough above the crossover with
        the phase margin held"""
        target = self.spec.dc_gain_db if gain_target is None else gain_target
        return small_signal.decibels(response.dc_gain) >= target, not self.unstable(response)

    def step(self, lever, plan):
        response, _, _ = self.estimate(plan)
        return Step(lever, plan.source_headroom, dict(plan.lengths), BRANCH_SHARES[plan.branch_share][0],
                    plan.tail_units, small_signal.decibels(response.dc_gain), 3e3 * self.offset(plan)[0])

    def longer(self, plan, role):
        """The plan with one role a length step longer and its tail refitted, or None where neither is left"""
        index = grid.LENGTHS.index(plan.lengths[role])
        if index + 1 == len(grid.LENGTHS):
            return None
        return self.fitted({**plan.lengths, role: grid.LENGTHS[index + 1]}, plan.source_headroom,
                           plan.branch_share)

    def levers(self, gain_target):
        """Move the levers in order until the estimated gain at the lowest supply meets the target"""
        steps = []

        def gain(candidate):
            response, _, _ = self.estimate(candidate)
            enough, poles_ok = self.meets(response, gain_target)
            return small_signal.decibels(response.dc_gain), enough, poles_ok

        def record(lever, candidate):
            steps.append(self.step(lever, candidate))
            return gain(candidate)[1]

        # headroom: the split of the lowest supply between the folding source and its cascode
        lengths = {role: max(length, self.least_lengths.get(role, length)) for role, length in START_LENGTHS.items()}
        options = [plan for headroom in SOURCE_HEADROOM
                   if (plan := self.fitted(lengths, headroom, self.least_share)) is not None]
        if not options:
            raise Refusal(self.out_of_reach(lengths, self.least_share))
        plan = max(options, key=lambda candidate: gain(candidate)[0])
        if record("headroom", plan):
            return plan, steps

        # lengths, then a longer input pair, then a lower cascode-branch current
        stages = (("lengths", ("source", "pcascode", "ncascode", "mirror")), ("input length", ("input",)))
        for share in range(self.least_share, len(BRANCH_SHARES)):
            if share > plan.branch_share:
                candidate = self.fitted(plan.lengths, plan.source_headroom, share)
                if candidate is None or not gain(candidate)[2]:
                    continue
                plan = candidate
                if record("branch current", plan):
                    return plan, steps
            for lever, roles in stages:
                while True:
                    options = []
                    for role in roles:
                        candidate = self.longer(plan, role)
                        if candidate is None:
                            continue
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

    def offset_levers(self, plan, steps, offset_target):
        """Lengthen the largest offset contributor until 3 sigma meets the target"""
        roles = {"M1": "input", "M4": "source", "M10": "mirror"}
        while True:
            sigma, terms = self.offset(plan)
            if 3e3 * sigma <= offset_target:
                return plan
            moved = False
            for name in sorted(terms, key=terms.get, reverse=True):
                role = roles[name]
                candidate = self.longer(plan, role)
                if candidate is None:
                    continue
                response, _, _ = self.estimate(candidate)
                if not self.meets(response)[1]:
                    continue
                plan = candidate
                steps.append(self.step(f"offset: {role}", plan))
                moved = True
                break
            if not moved:
                return plan

    def next_lever(self, plan, lengths=True):
        """Force the next lever past a plan: a lower branch-current share, else the length step that
        gains most. Returns the lever's name, or an empty string when none is left, with the stability
        targets that refused the candidates in `blocked`."""
        self.blocked = set()
        for share in range(plan.branch_share + 1, len(BRANCH_SHARES)):
            candidate = self.fitted(plan.lengths, plan.source_headroom, share)
            if candidate is None:
                continue
            refused = self.unstable(self.estimate(candidate)[0])
            self.blocked.update(refused)
            if not refused:
                # the lengths start over, because the lower share may need fewer length steps
                self.least_share = share
                self.least_lengths = {}
                return f"branch current share {BRANCH_SHARES[share][0]:.2g}"
        if not lengths:
            return ""
        options = []
        before = self.estimate(plan)[0].dc_gain
        for role in GAIN_ROLES:
            candidate = self.longer(plan, role)
            if candidate is None:
                continue
            response, _, _ = self.estimate(candidate)
            refused = self.unstable(response)
            self.blocked.update(refused)
            if not refused and response.dc_gain > before:
                options.append((response.dc_gain, role, candidate))
        if not options:
            return ""
        _, role, candidate = max(options, key=lambda option: option[0])
        self.blocked = set()
        self.least_share = plan.branch_share
        self.least_lengths = dict(candidate.lengths)
        return f"L of {role} {candidate.lengths[role]:g} um"

    def diode(self, kind, current, voltage):
        """Width of a long diode that carries the current at the given VGS"""
        density = self.models.tables[kind].value("id", DIODE_LENGTH, voltage, voltage, 0.0) / grid.WIDTH
        return current / density

    def devices(self, plan):
        """Device sizes from the plan"""
        roles, source = self.role_points(plan)
        current = self.currents(plan)
        folding_units, diode_units = source_units(plan.tail_units, plan.branch_share)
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
            add(name, lengths["source"], width("source", current["source"]), folding_units, 2)
        for name in ("M6", "M7"):
            add(name, lengths["pcascode"], width("pcascode", current["branch"]), UNITS["M6"])
        for name in ("M8", "M9"):
            add(name, lengths["ncascode"], width("ncascode", current["branch"]), UNITS["M8"])
        for name in ("M10", "M11"):
            add(name, lengths["mirror"], width("mirror", current["branch"]), UNITS["M10"])

        # The tail and its mirrors share one unit, as do the folding sources and theirs, so that
        # each current follows from a unit count.
        add("M3", lengths["tail"], width("tail", current["tail"]), plan.tail_units)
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
