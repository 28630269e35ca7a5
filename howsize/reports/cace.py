"""OTA datasheet runs through CACE"""

import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from howsize.reports.cace_deck import prepare
from howsize.reports.cace_judge import decide, judge
from howsize.reports.cace_report import write_report
from howsize.reports.cace_runs import collect, environment, simulated
from howsize.reports.cace_sheet import COMMAND, CaceError, check, condition_values, load, shown
from howsize.schematic.xschem import prepare_home
from howsize.tables import spice


def run_cace(sheet, copy, out, jobs, corners, parameters):
    """Run CACE on the narrowed datasheet.

    Returns (run folder or None, exit code, command, what CACE did, whether it simulated every run).
    """
    if importlib.util.find_spec("cace") is None:
        return None, None, "", "CACE is not installed in this Python", False
    arguments = [str(copy), "--jobs", str(jobs), "--run-path", str(out / "runs"), "--source", "schematic",
                 "--no-plot", "--no-progress-bar"]
    command = " ".join(["python", "-m", "cace"] + [shown(argument, sheet.root) for argument in arguments])
    settings = dict(environment(), NO_COLOR="1", TERM="dumb", COLUMNS="200")
    print(f"cace: {command}", flush=True)

    # Make xschem's folder in HOME first, because CACE starts its xschem runs together.
    home, temporary = prepare_home()
    settings["HOME"] = home
    try:
        with open(out / "cace.log", "w") as log:
            code = subprocess.run([sys.executable, "-m", "cace", *arguments], cwd=sheet.root, env=settings,
                                  stdout=log, stderr=subprocess.STDOUT).returncode
    finally:
        if temporary:
            shutil.rmtree(home, ignore_errors=True)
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


def run(datasheet="cace/ota.yaml", corners=None, out="build/cace", jobs=None, parameters=None):
    """Run the datasheet at its corners and write OUT/report.md; nonzero when a binding row fails"""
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
    chosen_corners, chosen_parameters = corners is not None, parameters is not None

    # read, check and generate
    try:
        sheet = load(datasheet)
        label = shown(sheet.path, sheet.root)
        every_corner = condition_values(sheet, next(iter(sheet.parameters.values())), "corner")
        corners = list(every_corner) if corners is None else ([corners] if isinstance(corners, str) else list(corners))
        parameters = list(sheet.parameters) if parameters is None else list(parameters)
        corners, parameters = list(dict.fromkeys(corners)), list(dict.fromkeys(parameters))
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
        folder, code, command, reason, complete = None, None, "", f"the CACE run failed ({error})", False
    if not complete:
        problems.append(reason)

    # read every run and judge the rows
    results = {}
    for name in parameters:
        try:
            results[name] = collect(folder / "parameters" / name, sheet.parameters[name]) if folder else {}
        except CaceError as error:
            problems.append(str(error))
            results[name] = {}
    judged = judge(sheet, corners, parameters, results, problems)
    failed = any(item.failed for item in judged)
    if command and code != 0 and not failed:
        problems.append(f"CACE exited {code}, though every value was read and met its limit; see cace.log")
    if command and code == 0 and failed:
        problems.append("CACE exited 0, though this runner found the failures above")

    # only a run narrowed on purpose may leave corners or parameters out
    verdict = decide(sheet, corners, parameters, judged, problems, chosen_corners, chosen_parameters)
    write_report(out, label, sheet, corners, reason, command, judged, problems, verdict, parameters)
    print(f"cace: {verdict}; see {out / 'report.md'}", flush=True)
    return 1 if verdict == "FAIL" else 0
