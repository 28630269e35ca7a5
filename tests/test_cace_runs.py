"""Reading of CACE run folders"""

from pathlib import Path

import pytest

from howsize.reports.cace_runs import collect, read_run, simulated
from howsize.reports.cace_sheet import CaceError, Parameter

LOOP = Parameter("loop", "loop.sch", Path("benches/loop.spice"), ["dc_gain_db", "ugf_mhz", "pm_deg"], None, None, [],
                 {})
OFFSET = Parameter("offset", "offset.sch", Path("benches/offset.spice"), ["vos_mv"], "sample",
                   Path("cace/scripts/offset_spread.py"), [], {})
GOOD = {"dc_gain_db": 68.9731, "ugf_mhz": 1.57233, "pm_deg": 79.6198}
LINE = " 68.9731 1.57233 79.6198"
STDOUT = """
Note: No compatibility mode selected!

Circuit: ** sch_path: loop.sch

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 361
dc_gain_db          =  6.897310e+01
ugf_mhz = 1.57233
pm_deg = 79.6198
Note: Simulation executed from .control section
"""
STDERR = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def deck(parameter):
    lines = [f"** sch_path: {parameter.stem}.sch", ".control", "* write the figures for CACE", 'set cace_line = ""']
    for name in parameter.variables:
        lines += [f"if length({name}) > 0", f'set cace_line = "$cace_line $&{name}"', "else",
                  f'set cace_line = "$cace_line missing:{name}"', "end"]
    lines += [f'echo "$cace_line" > {parameter.stem}_0.data', ".endc", ".end", ""]
    return "\n".join(lines)


def run_folder(folder, parameter=LOOP, line=LINE, corner="tt", sample=None, stdout=STDOUT, stderr=STDERR,
               results=None, text=None):
    """A run folder as CACE leaves it; `text` replaces the deck (False leaves none), `results` the .data files"""
    folder.mkdir(parents=True, exist_ok=True)
    conditions = f"N: 0\ncorner: {corner}\nfilename: {parameter.stem}\n"
    if sample is not None:
        conditions += f"sample: {sample}\n"
    (folder / "conditions.yaml").write_text(conditions)
    if text is not False:
        (folder / f"{parameter.stem}.spice").write_text(deck(parameter) if text is None else text)
    if stdout is not None:
        (folder / "ngspice_stdout.out").write_text(stdout)
    if stderr is not None:
        (folder / "ngspice_stderr.out").write_text(stderr)
    for name, content in (results if results is not None else {f"{parameter.stem}_0.data": line + "\n"}).items():
        if isinstance(content, bytes):
            (folder / name).write_bytes(content)
        else:
            (folder / name).write_text(content)
    return folder


def test_good_run_gives_its_figures_exactly(tmp_path):
    folder = run_folder(tmp_path / "run_0")
    values, problems = read_run(folder, LOOP)
    print(values, problems)
    assert problems == []
    assert values == GOOD
    assert simulated(folder, LOOP)


# ngspice errors void the whole run

@pytest.mark.parametrize("log, line", [
    ("stdout", "Error: no such vector ugf_hz"),
    ("stdout", "  ERROR on line 12 or its substitute:"),
    ("stdout", "run simulation(s) aborted"),
    ("stderr", "Error: measure  ugf_hz  (WHEN) : out of interval"),
    ("stderr", "fatal error: cannot open the model file"),
    ("stderr", "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted"),
])
def test_ngspice_error_voids_the_run(tmp_path, log, line):
    logs = {"stdout": STDOUT, "stderr": STDERR}
    logs[log] += line + "\n"
    folder = run_folder(tmp_path / "run_0", **logs)
    values, problems = read_run(folder, LOOP)
    print(values, problems)
    assert problems == [f"ngspice: {line.strip()}"]
    assert values == {}


@pytest.mark.parametrize("stdout, stderr", [(None, STDERR), (STDOUT, None)])
def test_one_log_is_enough(tmp_path, stdout, stderr):
    folder = run_folder(tmp_path / "run_0", stdout=stdout, stderr=stderr)
    assert read_run(folder, LOOP) == (GOOD, [])


def test_no_log_fails(tmp_path):
    folder = run_folder(tmp_path / "run_0", stdout=None, stderr=None)
    assert read_run(folder, LOOP) == ({}, ["ngspice left no output"])
    assert not simulated(folder, LOOP)


@pytest.mark.parametrize("text", [False, "** sch_path: loop.sch\n* xschem placed no block\n.end\n"])
def test_no_deck_fails(tmp_path, text):
    folder = run_folder(tmp_path / "run_0", text=text)
    assert read_run(folder, LOOP) == ({}, ["no netlisted deck loop.spice with the template's lines"])
    assert not simulated(folder, LOOP)


# result files

