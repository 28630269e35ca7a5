"""Shelf filter agreement with ngspice"""

import fnmatch
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT
from howsize.filter import agreement_page
from howsize.filter.agreement_page import describe, plural
from howsize.filter.spec import Corner
from howsize.reports.agreement import AgreementError
from howsize.reports.pending import PendingError, read_pending as read_pending_rows
from howsize.schematic import compare as netlists
from howsize.tables import spice

PREFIX = "howsize:agreement:shelf_filter:"
LIMIT_DB = 0.05
MOST_JOBS = 3
TOP = "shelf_filter"
OTA = "ota"
INSTANCE = "xfilter"

# bench net of every filter port
PORTS = {"VDD": "vdd", "VSS": "0", "VIN": "vin", "VCM": "vcm", "VOUT": "vout", "S1": "s1", "S2": "s2",
         "IBIAS": "ibias"}
OTA_PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")

# S1 and S2 of every mode, True for high
MODES = {"open": (False, False), "s1": (True, False), "s12": (True, True)}
FIGURES = ("lf_gain_db", "hf_gain_db")
BANDS = {"lf_gain_db": "lf", "hf_gain_db": "hf"}

# kit library, section prefix and corner field of every corner library
LIBRARIES = (("cornerMOSlv.lib", "mos", "process"), ("cornerRES.lib", "res", "res"), ("cornerCAP.lib", "cap", "cap"))

# where the design inputs sit in the filter's specification file
SPEC_KEYS = {
    "common_mode_v": ("input", "common_mode_v"),
    "load_pf": ("load", "capacitance_pf"),
    "logic_v": ("switches", "logic_high_v"),
    "ota_spec": ("ota", "spec"),
    "ota_netlist": ("ota", "netlist"),
}
BIAS_KEY = ("bias", "current_ua")

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
NAME = re.compile(r"^\w+$")


class FilterAgreementError(AgreementError):
    pass


@dataclass(frozen=True)
class Conditions:
    """The bench's design inputs, from the filter's specification file and the OTA's"""
    common_mode_v: float
    load_pf: float
    logic_v: float
    bias_ua: float
    ota_netlist: str
    source: str


@dataclass(frozen=True)
class Frequencies:
    pole_hz: float
    low_hz: float
    high_hz: float


@dataclass(frozen=True)
class Netlist:
    path: str
    ports: tuple
    ota_path: str

    @property
    def includes(self):
        """Files the bench includes, the OTA's first unless the filter's file defines it"""
        if Path(self.ota_path) == Path(self.path):
            return (self.path,)
        return (self.ota_path, self.path)


@dataclass(frozen=True)
class Item:
    corner: str
    mode: str
    figure: str
    predicted: float
    simulated: float

    @property
    def key(self):
        return f"{PREFIX}{self.corner}:{self.mode}:{self.figure}"

    @property
    def difference(self):
        return self.predicted - self.simulated

    @property
    def miss(self):
        return not abs(self.difference) <= LIMIT_DB


@dataclass(frozen=True)
class Result:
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


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise FilterAgreementError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FilterAgreementError(f"{path}: not TOML ({error})") from None


