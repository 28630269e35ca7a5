"""Shelf filter design inputs"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from howsize.ota.spec import SpecError, read_limits

# every number the file holds, with the span the sizer accepts
RANGES = {
    "gain": {"r2_over_r1": (1, 4)},
    "pole": {"f_p_min_khz": (0.5, 20.0), "f_p_max_khz": (0.5, 20.0), "low_divisor": (10, 100),
             "high_multiple": (5, 20)},
    "c2": {"min_pf": (0.5, 10.0), "max_pf": (0.5, 10.0)},
    "input": {"common_mode_v": (0.4, 0.8)},
    "load": {"capacitance_pf": (0.1, 20.0)},
    "switches": {"temperature": (-40, 125), "vdd": (1.08, 1.32), "logic_high_v": (1.08, 1.32),
                 "zero_min_khz": (100.0, 5000.0)},
    "resistor": {"width_um": (0.4, 10.0), "length_um": (0.4, 200.0)},
    "capacitor": {"width_um": (7.0, 75.0), "length_um": (7.0, 75.0)},
}

# keys held as whole numbers
INTEGERS = {"gain.r2_over_r1", "pole.low_divisor", "pole.high_multiple"}

# keys that name a thing, with the names allowed
CHOICES = {
    "switches": {"process": ("tt", "ss", "ff", "sf", "fs")},
    "resistor": {"device": ("rppd",)},
    "capacitor": {"device": ("cap_cmim",)},
}

# keys that name a file of the project
FILES = {"ota": ("spec", "netlist", "sizes")}

LISTS = {"gain": ("shelf_steps_db",)}

MODES = ("open", "s1", "s12")

# C1 over C2 in each mode, from C1a = C1b = C2 and C1c = 2 C1a
CAPACITOR_RATIOS = {"open": 1, "s1": 2, "s12": 4}

# how far a shelf step may sit from its capacitor ratio
STEP_TOLERANCE_DB = 0.1


PASSIVE_CORNERS = ("typ", "wcs", "bcs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    res: str
    cap: str


@dataclass(frozen=True)
class Unit:
    device: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Spec:
    path: str
    root: str
    r2_over_r1: int
    shelf_db: dict
    f_p_min_hz: float
    f_p_max_hz: float
    low_divisor: int
    high_multiple: int
    c2_min_pf: float
    c2_max_pf: float
    common_mode_v: float
    load_pf: float
    switch_process: str
    switch_temperature: float
    switch_vdd: float
    logic_high_v: float
    zero_min_hz: float
    resistor: Unit
    capacitor: Unit
    ota_spec: str
    ota_netlist: str
    ota_sizes: str
    bias_ua: float
    corners: tuple
    limits: dict
    limits_path: str

    def file(self, relative):
        return Path(self.root) / relative


def _read_toml(path):
    if not path.is_file():
        raise SpecError(f"{path}: no such specification file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not TOML ({error})") from None


def _known(path, data):
    known = {}
    for group in (RANGES, CHOICES, FILES, LISTS):
        for section, keys in group.items():
            known.setdefault(section, set()).update(keys)
    for section, table in data.items():
        if section == "limits":
            continue
        if section not in known or not isinstance(table, dict):
            raise SpecError(f"{path}: unknown section [{section}]")
        unknown = sorted(set(table) - known[section])
        if unknown:
            raise SpecError(f"{path}: unknown key {section}.{unknown[0]}")
    for section, keys in known.items():
        for key in sorted(keys):
            if key not in data.get(section, {}):
                raise SpecError(f"{path}: {section}.{key} is missing")


def _number(path, data, section, key):
    value = data[section][key]
    name = f"{section}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {name} must be a number, found {value!r}")
    if name in INTEGERS and value != int(value):
        raise SpecError(f"{path}: {name} must be a whole number, found {value!r}")
    low, high = RANGES[section][key]
    if not low <= value <= high:
        raise SpecError(f"{path}: {name} = {value:g} is outside {low:g} to {high:g}")
    return int(value) if name in INTEGERS else float(value)


def _choice(path, data, section, key):
    value = data[section][key]
    allowed = CHOICES[section][key]
    if value not in allowed:
        raise SpecError(f"{path}: {section}.{key} = {value!r} is not one of {', '.join(allowed)}")
    return value


def _file(path, root, data, section, key):
    value = data[section][key]
    if not isinstance(value, str) or not value:
        raise SpecError(f"{path}: {section}.{key} must name a file, found {value!r}")
    if not (Path(root) / value).is_file():
        raise SpecError(f"{path}: {section}.{key}: {value} does not exist")
    return value


def _steps(path, data):
    steps = data["gain"]["shelf_steps_db"]
    if not isinstance(steps, list) or len(steps) != len(MODES):
        raise SpecError(f"{path}: gain.shelf_steps_db must list {len(MODES)} gains, found {steps!r}")
    shelf = {}
    for mode, step in zip(MODES, steps):
        if isinstance(step, bool) or not isinstance(step, (int, float)):
            raise SpecError(f"{path}: gain.shelf_steps_db must hold numbers, found {step!r}")
        ratio_db = 20 * math.log10(CAPACITOR_RATIOS[mode])
        if abs(step - ratio_db) > STEP_TOLERANCE_DB:
            raise SpecError(f"{path}: gain.shelf_steps_db: {step:g} dB in mode {mode} is more than "
                            f"{STEP_TOLERANCE_DB:g} dB from C1/C2 = {CAPACITOR_RATIOS[mode]} ({ratio_db:.2f} dB)")
        shelf[mode] = float(step)
    return shelf


def _passive_corners(path, corners):
    """The limits' corners with their cornerRES and cornerCAP sections"""
    tables = tomllib.loads(path.read_text())["corner"]
    found = []
    for corner, table in zip(corners, tables):
        names = {}
        for key in ("res", "cap"):
            value = table.get(key)
            if value not in PASSIVE_CORNERS:
                raise SpecError(f"{path}: corner {corner.name}: {key} = {value!r} is not one of "
                                f"{', '.join(PASSIVE_CORNERS)}")
            names[key] = value
        found.append(Corner(corner.name, corner.process, corner.vdd, corner.temperature, names["res"],
                            names["cap"]))
    return tuple(found)


