"""Sizes file"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT
from howsize.netlist.patterns import PatternError, rows_for
from howsize.ota.circuit import TOPOLOGY, Device

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


class SizesError(Exception):
    def __init__(self, path, key, problem):
        super().__init__(f"{path}: {key}: {problem}")
        self.path = str(path)
        self.key = key


@dataclass(frozen=True)
class Array:
    name: str
    device: str
    width_um: float
    length_um: float
    fingers: int
    units: int
    rows: int
    pattern: str
    dummies: str

    @property
    def finger_width_um(self):
        return self.width_um / self.fingers


FIELDS = {
    "device": str,
    "width_um": float,
    "length_um": float,
    "fingers": int,
    "units": int,
    "rows": int,
    "pattern": str,
    "dummies": str,
}


def _field(path, table, section, key, kind):
    where = f"{section}.{key}"
    if key not in table:
        raise SizesError(path, where, "missing")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SizesError(path, where, f"expected {kind.__name__}, found {value!r}")
    if kind in (int, float) and value <= 0:
        raise SizesError(path, where, f"must be positive, found {value}")
    return value


# sections that are not arrays: every OTA device, and the sizer's predictions
OTHER_SECTIONS = ("kit", "devices", "prediction")

DEVICE_FIELDS = {"role": str, "device": str, "width_um": float, "length_um": float, "fingers": int, "units": int,
                 "drain": str, "gate": str, "source": str, "bulk": str}


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(path, "-", "no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(path, "-", f"not TOML ({error})") from None

    kit = data.get("kit")
    if kit != KIT:
        raise SizesError(path, "kit", f"{kit!r} is not a kit on this machine, expected {KIT!r}")
    return data


def load_devices(path):
    """Every OTA device of the sizes file, checked against the topology"""
    data = _read(path)
    table = data.get("devices")
    if not isinstance(table, dict):
        raise SizesError(path, "devices", "missing")
    if sorted(table) != sorted(TOPOLOGY):
        missing = sorted(set(TOPOLOGY) - set(table)) or sorted(set(table) - set(TOPOLOGY))
        raise SizesError(path, f"devices.{missing[0]}", "missing" if missing[0] in TOPOLOGY else "unknown device")
    devices = {}
    for name in TOPOLOGY:
        entry = table[name]
        if not isinstance(entry, dict):
            raise SizesError(path, f"devices.{name}", "expected a table")
        values = {key: _field(path, entry, f"devices.{name}", key, kind) for key, kind in DEVICE_FIELDS.items()}
        unknown = sorted(set(entry) - set(DEVICE_FIELDS))
        if unknown:
            raise SizesError(path, f"devices.{name}.{unknown[0]}", "unknown key")
        device = Device(name, values["length_um"], values["width_um"], values["fingers"], values["units"])
        expected = (device.role, device.model, *device.nets)
        found = tuple(values[key] for key in ("role", "device", "drain", "gate", "source", "bulk"))
        if found != expected:
            raise SizesError(path, f"devices.{name}", f"role, device or nets {found} differ from {expected}")
        devices[name] = device
    return devices


def load(path):
    data = _read(path)
    arrays = {}
    for section, table in data.items():
        if section in OTHER_SECTIONS:
            continue
        if not isinstance(table, dict):
            raise SizesError(path, section, "expected a table")
        values = {key: _field(path, table, section, key, kind) for key, kind in FIELDS.items()}
        unknown = sorted(set(table) - set(FIELDS) - {"current_ua", "role"})
        if unknown:
            raise SizesError(path, f"{section}.{unknown[0]}", "unknown key")
        if values["device"] not in DEVICES:
            raise SizesError(path, f"{section}.device", f"{values['device']!r} is not one of {', '.join(DEVICES)}")
        try:
            rows_for(values["pattern"], values["units"], values["rows"])
        except PatternError as error:
            raise SizesError(path, f"{section}.units", str(error)) from None
        arrays[section] = Array(name=section, **values)
    return arrays