def _number(path, table, key, where, positive=True):
    if not isinstance(table, dict) or key not in table:
        raise FilterAgreementError(f"{path}: {where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FilterAgreementError(f"{path}: {where}.{key}: expected a number, found {value!r}")
    if positive and value <= 0:
        raise FilterAgreementError(f"{path}: {where}.{key}: must be positive, found {value}")
    return float(value)


def _text(path, table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise FilterAgreementError(f"{path}: {where}.{key}: missing")
    value = table[key]
    if not isinstance(value, str) or not NAME.match(value):
        raise FilterAgreementError(f"{path}: {where}.{key}: expected a name, found {value!r}")
    return value


def read_corners(path):
    """The [[corner]] tables of the filter's limits file, each with its cornerRES and cornerCAP sections"""
    data = _read_toml(path, "limits file")
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise FilterAgreementError(f"{path}: no [[corner]]")
    corners = []
    for number, table in enumerate(tables, start=1):
        where = f"corner[{number}]"
        corner = Corner(_text(path, table, "name", where), _text(path, table, "process", where),
                        _number(path, table, "vdd", where), _number(path, table, "temp", where, positive=False),
                        _text(path, table, "res", where), _text(path, table, "cap", where))
        if corner.name in [known.name for known in corners]:
            raise FilterAgreementError(f"{path}: {where}.name: {corner.name!r} repeats an earlier corner")
        corners.append(corner)
    return corners


def check_libraries(corner, kit=KIT):
    """Demand the kit's MOS, resistor and capacitor sections that the corner names"""
    models = spice.kit_root(kit) / "libs.tech" / "ngspice" / "models"
    for name, prefix, field in LIBRARIES:
        section = f"{prefix}_{getattr(corner, field)}"
        pattern = re.compile(rf"^\s*\.lib\s+{re.escape(section)}\s*$", re.IGNORECASE | re.MULTILINE)
        if not pattern.search((models / name).read_text()):
            raise FilterAgreementError(f"corner {corner.name}: {models / name} has no section {section}")


def read_conditions(path, root=".", keys=SPEC_KEYS):
    """The bench's design inputs; the bias current is the OTA's own, read from its specification file"""
    data = _read_toml(path, "specification file")
    found = {}
    for name, (section, key) in keys.items():
        if name.startswith("ota_"):
            value = data.get(section, {}).get(key) if isinstance(data.get(section), dict) else None
            if not isinstance(value, str) or not value:
                raise FilterAgreementError(f"{path}: {section}.{key}: expected a file name, found {value!r}")
            found[name] = value
        else:
            found[name] = _number(path, data.get(section), key, section)
    ota_spec = Path(root) / found["ota_spec"]
    bias = _read_toml(ota_spec, "specification file")
    section, key = BIAS_KEY
    bias_ua = _number(ota_spec, bias.get(section), key, section)
    return Conditions(found["common_mode_v"], found["load_pf"], found["logic_v"], bias_ua,
                      str(Path(root) / found["ota_netlist"]), str(path))


def read_sizes(path, corners):
    """The read-out frequencies and the predicted gains, {corner: {mode: {figure: dB}}}"""
    data = _read_toml(path, "sizes file")
    table = data.get("filter")
    if not isinstance(table, dict):
        raise FilterAgreementError(f"{path}: [filter]: missing")
    frequencies = Frequencies(*(_number(path, table, key, "filter") for key in ("f_p_hz", "f_low_hz", "f_high_hz")))
    if not frequencies.low_hz < frequencies.pole_hz < frequencies.high_hz:
        raise FilterAgreementError(f"{path}: filter: expected f_low_hz < f_p_hz < f_high_hz, found "
                                   f"{frequencies.low_hz:g}, {frequencies.pole_hz:g} and {frequencies.high_hz:g}")

    # demand exactly the corners of the limits and the three modes
    tables = data.get("prediction")
    if not isinstance(tables, dict):
        raise FilterAgreementError(f"{path}: [prediction]: missing")
    names = [corner.name for corner in corners]
    for name in tables:
        if name not in names:
            raise FilterAgreementError(f"{path}: prediction.{name}: not a corner of the limits ({', '.join(names)})")
    predicted = {}
    for name in names:
        corner = tables.get(name)
        if not isinstance(corner, dict):
            raise FilterAgreementError(f"{path}: prediction.{name}: missing")
        for mode in corner:
            if mode not in MODES:
                raise FilterAgreementError(f"{path}: prediction.{name}.{mode}: not a mode ({', '.join(MODES)})")
        predicted[name] = {}
        for mode in MODES:
            where = f"prediction.{name}.{mode}"
            if not isinstance(corner.get(mode), dict):
                raise FilterAgreementError(f"{path}: {where}: missing")
            predicted[name][mode] = {figure: _number(path, corner[mode], figure, where, positive=False)
                                     for figure in FIGURES}
    return frequencies, predicted


def read_netlist(path, ota_path):
    """The filter's ports and the file that defines its OTA"""
    path = Path(path)
    if not path.is_file():
        raise FilterAgreementError(f"{path}: no such netlist")
    try:
        subcircuits = netlists.read_subcircuits(path)
    except netlists.NetlistError as error:
        raise FilterAgreementError(str(error)) from None
    if TOP not in subcircuits:
        raise FilterAgreementError(f"{path}: no .subckt {TOP}")
    ports = subcircuits[TOP].ports
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise FilterAgreementError(f"{path}: .subckt {TOP} has ports {' '.join(ports)}, "
                                   f"expected {' '.join(PORTS)}")

    # the bench includes the OTA, so the filter's file must not include anything itself
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words and words[0].lower() in (".include", ".inc", ".lib"):
            raise FilterAgreementError(f"{path}:{number}: {words[0]} in the filter's netlist, "
                                       "expected the bench to include the OTA's")

    # take the OTA from the filter's file, else from the OTA's netlist
    files = dict.fromkeys(subcircuits, path)
    own = OTA in subcircuits
    if not own:
        ota_path = Path(ota_path)
        if not ota_path.is_file():
            raise FilterAgreementError(f"{ota_path}: no such netlist (the OTA of {path})")
        try:
            others = netlists.read_subcircuits(ota_path)
        except netlists.NetlistError as error:
            raise FilterAgreementError(str(error)) from None
        if OTA not in others:
            raise FilterAgreementError(f"{ota_path}: no .subckt {OTA}")
        twice = sorted(set(others) & set(subcircuits))
        if twice:
            raise FilterAgreementError(f"{path}: .subckt {twice[0]} is defined in {ota_path} too")
        subcircuits = {**others, **subcircuits}
        files.update(dict.fromkeys(others, ota_path))
    ota_ports = subcircuits[OTA].ports
    if sorted(port.upper() for port in ota_ports) != sorted(OTA_PORTS):
        raise FilterAgreementError(f"{path if own else ota_path}: .subckt {OTA} has ports {' '.join(ota_ports)}, "
                                   f"expected {' '.join(OTA_PORTS)}")

    # demand the OTA inside the filter, and no m= on a subcircuit of the project
    instances = 0
    for name, subcircuit in subcircuits.items():
        for number, words in subcircuit.lines:
            positional = [word for word in words[1:] if "=" not in word]
            if words[0][0].lower() != "x" or not positional or positional[-1].lower() not in subcircuits:
                continue
            if any(word.lower().startswith("m=") for word in words[1:]):
                raise FilterAgreementError(f"{files[name]}:{number}: {words[0]}: m= on a subcircuit, "
                                           "expected repeated instances")
            if subcircuit.name.lower() == TOP and positional[-1].lower() == OTA:
                instances += 1
    if instances != 1:
        raise FilterAgreementError(f"{path}: .subckt {TOP} holds {instances} instances of {OTA}, expected 1")
    return Netlist(str(path), ports, str(path if own else ota_path))


def read_pending(path):
    """The filter's agreement rows of the pending list"""
    try:
        rows = read_pending_rows(path, PREFIX)
    except PendingError as error:
        raise FilterAgreementError(str(error)) from None
    for row in rows:
        fields = row.key[len(PREFIX):].split(":")
        if len(fields) != 3 or not all(fields):
            raise FilterAgreementError(f"{path}: row {row.key} is not {PREFIX}CORNER:MODE:FIGURE")
    return rows


def bench(corner, netlist, conditions, frequencies):
    """ngspice deck of the filter at one corner, an AC run at f_low and one at f_high in every mode"""
    nets = " ".join(PORTS[port.upper()] for port in netlist.ports)
    lines = [
        f"* shelf filter agreement bench, {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temperature:g}",
    ]
    lines += [f".include {Path(path).resolve()}" for path in netlist.includes]
    lines += [
        f"vdd vdd 0 {corner.vdd:g}",
        f"ib vdd ibias {conditions.bias_ua:g}u",
        f"vcm vcm 0 dc {conditions.common_mode_v:g}",
        f"vin vin 0 dc {conditions.common_mode_v:g} ac 1",
        "vs1 s1 0 dc 0",
        "vs2 s2 0 dc 0",
        f"{INSTANCE} {nets} {TOP}",
        f"cl vout 0 {conditions.load_pf:g}p",
        ".control",
    ]
    for mode, switches in MODES.items():
        levels = [f"{conditions.logic_v:g}" if high else "0" for high in switches]
        lines += [
            f"* mode {mode}",
            f"alter vs1 dc = {levels[0]}",
            f"alter vs2 dc = {levels[1]}",
        ]

        # one frequency per run, so that nothing is interpolated
        for band, frequency in (("lf", frequencies.low_hz), ("hf", frequencies.high_hz)):
            lines += [
                f"ac lin 1 {frequency!r} {frequency!r}",
                f"let {mode}_{band}_hz = real(frequency)",
                f"let {mode}_{band}_gain_db = db(v(vout)/v(vin))",
                f"print {mode}_{band}_hz",
                f"print {mode}_{band}_gain_db",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_output(output, frequencies):
    """The simulated gains, {mode: {figure: dB}}, each printed exactly once at its own frequency"""
    names = {f"{mode}_{band}_{kind}" for mode in MODES for band in BANDS.values() for kind in ("hz", "gain_db")}
    values = {}
    for number, line in enumerate(output.splitlines(), start=1):
        match = VALUE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in values:
            raise FilterAgreementError(f"line {number} of the ngspice output repeats {match.group(1)}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FilterAgreementError(f"line {number} of the ngspice output holds no number: {line!r}") from None
        if not math.isfinite(value):
            raise FilterAgreementError(f"line {number} of the ngspice output is not finite: {line!r}")
        values[match.group(1)] = value
    for name in sorted(names):
        if name not in values:
            raise FilterAgreementError(f"ngspice output lacks {name}")

    # the printed frequency must be the one asked for
    for mode in MODES:
        for band, frequency in (("lf", frequencies.low_hz), ("hf", frequencies.high_hz)):
            found = values[f"{mode}_{band}_hz"]
            if not abs(found - frequency) <= 1e-6 * frequency:
                raise FilterAgreementError(f"ngspice output gives {mode}_{band}_hz = {found:g}, expected {frequency:g}")
    return {mode: {figure: values[f"{mode}_{BANDS[figure]}_gain_db"] for figure in FIGURES} for mode in MODES}


def simulate(corner, netlist, folder, conditions, frequencies, kit=KIT):
    """Run the bench at one corner in its own folder"""
    output = spice.run(folder, bench(corner, netlist, conditions, frequencies), kit=kit, name="agree.cir")
    return read_output(output, frequencies)


def compare(predicted, simulated, rows):
    """Hold predicted against simulated gains and match the misses to pending rows"""
    if list(predicted) != list(simulated):
        raise FilterAgreementError(f"predicted corners {list(predicted)} differ from simulated {list(simulated)}")
    items = []
    for corner, modes in predicted.items():
        for mode in MODES:
            if mode not in modes or mode not in simulated[corner]:
                raise FilterAgreementError(f"{corner}: no mode {mode} in both the prediction and the simulation")
            for figure in FIGURES:
                items.append(Item(corner, mode, figure, modes[mode][figure], simulated[corner][mode][figure]))

    # match every miss to its first row
    own = [row for row in rows if row.key.startswith(PREFIX)]
    listed = {}
    used = set()
    for item in items:
        if not item.miss:
            continue
        for row in own:
            if fnmatch.fnmatchcase(item.key, row.key):
                listed.setdefault(item.key, row.key)
                used.add(row.key)
    stale = tuple(row.key for row in own if row.key not in used)
    return Result(tuple(items), listed, stale)


def result_lines(result, pending):
    """The printed lines of the result, the verdict last"""
    lines = [f"filter agreement: miss {describe(item)}" for item in result.misses]
    lines += [f"filter agreement: listed miss {describe(item)}" for item in result.listed_misses]
    lines += [f"filter agreement: stale row {key}" for key in result.stale]
    corners = len({item.corner for item in result.items})
    if result.passed:
        within = sum(not item.miss for item in result.items)
        lines.append(f"filter agreement: PASS, {within} of {len(result.items)} within {LIMIT_DB:g} dB at "
                     f"{plural(corners, 'corner', 'corners')}, "
                     f"{plural(len(result.listed_misses), 'listed miss', 'listed misses')}")
    else:
        lines.append(f"filter agreement: FAIL, {plural(len(result.misses), 'miss', 'misses')} not in {pending}, "
                     f"{plural(len(result.stale), 'stale row', 'stale rows')}")
    return lines


def check(sizes_path, netlist_path, limits_path, pending_path, report_path, folder, conditions, kit=KIT,
          jobs=MOST_JOBS):
    """Simulate the filter at every corner and mode, hold the sizer's gains to it and write the report"""
    if jobs < 1:
        raise FilterAgreementError(f"jobs must be at least 1, found {jobs}")
    folder = Path(folder)

    # read every input before the first run
    spice.kit_root(kit)
    corners = read_corners(limits_path)
    for corner in corners:
        check_libraries(corner, kit)
    netlist = read_netlist(netlist_path, conditions.ota_netlist)
    frequencies, predicted = read_sizes(sizes_path, corners)
    rows = read_pending(pending_path)
    workers = min(jobs, MOST_JOBS, len(corners))
    print(f"filter agreement: {plural(len(corners), 'corner', 'corners')} in {len(MODES)} modes, "
          f"f_low {frequencies.low_hz:g} Hz, f_high {frequencies.high_hz:g} Hz, {workers} at once", flush=True)

    # one run folder and one worker per corner
    def run(corner):
        print(f"filter agreement: {corner.name}, running ngspice in {folder / corner.name}", flush=True)
        gains = simulate(corner, netlist, folder / corner.name, conditions, frequencies, kit)
        summary = ", ".join(f"{mode} {gains[mode]['lf_gain_db']:.3f}/{gains[mode]['hf_gain_db']:.3f} dB"
                            for mode in MODES)
        print(f"filter agreement: {corner.name}, LF/HF gain {summary}", flush=True)
        return gains

    with ThreadPoolExecutor(max_workers=workers) as pool:
        simulated = dict(zip([corner.name for corner in corners], pool.map(run, corners)))

    # judge, report, then give the verdict last
    result = compare(predicted, simulated, rows)
    sources = {"sizes": sizes_path, "netlist": netlist_path, "ota": netlist.ota_path, "limits": limits_path,
               "pending": pending_path}
    path = agreement_page.write_report(result, corners, frequencies, sources, spice.kit_version(kit), conditions,
                                       report_path, LIMIT_DB)
    lines = result_lines(result, pending_path)
    for line in lines[:-1]:
        print(line, flush=True)
    print(f"filter agreement: wrote {path}", flush=True)
    print(lines[-1], flush=True)
    return 0 if result.passed else 1
