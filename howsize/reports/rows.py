"""Specification rows of a limits file"""

import tomllib
from dataclasses import dataclass
from pathlib import Path


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str
    stretch: bool
    samples: int
    about: str

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "printed"

    def meets(self, values):
        return all((self.low is None or value >= self.low) and (self.high is None or value <= self.high)
                   for value in values)


def read_rows(limits):
    path = Path(limits)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such limits file")
    data = tomllib.loads(path.read_text())
    rows = []
    for entry in data.get("spec", []):
        try:
            bench, figure = entry["figure"].split(".", 1)
            rows.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            bool(entry.get("stretch", False)), int(entry.get("samples", 0)), entry.get("about", "")))
        except (KeyError, ValueError, AttributeError):
            raise DatasheetError(f"{path}: a [[spec]] row lacks a name or a BENCH.FIGURE") from None
    corners = [entry["name"] for entry in data.get("corner", [])]
    if not rows or not corners:
        raise DatasheetError(f"{path}: no [[spec]] rows or no [[corner]]")
    return rows, corners


def cell(values):
    """A figure, or the band of a figure over mismatch samples"""
    if len(values) == 2:
        return f"{values[0]:.3g} to {values[1]:.3g}"
    return f"{values[0]:.4g}"
