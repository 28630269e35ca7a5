"""Agreement of the shelf filter's predicted gains with ngspice"""

import contextlib
import io
import math
from pathlib import Path

import pytest

from howsize.filter import agreement as agree
from howsize.filter import agreement_page
from howsize.filter.agreement import Conditions, FilterAgreementError, Frequencies
from howsize.reports import agreement as ota_agreement
from howsize.reports.agreement import Device, Figures
from howsize.reports.pending import Row
from howsize.tables.spice import KitError, SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "shelf_filter.limits.toml"
PENDING = "signoff/pending"
CONDITIONS = Conditions(0.6, 5.0, 1.2, 4.5, str(ROOT / "netlist" / "ota.spice"), "specs/shelf_filter.toml")
FREQUENCIES = Frequencies(7957.747, 160.0, 80000.0)

# the OTA's figures at one corner, and the same with its DC gain 2 dB above
OTA_SIMULATED = {"tt": Figures(1.40, 58.0, {"M1": Device(2.00, 40.0)}, 70.0)}
OTA_GAIN_MISS = {"tt": Figures(1.40, 60.0, {"M1": Device(2.00, 40.0)}, 70.0)}

# the hand case: R1 = 1 Mohm, R2 = 2 Mohm, C2 = 10 pF, and C1 of every mode
R1, R2, C2 = 1e6, 2e6, 10e-12
C1 = {"open": 10e-12, "s1": 20e-12, "s12": 40e-12}


def hand_gain(frequency, capacitance):
    """20 log10 |(R2/R1)(1 + s R1 C1)/(1 + s R2 C2)| of an ideal inverting shelf"""
    omega = 2 * math.pi * frequency
    return 20 * math.log10(R2 / R1 * math.hypot(1, omega * R1 * capacitance) / math.hypot(1, omega * R2 * C2))