@pytest.mark.parametrize("results, problem", [
    ({"loop_0.data": LINE, "loop_1.data": LINE}, "2 result files instead of one"),
    ({}, "0 result files instead of one"),
    ({"loop_0.data": LINE + "\n" + LINE + "\n"}, "loop_0.data holds 2 lines instead of one"),
    ({"loop_0.data": "\n"}, "loop_0.data holds 0 lines instead of one"),
    ({"loop_0.data": " 68.9731 1.57233"}, "loop_0.data holds 2 values for 3 figures"),
    ({"loop_0.data": LINE + " 12.5"}, "loop_0.data holds 4 values for 3 figures"),
])
def test_wrong_result_file_fails(tmp_path, results, problem):
    folder = run_folder(tmp_path / "run_0", results=results)
    values, problems = read_run(folder, LOOP)
    print(values, problems)
    assert (values, problems) == ({}, [problem])


def test_unreadable_result_file_fails(tmp_path):
    folder = run_folder(tmp_path / "run_0", results={"loop_0.data": b" 68.9731 \xff\xfe 79.6198\n"})
    values, problems = read_run(folder, LOOP)
    print(values, problems)
    assert len(problems) == 1 and problems[0].startswith("ugf_mhz is ")
    assert "ugf_mhz" not in values


# one bad column gives no figure and leaves the others

@pytest.mark.parametrize("word, problem", [
    ("nan", "ugf_mhz is nan"),
    ("inf", "ugf_mhz is inf"),
    ("-inf", "ugf_mhz is -inf"),
    ("1.57e", "ugf_mhz is '1.57e', not a number"),
    ("ugf", "ugf_mhz is 'ugf', not a number"),
    ("missing:ugf_mhz", "the bench left ugf_mhz undefined"),
])
def test_bad_column_gives_no_figure(tmp_path, word, problem):
    folder = run_folder(tmp_path / "run_0", line=f" 68.9731 {word} 79.6198")
    values, problems = read_run(folder, LOOP)
    print(values, problems)
    assert problems == [problem]
    assert values == {"dc_gain_db": 68.9731, "pm_deg": 79.6198}


# every run of a parameter

def test_collect_keys_runs_by_corner(tmp_path):
    for index, corner in enumerate(("tt", "ss_hot", "ff_cold")):
        run_folder(tmp_path / f"run_{index}", corner=corner, line=f" {60 + index} 1.5 75")
    results = collect(tmp_path, LOOP)
    assert sorted(results) == [("ff_cold", None), ("ss_hot", None), ("tt", None)]
    assert results[("ss_hot", None)].values["dc_gain_db"] == 61.0
    assert not any(run.problems for run in results.values())


def test_collect_flags_a_repeated_corner(tmp_path):
    run_folder(tmp_path / "run_0", corner="tt")
    run_folder(tmp_path / "run_1", corner="ss_hot")
    run_folder(tmp_path / "run_2", corner="tt")
    results = collect(tmp_path, LOOP)
    assert sorted(results) == [("ss_hot", None), ("tt", None)]
    assert results[("ss_hot", None)].problems == []
    assert results[("tt", None)].problems == [f"a second run of tt in {tmp_path / 'run_0'}"]


def test_collect_keys_samples_and_flags_a_repeated_one(tmp_path):
    run_folder(tmp_path / "run_0", OFFSET, line=" 0.42", sample=3)
    run_folder(tmp_path / "run_1", OFFSET, line=" -0.17", sample=4)
    run_folder(tmp_path / "run_2", OFFSET, line=" 0.42", sample=4, corner="ss_hot")
    results = collect(tmp_path, OFFSET)
    assert sorted(results) == [("ss_hot", 4), ("tt", 3), ("tt", 4)]
    assert results[("tt", 4)].values == {"vos_mv": -0.17}
    assert not any(run.problems for run in results.values())

    run_folder(tmp_path / "run_3", OFFSET, line=" 0.51", sample=3)
    results = collect(tmp_path, OFFSET)
    assert results[("tt", 3)].problems == [f"a second run of tt in {tmp_path / 'run_0'}"]
    assert results[("tt", 4)].problems == []


@pytest.mark.parametrize("parameter, text", [
    (LOOP, "corner: [tt\n"),                    # not YAML
    (LOOP, "- tt\n"),                           # not a table
    (LOOP, "N: 0\nfilename: loop\n"),           # no corner
    (LOOP, "corner: 27\n"),                     # a corner that is no name
    (OFFSET, "corner: tt\n"),                   # no sample
    (OFFSET, "corner: tt\nsample: three\n"),    # a sample that is no number
])
def test_garbled_conditions_fail(tmp_path, parameter, text):
    run_folder(tmp_path / "run_0", parameter, line=" 0.42" if parameter is OFFSET else LINE, sample=1)
    (tmp_path / "run_0" / "conditions.yaml").write_text(text)
    with pytest.raises(CaceError, match="garbled conditions"):
        collect(tmp_path, parameter)
