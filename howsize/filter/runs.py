"""Filter ngspice runs"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from howsize import KIT
from howsize.tables import spice
from howsize.tables.spice import SpiceError

# ngspice runs at once, whatever the caller asks
MOST_JOBS = 3

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def header(title, process, temperature, res=None, cap=None):
    lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{process}"]
    if res:
        lines.append(f".lib cornerRES.lib res_{res}")
    if cap:
        lines.append(f".lib cornerCAP.lib cap_{cap}")
    lines.append(f".temp {temperature:g}")
    return lines


def values(output, names, folder):
    """The printed values of a run, each name exactly once"""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise SpiceError(f"{folder}: ngspice printed {name} twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{folder}: {name} is not a number ({match.group(2)})") from None
            if not math.isfinite(found[name]):
                raise SpiceError(f"{folder}: {name} is not finite ({match.group(2)})")
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{folder}: ngspice printed no {missing[0]}")
    return found


def run(folder, lines, names, kit=KIT):
    folder = Path(folder)
    output = spice.run(folder, "\n".join(lines) + "\n", kit)
    return values(output, names, folder)


def parallel(function, items, jobs):
    """Map in at most MOST_JOBS threads, each starting its own ngspice"""
    items = list(items)
    workers = max(1, min(jobs, MOST_JOBS, len(items)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))