def gains(changes=()):
    """The hand gains at three corners with some changed: (corner, mode, figure, dB added)"""
    result = {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        result[corner] = {mode: {"lf_gain_db": hand_gain(160.0, C1[mode]), "hf_gain_db": hand_gain(80000.0, C1[mode])}
                          for mode in agree.MODES}
    for corner, mode, figure, change in changes:
        result[corner][mode][figure] += change
    return result


def run_check(folder, sizes="filter_agree_sizes.toml", netlist="filter_agree_hand.spice",
              pending="filter_agree_pending", limits=LIMITS, report="agreement.md"):
    """Run the whole check on the test cases; returns the exit code and the printed lines"""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        code = agree.check(CASES / sizes, CASES / netlist, limits, CASES / pending, folder / report,
                           folder / "runs", CONDITIONS)
    return code, printed.getvalue().splitlines()


@pytest.fixture(scope="module")
def passing(tmp_path_factory):
    """One real run of the hand case at the three corners of the filter's limits"""
    folder = tmp_path_factory.mktemp("filter_agree")
    code, lines = run_check(folder)
    return code, lines, folder


def output_of(passing, corner="tt"):
    return (passing[2] / "runs" / corner / "ngspice.out").read_text()


# comparison around the 0.05 dB limit

@pytest.mark.parametrize("change", [0.049, -0.049])
def test_within_limit_passes(change):
    result = agree.compare(gains([("ss_hot", "s1", "hf_gain_db", change)]), gains(), [])
    item = next(item for item in result.items if item.key == "howsize:agreement:shelf_filter:ss_hot:s1:hf_gain_db")
    assert item.difference == pytest.approx(change)
    assert result.passed and not result.misses
    assert agree.result_lines(result, PENDING) == [
        "filter agreement: PASS, 18 of 18 within 0.05 dB at 3 corners, 0 listed misses"]


@pytest.mark.parametrize("figure", ["lf_gain_db", "hf_gain_db"])
@pytest.mark.parametrize("change, sign", [(0.051, "+"), (-0.051, "-")])
def test_past_limit_misses(figure, change, sign):
    # predicted above the simulation, then below it
    result = agree.compare(gains([("ss_hot", "s1", figure, change)]), gains(), [])
    assert [item.key for item in result.misses] == [f"howsize:agreement:shelf_filter:ss_hot:s1:{figure}"]
    assert not result.passed
    lines = agree.result_lines(result, PENDING)
    assert lines[0] == (f"filter agreement: miss ss_hot s1 {figure}: predicted {6.0206 + change:.4f} dB, "
                        f"simulated 6.0206 dB ({sign}0.0510 dB)")
    assert lines[-1] == "filter agreement: FAIL, 1 miss not in signoff/pending, 0 stale rows"


def test_simulated_side_past_limit_misses():
    # the same difference with the simulation moved instead of the prediction
    for change in (0.051, -0.051):
        result = agree.compare(gains(), gains([("tt", "open", "lf_gain_db", change)]), [])
        assert [item.key for item in result.misses] == ["howsize:agreement:shelf_filter:tt:open:lf_gain_db"]
        assert result.misses[0].difference == pytest.approx(-change)


def test_unknown_gain_is_a_miss():
    result = agree.compare(gains([("tt", "s12", "hf_gain_db", math.nan)]), gains(), [])
    assert [item.key for item in result.misses] == ["howsize:agreement:shelf_filter:tt:s12:hf_gain_db"]


def test_doubled_gain_is_a_miss():
    # a factor of 2 in |VOUT/VIN| is 6.02 dB
    result = agree.compare(gains([("ff_cold", "open", "lf_gain_db", 20 * math.log10(2))]), gains(), [])
    assert [item.key for item in result.misses] == ["howsize:agreement:shelf_filter:ff_cold:open:lf_gain_db"]


def test_differences_round_to_a_signed_zero():
    assert agreement_page.decibels(-0.00004) == "+0.0000"
    assert agreement_page.decibels(-0.00006) == "-0.0001"
    assert agreement_page.decibels(0.05) == "+0.0500"


def test_mismatched_corners_fail():
    simulated = gains()
    del simulated["ff_cold"]
    with pytest.raises(FilterAgreementError, match="differ from simulated"):
        agree.compare(gains(), simulated, [])


# pending rows

def test_listed_miss_passes():
    rows = [Row("howsize:agreement:shelf_filter:tt:s12:hf_gain_db", "a listed miss")]
    result = agree.compare(gains([("tt", "s12", "hf_gain_db", 0.2)]), gains(), rows)
    assert result.passed and [item.key for item in result.listed_misses] == [rows[0].key]
    lines = agree.result_lines(result, PENDING)
    assert lines == ["filter agreement: listed miss tt s12 hf_gain_db: predicted 12.2092 dB, simulated 12.0092 dB "
                     "(+0.2000 dB)",
                     "filter agreement: PASS, 17 of 18 within 0.05 dB at 3 corners, 1 listed miss"]


def test_stale_row_fails():
    rows = [Row("howsize:agreement:shelf_filter:tt:s12:hf_gain_db", "no longer misses")]
    result = agree.compare(gains([("tt", "s12", "hf_gain_db", 0.04)]), gains(), rows)
    assert not result.passed and result.stale == (rows[0].key,)
    assert agree.result_lines(result, PENDING) == [
        "filter agreement: stale row howsize:agreement:shelf_filter:tt:s12:hf_gain_db",
        "filter agreement: FAIL, 0 misses not in signoff/pending, 1 stale row"]


def test_wildcard_rows_list_misses():
    changes = [("tt", "open", "hf_gain_db", 0.1), ("ss_hot", "open", "hf_gain_db", -0.1)]
    rows = [Row("howsize:agreement:shelf_filter:*:open:hf_gain_db", "the flat shelf")]
    result = agree.compare(gains(changes), gains(), rows)
    assert result.passed and len(result.listed_misses) == 2
    result = agree.compare(gains(changes), gains(), rows + [Row("howsize:agreement:shelf_filter:*:s1:*", "none")])
    assert result.stale == ("howsize:agreement:shelf_filter:*:s1:*",) and not result.passed


def test_rows_of_other_checks_are_ignored():
    rows = [Row("howsize:agreement:tt:dc_gain", "the OTA's row"), Row("howsize:agreement:*:ugf", "the OTA's row")]
    assert agree.compare(gains(), gains(), rows).passed
    assert agree.read_pending(CASES / "filter_agree_pending") == []


@pytest.mark.parametrize("pending, message", [
    ("filter_agree_pending_shape", "is not howsize:agreement:shelf_filter:CORNER:MODE:FIGURE"),
    ("filter_agree_pending_no_reason", "gives no reason"),
    ("filter_agree_pending_absent", "no pending list"),
])
def test_unreadable_pending_list_fails(pending, message):
    with pytest.raises(FilterAgreementError, match=message):
        agree.read_pending(CASES / pending)


# the OTA's check beside the filter's rows

def test_ota_check_leaves_filter_rows_alone():
    # a filter row would otherwise be a stale row of the OTA's check
    rows = agree.read_pending(CASES / "filter_agree_pending_listed")
    assert len(rows) == 2
    assert ota_agreement.read_pending(CASES / "filter_agree_pending_listed") == [
        Row("howsize:agreement:tt:dc_gain", "a row of the OTA's agreement check")]
    result = ota_agreement.compare(OTA_GAIN_MISS, OTA_SIMULATED, rows + [Row("howsize:agreement:tt:dc_gain", "listed")])
    assert result.passed and result.stale == ()
    assert [item.key for item in result.listed_misses] == ["howsize:agreement:tt:dc_gain"]


def test_ota_check_still_fails_its_own_stale_row():
    rows = [Row("howsize:agreement:shelf_filter:tt:s1:hf_gain_db", "a filter row"),
            Row("howsize:agreement:tt:M1:gm", "no longer misses")]
    result = ota_agreement.compare(OTA_SIMULATED, OTA_SIMULATED, rows)
    assert result.stale == ("howsize:agreement:tt:M1:gm",) and not result.passed


# design inputs, corners and sizes

def test_conditions_come_from_the_specification_files():
    conditions = agree.read_conditions(ROOT / "specs" / "shelf_filter.toml", ROOT)
    assert (conditions.common_mode_v, conditions.load_pf, conditions.logic_v, conditions.bias_ua) == (
        0.6, 5.0, 1.2, 4.5)
    assert conditions.ota_netlist == str(ROOT / "netlist" / "ota.spice")


@pytest.mark.parametrize("spec, message", [
    ("filter_agree_spec_no_logic.toml", r"switches\.logic_high_v: missing"),
    ("filter_agree_spec_no_bias.toml", r"bias\.current_ua: missing"),
    ("filter_agree_spec_absent.toml", "no such specification file"),
    ("filter_agree_sizes_garbled.toml", "not TOML"),
])
def test_unreadable_conditions_fail(spec, message):
    with pytest.raises(FilterAgreementError, match=message):
        agree.read_conditions(CASES / spec, ROOT)


def test_corners_carry_their_passive_sections():
    corners = agree.read_corners(LIMITS)
    assert [(corner.name, corner.process, corner.vdd, corner.temperature, corner.res, corner.cap)
            for corner in corners] == [("tt", "tt", 1.2, 27, "typ", "typ"), ("ss_hot", "ss", 1.08, 125, "wcs", "wcs"),
                                       ("ff_cold", "ff", 1.32, -40, "bcs", "bcs")]
    for corner in corners:
        agree.check_libraries(corner)


@pytest.mark.parametrize("corner, message", [
    ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\ncap = "typ"', r"corner\[1\]\.res: missing"),
    ('name = "tt"\nprocess = "tt"\nvdd = "1.2"\ntemp = 27\nres = "typ"\ncap = "typ"',
     r"corner\[1\]\.vdd: expected a number"),
    ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "typ"\ncap = "typ"\n[[corner]]\nname = "tt"\n'
     'process = "ss"\nvdd = 1.08\ntemp = 125\nres = "wcs"\ncap = "wcs"', "repeats an earlier corner"),
    ('name = "tt"\nprocess = tt', "not TOML"),
])
def test_garbled_corner_fails(tmp_path, corner, message):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[corner]]\n{corner}\n")
    print(f"limits file:\n{path.read_text()}")
    with pytest.raises(FilterAgreementError, match=message):
        agree.read_corners(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(FilterAgreementError, match=r"no \[\[corner\]\]"):
        agree.read_corners(path)


def test_unknown_library_section_fails_before_any_run(tmp_path):
    with pytest.raises(FilterAgreementError, match="cornerRES.lib has no section res_nores"):
        run_check(tmp_path, limits=CASES / "filter_agree_limits_nores.toml")
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "agreement.md").exists()


