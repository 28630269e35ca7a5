"""Filter AC bench of one candidate"""

import math
from pathlib import Path

from howsize import KIT
from howsize.filter import netlist, runs
from howsize.filter.spec import MODES
from howsize.tables.spice import SpiceError

# switch inputs per mode: S1, S2
LOGIC = {"open": (False, False), "s1": (True, False), "s12": (True, True)}

# how far the output may settle from VCM before the bench is not trusted
OUTPUT_OFFSET_V = 0.05


def deck(spec, corner, filter_path, f_low, f_high):
    lines = runs.header(f"shelf filter modes, {corner.name}", corner.process, corner.temperature, corner.res,
                        corner.cap)
    lines += [
        f".include {spec.file(spec.ota_netlist).resolve()}",
        f".include {Path(filter_path).resolve()}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vcm vcm 0 {spec.common_mode_v:g}",
        f"vin vin 0 dc {spec.common_mode_v:g} ac 1",
        f"vhigh high 0 {spec.logic_high_v:g}",
    ]

    # place one filter per mode, each with its own bias and load
    for mode in MODES:
        s1, s2 = ("high" if closed else "0" for closed in LOGIC[mode])
        lines += [
            f"x{mode} vdd 0 vin vcm out_{mode} {s1} {s2} bias_{mode} {netlist.TOP}",
            f"i{mode} vdd bias_{mode} {spec.bias_ua:g}u",
            f"c{mode} out_{mode} 0 {spec.load_pf:g}p",
        ]

    lines += [".control", "op"]
    lines += [f"let dc_{mode} = v(out_{mode})" for mode in MODES]
    lines += [f"print {' '.join(f'dc_{mode}' for mode in MODES)}"]
    for band, frequency in (("lf", f_low), ("hf", f_high)):
        lines.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        lines += [f"let {band}_{mode} = vdb(out_{mode})" for mode in MODES]
        lines.append(f"print {' '.join(f'{band}_{mode}' for mode in MODES)}")
    return lines + [".endc", ".end"]


def evaluate(spec, design, corner, folder, f_low, f_high, kit=KIT):
    """{mode: (passband gain at f_low, shelf gain at f_high)} in dB at one corner"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    filter_path = folder / "shelf_filter.spice"
    filter_path.write_text(netlist.text(design))
    names = [f"{kind}_{mode}" for kind in ("dc", "lf", "hf") for mode in MODES]
    found = runs.run(folder, deck(spec, corner, filter_path, f_low, f_high), names, kit)

    # reject a filter whose output left VCM, because it is not biased
    for mode in MODES:
        offset = found[f"dc_{mode}"] - spec.common_mode_v
        if not math.isfinite(offset) or abs(offset) > OUTPUT_OFFSET_V:
            raise SpiceError(f"{folder}: output of mode {mode} sits {1e3 * offset:.0f} mV from VCM at {corner.name}")
    return {mode: (found[f"lf_{mode}"], found[f"hf_{mode}"]) for mode in MODES}
