"""CACE datasheet against the locked limits"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT

COMMAND = "howsize cace"
GENERATOR = f"`{COMMAND}` (howsize.reports.cace)"


class CaceError(Exception):
    pass


@dataclass
class Parameter:
    name: str
    template: str
    bench: Path
    variables: list
    collate: str | None
    script: Path | None
    script_variables: list
    spec: dict

    @property
    def stem(self):
        return Path(self.template).stem


@dataclass
class Sheet:
    path: Path
    root: Path
    data: dict
    limits_path: Path
    rows: list
    corners: dict
    parameters: dict
    netlist: Path


@dataclass
class Row:
    """One row of the locked limits, tied to the datasheet entries that judge it"""
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    statistic: str | None
    samples: int | None
    corners: list
    keys: dict


def yaml_module():
    try:
        import yaml
    except ImportError:
        raise CaceError("PyYAML is not installed, so the datasheet cannot be read")
    return yaml


def load(datasheet):
    path = Path(datasheet).resolve()
    if not path.is_file():
        raise CaceError(f"datasheet {datasheet} does not exist")
    data = yaml_module().safe_load(path.read_text())
    if not isinstance(data, dict):
        raise CaceError(f"{datasheet} holds no datasheet")
    for key in ("name", "PDK", "paths", "parameters", "default_conditions"):
        if key not in data:
            raise CaceError(f"{datasheet} lacks the field {key}")
    if data["PDK"] != KIT:
        raise CaceError(f"{datasheet} names the kit {data['PDK']}; howsize supports {KIT}")

    paths = data["paths"]
    root = (path.parent / paths.get("root", ".")).resolve()
    for key in ("benches", "limits", "source_netlists", "scripts"):
        if key not in paths:
            raise CaceError(f"{datasheet} lacks paths.{key}")
    limits_path = root / paths["limits"]
    if not limits_path.is_file():
        raise CaceError(f"limits file {paths['limits']} does not exist")
    netlist = root / paths["source_netlists"] / f"{data['name']}.spice"
    if not netlist.is_file():
        raise CaceError(f"DUT netlist {shown(netlist, root)} does not exist")

    limits = tomllib.loads(limits_path.read_text())
    if limits.get("kit") != KIT:
        raise CaceError(f"{paths['limits']} names the kit {limits.get('kit')}; howsize supports {KIT}")
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}

    parameters = {}
    for name, entry in data["parameters"].items():
        tool = entry.get("tool", {})
        if list(tool) != ["ngspice"]:
            raise CaceError(f"parameter {name} uses {', '.join(tool) or 'no tool'}; only ngspice is run")
        config = tool["ngspice"]
        template = config.get("template", "")
        if not template.endswith(".sch"):
            raise CaceError(f"parameter {name}: template {template!r} is not an xschem .sch name")
        if config.get("format", "ascii") != "ascii" or config.get("suffix", ".data") != ".data":
            raise CaceError(f"parameter {name}: only ascii .data results are read")
        variables = config.get("variables") or []
        if not variables or None in variables:
            raise CaceError(f"parameter {name}: every column of the result file needs a name")
        bench = root / paths["benches"] / f"{Path(template).stem}.spice"
        if not bench.is_file():
            raise CaceError(f"parameter {name}: bench {shown(bench, root)} does not exist")
        script = root / paths["scripts"] / config["script"] if config.get("script") else None
        if script is not None and not script.is_file():
            raise CaceError(f"parameter {name}: script {shown(script, root)} does not exist")
        parameters[name] = Parameter(name, template, bench, list(variables), config.get("collate"), script,
                                     list(config.get("script_variables") or []), entry.get("spec", {}))

    if not parameters:
        raise CaceError(f"{datasheet} holds no parameters")
    rows = [_row(row, parameters) for row in limits.get("spec", [])]
    return Sheet(path, root, data, limits_path, rows, corners, parameters, netlist)


def _row(row, parameters):
    bench, _, figure = row["figure"].partition(".")
    keys = {}
    parameter = parameters.get(bench)
    if parameter is not None and row.get("statistic") == "3sigma":
        keys = {"minimum": f"{figure}_mean_minus_3sigma", "maximum": f"{figure}_mean_plus_3sigma"}
    elif parameter is not None:
        keys = {"minimum": figure, "maximum": figure, "typical": figure}
    return Row(row["name"], bench, figure, row.get("unit", ""), row.get("min"), row.get("max"),
               bool(row.get("stretch", False)), row.get("statistic"), row.get("samples"),
               list(row.get("corners", [])), keys)


def condition_values(sheet, parameter, name):
    """Values of a condition, the parameter's own spec ahead of the datasheet default"""
    entry = sheet.data["parameters"][parameter.name].get("conditions", {}).get(name)
    entry = entry or sheet.data["default_conditions"].get(name)
    if not entry or "enumerate" not in entry:
        raise CaceError(f"parameter {parameter.name}: condition {name} has no enumerated values")
    return list(entry["enumerate"])