@pytest.mark.parametrize("sizes, message", [
    ("filter_agree_sizes_absent.toml", "no such sizes file"),
    ("filter_agree_sizes_garbled.toml", "not TOML"),
    ("filter_agree_sizes_missing_corner.toml", r"prediction\.ss_hot: missing"),
    ("filter_agree_sizes_missing_mode.toml", r"prediction\.ff_cold\.s12: missing"),
    ("filter_agree_sizes_unknown_mode.toml", r"prediction\.ss_hot\.s2: not a mode"),
    ("filter_agree_sizes_wrong_type.toml", r"prediction\.tt\.s12\.hf_gain_db: expected a number"),
    ("filter_agree_sizes_frequencies.toml", "expected f_low_hz < f_p_hz < f_high_hz"),
    ("filter_agree_sizes_no_pole.toml", r"filter\.f_p_hz: missing"),
])
def test_unreadable_sizes_fail_before_any_run(tmp_path, sizes, message):
    with pytest.raises(FilterAgreementError, match=message):
        run_check(tmp_path, sizes=sizes)
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "agreement.md").exists()


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        agree.check(CASES / "filter_agree_sizes.toml", CASES / "filter_agree_hand.spice", LIMITS,
                    CASES / "filter_agree_pending", tmp_path / "agreement.md", tmp_path / "runs", CONDITIONS,
                    kit="nokit")


