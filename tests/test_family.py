"""Sizer family study"""

from pathlib import Path

import pytest

from howsize.reports.pending import Row
from howsize.study import StudyError, commands, figures, judge
from howsize.study.cases import Case, read_cases, select
from howsize.study.variant import Outcome, prepare

ROOT = Path(__file__).resolve().parent.parent
FAMILY = ROOT / "tests" / "cases" / "family"
ROWS, CORNERS = judge.limit_rows(ROOT / "signoff" / "ota.limits.toml")
MET = {"dc_gain": 68.0, "unity_gain_frequency": 1.5, "phase_margin": 75.0, "psrr_1k": 80.0,
       "supply_current": 21.0, "psrr_1m": 45.0}
CSV = "row,where,value,unit,netlist\n"


def sized_case(name="bias_4ua"):
    return Case(name, FAMILY / f"{name}.toml", "sized", "", True)


def refused_case(name="gain_80db", reason="DC gain"):
    return Case(name, FAMILY / f"{name}.toml", "refused", reason, True)


def sized_outcome(name="bias_4ua", row=None, value=None, corner="ss_hot"):
    simulated = {each: dict(MET) for each in CORNERS}
    if row:
        simulated[corner][row] = value
    return Outcome(name, sizing="sized", agreement="agreement: PASS", agreement_passed=True, simulated=simulated)


def verdict(case, outcome, pending=()):
    rows = [judge_row(key) for key in pending]
    found = judge.misses(outcome.name, ROWS, outcome.simulated)
    listing = judge.match(found, rows, [outcome.name])
    return judge.problems(case, outcome, listing)


def judge_row(key):
    return Row(key, "a reason")


def test_judged_rows_are_the_locked_ones():
    assert {row.name for row in ROWS} == set(MET)
    assert CORNERS == ["tt", "ss_hot", "ff_cold"]


@pytest.mark.parametrize("row, value, met", [
    ("dc_gain", 59.99, False), ("dc_gain", 60.01, True),
    ("unity_gain_frequency", 0.799, False), ("unity_gain_frequency", 0.801, True),
    ("phase_margin", 54.99, False), ("phase_margin", 55.01, True),
    ("supply_current", 30.01, False), ("supply_current", 29.99, True),
    ("psrr_1k", 49.99, False), ("psrr_1k", 50.01, True),
    ("psrr_1m", 29.99, False), ("psrr_1m", 30.01, True),
])
def test_figure_just_past_each_limit(row, value, met):
    found = verdict(sized_case(), sized_outcome(row=row, value=value))
    assert (found == []) == met, found


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_worst_corner_decides(corner):
    found = judge.misses("bias_4ua", ROWS, sized_outcome(row="phase_margin", value=50.0, corner=corner).simulated)
    assert [(miss.row, miss.corner) for miss in found] == [("phase_margin", corner)]


def test_least_margin_in_both_orders():
    assert judge.least([1.5, -0.2]) == -0.2
    assert judge.least([-0.2, 1.5]) == -0.2
    with pytest.raises(StudyError):
        judge.least([])


def test_listed_miss_is_accepted():
    outcome = sized_outcome(row="dc_gain", value=59.0)
    assert verdict(sized_case(), outcome) != []
    assert verdict(sized_case(), outcome, ["howsize:miss:bias_4ua:dc_gain"]) == []


def test_listed_row_that_no_longer_misses_fails():
    found = verdict(sized_case(), sized_outcome(), ["howsize:miss:bias_4ua:dc_gain"])
    assert len(found) == 1 and "no longer misses" in found[0]


def test_row_of_a_variant_not_run_is_left_alone():
    assert verdict(sized_case(), sized_outcome(), ["howsize:miss:bias_3ua:dc_gain"]) == []


def test_listed_refusal_row_is_stale():
    outcome = Outcome("gain_80db", sizing="refused", reasons=["size: target missed: DC gain at ss_hot is 71 dB"])
    found = verdict(refused_case(), outcome, ["howsize:miss:gain_80db:dc_gain"])
    assert len(found) == 1 and "no longer misses" in found[0]


