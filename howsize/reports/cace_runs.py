"""Reading of CACE run folders"""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from howsize import KIT
from howsize.reports.cace_sheet import CaceError, yaml_module

# the names under which CACE keeps ngspice's output
LOGS = ("ngspice_stdout.out", "ngspice_stderr.out")


@dataclass
class RunResult:
    corner: str
    sample: int | None
    folder: Path
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


def environment():
    """ngspice's environment: this kit for the .spiceinit, one OpenMP thread"""
    if "PDK_ROOT" not in os.environ:
        raise CaceError("PDK_ROOT is not set")
    return dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")


def _netlisted(folder, parameter):
    # xschem writes a deck even when it cannot place the block, so look for the block's own lines
    deck = folder / f"{parameter.stem}.spice"
    return deck.is_file() and "set cace_line" in deck.read_text(errors="replace")


def simulated(folder, parameter):
    """Whether a run got as far as ngspice: a netlisted deck and its output"""
    return _netlisted(folder, parameter) and any((folder / name).is_file() for name in LOGS)


def read_run(folder, parameter):
    """Figures of one run folder, or the reasons there are none"""
    problems = []
    if not _netlisted(folder, parameter):
        return {}, [f"no netlisted deck {parameter.stem}.spice with the template's lines"]
    logs = [folder / name for name in LOGS]
    if not any(log.is_file() for log in logs):
        return {}, ["ngspice left no output"]

    # Any error voids the run, as in sign-off.
    voided = False
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            words = line.strip().lower()
            if words.startswith(("error", "fatal")) or "simulation(s) aborted" in words:
                problems.append(f"ngspice: {line.strip()}")
                voided = True
                break

    results = sorted(folder.glob(f"{parameter.stem}_*.data"))
    if len(results) != 1:
        problems.append(f"{len(results)} result files instead of one")
        return {}, problems
    lines = [line for line in results[0].read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 1:
        problems.append(f"{results[0].name} holds {len(lines)} lines instead of one")
        return {}, problems
    words = lines[0].split()
    if len(words) != len(parameter.variables):
        problems.append(f"{results[0].name} holds {len(words)} values for {len(parameter.variables)} figures")
        return {}, problems

    values = {}
    for name, word in zip(parameter.variables, words):
        if word.startswith("missing:"):
            problems.append(f"the bench left {name} undefined")
            continue
        try:
            value = float(word)
        except ValueError:
            problems.append(f"{name} is {word!r}, not a number")
            continue
        if not math.isfinite(value):
            problems.append(f"{name} is {word}")
            continue
        values[name] = value
    return ({} if voided else values), problems


def collect(folder, parameter):
    """{(corner, sample): RunResult} of every run folder of a parameter"""
    results = {}
    yaml = yaml_module()
    for conditions_path in sorted(Path(folder).rglob("conditions.yaml")):
        try:
            conditions = yaml.safe_load(conditions_path.read_text(errors="replace"))
            corner = conditions["corner"]
            sample = int(conditions[parameter.collate]) if parameter.collate else None
        except (yaml.YAMLError, TypeError, KeyError, ValueError) as error:
            raise CaceError(f"{conditions_path}: garbled conditions ({type(error).__name__}: {error})") from None
        if not isinstance(corner, str) or not corner:
            raise CaceError(f"{conditions_path}: garbled conditions, corner {corner!r}")
        key = (corner, sample)
        run = RunResult(corner, key[1], conditions_path.parent)
        run.values, run.problems = read_run(conditions_path.parent, parameter)
        if key in results:
            run.problems.append(f"a second run of {corner} in {results[key].folder}")
        results[key] = run
    return results