# netlists and bench

def test_hand_netlist_brings_its_own_ota():
    netlist = agree.read_netlist(CASES / "filter_agree_hand.spice", CASES / "filter_agree_absent.spice")
    assert netlist.ports == ("VDD", "VSS", "VIN", "VCM", "VOUT", "S1", "S2", "IBIAS")
    assert netlist.includes == (str(CASES / "filter_agree_hand.spice"),)


def test_ota_netlist_is_included_first():
    netlist = agree.read_netlist(CASES / "filter_agree_filter_only.spice", CASES / "filter_agree_ota.spice")
    assert netlist.includes == (str(CASES / "filter_agree_ota.spice"), str(CASES / "filter_agree_filter_only.spice"))
    deck = agree.bench(agree.read_corners(LIMITS)[1], netlist, CONDITIONS, FREQUENCIES).splitlines()
    assert deck[5:7] == [f".include {CASES / 'filter_agree_ota.spice'}",
                         f".include {CASES / 'filter_agree_filter_only.spice'}"]


@pytest.mark.parametrize("netlist, ota, message", [
    ("filter_agree_absent.spice", "filter_agree_ota.spice", "filter_agree_absent.spice: no such netlist"),
    ("filter_agree_filter_only.spice", "filter_agree_absent.spice",
     r"filter_agree_absent.spice: no such netlist \(the OTA of"),
    ("filter_agree_no_top.spice", "filter_agree_ota.spice", "no .subckt shelf_filter"),
    ("filter_agree_ports.spice", "filter_agree_ota.spice", "has ports VDD VSS VIN VOUT S1 S2 IBIAS VREF"),
    ("filter_agree_include.spice", "filter_agree_ota.spice", r":2: \.include in the filter's netlist"),
    ("filter_agree_unterminated.spice", "filter_agree_ota.spice", "has no .ends"),
    ("filter_agree_m.spice", "filter_agree_ota.spice", "m= on a subcircuit"),
    ("filter_agree_filter_only.spice", "filter_agree_hand.spice", "subckt shelf_filter is defined in"),
])
def test_unreadable_netlist_fails(netlist, ota, message):
    with pytest.raises(FilterAgreementError, match=message):
        agree.read_netlist(CASES / netlist, CASES / ota)