def test_garbled_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("howsize:miss:bias_4ua   a reason\n")
    with pytest.raises(StudyError, match="VARIANT:ROW"):
        judge.read_listed(path)
    path.write_text("howsize:miss:bias_4ua:dc_gain\n")
    with pytest.raises(StudyError, match="no reason"):
        judge.read_listed(path)
    with pytest.raises(StudyError, match="no pending list"):
        judge.read_listed(tmp_path / "absent")


def test_failed_agreement_fails():
    outcome = sized_outcome()
    outcome.agreement_passed = False
    assert verdict(sized_case(), outcome) != []


@pytest.mark.parametrize("line, problems", [
    ("size: target missed: DC gain at ss_hot is 71.3 dB, below the 80 dB target", 0),
    ("size: target missed: the MIR pole at ss_hot is 3.6 times the unity-gain frequency, below 4", 1),
    ("error: no nmos point at gm/ID 30.3", 1),
])
def test_refusal_reason(line, problems):
    outcome = Outcome("gain_80db", sizing="refused", reasons=[line])
    assert len(verdict(refused_case(), outcome)) == problems


def test_refusal_reason_is_the_first_line():
    outcome = Outcome("gain_80db", sizing="refused",
                      reasons=["size: target missed: M4 at tt has 29 mV above VDSAT", "DC gain at ss_hot is 71 dB"])
    assert len(verdict(refused_case(), outcome)) == 1


def test_sized_instead_of_refused_fails():
    assert "sized, but" in verdict(refused_case(), sized_outcome("gain_80db"))[0]


def test_refused_instead_of_sized_fails():
    outcome = Outcome("bias_4ua", sizing="refused", reasons=["size: target missed: supply current"])
    assert verdict(sized_case(), outcome)[0].startswith("refused")


def test_run_that_could_not_run_fails():
    assert verdict(sized_case(), Outcome("bias_4ua", error="signoff sim failed"))[0].startswith("could not run")


def run_result(tmp_path, returncode, stdout="", stderr=""):
    return commands.Run(("howsize", "size"), returncode, stdout, stderr, tmp_path / "size.log")


def test_sizing_outcomes(tmp_path):
    assert commands.sizing_outcome(run_result(tmp_path, 0)) == ("sized", [])
    stdout = "size: round 1\nsize: target missed: DC gain low\nsize: target missed: M4 margin\nsize: FAIL\n"
    assert commands.sizing_outcome(run_result(tmp_path, 1, stdout)) == (
        "refused", ["size: target missed: DC gain low", "size: target missed: M4 margin"])
    assert commands.sizing_outcome(run_result(tmp_path, 1, "", "error: no nmos point\n")) == (
        "refused", ["error: no nmos point"])


def test_crash_is_no_refusal(tmp_path):
    stderr = "Traceback (most recent call last):\n  ...\nKeyError: 'M3'\n"
    with pytest.raises(StudyError, match="no refusal"):
        commands.sizing_outcome(run_result(tmp_path, 1, "", stderr))
    with pytest.raises(StudyError, match="no refusal"):
        commands.sizing_outcome(run_result(tmp_path, 2, "", "usage: howsize\n"))


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    lines = [f"{name},tt,{value},x,schematic" for name, value in MET.items()]
    path.write_text(CSV + "\n".join(lines) + "\n")
    assert figures.simulated(path, "tt", list(MET)) == MET


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no values"):
        figures.simulated(tmp_path / "values.csv", "tt", list(MET))


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ndc_gain,tt,60\n", "garbled"),
    (CSV + "dc_gain,tt,abc,dB,schematic\n", "unreadable"),
    (CSV + "dc_gain,tt,60,dB,schematic\n", "no schematic value"),
    (CSV + "dc_gain,tt,60,dB,schematic\ndc_gain,tt,61,dB,schematic\n", "twice"),
])
def test_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        figures.simulated(path, "tt", ["dc_gain"] if message == "twice" else list(MET))