def check(sheet):
    """Problems that keep the datasheet from standing for the locked limits"""
    problems = []
    corners = condition_values(sheet, next(iter(sheet.parameters.values())), "corner") if sheet.parameters else []
    if sorted(corners) != sorted(sheet.corners):
        problems.append(f"the datasheet's corners {', '.join(corners)} differ from the limits' "
                        f"{', '.join(sheet.corners)}")

    # A run narrows only the default corners, so a parameter's own list would
    # leave that parameter at other corners than the rest.
    for name, entry in sheet.data["parameters"].items():
        if "corner" in (entry.get("conditions") or {}):
            problems.append(f"parameter {name} enumerates its own corners; every parameter runs at the "
                            "default corners, which are the limits'")
    if not sheet.rows:
        problems.append(f"{sheet.limits_path.name} holds no [[spec]] rows")

    used = set()
    for row in sheet.rows:
        if row.corners and sorted(row.corners) != sorted(sheet.corners):
            problems.append(f"row {row.name}: the limits hold it at {', '.join(row.corners)}, and a CACE run "
                            f"judges every row at every corner of the limits ({', '.join(sheet.corners)})")
        parameter = sheet.parameters.get(row.bench)
        if parameter is None:
            continue
        if row.statistic not in (None, "3sigma") or (row.samples and row.statistic is None):
            problems.append(f"row {row.name}: statistic {row.statistic} over samples is not handled here")
            continue
        if row.statistic == "3sigma":
            if parameter.collate is None or parameter.script is None:
                problems.append(f"row {row.name}: parameter {parameter.name} runs no mismatch samples")
                continue
            missing = [key for key in row.keys.values() if key not in parameter.script_variables]
            if missing:
                problems.append(f"row {row.name}: the script of {parameter.name} yields no {', '.join(missing)}")
            count = len(condition_values(sheet, parameter, parameter.collate))
            if count != row.samples:
                problems.append(f"row {row.name}: {count} samples in the datasheet, {row.samples} in the limits")
        elif row.figure not in parameter.variables:
            problems.append(f"row {row.name}: parameter {parameter.name} does not read {row.figure}")

        wanted = {"minimum": row.minimum, "maximum": row.maximum}
        for entry, limit in wanted.items():
            key = row.keys[entry]
            spec = parameter.spec.get(key, {})
            if limit is None:
                if entry in spec:
                    problems.append(f"row {row.name}: the datasheet sets a {entry} on {key} that the limits lack")
                continue
            used.add((parameter.name, key))
            if entry not in spec:
                problems.append(f"row {row.name}: {parameter.name}.{key} lacks the {entry} {limit}")
                continue
            value = spec[entry].get("value")
            if not isinstance(value, (int, float)) or float(value) != float(limit):
                problems.append(f"row {row.name}: {parameter.name}.{key} {entry} is {value}, the limits say {limit}")
            if spec[entry].get("fail", True) == row.stretch:
                kind = "a stretch row" if row.stretch else "a binding row"
                problems.append(f"row {row.name}: {parameter.name}.{key} {entry} has fail "
                                f"{spec[entry].get('fail', True)}, but it is {kind}")
        if row.minimum is None and row.maximum is None and "typical" in row.keys:
            used.add((parameter.name, row.keys["typical"]))
            if row.keys["typical"] not in parameter.spec:
                problems.append(f"row {row.name}: {parameter.name} has no spec entry {row.keys['typical']}")

    for parameter in sheet.parameters.values():
        for key in parameter.spec:
            if (parameter.name, key) not in used:
                problems.append(f"{parameter.name}.{key} has no row in {sheet.limits_path.name}")
    return problems


def shown(path, root):
    """A path relative to the project where it lies inside it"""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(root):
        return str(path.relative_to(root))
    return str(path)