def test_m_on_a_subcircuit_of_the_ota_names_its_file(tmp_path):
    ota = tmp_path / "ota.spice"
    ota.write_text("* OTA stand-in around a gain cell\n.subckt gain A B OUT\neamp OUT 0 A B 1e6\n.ends gain\n"
                   ".subckt ota VDD VSS INP INN OUT IBIAS\nxgain INP INN OUT gain m=2\nrbias IBIAS VSS 100k\n"
                   ".ends ota\n")
    with pytest.raises(FilterAgreementError, match=f"{ota}:6: xgain: m= on a subcircuit"):
        agree.read_netlist(CASES / "filter_agree_filter_only.spice", ota)


def test_missing_netlist_fails_before_any_run(tmp_path):
    with pytest.raises(FilterAgreementError, match="no such netlist"):
        run_check(tmp_path, netlist="filter_agree_absent.spice")
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "agreement.md").exists()


def test_bench_sets_the_corner_and_the_modes():
    netlist = agree.read_netlist(CASES / "filter_agree_hand.spice", CONDITIONS.ota_netlist)
    corner = agree.read_corners(LIMITS)[2]
    deck = agree.bench(corner, netlist, CONDITIONS, FREQUENCIES).splitlines()
    assert deck[1:5] == [".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs",
                         ".temp -40"]
    for line in ("vdd vdd 0 1.32", "ib vdd ibias 4.5u", "vcm vcm 0 dc 0.6", "vin vin 0 dc 0.6 ac 1",
                 "xfilter vdd 0 vin vcm vout s1 s2 ibias shelf_filter", "cl vout 0 5p"):
        assert line in deck, line

    # each mode sets both switches, then runs at exactly f_low and f_high
    modes = {}
    for index, line in enumerate(deck):
        if line.startswith("* mode "):
            modes[line[7:]] = deck[index + 1:index + 3]
    assert modes == {"open": ["alter vs1 dc = 0", "alter vs2 dc = 0"],
                     "s1": ["alter vs1 dc = 1.2", "alter vs2 dc = 0"],
                     "s12": ["alter vs1 dc = 1.2", "alter vs2 dc = 1.2"]}
    assert deck.count("ac lin 1 160.0 160.0") == 3 and deck.count("ac lin 1 80000.0 80000.0") == 3
    assert "let s12_hf_gain_db = db(v(vout)/v(vin))" in deck


# ngspice output

@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("s1_hf_gain_db")),
     "lacks s1_hf_gain_db"),
    (lambda text: "\n".join("open_lf_gain_db = 6.0.1" if line.startswith("open_lf_gain_db") else line
                            for line in text.splitlines()),
     "holds no number"),
    (lambda text: "\n".join("s12_lf_gain_db = nan" if line.startswith("s12_lf_gain_db") else line
                            for line in text.splitlines()),
     "is not finite"),
    (lambda text: text + "\nopen_hf_gain_db = 0.1\n", "repeats open_hf_gain_db"),
    (lambda text: text.replace("s1_hf_hz = 8.000000e+04", "s1_hf_hz = 1.600000e+05"),
     "s1_hf_hz = 160000, expected 80000"),
    (lambda text: "", "lacks"),
])
def test_broken_output_fails(passing, change, message):
    output = output_of(passing)
    assert agree.read_output(output, FREQUENCIES)["s1"]["hf_gain_db"] == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(FilterAgreementError, match=message):
        agree.read_output(change(output), FREQUENCIES)


# real runs of the hand case

