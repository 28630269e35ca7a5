"""Coupling in an extracted netlist"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from howsize.ota.circuit import PORTS, TOPOLOGY
from howsize.reports.rows import DatasheetError

NETS = tuple(dict.fromkeys([*PORTS, *(net for entry in TOPOLOGY.values() for net in entry[2:])]))

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)f?", re.IGNORECASE)


class CouplingError(DatasheetError):
    pass


@dataclass(frozen=True)
class Coupling:
    net: str
    femtofarads: dict
    total: float


def farads(word):
    """A capacitor's value, with or without a SPICE scale letter"""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    value = float(match.group(1)) * SCALES[match.group(2).lower()]
    return value if math.isfinite(value) and value > 0 else None


def cards(text):
    """The netlist's lines with continuations joined, each with the number of its first line"""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [(number, line.strip()) for number, line in joined]


def capacitors(path, nets=NETS):
    """Every capacitor of the netlist as (net, net, farads), each node taken to the net before its '__'"""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no extracted netlist")
    known = {net.upper(): net for net in nets}

    def net_of(node, number):
        net = known.get(node.split("__")[0].upper())
        if net is None:
            raise CouplingError(f"{path}:{number}: the node {node} belongs to no net of the OTA")
        return net

    found, subcircuits = [], 0
    for number, line in cards(path.read_text()):
        subcircuits += line.lower().startswith(".subckt")
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        value = farads(words[3]) if len(words) == 4 else None
        if value is None:
            raise CouplingError(f"{path}:{number}: cannot read the capacitor '{line[:80]}'")
        found.append((net_of(words[1], number), net_of(words[2], number), value))

    # Nets of two subcircuits would be summed together.
    if subcircuits > 1:
        raise CouplingError(f"{path}: {subcircuits} subcircuits, where one extracted cell was expected")
    return found


def coupling(path, net="OUT", nets=NETS):
    """The capacitance in fF between one net and every other net that the netlist's capacitors reach,
    largest first, and its sum"""
    if net not in nets:
        raise CouplingError(f"{net} is not a net of the OTA")
    found = capacitors(path, nets)
    sums = {other: 0.0 for pair in found for other in pair[:2] if other != net}
    reached = False
    for first, second, value in found:
        # Both ends on the net couple it to nothing.
        if net in (first, second) and first != second:
            sums[second if first == net else first] += value * 1e15
            reached = True
    if not reached:
        raise CouplingError(f"{path}: {net} has no capacitor to another net")
    ordered = dict(sorted(sums.items(), key=lambda item: (-item[1], item[0])))
    return Coupling(net, ordered, sum(ordered.values()))


def table(found):
    """The coupling as lines of text, largest first"""
    lines = [f"{found.net} to {other}: {value:.4g} fF" for other, value in found.femtofarads.items()]
    return lines + [f"{found.net} in all: {found.total:.4g} fF"]
