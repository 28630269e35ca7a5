"""klayout and xschem runs started together"""

import os
import shutil
import stat
import tempfile
import threading
from pathlib import Path
from types import SimpleNamespace

from howsize.layout import batch
from howsize.reports.cace import run_cace
from howsize.schematic.xschem import netlist, prepare_home

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "xschem" / "benches" / "op.sch"
LAYOUT_ROUNDS = 4
LAYOUT_RUNS = 4
NETLIST_ROUNDS = 30
NETLIST_RUNS = 3

# a stand-in for CACE that records the HOME it was given
FAKE_CACE = '''
import os, sys
from pathlib import Path

home = Path(os.environ["HOME"])
folder = Path(sys.argv[sys.argv.index("--run-path") + 1]) / "RUN_fake"
folder.mkdir(parents=True)
xschem = home / ".xschem"
mode = oct(xschem.stat().st_mode & 0o777) if xschem.is_dir() else "missing"
(folder / "home.txt").write_text(f"{home}\\n{mode}\\n")
'''


def together(count, work):
    """Call work(index) in count threads released at the same moment; returns the results in order."""
    barrier = threading.Barrier(count)
    results = [None] * count
    errors = [None] * count

    def start(index):
        barrier.wait()
        try:
            results[index] = work(index)
        except Exception as error:
            errors[index] = error

    threads = [threading.Thread(target=start, args=(index,)) for index in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results, errors


def mode(path):
    return stat.S_IMODE(path.stat().st_mode)


# klayout

def test_layouts_drawn_together(howsize, tmp_path, monkeypatch):
    # collect the runs' temporary folders in one place to see that none is left behind
    temporary = tmp_path / "temporary"
    temporary.mkdir()
    monkeypatch.setenv("TMPDIR", str(temporary))

    failures = []
    for round_number in range(LAYOUT_ROUNDS):
        outs = [tmp_path / f"round{round_number}" / f"run{index}" for index in range(LAYOUT_RUNS)]
        results, errors = together(LAYOUT_RUNS, lambda index: howsize("layout", "ota_input_pair",
                                                                     "--out", outs[index]))
        for out, result, error in zip(outs, results, errors):
            gds = out / "ota_input_pair.gds"
            if error or result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
                failures.append(f"{out}: {error or result.stderr.strip()[-800:]}")
        print(f"round {round_number + 1}: {LAYOUT_RUNS} layouts started together, {len(failures)} failures so far")

    assert not failures, "\n".join(failures)
    assert not list(temporary.iterdir()), f"left in the temporary folder: {sorted(temporary.iterdir())}"


def _temporary_folder(result):
    lines = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    assert set(lines) == {"temporary folder", "TMPDIR", "folder exists", "SG13_dev loaded"}, result.stdout
    assert lines["temporary folder"] == lines["TMPDIR"]
    assert lines["folder exists"] == "True" and lines["SG13_dev loaded"] == "True", result.stdout
    return Path(lines["temporary folder"])


def test_every_klayout_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    script = CASES / "klayout_temporary_folder.py"
    results, errors = together(2, lambda index: batch.run(script, {}, capture=True))
    assert errors == [None, None], errors
    for result in results:
        print(result.stdout, result.stderr)
        assert result.returncode == 0

    folders = [_temporary_folder(result) for result in results]
    print(f"temporary folders: {folders}")
    assert folders[0] != folders[1]
    assert all(folder.parent == tmp_path for folder in folders)
    assert not any(folder.exists() for folder in folders)


def test_temporary_folder_removed_after_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    result = batch.run(CASES / "klayout_temporary_folder.py", {"fail": 1}, capture=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    folder = _temporary_folder(result)
    assert folder.parent == tmp_path and not folder.exists()


# xschem

def test_netlists_together_on_a_fresh_home(tmp_path, monkeypatch):
    failures = []
    for round_number in range(NETLIST_ROUNDS):
        home = tmp_path / f"home{round_number}"
        home.mkdir()
        monkeypatch.setenv("HOME", str(home))
        outs = [tmp_path / f"round{round_number}" / f"run{index}" for index in range(NETLIST_RUNS)]
        results, errors = together(NETLIST_RUNS, lambda index: netlist(BENCH, outs[index], "op", as_subcircuit=False,
                                                                      libraries=(ROOT / "xschem",)))
        failures += [f"{out}: {error}" for out, error in zip(outs, errors) if error]
        failures += [f"{out}: no netlist" for out, path in zip(outs, results) if path and not path.is_file()]
        assert (home / ".xschem").is_dir() and mode(home / ".xschem") == 0o700
    print(f"{NETLIST_ROUNDS} rounds of {NETLIST_RUNS} netlists started together, {len(failures)} failures")
    assert not failures, "\n".join(failures)


def test_home_prepared_on_an_empty_home(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    home, temporary = prepare_home()
    assert (home, temporary) == (str(tmp_path), False)
    assert (tmp_path / ".xschem").is_dir() and mode(tmp_path / ".xschem") == 0o700

    # a second call keeps the folder
    assert prepare_home() == (str(tmp_path), False)


def test_home_replaced_when_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "absent"))
    home, temporary = prepare_home()
    try:
        assert temporary and Path(home) != tmp_path / "absent"
        assert mode(Path(home) / ".xschem") == 0o700
    finally:
        if temporary:
            shutil.rmtree(home)
    assert not (tmp_path / "absent").exists()


# the HOME that CACE's xschem runs see

def _run_fake_cace(tmp_path, monkeypatch):
    fake = tmp_path / "fake" / "cace"
    fake.mkdir(parents=True)
    (fake / "__init__.py").write_text("")
    (fake / "__main__.py").write_text(FAKE_CACE)
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join(filter(None, [str(fake.parent), os.environ.get("PYTHONPATH")])))
    out = tmp_path / "out"
    out.mkdir()
    sheet = SimpleNamespace(root=tmp_path, parameters={})
    folder, code, command, reason, complete = run_cace(sheet, tmp_path / "sheet.yaml", out, 2, ["tt"], [])
    print(command, reason, (out / "cace.log").read_text())
    assert code == 0 and complete and folder == out / "runs" / "RUN_fake"
    home, xschem_mode = (folder / "home.txt").read_text().splitlines()
    return Path(home), xschem_mode


def test_cace_starts_on_a_prepared_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    seen, xschem_mode = _run_fake_cace(tmp_path, monkeypatch)
    assert seen == home
    assert xschem_mode == oct(0o700)
    assert (home / ".xschem").is_dir()


def test_cace_gets_a_temporary_home_when_home_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "absent"))
    seen, xschem_mode = _run_fake_cace(tmp_path, monkeypatch)
    assert seen != tmp_path / "absent"
    assert xschem_mode == oct(0o700)
    assert not seen.exists(), f"the temporary HOME {seen} was left behind"
    assert not (tmp_path / "absent").exists()
