"""Judging of the family's variants"""

import fnmatch
import tomllib
from dataclasses import dataclass

from howsize.reports.pending import PendingError, read_pending
from howsize.reports.rows import DatasheetError, read_rows
from howsize.study import StudyError
from howsize.study.configuration import BENCHES

PREFIX = "howsize:miss:"


@dataclass(frozen=True)
class Miss:
    variant: str
    row: str
    corner: str
    value: float
    margin: float

    @property
    def key(self):
        return f"{PREFIX}{self.variant}:{self.row}"


def limit_rows(limits, benches=BENCHES, stretch=True):
    """The locked rows that the benches measure and that have a bound, with the corners; `stretch` keeps stretch rows"""
    try:
        rows, corners = read_rows(limits)
    except (DatasheetError, tomllib.TOMLDecodeError, TypeError) as error:
        raise StudyError(f"{limits}: {error}") from None
    judged = [row for row in rows if row.bench in benches and (stretch or not row.stretch)
              and (row.low is not None or row.high is not None)]
    if not judged:
        raise StudyError(f"{limits}: no bounded row of the {', '.join(benches)} benches")
    return judged, corners


def margin(row, value):
    """Distance of a figure inside its limit in the row's unit, negative for a miss"""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def least(margins):
    """The worst of several margins"""
    if not margins:
        raise StudyError("no margin to judge")
    return min(margins)


def misses(variant, rows, simulated):
    """Every row missed at any corner, from {corner: {row: figure}}"""
    found = []
    for corner, figures in simulated.items():
        for row in rows:
            if row.name not in figures:
                raise StudyError(f"{variant}: no simulated {row.name} at {corner}")
            distance = margin(row, figures[row.name])
            if distance < 0:
                found.append(Miss(variant, row.name, corner, figures[row.name], distance))
    return found


def read_listed(path):
    """The family's rows of the pending list, each howsize:miss:VARIANT:ROW"""
    try:
        rows = read_pending(path, PREFIX)
    except PendingError as error:
        raise StudyError(str(error)) from None
    for row in rows:
        fields = row.key[len(PREFIX):].split(":")
        if len(fields) != 2 or not all(fields):
            raise StudyError(f"{path}: row {row.key} is not {PREFIX}VARIANT:ROW")
    return rows


@dataclass(frozen=True)
class Listing:
    unlisted: tuple
    listed: tuple
    stale: tuple


def match(found, rows, variants):
    """Hold the misses of the variants run to the pending rows. A row of a run variant that lists no miss is stale."""
    unlisted, listed, used = [], [], set()
    for miss in found:
        keys = [row.key for row in rows if fnmatch.fnmatchcase(miss.key, row.key)]
        if keys:
            listed.append(miss)
            used.update(keys)
        else:
            unlisted.append(miss)
    stale = []
    for row in rows:
        pattern = row.key[len(PREFIX):].split(":")[0]
        if row.key not in used and any(fnmatch.fnmatchcase(name, pattern) for name in variants):
            stale.append(row.key)
    return Listing(tuple(unlisted), tuple(listed), tuple(stale))


def problems(case, outcome, listing):
    """Why a variant fails its expectation, none when it holds"""
    found = []
    if outcome.error:
        return [f"could not run: {outcome.error}"]
    if case.expect == "refused":
        if outcome.sizing == "sized":
            found.append(f"sized, but a refusal matching /{case.reason}/ is expected")
        elif not case.reason_matches(outcome.reason):
            found.append(f"refused for another reason than /{case.reason}/: {outcome.reason}")
    elif outcome.sizing == "refused":
        found.append(f"refused: {outcome.reason}")
    if outcome.sizing == "sized" and not outcome.agreement_passed:
        found.append(f"agreement failed: {outcome.agreement}")

    # every miss in simulation must be listed, and every listed row must still miss
    own = [miss for miss in listing.unlisted if miss.variant == case.name]
    for miss in own:
        found.append(f"{miss.row} missed at {miss.corner}: {miss.value:.4g}, margin {miss.margin:.3g}, "
                     f"and {miss.key} is not on the pending list")
    for key in listing.stale:
        if fnmatch.fnmatchcase(case.name, key[len(PREFIX):].split(":")[0]):
            found.append(f"{key} is on the pending list, but the variant no longer misses it")
    return found
