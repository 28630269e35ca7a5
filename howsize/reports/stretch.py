"""Stretch rows against the pending list"""

from howsize.reports.pending import PendingError, read_pending
from howsize.reports.rows import DatasheetError, read_rows
from howsize.reports.values import read_extracted

PREFIX = "howsize:stretch:"


def pending_keys(path):
    try:
        return {row.key for row in read_pending(path, PREFIX)}
    except PendingError as error:
        raise DatasheetError(str(error)) from None


def judge(block, rows, corners, values, pending):
    """Each stretch row as met, missed or unmeasured, and the problems against the pending list"""
    verdicts, problems = {}, []
    for row in rows:
        if not row.stretch:
            continue
        found = [values.get((row.name, corner)) for corner in corners]
        if any(value is None for value in found):
            verdict = "not measured after extraction"
        elif row.meets([item for value in found for item in value]):
            verdict = "met"
        else:
            verdict = "missed"
        key = f"{PREFIX}{block}:{row.name}"
        verdicts[row.name] = verdict
        if verdict != "met" and key not in pending:
            problems.append(f"{row.name} is {verdict} and {key} is not on the pending list")
        if verdict == "met" and key in pending:
            problems.append(f"{row.name} is met at every corner, so {key} must leave the pending list")
    return verdicts, problems


def check(block, limits, values_path, pending_path):
    rows, corners = read_rows(limits)
    verdicts, problems = judge(block, rows, corners, read_extracted(values_path), pending_keys(pending_path))
    for name, verdict in verdicts.items():
        print(f"stretch: {block} {name}: {verdict}")
    for problem in problems:
        print(f"stretch: FAIL {problem}")
    print(f"stretch: {'FAIL' if problems else 'PASS'}, {len(verdicts)} stretch rows of {block}")
    return 1 if problems else 0