def test_hand_case_agrees(passing):
    code, lines, folder = passing
    assert code == 0
    assert lines[0] == "filter agreement: 3 corners in 3 modes, f_low 160 Hz, f_high 80000 Hz, 3 at once"
    assert lines[-1] == "filter agreement: PASS, 18 of 18 within 0.05 dB at 3 corners, 0 listed misses"
    report = (folder / "agreement.md").read_text()
    assert report.splitlines()[0] == ("<!-- generated by `howsize agree-filter` (howsize.filter.agreement), "
                                      "do not edit -->")
    assert "| ss_hot | s12 | 6.0259 | 6.0258 | +0.0000 | 12.0092 | 12.0091 | +0.0000 | agrees |" in report


def test_simulation_matches_the_hand_calculation(passing):
    # the ideal stand-in leaves the shelf within 0.001 dB of the formula at every corner
    for corner in ("tt", "ss_hot", "ff_cold"):
        simulated = agree.read_output(output_of(passing, corner), FREQUENCIES)
        for mode, capacitance in C1.items():
            assert simulated[mode]["lf_gain_db"] == pytest.approx(hand_gain(160.0, capacitance), abs=1e-3)
            assert simulated[mode]["hf_gain_db"] == pytest.approx(hand_gain(80000.0, capacitance), abs=1e-3)

    # the shelves are 0, 6 and 12 dB apart only far above the pole, so the modes differ by far more than the limit
    high = {mode: hand_gain(80000.0, capacitance) for mode, capacitance in C1.items()}
    assert high["s1"] - high["open"] > 5.8 and high["s12"] - high["s1"] > 5.8


def test_swapped_modes_are_caught(tmp_path):
    code, lines = run_check(tmp_path, sizes="filter_agree_sizes_swapped.toml")
    assert code == 1
    assert [line for line in lines if line.startswith("filter agreement: miss")] == [
        "filter agreement: miss tt s1 hf_gain_db: predicted 12.0092 dB, simulated 6.0206 dB (+5.9886 dB)",
        "filter agreement: miss tt s12 hf_gain_db: predicted 6.0206 dB, simulated 12.0091 dB (-5.9885 dB)"]
    assert lines[-1] == f"filter agreement: FAIL, 2 misses not in {CASES / 'filter_agree_pending'}, 0 stale rows"
    report = (tmp_path / "agreement.md").read_text()
    assert "| tt | s1 | 6.0259 | 6.0206 | +0.0053 | 12.0092 | 6.0206 | +5.9886 | miss (HF) |" in report


def test_listed_swapped_modes_pass(tmp_path):
    code, lines = run_check(tmp_path, sizes="filter_agree_sizes_swapped.toml", pending="filter_agree_pending_listed")
    assert code == 0
    assert lines[-1] == "filter agreement: PASS, 16 of 18 within 0.05 dB at 3 corners, 2 listed misses"
    report = (tmp_path / "agreement.md").read_text()
    assert "| `howsize:agreement:shelf_filter:tt:s12:hf_gain_db` | lists 1 miss |" in report


def test_stale_listed_row_fails(tmp_path):
    code, lines = run_check(tmp_path, sizes="filter_agree_sizes_swapped.toml", pending="filter_agree_pending_stale")
    assert code == 1
    assert "filter agreement: stale row howsize:agreement:shelf_filter:ff_cold:open:hf_gain_db" in lines
    assert lines[-1] == (f"filter agreement: FAIL, 0 misses not in {CASES / 'filter_agree_pending_stale'}, "
                         "1 stale row")
    assert "| `howsize:agreement:shelf_filter:ff_cold:open:hf_gain_db` | stale, lists no miss |" in (
        tmp_path / "agreement.md").read_text()


def test_read_out_at_twice_f_high_is_caught(tmp_path):
    # the gains of 80 kHz recorded beside f_high = 160 kHz: the flat shelf moves by 0.094 dB
    code, lines = run_check(tmp_path, sizes="filter_agree_sizes_twice_f_high.toml")
    assert code == 1
    assert [line for line in lines if line.startswith("filter agreement: miss")] == [
        f"filter agreement: miss {corner} open hf_gain_db: predicted 0.1258 dB, simulated 0.0320 dB (+0.0938 dB)"
        for corner in ("tt", "ss_hot", "ff_cold")]