def test_predicted_figure_missing_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[prediction.tt]\ndc_gain_db = 68.0\n")
    with pytest.raises(StudyError, match="ugf_mhz"):
        figures.predicted(path, ["tt"])
    with pytest.raises(StudyError, match="no sizes file"):
        figures.predicted(tmp_path / "absent.toml", ["tt"])


def test_cases_of_the_project():
    cases = read_cases(FAMILY / "cases.toml")
    assert len(cases) >= 8
    checked = select(cases, [], ci=True)
    assert sorted(case.expect for case in checked) == ["refused", "sized"]


def write_cases(folder, text, variants=("one",)):
    for name in variants:
        (folder / f"{name}.toml").write_text('base = "specs/ota.toml"\n')
    path = folder / "cases.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ('[[variant]]\nname = "two"\nexpect = "sized"\n', "no design-input file"),
    ('[[variant]]\nname = "one"\nexpect = "maybe"\n', "expect must be"),
    ('[[variant]]\nname = "one"\nexpect = "refused"\n', "needs its reason"),
    ('[[variant]]\nname = "one"\nexpect = "refused"\nreason = "("\n', "no regular expression"),
    ('[[variant]]\nname = "one"\nexpect = "sized"\nci = "yes"\n', "ci must be"),
    ('[[variant]]\nname = "one"\nexpect = "sized"\n[[variant]]\nname = "one"\nexpect = "sized"\n', "twice"),
    ('[[variant]\n', "not TOML"),
    ('', "no \\[\\[variant\\]\\]"),
])
def test_garbled_cases_file_fails(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        read_cases(write_cases(tmp_path, text))


def test_variant_file_without_case_fails(tmp_path):
    path = write_cases(tmp_path, '[[variant]]\nname = "one"\nexpect = "sized"\n', ("one", "two"))
    with pytest.raises(StudyError, match="two.toml has no"):
        read_cases(path)


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no such cases file"):
        read_cases(tmp_path / "cases.toml")


@pytest.mark.parametrize("text, message", [
    ('base = "specs/ota.toml"\n[load]\ncapacitance_pf = 2.0\n', None),
    ('base = "specs/ota.toml"\n[load\n', "not TOML"),
    ('[load]\ncapacitance_pf = 2.0\n', "base must name"),
    ('base = "specs/nothing.toml"\n', "no such base"),
    ('base = "specs/ota.toml"\n[load]\ncapacity_pf = 2.0\n', "not a key"),
    ('base = "specs/ota.toml"\n[loads]\ncapacitance_pf = 2.0\n', "not a section"),
    ('base = "specs/ota.toml"\n[load]\ncapacitance_pf = "2"\n', "must be a number"),
    ('base = "specs/ota.toml"\n[targets]\nugf_mhz = 0.79\n', "below the limit"),
])
def test_variant_file(tmp_path, text, message):
    spec = tmp_path / "variant.toml"
    spec.write_text(text)
    case = Case("variant", spec, "sized", "", False)
    if message is None:
        assert prepare(case, tmp_path / "out", ROOT).load_pf == 2.0
        return
    with pytest.raises(StudyError, match=message):
        prepare(case, tmp_path / "out", ROOT)


def test_missing_variant_file_fails(tmp_path):
    case = Case("variant", tmp_path / "variant.toml", "sized", "", False)
    with pytest.raises(StudyError, match="no such variant file"):
        prepare(case, tmp_path / "out", ROOT)


@pytest.mark.parametrize("text, found", [
    ("[devices.M3]\nunits = 6\n[devices.MB1]\nunits = 4\n", "6:4"),
    ("[devices.M3]\nunits = 4\n[devices.MB1]\nunits = 6\n", "4:6"),
])
def test_tail_ratio_read_in_its_order(tmp_path, text, found):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    assert figures.tail(path) == found


@pytest.mark.parametrize("text", ["[devices.M3]\nunits = 4\n", "[devices.M3]\nunits = 0\n[devices.MB1]\nunits = 4\n",
                                  "[devices.M3]\nunits = '4'\n[devices.MB1]\nunits = 4\n", "not toml ["])
def test_tail_ratio_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(StudyError):
        figures.tail(path)
