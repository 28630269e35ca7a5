"""OTA datasheet runs through CACE"""

import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT, spice
from howsize.schematic import drawing

COMMAND = "howsize cace"
GENERATOR = f"`{COMMAND}` (howsize.cace_runner)"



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


# datasheet and limits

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
        raise CaceError(f"DUT netlist {_shown(netlist, root)} does not exist")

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
            raise CaceError(f"parameter {name}: bench {_shown(bench, root)} does not exist")
        script = root / paths["scripts"] / config["script"] if config.get("script") else None
        if script is not None and not script.is_file():
            raise CaceError(f"parameter {name}: script {_shown(script, root)} does not exist")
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

    used = set()
    for row in sheet.rows:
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


# templates

def read_bench(path):
    """Title, element lines and control lines of a plain ngspice bench"""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CaceError(f"{path}: the first line is not a title")
    elements, control, tail = [], [], []
    part = elements
    for number, line in enumerate(lines[1:], 2):
        word = line.strip().lower()
        if word == ".control":
            if part is not elements:
                raise CaceError(f"{path}:{number}: a second .control")
            part = control
        elif word == ".endc":
            if part is not control:
                raise CaceError(f"{path}:{number}: .endc outside a .control block")
            part = tail
        elif re.match(r"\.(lib|include|inc|temp)\b|\.param\s+vdd\b|\.option\s+seed\b", word):
            raise CaceError(f"{path}:{number}: the bench carries its own {word.split()[0]}, "
                            "which the corner supplies")
        else:
            part.append(line)
    if part is not tail:
        raise CaceError(f"{path}: no complete .control block")
    rest = [line.strip() for line in tail if line.strip() and not line.strip().startswith("*")]
    if rest != [".end"]:
        raise CaceError(f"{path}: after .endc only .end may follow, found {rest}")
    return lines[0], elements, control


def _defines(control, name):
    pattern = re.compile(rf"^\s*(let\s+{re.escape(name)}\s*=|meas\s+\w+\s+{re.escape(name)}\s)", re.IGNORECASE)
    return any(pattern.match(line) for line in control)


def template_text(sheet, parameter, corners_folder):
    """The bench as a CACE deck: corner, cell and a closing write of its figures"""
    title, elements, control = read_bench(parameter.bench)
    for name in parameter.variables:
        if not _defines(control, name):
            raise CaceError(f"{parameter.bench}: the control block defines no vector {name}")

    source = _shown(parameter.bench, sheet.root)
    lines = [title, f"* CACE deck of {source}, corner CACE{{corner}}"]
    if parameter.collate:
        # A mismatch sample takes the corner's mismatch library and a seed from the collate
        # condition. The seed is an option of the deck, because ngspice 45 ignores a seed
        # given only in .spiceinit.
        lines += [f".include {corners_folder}/CACE{{corner}}_mismatch.spice",
                  f".option seed=CACE{{{parameter.collate}}}"]
    else:
        lines.append(f".include {corners_folder}/CACE{{corner}}.spice")
    lines += [".include CACE{DUT_path}", *elements, ".control", *control]

    # Write the figures on one line. A figure that the bench left undefined is written as a
    # word, so that no column shifts and no reader takes it for a number.
    lines += ["* write the figures for CACE", 'set cace_line = ""']
    for name in parameter.variables:
        lines += [f"if length({name}) > 0", f'set cace_line = "$cace_line $&{name}"', "else",
                  f'set cace_line = "$cace_line missing:{name}"', "end"]
    lines += ['echo "$cace_line" > CACE{filename}_CACE{N}.data', ".endc"]
    return "\n".join(lines)


