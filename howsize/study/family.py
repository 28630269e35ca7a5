"""Sizer family study"""

import time
from pathlib import Path

from howsize.study import StudyError, judge, page
from howsize.study.cases import read_cases, select
from howsize.study.variant import Outcome, prepare, study


def run(cases_path, names, ci, out, page_path, pending, jobs, root, command):
    """Size and check the chosen variants, write the page, and judge each against its expectation"""
    if not 1 <= jobs <= 3:
        raise StudyError(f"jobs must be 1 to 3, found {jobs}")
    start = time.perf_counter()
    root = Path(root)

    # read every input before the first run
    cases = read_cases(cases_path)
    chosen = select(cases, names, ci)
    listed = judge.read_listed(pending)
    designs = {case.name: prepare(case, Path(out) / case.name, root) for case in chosen}
    limits = {design.limits_path for design in designs.values()}
    if len(limits) != 1:
        raise StudyError(f"the variants name different limits files: {', '.join(sorted(limits))}")
    limits = limits.pop()
    rows, corners = judge.limit_rows(root / limits)
    print(f"family: {len(chosen)} variants, {len(rows)} rows at {len(corners)} corners, under {out}", flush=True)

    # run each variant, and record one that cannot run as a failure
    outcomes = []
    for case in chosen:
        outcome = Outcome(case.name, designs[case.name])
        try:
            study(case, Path(out) / case.name, root, rows, corners, pending, jobs, outcome)
        except StudyError as error:
            outcome.error = str(error)
            print(f"family: {case.name}, could not run: {error}", flush=True)
        outcomes.append(outcome)

    # judge against the limits, the pending list and the expectations
    found = [miss for outcome in outcomes for miss in judge.misses(outcome.name, rows, outcome.simulated)]
    listing = judge.match(found, listed, [outcome.name for outcome in outcomes])
    known = {case.name: case for case in cases}
    verdicts = {outcome.name: judge.problems(known[outcome.name], outcome, listing) for outcome in outcomes}

    # write the page, then give the verdict last
    path = page.write(page_path, outcomes, verdicts, cases, cases_path, rows, corners, command, root, limits)
    print(f"family: wrote {path}", flush=True)
    for miss in listing.listed:
        print(f"family: {miss.variant}, listed miss {miss.row} at {miss.corner}, margin {miss.margin:.3g}")
    for name, problems in verdicts.items():
        for problem in problems:
            print(f"family: {name}, FAIL, {problem}")
    failed = [name for name, problems in verdicts.items() if problems]
    elapsed = time.perf_counter() - start
    if failed:
        print(f"family: FAIL, {len(failed)} of {len(outcomes)} variants against their expectation "
              f"({', '.join(failed)}), {elapsed:.0f} s", flush=True)
        return 1
    print(f"family: PASS, {len(outcomes)} variants as expected, {elapsed:.0f} s", flush=True)
    return 0
