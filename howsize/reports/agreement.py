"""OTA agreement with ngspice"""

import fnmatch
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT
from howsize.ota.spec import SpecError, read_limits
from howsize.reports import agreement_page
from howsize.reports.agreement_page import describe, figure, plural
from howsize.reports.pending import PendingError, read_pending as read_pending_rows
from howsize.schematic import compare as netlists
from howsize.tables import spice

PREFIX = "howsize:agreement:"
# rows of the shelf filter's own agreement check, which this check leaves alone
OTHERS = ("howsize:agreement:shelf_filter:",)
LIMIT = 0.15
GAIN_LIMIT_DB = 0.5
TOP = "ota"
INSTANCE = "xota"

# bench net of every OTA port
PORTS = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "inn", "OUT": "out", "IBIAS": "ibias"}
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil", "ntap1", "ptap1", "dantenna", "dpantenna")
QUANTITIES = ("ids", "gm")
MEASURES = ("dc_gain_db", "ugf_hz", "pm_deg")

# figures of the whole OTA, each judged once per corner
WHOLE = ("ugf", "dc_gain")

PRINTED = re.compile(r"^(@n\.[\w.]+\[\w+\])\s*=\s*(\S+)\s*$")
MEASURED = re.compile(rf"^({'|'.join(MEASURES)})\s*=\s*(\S+)\s*$")
UNIT = re.compile(r"^x(\w+)_(\d+)$", re.IGNORECASE)


class AgreementError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    device: str
    index: int
    model: str
    path: str

    def vector(self, quantity):
        return f"@n.{self.path}.n{self.model}[{quantity}]"


@dataclass(frozen=True)
class Netlist:
    path: str
    ports: tuple
    units: tuple

    @property
    def devices(self):
        names = {unit.device for unit in self.units}
        return sorted(names, key=natural)


@dataclass(frozen=True)
class Device:
    id_ua: float
    gm_us: float


@dataclass(frozen=True)
class Figures:
    ugf_mhz: float
    dc_gain_db: float
    devices: dict
    phase_margin_deg: float


@dataclass(frozen=True)
class Conditions:
    """The follower bench's design inputs, taken from the block's specification file"""
    input_v: float
    bias_ua: float
    load_pf: float
    source: str

    @classmethod
    def of(cls, spec):
        return cls(spec.common_mode_v, spec.bias_ua, spec.load_pf, spec.path)


@dataclass(frozen=True)
class Item:
    corner: str
    device: str
    quantity: str
    predicted: float
    simulated: float

    @property
    def key(self):
        if self.quantity in WHOLE:
            return f"{PREFIX}{self.corner}:{self.quantity}"
        return f"{PREFIX}{self.corner}:{self.device}:{self.quantity}"

    @property
    def difference(self):
        """Relative difference, or for the DC gain the difference in dB"""
        if self.quantity == "dc_gain":
            return self.predicted - self.simulated
        return difference(self.predicted, self.simulated)

    @property
    def miss(self):
        limit = GAIN_LIMIT_DB if self.quantity == "dc_gain" else LIMIT
        return not abs(self.difference) <= limit


@dataclass(frozen=True)
class Result:
    predicted: dict
    simulated: dict
    items: tuple
    listed: dict
    stale: tuple

    @property
    def misses(self):
        return [item for item in self.items if item.miss and item.key not in self.listed]

    @property
    def listed_misses(self):
        return [item for item in self.items if item.miss and item.key in self.listed]

    @property
    def passed(self):
        return not self.misses and not self.stale


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def difference(predicted, simulated):
    """(predicted - simulated) / |simulated|, infinite when nothing was simulated"""
    if simulated == 0:
        return math.inf if predicted != 0 else 0.0
    return (predicted - simulated) / abs(simulated)


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AgreementError(f"{path}: not TOML ({error})") from None


