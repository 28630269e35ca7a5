"""Rows judged from CACE runs"""

import importlib.util
import statistics
from dataclasses import dataclass

from howsize.reports.cace_sheet import Row, condition_values


@dataclass
class Judged:
    row: Row
    cells: dict
    verdict: str
    failed: bool


def _script(path):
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


def left_out(sheet, corners, parameters):
    """Corners of the limits and parameters of the datasheet that a run leaves out"""
    return ([name for name in sheet.corners if name not in corners],
            [name for name in sheet.parameters if name not in parameters])


def decide(sheet, corners, parameters, judged, problems, chosen_corners=False, chosen_parameters=False):
    """PASS, PARTIAL or FAIL of a judged run; only corners or parameters chosen on purpose may be left out"""
    corners_out, parameters_out = left_out(sheet, corners, parameters)
    if corners_out and not chosen_corners:
        problems.append(f"the run was asked for every corner, but left out {', '.join(corners_out)}")
    if parameters_out and not chosen_parameters:
        problems.append(f"the run was asked for every parameter, but left out {', '.join(parameters_out)}")

    # every row that was run needs a cell at every corner of the run
    for item in judged:
        if item.verdict in ("left out", "no datasheet entry"):
            continue
        unjudged = [corner for corner in corners if corner not in item.cells]
        if unjudged:
            problems.append(f"row {item.row.name} was left unjudged at {', '.join(unjudged)}")

    if problems or any(item.failed for item in judged):
        return "FAIL"
    if corners_out or parameters_out:
        return "PARTIAL"
    return "PASS"
