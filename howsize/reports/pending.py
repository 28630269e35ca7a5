"""Pending list"""

from dataclasses import dataclass
from pathlib import Path


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str


def read_pending(path, prefix=""):
    """Rows of the pending list whose key starts with prefix, each with its reason"""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#") or not fields[0].startswith(prefix):
            continue
        if len(fields) < 2 or not fields[1].strip():
            raise PendingError(f"{path}:{number}: row {fields[0]} gives no reason")
        rows.append(Row(fields[0], fields[1].strip()))
    return rows