def _number(path, table, key, where, positive=True):
    if not isinstance(table, dict) or key not in table:
        raise AgreementError(f"{path}: {where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgreementError(f"{path}: {where}.{key}: expected a number, found {value!r}")
    if positive and value <= 0:
        raise AgreementError(f"{path}: {where}.{key}: must be positive, found {value}")
    return float(value)


def read_corners(path, kit=KIT):
    """The [[corner]] tables of a limits file"""
    try:
        corners, _ = read_limits(path, kit)
    except SpecError as error:
        raise AgreementError(str(error)) from None
    return list(corners)


def check_process(corner, kit=KIT):
    """Demand the kit's MOS corner library section for the corner's process"""
    library = spice.kit_root(kit) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    section = re.compile(rf"^\s*\.lib\s+mos_{corner.process}\s*$", re.IGNORECASE | re.MULTILINE)
    if not section.search(library.read_text()):
        raise AgreementError(f"corner {corner.name}: {library} has no section mos_{corner.process}")


def read_netlist(path):
    """The OTA's ports and every transistor unit, flattened from the top subcircuit"""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such file")
    try:
        subcircuits = netlists.read_subcircuits(path)
        if TOP not in subcircuits:
            raise AgreementError(f"{path}: no .subckt {TOP}")
        devices = netlists.flatten(path, TOP)
    except netlists.NetlistError as error:
        raise AgreementError(str(error)) from None
    ports = subcircuits[TOP].ports
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise AgreementError(f"{path}: .subckt {TOP} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    # a subcircuit of the file is repeated, never multiplied
    for subcircuit in subcircuits.values():
        for number, words in subcircuit.lines:
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1].lower() in subcircuits and any(
                    word.lower().startswith("m=") for word in words[1:]):
                raise AgreementError(f"{path}:{number}: {words[0]}: m= on a subcircuit, expected repeated instances")

    units = []
    for device in devices.values():
        element = device.path.split(".")[-1]
        where = f"{path}: {device.path}"
        model = device.model.lower()
        if element[0].lower() == "m":
            raise AgreementError(f"{where} is a bare MOSFET, not a kit device")
        if element[0].lower() != "x":
            continue
        if model in TRANSISTORS:
            if len(device.nets) != 4:
                raise AgreementError(f"{where}: {len(device.nets)} nets on a {model}, expected 4")
            multiplier = device.parameters[netlists.PARAMETERS.index("m")]
            if multiplier not in (None, "1"):
                raise AgreementError(f"{where}: m={multiplier}, expected one instance per unit")
            match = UNIT.match(element)
            if not match:
                raise AgreementError(f"{where}: not named X<device>_<unit>")
            units.append(Unit(match.group(1), int(match.group(2)), model, f"{INSTANCE}.{device.path.lower()}"))
        elif model not in PASSIVES:
            raise AgreementError(f"{where}: model {model} is neither a subcircuit of the file "
                                 f"nor one of {', '.join(TRANSISTORS + PASSIVES)}")

    # demand units 1..n of one model for every device
    if not units:
        raise AgreementError(f"{path}: .subckt {TOP} holds no {' or '.join(TRANSISTORS)}")
    for device in {unit.device for unit in units}:
        own = [unit for unit in units if unit.device == device]
        indices = sorted(unit.index for unit in own)
        if indices != list(range(1, len(own) + 1)):
            raise AgreementError(f"{path}: device {device} has units {indices}, expected 1 to {len(own)}")
        models = sorted({unit.model for unit in own})
        if len(models) != 1:
            raise AgreementError(f"{path}: device {device} mixes {' and '.join(models)}")
    units.sort(key=lambda unit: (natural(unit.device), unit.index))
    return Netlist(str(path), ports, tuple(units))


def read_predictions(path, corners, netlist, kit=KIT):
    """The sizer's figures for every corner, {corner name: Figures}"""
    data = _read_toml(path)
    if data.get("kit") != kit:
        raise AgreementError(f"{path}: kit: {data.get('kit')!r} is not {kit!r}")
    tables = data.get("prediction")
    if not isinstance(tables, dict):
        raise AgreementError(f"{path}: prediction: missing")

    predicted = {}
    for corner in corners:
        where = f"prediction.{corner.name}"
        table = tables.get(corner.name)
        if not isinstance(table, dict):
            raise AgreementError(f"{path}: {where}: missing")
        devices = table.get("devices")
        if not isinstance(devices, dict):
            raise AgreementError(f"{path}: {where}.devices: missing")
        for name in devices:
            if name not in netlist.devices:
                raise AgreementError(f"{path}: {where}.devices.{name}: not a device of {netlist.path}")
        figures = {}
        for name in netlist.devices:
            if name not in devices:
                raise AgreementError(f"{path}: {where}.devices.{name}: missing")
            figures[name] = Device(_number(path, devices[name], "id_ua", f"{where}.devices.{name}"),
                                   _number(path, devices[name], "gm_us", f"{where}.devices.{name}"))
        predicted[corner.name] = Figures(_number(path, table, "ugf_mhz", where),
                                         _number(path, table, "dc_gain_db", where, positive=False), figures,
                                         _number(path, table, "phase_margin_deg", where, positive=False))
    return predicted


def own(row):
    return row.key.startswith(PREFIX) and not row.key.startswith(OTHERS)


def read_pending(path):
    """The OTA's agreement rows of the pending list"""
    try:
        rows = read_pending_rows(path, PREFIX)
    except PendingError as error:
        raise AgreementError(str(error)) from None
    return [row for row in rows if own(row)]


def bench(corner, netlist, conditions):
    """ngspice deck of the follower bench at one corner, its loop broken at INN by Tian's probe"""
    nets = " ".join(PORTS[port.upper()] for port in netlist.ports)
    lines = [
        f"* ota agreement bench, {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temperature:g}",
        f".include {Path(netlist.path).resolve()}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vinp inp 0 dc {conditions.input_v:g}",
        f"ib vdd ibias {conditions.bias_ua:g}u",
        f"{INSTANCE} {nets} {TOP}",
        f"cl out 0 {conditions.load_pf:g}p",
        "* the probe closes the follower at DC, as in benches/loop.spice",
        "vt inn out dc 0 ac 1",
        "it 0 inn dc 0 ac 0",
        ".control",
        "op",
        "* print every unit's operating point",
    ]
    for unit in netlist.units:
        for quantity in QUANTITIES:
            lines.append(f"print {unit.vector(quantity)}")
    lines += [
        "* inject a voltage, then a current, at the break between OUT and INN",
        "ac dec 40 1 1g",
        "let v1 = v(inn)",
        "let i1 = i(vt)",
        "alter vt ac = 0",
        "alter it ac = 1",
        "ac dec 40 1 1g",
        "* Tian's loop gain from the two runs",
        "let loop = -1/(1 - 1/(2*(ac1.i1*v(inn) - ac1.v1*i(vt)) + ac1.v1 + i(vt)))",
        "let loop_db = vdb(loop)",
        "let loop_phase = cph(loop)",
        "meas ac dc_gain_db find loop_db at=1",
        "meas ac ugf_hz when loop_db=0 fall=1",
        "meas ac phase_rad find loop_phase when loop_db=0 fall=1",
        "let pm_deg = 180 + phase_rad*180/pi",
        "print pm_deg",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _value(number, line, text):
    try:
        value = float(text)
    except ValueError:
        raise AgreementError(f"line {number} of the ngspice output holds no number: {line!r}") from None
    if not math.isfinite(value):
        raise AgreementError(f"line {number} of the ngspice output is not finite: {line!r}")
    return value


def read_output(output, netlist):
    """Simulated figures from the printed unit values and the loop's measurements"""
    vectors = {unit.vector(quantity) for unit in netlist.units for quantity in QUANTITIES}
    values = {}
    measured = {}
    for number, line in enumerate(output.splitlines(), start=1):
        stripped = line.strip()
        if stripped.lower().startswith("meas") and "failed" in stripped.lower():
            raise AgreementError(f"line {number} of the ngspice output: {stripped}")
        if line.startswith("@n."):
            match = PRINTED.match(line)
            if not match or match.group(1) not in vectors:
                raise AgreementError(f"line {number} of the ngspice output is not a unit's value: {line!r}")
            if match.group(1) in values:
                raise AgreementError(f"line {number} of the ngspice output repeats {match.group(1)}")
            values[match.group(1)] = _value(number, line, match.group(2))
            continue
        match = MEASURED.match(stripped)
        if match:
            if match.group(1) in measured:
                raise AgreementError(f"line {number} of the ngspice output repeats {match.group(1)}")
            measured[match.group(1)] = _value(number, line, match.group(2))

    # demand every value exactly once
    for name in sorted(vectors):
        if name not in values:
            raise AgreementError(f"ngspice output lacks {name}")
    for name in MEASURES:
        if name not in measured:
            raise AgreementError(f"ngspice output lacks the measurement {name}")
    if measured["ugf_hz"] <= 0:
        raise AgreementError(f"ngspice measured a unity-gain frequency of {measured['ugf_hz']} Hz")

    # sum the units of every device
    devices = {}
    for device in netlist.devices:
        own = [unit for unit in netlist.units if unit.device == device]
        current = abs(sum(values[unit.vector("ids")] for unit in own))
        gm = abs(sum(values[unit.vector("gm")] for unit in own))
        devices[device] = Device(1e6 * current, 1e6 * gm)
    return Figures(measured["ugf_hz"] / 1e6, measured["dc_gain_db"], devices, measured["pm_deg"])


def simulate(corner, netlist, folder, conditions, kit=KIT):
    """Run the bench at one corner in its own folder"""
    output = spice.run(folder, bench(corner, netlist, conditions), kit=kit, name="agree.cir")
    return read_output(output, netlist)


def compare(predicted, simulated, rows):
    """Hold predicted against simulated figures and match the misses to pending rows"""
    if list(predicted) != list(simulated):
        raise AgreementError(f"predicted corners {list(predicted)} differ from simulated {list(simulated)}")
    items = []
    for corner, figures in predicted.items():
        devices = simulated[corner].devices
        if sorted(figures.devices) != sorted(devices):
            raise AgreementError(f"{corner}: predicted devices {sorted(figures.devices)} "
                                 f"differ from simulated {sorted(devices)}")
        for name in sorted(figures.devices, key=natural):
            items.append(Item(corner, name, "id", figures.devices[name].id_ua, devices[name].id_ua))
            items.append(Item(corner, name, "gm", figures.devices[name].gm_us, devices[name].gm_us))
        items.append(Item(corner, "", "ugf", figures.ugf_mhz, simulated[corner].ugf_mhz))
        items.append(Item(corner, "", "dc_gain", figures.dc_gain_db, simulated[corner].dc_gain_db))

    # match every miss to its first row
    listed = {}
    used = set()
    for item in items:
        if not item.miss:
            continue
        for row in rows:
            if own(row) and fnmatch.fnmatchcase(item.key, row.key):
                listed.setdefault(item.key, row.key)
                used.add(row.key)
    stale = tuple(row.key for row in rows if own(row) and row.key not in used)
    return Result(dict(predicted), dict(simulated), tuple(items), listed, stale)


def result_lines(result, pending):
    """The printed lines of the result, the verdict last"""
    lines = [f"agreement: miss {describe(item)}" for item in result.misses]
    lines += [f"agreement: listed miss {describe(item)}" for item in result.listed_misses]
    lines += [f"agreement: stale row {key}" for key in result.stale]
    if result.passed:
        within = sum(not item.miss for item in result.items)
        lines.append(f"agreement: PASS, {within} of {len(result.items)} within {100 * LIMIT:g} % "
                     f"or {GAIN_LIMIT_DB:g} dB at {plural(len(result.predicted), 'corner', 'corners')}, "
                     f"{plural(len(result.listed_misses), 'listed miss', 'listed misses')}")
    else:
        lines.append(f"agreement: FAIL, {plural(len(result.misses), 'miss', 'misses')} not in {pending}, "
                     f"{plural(len(result.stale), 'stale row', 'stale rows')}")
    return lines


def from_predictions(predictions, corners, netlist):
    """Figures of predictions made afresh from the tables, in the units of the sizes file"""
    figures = {}
    for corner in corners:
        prediction = predictions.get(corner.name)
        if prediction is None:
            raise AgreementError(f"no fresh prediction at {corner.name}")
        missing = [name for name in netlist.devices if name not in prediction.points]
        if missing:
            raise AgreementError(f"{corner.name}: no fresh prediction of {', '.join(missing)}")
        devices = {name: Device(1e6 * prediction.points[name]["id"], 1e6 * prediction.points[name]["gm"])
                   for name in netlist.devices}
        figures[corner.name] = Figures(1e-6 * prediction.ugf_hz, prediction.dc_gain_db, devices,
                                       prediction.phase_margin_deg)
    return figures


def check(sizes_path, netlist_path, limits_path, pending_path, report_path, folder, conditions, kit=KIT, jobs=3,
          predictions=None):
    """Simulate the OTA at every corner, hold the sizer's predictions to it and write the report.

    With predictions ({corner: Prediction} made from the tables for the sizes' devices), those are held
    to ngspice instead of the ones that the sizes file records.
    """
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, found {jobs}")
    folder = Path(folder)

    # read every input before the first run
    spice.kit_root(kit)
    netlist = read_netlist(netlist_path)
    corners = read_corners(limits_path, kit)
    for corner in corners:
        check_process(corner, kit)
    if predictions is None:
        predicted = read_predictions(sizes_path, corners, netlist, kit)
    else:
        predicted = from_predictions(predictions, corners, netlist)
    rows = read_pending(pending_path)
    print(f"agreement: {len(netlist.devices)} devices in {len(netlist.units)} units, "
          f"{plural(len(corners), 'corner', 'corners')}", flush=True)

    # one run folder and one worker per corner
    def run(corner):
        print(f"agreement: {corner.name}, running ngspice in {folder / corner.name}", flush=True)
        figures = simulate(corner, netlist, folder / corner.name, conditions, kit)
        print(f"agreement: {corner.name}, unity-gain frequency {figure(figures.ugf_mhz)} MHz, "
              f"DC gain {figures.dc_gain_db:.2f} dB, phase margin {figures.phase_margin_deg:.1f} degrees",
              flush=True)
        return figures

    with ThreadPoolExecutor(max_workers=min(jobs, len(corners))) as pool:
        simulated = dict(zip([corner.name for corner in corners], pool.map(run, corners)))

    # judge, report, then give the verdict last
    result = compare(predicted, simulated, rows)
    sizes = sizes_path if predictions is None else f"{sizes_path}, predicted afresh from the tables,"
    sources = {"sizes": sizes, "netlist": netlist_path, "limits": limits_path, "pending": pending_path}
    path = agreement_page.write_report(result, corners, sources, spice.kit_version(kit), conditions,
                                       (LIMIT, GAIN_LIMIT_DB), report_path)
    lines = result_lines(result, pending_path)
    for line in lines[:-1]:
        print(line, flush=True)
    print(f"agreement: wrote {path}", flush=True)
    print(lines[-1], flush=True)
    return 0 if result.passed else 1
