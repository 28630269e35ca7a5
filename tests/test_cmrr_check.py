"""CMRR bench check"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from howsize.ota import spec as ota_spec
from howsize.reports import cmrr_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NEEDED = ("benches/cmrr.spice", "netlist/ota.spice", "signoff/ota.limits.toml", "specs/ota.toml")


def project_copy(folder):
    for name in NEEDED:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, folder / name)
    return folder


def check(root, *args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    print(f"running howsize cmrr-check --root {root} {' '.join(args)}", flush=True)
    result = subprocess.run([sys.executable, "-m", "howsize", "cmrr-check", "--root", str(root), *args], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="")
    return result


def figure(text, name):
    found = re.findall(rf"^cmrr-check: {re.escape(name)} (\S+) dB at tt$", text, re.MULTILINE)
    assert len(found) == 1, text
    return float(found[0])


# comparison

@pytest.mark.parametrize("offset", [0.99, -0.99])
def test_figures_0_99_db_apart_agree(offset):
    assert cmrr_check.agrees(101.2 + offset, 101.2)


@pytest.mark.parametrize("offset", [1.01, -1.01])
def test_figures_1_01_db_apart_miss(offset):
    assert not cmrr_check.agrees(101.2 + offset, 101.2)


@pytest.mark.parametrize("bench, follower", [(math.nan, 101.2), (101.2, math.nan), (math.inf, math.inf),
                                             (101.2, -math.inf)])
def test_figure_not_finite_misses(bench, follower):
    assert not cmrr_check.agrees(bench, follower)


# values files

def test_figures_read_from_values():
    assert cmrr_check.read_figures(CASES / "cmrr_check_values.csv", "tt") == (101.088, 101.191)


@pytest.mark.parametrize("path, message", [
    (CASES / "cmrr_check_values_absent.csv", "left no values"),
    (CASES / "cmrr_check_values_garbled.csv", "unreadable line"),
    (CASES / "cmrr_check_values_no_follower.csv", "no value of cmrr_follower at tt"),
])
def test_unreadable_values_fail(path, message):
    with pytest.raises(cmrr_check.CheckError, match=message):
        cmrr_check.read_figures(path, "tt")


# second-method deck

@pytest.mark.parametrize("changes", [{}, {"current_ua = 4.5": "current_ua = 3.0",
                                      "capacitance_pf = 5.0": "capacitance_pf = 20.0",
                                      "common_mode_v = 0.6": "common_mode_v = 0.55"}])
def test_follower_deck_carries_the_design_inputs(tmp_path, changes):
    text = (ROOT / "specs" / "ota.toml").read_text()
    for old, new in changes.items():
        text = text.replace(old, new)
    (tmp_path / "ota.toml").write_text(text)
    spec = ota_spec.load(tmp_path / "ota.toml", ROOT)
    lines = cmrr_check.follower_deck(spec).splitlines()
    assert lines[0].startswith("* ota CMRR")
    assert f"IB vdd ibias {spec.bias_ua:g}u" in lines
    assert f"CL out 0 {spec.load_pf:g}p" in lines
    assert "x1 vdd 0 inp inn out ibias ota" in lines
    sources = [line for line in lines if line[0] in "VI"]
    assert [line for line in sources if " ac " in line] == [f"VINP inp 0 dc {spec.common_mode_v:g} ac 1",
                                                            "VCN inn out dc 0 ac 1"]
    assert lines[-1] == ".end"


def test_configuration_adds_the_follower_row():
    text = cmrr_check.config_text("benches/cmrr.spice", "build/cmrr-check/cmrr_follower.spice")
    assert 'include = "signoff/ota.limits.toml"' in text
    assert 'deck = "build/cmrr-check/cmrr_follower.spice"' in text
    assert 'figure = "cmrr_follower.cmrr_db"' in text


# runs

def test_check_without_bench_cannot_run(tmp_path):
    project_copy(tmp_path)
    (tmp_path / "benches" / "cmrr.spice").unlink()
    result = check(tmp_path)
    assert result.returncode == 2
    assert "error: cmrr-check:" in result.stderr


def test_mended_bench_agrees_at_tt(tmp_path):
    result = check(project_copy(tmp_path))
    assert result.returncode == 0
    assert abs(figure(result.stdout, "bench benches/cmrr.spice") - 101.1) < 0.5
    assert abs(figure(result.stdout, "follower") - 101.2) < 0.5


def test_feedback_drive_fault_misses_at_tt(tmp_path):
    project_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / "cmrr_feedback_drive.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = check(tmp_path)
    assert result.returncode == 1
    assert "cmrr-check: MISS" in result.stdout
    assert abs(figure(result.stdout, "bench benches/cmrr.spice") - 90.8) < 0.5
