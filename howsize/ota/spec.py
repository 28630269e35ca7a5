"""OTA specification file"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT

# every key of the specification file, with its unit
KEYS = {
    "supply": {"output_v": "V"},
    "input": {"common_mode_v": "V"},
    "bias": {"current_ua": "uA"},
    "load": {"capacitance_pf": "pF", "wiring_pf": "pF"},
    "targets": {"ugf_mhz": "MHz", "dc_gain_db": "dB", "phase_margin_deg": "degrees", "pole_ratio": "",
                "offset_3sigma_mv": "mV", "current_budget_ua": "uA"},
    "margins": {"vdsat_v": "V"},
    "filter": {"f_high_khz": "kHz", "c2_pf": "pF", "loop_gain": ""},
}

# targets held against the locked limits: target key, spec row and bound, in the row's unit
AGAINST_LIMITS = (
    ("ugf_mhz", "unity_gain_frequency", "min"),
    ("dc_gain_db", "dc_gain", "min"),
    ("phase_margin_deg", "phase_margin", "min"),
    ("current_budget_ua", "supply_current", "max"),
    ("offset_3sigma_mv", "offset", "max"),
)


NAME = re.compile(r"^\w+$")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: int


@dataclass(frozen=True)
class Spec:
    path: str
    output_v: float
    common_mode_v: float
    bias_ua: float
    load_pf: float
    wiring_pf: float
    ugf_mhz: float
    dc_gain_db: float
    phase_margin_deg: float
    pole_ratio: float
    offset_3sigma_mv: float
    current_budget_ua: float
    vdsat_margin_v: float
    f_high_khz: float
    c2_pf: float
    loop_gain: float
    corners: tuple
    limits: dict
    limits_path: str

    @property
    def lowest_supply(self):
        return min(self.corners, key=lambda corner: corner.vdd)


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None


def _number(path, data, section, key):
    table = data.get(section)
    if not isinstance(table, dict):
        raise SpecError(f"{path}: [{section}] is missing")
    if key not in table:
        raise SpecError(f"{path}: {section}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SpecError(f"{path}: {section}.{key} must be a positive number, found {value!r}")
    return float(value)


def _plain(path, table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not NAME.match(value):
        raise SpecError(f"{path}: {where}.{key}: expected a plain name, found {value!r}")
    return value


def _corner_number(path, table, key, where, positive=True):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {where}.{key}: expected a number, found {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{path}: {where}.{key}: must be positive, found {value}")
    return value


def read_limits(path, kit=KIT):
    """The locked corners and the spec rows of a limits file: ([Corner], {row name: row})"""
    data = _read_toml(path, "limits file")
    if "kit" in data and data["kit"] != kit:
        raise SpecError(f"{path}: kit: {data['kit']!r} is not {kit!r}")
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise SpecError(f"{path}: no [[corner]]")
    corners = []
    for number, table in enumerate(tables, start=1):
        where = f"corner[{number}]"
        if not isinstance(table, dict):
            raise SpecError(f"{path}: {where}: not a table")
        corner = Corner(_plain(path, table, "name", where), _plain(path, table, "process", where),
                        float(_corner_number(path, table, "vdd", where)),
                        _corner_number(path, table, "temp", where, positive=False))
        if corner.name in [known.name for known in corners]:
            raise SpecError(f"{path}: {where}.name: {corner.name!r} repeats an earlier corner")
        corners.append(corner)
    rows = {row.get("name"): row for row in data.get("spec", [])}
    return tuple(corners), rows


def load(path, root="."):
    path = Path(path)
    data = _read_toml(path, "specification file")

    # reject keys the sizer does not know
    for section, table in data.items():
        if section == "limits":
            continue
        if section not in KEYS:
            raise SpecError(f"{path}: unknown section [{section}]")
        unknown = sorted(set(table) - set(KEYS[section]))
        if unknown:
            raise SpecError(f"{path}: unknown key {section}.{unknown[0]}")
    values = {f"{section}.{key}": _number(path, data, section, key)
              for section, keys in KEYS.items() for key in keys}

    # read the limits that the file names
    limits_path = data.get("limits")
    if not isinstance(limits_path, str):
        raise SpecError(f"{path}: limits must name the locked limits file")
    corners, rows = read_limits(Path(root) / limits_path)

    # hold each target to its limit
    for key, row_name, bound in AGAINST_LIMITS:
        row = rows.get(row_name)
        if row is None or bound not in row:
            raise SpecError(f"{limits_path}: spec row {row_name} has no {bound}")
        target = values[f"targets.{key}"]
        limit = float(row[bound])
        if (bound == "min" and target < limit) or (bound == "max" and target > limit):
            word = "below" if bound == "min" else "above"
            raise SpecError(f"{path}: targets.{key} = {target:g} is {word} the limit {limit:g} "
                            f"{row.get('unit', '')} of {row_name}".rstrip())

    return Spec(
        path=str(path),
        output_v=values["supply.output_v"],
        common_mode_v=values["input.common_mode_v"],
        bias_ua=values["bias.current_ua"],
        load_pf=values["load.capacitance_pf"],
        wiring_pf=values["load.wiring_pf"],
        ugf_mhz=values["targets.ugf_mhz"],
        dc_gain_db=values["targets.dc_gain_db"],
        phase_margin_deg=values["targets.phase_margin_deg"],
        pole_ratio=values["targets.pole_ratio"],
        offset_3sigma_mv=values["targets.offset_3sigma_mv"],
        current_budget_ua=values["targets.current_budget_ua"],
        vdsat_margin_v=values["margins.vdsat_v"],
        f_high_khz=values["filter.f_high_khz"],
        c2_pf=values["filter.c2_pf"],
        loop_gain=values["filter.loop_gain"],
        corners=corners,
        limits=rows,
        limits_path=limits_path,
    )
