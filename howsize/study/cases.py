"""Sizer family cases"""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from howsize.study import StudyError

OUTCOMES = ("sized", "refused")
KEYS = {"name", "expect", "reason", "ci"}
NAME = re.compile(r"^[a-z0-9_]+$")


@dataclass(frozen=True)
class Case:
    name: str
    spec: Path
    expect: str
    reason: str
    ci: bool

    def reason_matches(self, line):
        return bool(self.reason) and re.search(self.reason, line, re.IGNORECASE) is not None


def read_cases(path):
    """Every variant of a cases file, each with its design-input file beside it"""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such cases file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not TOML ({error})") from None
    unknown = sorted(set(data) - {"variant"})
    if unknown:
        raise StudyError(f"{path}: unknown key {unknown[0]}")
    tables = data.get("variant")
    if not isinstance(tables, list) or not tables:
        raise StudyError(f"{path}: no [[variant]]")

    cases = []
    for number, table in enumerate(tables, start=1):
        cases.append(_case(path, number, table))
        if [case.name for case in cases].count(cases[-1].name) > 1:
            raise StudyError(f"{path}: variant {cases[-1].name} is given twice")

    # demand a case for every design-input file of the folder
    named = {case.spec.name for case in cases}
    for spec in sorted(path.parent.glob("*.toml")):
        if spec != path and spec.name not in named:
            raise StudyError(f"{path}: {spec.name} has no [[variant]]")
    return cases


def _case(path, number, table):
    where = f"{path}: variant {number}"
    if not isinstance(table, dict):
        raise StudyError(f"{where}: not a table")
    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise StudyError(f"{where}: unknown key {unknown[0]}")

    name = table.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        raise StudyError(f"{where}: name must be lower-case letters, digits and underscores, found {name!r}")
    spec = path.parent / f"{name}.toml"
    if not spec.is_file():
        raise StudyError(f"{where}: no design-input file {spec}")

    expect = table.get("expect")
    if expect not in OUTCOMES:
        raise StudyError(f"{where}: expect must be one of {', '.join(OUTCOMES)}, found {expect!r}")
    reason = table.get("reason", "")
    if expect == "refused":
        if not isinstance(reason, str) or not reason.strip():
            raise StudyError(f"{where}: a refused variant needs its reason")
        try:
            re.compile(reason)
        except re.error as error:
            raise StudyError(f"{where}: reason {reason!r} is no regular expression ({error})") from None
    elif reason:
        raise StudyError(f"{where}: a sized variant has no reason")
    ci = table.get("ci", False)
    if not isinstance(ci, bool):
        raise StudyError(f"{where}: ci must be true or false, found {ci!r}")
    return Case(name, spec, expect, reason, ci)


def select(cases, names, ci):
    """The cases named, or CI's, or every case"""
    if names:
        known = {case.name: case for case in cases}
        missing = [name for name in names if name not in known]
        if missing:
            raise StudyError(f"no variant {', '.join(missing)} in the cases file")
        chosen = [known[name] for name in dict.fromkeys(names)]
    else:
        chosen = list(cases)
    if ci:
        chosen = [case for case in chosen if case.ci]
    if not chosen:
        raise StudyError("no variant selected")
    return chosen
