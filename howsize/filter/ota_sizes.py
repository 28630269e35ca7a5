"""The OTA's predictions as the filter reads them"""

import math
import tomllib
from dataclasses import dataclass

from howsize.ota.spec import SpecError


@dataclass(frozen=True)
class OtaCorner:
    gm1: float
    output_low_v: float
    output_high_v: float


def read(spec):
    """{corner name: OtaCorner} from the OTA's sizes, for every corner of the filter's limits"""
    path = spec.file(spec.ota_sizes)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: unreadable ({error})") from None
    found = {}
    for corner in spec.corners:
        table = data.get("prediction", {}).get(corner.name)
        try:
            values = (1e-6 * table["devices"]["M1"]["gm_us"], table["output_low_v"], table["output_high_v"])
        except (KeyError, TypeError):
            raise SpecError(f"{path}: prediction.{corner.name} needs output_low_v, output_high_v and "
                            f"devices.M1.gm_us") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise SpecError(f"{path}: prediction.{corner.name} holds a value that is not a number")
        found[corner.name] = OtaCorner(*(float(value) for value in values))
    return found


def loop_gain(gm1, f_high, load, c2):
    """The 12 dB mode's loop gain at f_high, feedback factor C2 / (C1 + C2) = 1/5"""
    return gm1 / (2 * math.pi * f_high * (5 * load + 4 * c2))
