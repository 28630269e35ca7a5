"""Netlist comparison"""

import re
from dataclasses import dataclass
from pathlib import Path

PARAMETERS = ("w", "l", "ng", "m")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
UNIT = re.compile(r"\[(\d+)\]$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


class NetlistDifference(Exception):
    def __init__(self, comparison):
        super().__init__("\n".join(comparison.report()))
        self.comparison = comparison


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple  # (line number, words) of every instance


@dataclass(frozen=True)
class Device:
    path: str
    nets: tuple
    model: str
    parameters: tuple  # (w, l, ng, m) as written, None where absent

    def key(self):
        return (self.path.lower(), tuple(net.lower() for net in self.nets), self.model.lower(),
                tuple(_value(value) for value in self.parameters))

    def __str__(self):
        sizes = " ".join(f"{name}={value}" for name, value in zip(PARAMETERS, self.parameters) if value is not None)
        return f"{self.path} {' '.join(self.nets)} {self.model} {sizes}"


def _value(text):
    """A SPICE number as a float, so that 2.3u and 2.30u agree; anything else as lower-case text"""
    if text is None:
        return None
    match = NUMBER.match(text.lower())
    if match is None:
        return text.lower()
    return float(f"{float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0):.12g}")


def unit_name(name):
    """xschem names the units of an instance array M1[3]; the Python writer names them M1_3"""
    return UNIT.sub(r"_\1", name)


def read_subcircuits(path):
    """Every .subckt of a SPICE file as {lower-case name: Subcircuit}"""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")

    # join continuation lines and drop comments
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    # Collect the subcircuits. Lines outside them are the deck's own business.
    subcircuits = {}
    current = None
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
            name, ports, body = current
            if name.lower() in subcircuits:
                raise NetlistError(f"{path}:{number}: subcircuit {name} is defined twice")
            subcircuits[name.lower()] = Subcircuit(name, ports, tuple(body))
            current = None
        elif current is None:
            continue
        elif head == ".pininfo":
            continue
        elif head.startswith("."):
            raise NetlistError(f"{path}:{number}: {words[0]} inside subcircuit {current[0]} is not understood")
        else:
            current[2].append((number, words))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten(path, top="ota"):
    """Devices of subcircuit top with instance paths and top-level net names, as {lower-case path: Device}"""
    subcircuits = read_subcircuits(path)
    if top.lower() not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {top}")
    devices = {}
    _expand(path, subcircuits, subcircuits[top.lower()], "", {}, devices, [top.lower()])
    return devices


def _expand(path, subcircuits, subcircuit, prefix, ports, devices, stack):
    def net(name):
        # ports map to the parent's nets, internal nets get the instance path
        return ports.get(name.lower(), f"{prefix}{name}")

    for number, words in subcircuit.lines:
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise NetlistError(f"{path}:{number}: {name} has no model")
        *nets, model = positional
        child = subcircuits.get(model.lower())

        # descend into a subcircuit of the same file
        if child is not None and name[0].lower() == "x":
            if model.lower() in stack:
                raise NetlistError(f"{path}:{number}: {model} instantiates itself")
            if len(nets) != len(child.ports):
                raise NetlistError(f"{path}:{number}: {name} has {len(nets)} nets, {model} has "
                                   f"{len(child.ports)} ports")
            mapping = {port.lower(): net(outer) for port, outer in zip(child.ports, nets)}
            _expand(path, subcircuits, child, f"{prefix}{name}.", mapping, devices, stack + [model.lower()])
            continue

        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        device = Device(f"{prefix}{unit_name(name)}", tuple(net(item) for item in nets), model,
                        tuple(parameters.get(key) for key in PARAMETERS))
        if device.path.lower() in devices:
            raise NetlistError(f"{path}:{number}: {device.path} appears twice")
        devices[device.path.lower()] = device


@dataclass(frozen=True)
class Comparison:
    first: str
    second: str
    only_first: tuple   # devices of the first netlist that the second lacks or holds differently
    only_second: tuple  # the same the other way round
    differences: tuple  # one readable line for every difference

    @property
    def equal(self):
        return not self.only_first and not self.only_second

    def report(self):
        if self.equal:
            return [f"{self.first} and {self.second} hold the same devices"]
        lines = [f"{self.first} (A) and {self.second} (B) differ:"]
        lines += [f"  {line}" for line in self.differences]
        lines += [f"  only in A: {device}" for device in self.only_first]
        lines += [f"  only in B: {device}" for device in self.only_second]
        return lines


def compare(first, second, top="ota"):
    """Compare two netlists as sets of flattened devices below subcircuit top"""
    devices = [flatten(first, top), flatten(second, top)]
    keys = [{device.key() for device in group.values()} for group in devices]
    only = [tuple(sorted((device for device in group.values() if device.key() not in other), key=_order))
            for group, other in ((devices[0], keys[1]), (devices[1], keys[0]))]

    # describe each difference by the instance path
    differences = []
    for path in sorted({device.path.lower() for group in only for device in group}):
        first_device, second_device = devices[0].get(path), devices[1].get(path)
        if second_device is None:
            differences.append(f"extra in A, missing in B: {first_device}")
        elif first_device is None:
            differences.append(f"extra in B, missing in A: {second_device}")
        else:
            differences += _describe(first_device, second_device)
    return Comparison(str(first), str(second), only[0], only[1], tuple(differences))


def require_equal(first, second, top="ota"):
    """Compare two netlists and raise NetlistDifference, which lists every difference, unless they agree"""
    comparison = compare(first, second, top)
    if not comparison.equal:
        raise NetlistDifference(comparison)
    return comparison


def _describe(first, second):
    lines = []
    if len(first.nets) != len(second.nets):
        lines.append(f"{first.path}: nets {' '.join(first.nets)} in A, {' '.join(second.nets)} in B")
    else:
        for index, (net_first, net_second) in enumerate(zip(first.nets, second.nets), 1):
            if net_first.lower() != net_second.lower():
                lines.append(f"{first.path}: net {index} is {net_first} in A, {net_second} in B")
    if first.model.lower() != second.model.lower():
        lines.append(f"{first.path}: model {first.model} in A, {second.model} in B")
    for name, value_first, value_second in zip(PARAMETERS, first.parameters, second.parameters):
        if _value(value_first) != _value(value_second):
            lines.append(f"{first.path}: {name}={value_first} in A, {name}={value_second} in B")
    return lines


def _order(device):
    return device.path.lower()