def _bias(path, root, relative):
    """The OTA's bias current, read from its own design inputs and never written here"""
    data = _read_toml(Path(root) / relative)
    value = data.get("bias", {}).get("current_ua") if isinstance(data.get("bias"), dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SpecError(f"{path}: ota.spec: {relative} has no bias.current_ua")
    return float(value)


def load(path, root="."):
    path = Path(path)
    data = _read_toml(path)
    _known(path, data)
    numbers = {f"{section}.{key}": _number(path, data, section, key)
               for section, keys in RANGES.items() for key in keys}

    # check that each range is a range
    for low, high in (("pole.f_p_min_khz", "pole.f_p_max_khz"), ("c2.min_pf", "c2.max_pf")):
        if numbers[low] >= numbers[high]:
            raise SpecError(f"{path}: {low} = {numbers[low]:g} is not below {high} = {numbers[high]:g}")

    files = {key: _file(path, root, data, "ota", key) for key in FILES["ota"]}
    limits_path = data.get("limits")
    if not isinstance(limits_path, str):
        raise SpecError(f"{path}: limits must name the locked limits file")
    corners, rows = read_limits(Path(root) / limits_path)
    corners = _passive_corners(Path(root) / limits_path, corners)

    return Spec(
        path=str(path),
        root=str(root),
        r2_over_r1=numbers["gain.r2_over_r1"],
        shelf_db=_steps(path, data),
        f_p_min_hz=1e3 * numbers["pole.f_p_min_khz"],
        f_p_max_hz=1e3 * numbers["pole.f_p_max_khz"],
        low_divisor=numbers["pole.low_divisor"],
        high_multiple=numbers["pole.high_multiple"],
        c2_min_pf=numbers["c2.min_pf"],
        c2_max_pf=numbers["c2.max_pf"],
        common_mode_v=numbers["input.common_mode_v"],
        load_pf=numbers["load.capacitance_pf"],
        switch_process=_choice(path, data, "switches", "process"),
        switch_temperature=numbers["switches.temperature"],
        switch_vdd=numbers["switches.vdd"],
        logic_high_v=numbers["switches.logic_high_v"],
        zero_min_hz=1e3 * numbers["switches.zero_min_khz"],
        resistor=Unit(_choice(path, data, "resistor", "device"), numbers["resistor.width_um"],
                      numbers["resistor.length_um"]),
        capacitor=Unit(_choice(path, data, "capacitor", "device"), numbers["capacitor.width_um"],
                       numbers["capacitor.length_um"]),
        ota_spec=files["spec"],
        ota_netlist=files["netlist"],
        ota_sizes=files["sizes"],
        bias_ua=_bias(path, root, files["spec"]),
        corners=corners,
        limits=rows,
        limits_path=limits_path,
    )


# the rows that the three modes and the passband are held to
ROWS = {"passband": "passband_gain", "open": "shelf_flat", "s1": "shelf_6db", "s12": "shelf_12db"}


def windows(spec):
    """{passband or mode: (low, high)} in dB, from the locked limits"""
    found = {}
    for key, name in ROWS.items():
        row = spec.limits.get(name)
        if row is None or "min" not in row or "max" not in row:
            raise SpecError(f"{spec.limits_path}: spec row {name} needs min and max")
        found[key] = (float(row["min"]), float(row["max"]))
    return found


def outline(spec):
    """The outline rows, width and height in um"""
    sides = []
    for name in ("width", "height"):
        row = spec.limits.get(name)
        if row is None or "max" not in row:
            raise SpecError(f"{spec.limits_path}: spec row {name} needs max")
        sides.append(float(row["max"]))
    return tuple(sides)


# sections that only the filter's design inputs hold
OWN_SECTIONS = ("resistor", "capacitor", "pole", "switches")


def is_filter(path):
    """Whether a specification file is the filter's; an unreadable file is left to the OTA's reader"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError):
        return False
    return any(section in data for section in OWN_SECTIONS)