def test_failed_ngspice_run_fails_without_a_report(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed in"):
        run_check(tmp_path, netlist="filter_agree_unknown_model.spice")
    assert not (tmp_path / "agreement.md").exists()


def test_report_is_repeatable(passing, tmp_path):
    code, _ = run_check(tmp_path)
    assert code == 0
    assert (tmp_path / "agreement.md").read_bytes() == (passing[2] / "agreement.md").read_bytes()


@pytest.mark.parametrize("jobs, at_once", [(1, 1), (8, 3)])
def test_jobs_give_the_same_report(passing, tmp_path, jobs, at_once):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        code = agree.check(CASES / "filter_agree_sizes.toml", CASES / "filter_agree_hand.spice", LIMITS,
                           CASES / "filter_agree_pending", tmp_path / "agreement.md", tmp_path / "runs", CONDITIONS,
                           jobs=jobs)
    assert code == 0 and printed.getvalue().splitlines()[0].endswith(f", {at_once} at once")
    assert (tmp_path / "agreement.md").read_bytes() == (passing[2] / "agreement.md").read_bytes()


def test_no_jobs_fail(tmp_path):
    with pytest.raises(FilterAgreementError, match="jobs must be at least 1"):
        agree.check(CASES / "filter_agree_sizes.toml", CASES / "filter_agree_hand.spice", LIMITS,
                    CASES / "filter_agree_pending", tmp_path / "agreement.md", tmp_path / "runs", CONDITIONS, jobs=0)
    assert not (tmp_path / "runs").exists()


# command line

def test_command_line_runs_the_hand_case(howsize, tmp_path):
    result = howsize("agree-filter", "--sizes", CASES / "filter_agree_sizes.toml", "--netlist",
                     CASES / "filter_agree_hand.spice", "--pending", CASES / "filter_agree_pending",
                     "--report", tmp_path / "agreement.md", "--folder", tmp_path / "runs", "-j", "2")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == ("filter agreement: PASS, 18 of 18 within 0.05 dB at 3 corners, "
                                              "0 listed misses")


def test_committed_filter_agrees(howsize, tmp_path):
    result = howsize("agree-filter", "--report", tmp_path / "agreement.md", "--folder", tmp_path / "runs")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("filter agreement: PASS, ")
    assert "| ff_cold | s12 |" in (tmp_path / "agreement.md").read_text()


@pytest.mark.parametrize("option, value, says", [
    ("--sizes", "tests/cases/filter_agree_sizes_absent.toml",
     "tests/cases/filter_agree_sizes_absent.toml: no such sizes file"),
    ("--netlist", "tests/cases/filter_agree_absent.spice", "tests/cases/filter_agree_absent.spice: no such netlist"),
    ("--spec", "tests/cases/filter_agree_spec_no_logic.toml",
     "tests/cases/filter_agree_spec_no_logic.toml: switches.logic_high_v: missing"),
    ("--pending", "tests/cases/filter_agree_pending_shape",
     "tests/cases/filter_agree_pending_shape: row howsize:agreement:shelf_filter:tt:hf_gain_db is not "
     "howsize:agreement:shelf_filter:CORNER:MODE:FIGURE"),
])
def test_command_line_fails_on_a_bad_input(howsize, tmp_path, option, value, says):
    arguments = {"--sizes": "tests/cases/filter_agree_sizes.toml", "--netlist": "tests/cases/filter_agree_hand.spice",
                 "--pending": "tests/cases/filter_agree_pending", option: value}
    words = [word for pair in arguments.items() for word in pair]
    result = howsize("agree-filter", *words, "--report", tmp_path / "agreement.md", "--folder", tmp_path / "runs")
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"error: {says}"]
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "agreement.md").exists()
