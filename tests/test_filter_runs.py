"""Printed values of the filter's ngspice runs"""

import pytest

from howsize.filter import runs
from howsize.tables.spice import SpiceError


def test_every_name_read_once():
    assert runs.values("gain_db = 6.02\nother = 1\nzero_hz = 1.5e5\n", ["gain_db", "zero_hz"], "run") == {
        "gain_db": 6.02, "zero_hz": 1.5e5}


@pytest.mark.parametrize("output, message", [
    ("gain_db = 6.02\n", "printed no zero_hz"),
    ("gain_db = 6.02\ngain_db = 6.10\nzero_hz = 1\n", "gain_db twice"),
    ("gain_db = abc\nzero_hz = 1\n", "not a number"),
    ("gain_db = nan\nzero_hz = 1\n", "not finite"),
    ("gain_db = inf\nzero_hz = 1\n", "not finite"),
    ("", "printed no gain_db"),
])
def test_missing_repeated_or_garbled_values_fail(output, message):
    with pytest.raises(SpiceError, match=message):
        runs.values(output, ["gain_db", "zero_hz"], "run")