def _ports(netlist, name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CaceError(f"{netlist} has no .subckt {name}")


def corner_text(corner, mismatch):
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f"* generated by {GENERATOR} from corner {corner['name']} of the limits, do not edit",
        f".lib cornerMOSlv.lib mos_{corner['process']}{suffix}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n"


def prepare(sheet, corners, parameters, out):
    """Write the run's templates, corners, .spiceinit, symbol, netlist copy and datasheet"""
    yaml = yaml_module()
    out = Path(out).resolve()
    for name in ("templates", "corners", "netlist", "symbol", "runs", "ota.yaml", "spiceinit",
                 "cace.log", "report.md"):
        target = out / name
        if target.is_dir():
            shutil.rmtree(target)
        elif target.exists():
            target.unlink()
    for name in ("templates", "corners", "netlist/schematic", "symbol"):
        (out / name).mkdir(parents=True, exist_ok=True)

    # write the corner libraries
    for name in corners:
        for mismatch in (False, True):
            suffix = "_mismatch" if mismatch else ""
            (out / "corners" / f"{name}{suffix}.spice").write_text(corner_text(sheet.corners[name], mismatch))

    # write one template for each parameter
    for name in parameters:
        parameter = sheet.parameters[name]
        source = _shown(parameter.bench, sheet.root)
        text = template_text(sheet, parameter, out / "corners")
        # the bench as an xschem sheet that holds the deck in one code block
        template = drawing.Sheet(f"{GENERATOR} from {source}")
        template.code("deck", 0, 0, text, only_toplevel=False)
        template.write(out / "templates" / parameter.template)

    # limit every run to one ngspice thread
    init = (spice.kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (out / "spiceinit").write_text(f"* generated by {GENERATOR} from the kit's .spiceinit, do not edit\n"
                                   f"{init}\nset num_threads=1\n")

    # stage the DUT where CACE looks for it
    name = sheet.data["name"]
    shutil.copyfile(sheet.netlist, out / "netlist" / "schematic" / f"{name}.spice")
    # CACE copies a symbol beside each run but never netlists it
    ports = [(port, "inout") for port in _ports(sheet.netlist, name)]
    (out / "symbol" / f"{name}.sym").write_text(drawing.symbol_text(ports, GENERATOR))

    # narrow the datasheet to this run
    data = dict(sheet.data)
    data["paths"] = dict(data["paths"], root=str(sheet.root), templates=str(out / "templates"),
                         netlist=str(out / "netlist"), verilog=str(out / "netlist" / "schematic"),
                         schematic=str(out / "symbol"), runs=str(out / "runs"),
                         scripts=str(sheet.root / data["paths"]["scripts"]))
    data["default_conditions"] = dict(data["default_conditions"])
    data["default_conditions"]["corner"] = dict(data["default_conditions"]["corner"], enumerate=list(corners))
    data["parameters"] = {}
    for name in parameters:
        entry = dict(sheet.data["parameters"][name])
        entry["tool"] = {"ngspice": dict(entry["tool"]["ngspice"], spiceinit_path=str(out / "spiceinit"))}
        data["parameters"][name] = entry
    copy = out / "ota.yaml"
    copy.write_text(f"# generated by {GENERATOR} from {_shown(sheet.path, sheet.root)}, do not edit\n"
                    + yaml.safe_dump(data, sort_keys=False))
    return copy


# CACE itself

def run_cace(sheet, copy, out, jobs, corners, parameters):
    """Run CACE on the narrowed datasheet.

    Returns (run folder or None, exit code, command, what CACE did, whether it simulated every run).
    """
    import importlib.util

    from howsize.cace_runs import collect, environment, simulated

    if importlib.util.find_spec("cace") is None:
        return None, None, "", "CACE is not installed in this Python", False
    arguments = [str(copy), "--jobs", str(jobs), "--run-path", str(out / "runs"), "--source", "schematic",
                 "--no-plot", "--no-progress-bar"]
    command = " ".join(["python", "-m", "cace"] + [_shown(argument, sheet.root) for argument in arguments])
    settings = dict(environment(), NO_COLOR="1", TERM="dumb", COLUMNS="200")
    print(f"cace: {command}", flush=True)
    with open(out / "cace.log", "w") as log:
        code = subprocess.run([sys.executable, "-m", "cace", *arguments], cwd=sheet.root, env=settings,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"cace: CACE exited {code}", flush=True)

    # count the runs that CACE simulated
    folders = sorted((out / "runs").glob("RUN_*"))
    if len(folders) != 1:
        return None, code, command, f"CACE exited {code} and left {len(folders)} run folders ({_first_error(out)})", False
    expected = done = 0
    for name in parameters:
        parameter = sheet.parameters[name]
        samples = len(condition_values(sheet, parameter, parameter.collate)) if parameter.collate else 1
        expected += samples * len(corners)
        done += sum(1 for run in collect(folders[0] / "parameters" / name, parameter).values()
                    if simulated(run.folder, parameter))
    if done != expected:
        return (folders[0], code, command,
                f"CACE exited {code} after simulating {done} of {expected} runs ({_first_error(out)})", False)
    return folders[0], code, command, f"it simulated {done} of {expected} runs here (exit status {code})", True


def _first_error(out):
    lines = (out / "cace.log").read_text(errors="replace").splitlines() if (out / "cace.log").is_file() else []
    for index, line in enumerate(lines):
        # take the exception line that closes a traceback
        if line.startswith("Traceback"):
            for later in lines[index + 1:]:
                if later and not later.startswith(" "):
                    return "first error: " + later.strip()
        if " ERROR " in line:
            return "first error: " + " ".join(line.split(" ERROR ", 1)[1].split()[:-1])
    return "cace.log names no error"


def _shown(path, root):
    """A path relative to the project where it lies inside it"""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(root):
        return str(path.relative_to(root))
    return str(path)


# judgement

@dataclass
class Judged:
    row: Row
    cells: dict
    verdict: str
    failed: bool


def _script(path):
    import importlib.util

    specification = importlib.util.spec_from_file_location(f"cace_script_{path.stem}", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def _limit(parameter, key, entry):
    spec = parameter.spec.get(key, {}).get(entry)
    return None if spec is None else float(spec["value"])


def judge(sheet, corners, parameters, results, problems):
    # name every broken or absent run once
    for name in parameters:
        parameter = sheet.parameters[name]
        samples = condition_values(sheet, parameter, parameter.collate) if parameter.collate else [None]
        for corner in corners:
            for sample in samples:
                where = f"{name} at {corner}" + ("" if sample is None else f", sample {sample}")
                run = results[name].get((corner, sample))
                if run is None:
                    problems.append(f"{where}: no run folder")
                elif run.problems:
                    problems.append(f"{where}: {'; '.join(run.problems)}")

    judged = []
    for row in sheet.rows:
        parameter = sheet.parameters.get(row.bench)
        if parameter is None:
            problems.append(f"row {row.name}: the datasheet has no parameter {row.bench}")
            judged.append(Judged(row, {}, "no datasheet entry", True))
            continue
        if parameter.name not in parameters:
            judged.append(Judged(row, {}, "left out", False))
            continue

        cells, violated, missing = {}, False, False
        for corner in corners:
            if row.corners and corner not in row.corners:
                cells[corner] = "not judged"
                continue
            runs = [run for key, run in results[parameter.name].items() if key[0] == corner]
            samples = condition_values(sheet, parameter, parameter.collate) if parameter.collate else [None]
            if len(runs) != len(samples) or any(run.problems for run in runs):
                cells[corner] = "missing"
                missing = True
                continue

            if row.statistic == "3sigma":
                collated = {name: [run.values[name] for run in runs] for name in parameter.variables}
                try:
                    derived = _script(parameter.script).postprocess(collated, {"corner": corner})
                    low = float(derived[row.keys["minimum"]][0])
                    high = float(derived[row.keys["maximum"]][0])
                    mean = statistics.mean(collated[row.figure])
                except Exception as error:
                    problems.append(f"{row.name} at {corner}: {parameter.script.name} failed: {error!r}")
                    cells[corner] = "missing"
                    missing = True
                    continue
                cells[corner] = f"{mean:.3g} ± {(high - low) / 2:.3g}"
                checks = [(low, _limit(parameter, row.keys["minimum"], "minimum"), "minimum"),
                          (high, _limit(parameter, row.keys["maximum"], "maximum"), "maximum")]
            else:
                value = runs[0].values[row.figure]
                cells[corner] = f"{value:.4g}"
                checks = [(value, _limit(parameter, row.figure, "minimum"), "minimum"),
                          (value, _limit(parameter, row.figure, "maximum"), "maximum")]
            for value, limit, entry in checks:
                if limit is not None and (value < limit if entry == "minimum" else value > limit):
                    violated = True
                    cells[corner] += " ✗"

        if missing:
            judged.append(Judged(row, cells, "missing", True))
        elif violated:
            judged.append(Judged(row, cells, "miss (stretch)" if row.stretch else "fail", not row.stretch))
        elif row.minimum is None and row.maximum is None:
            judged.append(Judged(row, cells, "printed", False))
        else:
            judged.append(Judged(row, cells, "stretch met" if row.stretch else "pass", False))
    return judged


# report

def _limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}{unit}"
    elif row.minimum is not None:
        text = f">= {row.minimum:g}{unit}"
    elif row.maximum is not None:
        text = f"<= {row.maximum:g}{unit}"
    else:
        return f"printed ({row.unit})" if row.unit else "printed"
    if row.statistic == "3sigma":
        text += f", mean ± 3 sigma of {row.samples} samples"
    return text + (", stretch" if row.stretch else "")


def write_report(out, label, sheet, corners, reason, command, judged, problems, verdict):
    lines = [f"<!-- generated by {GENERATOR}, do not edit -->", "", "# OTA datasheet run", ""]
    if sheet is None:
        lines += [f"The datasheet `{label}` could not be run, so nothing was simulated.", "",
                  f"Verdict: **{verdict}**", "", "## Problems", ""]
        lines += [f"- {problem}" for problem in problems] + [""]
        (out / "report.md").write_text("\n".join(lines))
        return

    netlist = _shown(sheet.netlist, sheet.root)
    if command:
        lines += [f"CACE ran the datasheet `{label}` on `{netlist}`, and {reason}. The command was "
                  f"`{command}`, and you find each run's deck, .spiceinit and ngspice log under "
                  f"`{_shown(out, sheet.root)}/runs/RUN_*/parameters`."]
    else:
        lines += [f"CACE did not run the datasheet `{label}`: {reason}."]
    lines += ["", f"The kit is {spice.kit_version()}. Every run has its own folder and one ngspice thread, "
              "and every mismatch sample has a fixed seed.", "",
              "A binding row passes when its value meets the limit at each of its corners. A stretch row "
              "and a printed row never fail the run, but a missing value fails it whatever the row. A run "
              "that printed an ngspice error is void, so each of its figures is missing. The verdict is "
              "PARTIAL when a passing run left corners or rows out.", "", f"Verdict: **{verdict}**", ""]

    lines += ["## Corners", "", "| Corner | Models | VDD | Temperature |", "|---|---|---|---|"]
    for name in corners:
        corner = sheet.corners[name]
        lines.append(f"| {name} | mos_{corner['process']} | {corner['vdd']} V | {corner['temp']} C |")
    left = [name for name in sheet.corners if name not in corners]
    if left:
        lines += ["", f"This run left out the corners {', '.join(left)}."]

    lines += ["", "## Figures", "",
              "A value marked ✗ misses its limit. The offset cells give the mean ± 3 sigma of the samples.", "",
              "| Row | Figure | Limit | " + " | ".join(corners) + " | Verdict |",
              "|---|---|---|" + "---|" * len(corners) + "---|"]
    for item in judged:
        cells = " | ".join(item.cells.get(corner, "") for corner in corners)
        lines.append(f"| {item.row.name} | {item.row.bench}.{item.row.figure} | {_limit_text(item.row)} | "
                     f"{cells} | {item.verdict} |")

    lines += ["", "## Problems", ""]
    lines += [f"- {problem}" for problem in problems] if problems else ["None."]
    lines.append("")
    (out / "report.md").write_text("\n".join(lines))


def run(datasheet="cace/ota.yaml", corners=None, out="build/cace", jobs=None, parameters=None):
    """Run the datasheet at its corners and write OUT/report.md; nonzero when a binding row fails"""
    from howsize.cace_runs import collect

    # Clear only a folder of this command's own, because the run empties parts of it.
    out = Path(out).resolve()
    marker = out / ".howsize-cace"
    if out.is_dir() and any(out.iterdir()) and not marker.is_file():
        print(f"cace: FAIL, {out} holds files that {COMMAND} did not write; give an empty or own folder",
              flush=True)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    marker.write_text(f"written by {COMMAND}, which may empty this folder\n")
    jobs = jobs or os.cpu_count() or 1
    label = str(datasheet)
    problems = []

    # read, check and generate
    try:
        sheet = load(datasheet)
        label = _shown(sheet.path, sheet.root)
        every_corner = condition_values(sheet, next(iter(sheet.parameters.values())), "corner")
        corners = list(every_corner) if corners is None else ([corners] if isinstance(corners, str) else list(corners))
        parameters = list(sheet.parameters) if parameters is None else list(parameters)
        for name in corners:
            if name not in every_corner or name not in sheet.corners:
                problems.append(f"corner {name} is not a corner of the datasheet and the limits")
        for name in parameters:
            if name not in sheet.parameters:
                problems.append(f"parameter {name} is not in the datasheet")
        if not corners or not parameters:
            problems.append("no corner or no parameter to run")
        problems += check(sheet)
        if not problems:
            print(f"cace: {label}, corners {', '.join(corners)}, parameters {', '.join(parameters)}", flush=True)
            copy = prepare(sheet, corners, parameters, out)
    except (CaceError, spice.KitError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        problems.append(f"{type(error).__name__}: {error}")
        sheet = None
    if problems:
        (out / "report.md").unlink(missing_ok=True)
        write_report(out, label, None, [], "", "", [], problems, "FAIL")
        print(f"cace: FAIL, {problems[0]}; see {out / 'report.md'}", flush=True)
        return 1

    # run CACE; a run it could not make, or made only in part, fails
    try:
        folder, code, command, reason, complete = run_cace(sheet, copy, out, jobs, corners, parameters)
    except (CaceError, OSError) as error:
        folder, code, command, reason, complete = None, None, "", f"CACE could not be started ({error})", False
    if not complete:
        problems.append(reason)

    # read every run and judge the rows
    results = {name: collect(folder / "parameters" / name, sheet.parameters[name]) if folder else {}
               for name in parameters}
    judged = judge(sheet, corners, parameters, results, problems)
    failed = any(item.failed for item in judged)
    if command and code != 0 and not failed:
        problems.append(f"CACE exited {code}, though every value was read and met its limit; see cace.log")
    if command and code == 0 and failed:
        problems.append("CACE exited 0, though this runner found the failures above")
    failed = failed or bool(problems)

    partial = len(corners) < len(sheet.corners) or any(item.verdict == "left out" for item in judged)
    verdict = "FAIL" if failed else ("PARTIAL" if partial else "PASS")
    write_report(out, label, sheet, corners, reason, command, judged, problems, verdict)
    print(f"cace: {verdict}; see {out / 'report.md'}", flush=True)
    return 1 if failed else 0
