"""Agreement of the sizer's predictions with ngspice"""

import contextlib
import dataclasses
import io
import math
from pathlib import Path

import pytest

from howsize.ota.spec import Corner
from howsize.reports import agreement as agree
from howsize.reports.agreement import AgreementError, Conditions, Device, Figures
from howsize.reports.pending import Row
from howsize.tables.spice import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PENDING = "signoff/pending"
CONDITIONS = Conditions(0.6, 4.5, 5.0, "specs/ota.toml")
SIMULATED = {
    "tt": Figures(1.40, 58.0, {"M1": Device(2.00, 40.0), "M4": Device(4.50, 60.0)}, 70.0),
    "ss_hot": Figures(1.10, 61.0, {"M1": Device(2.10, 36.0), "M4": Device(4.60, 52.0)}, 65.0),
}


def predicted(changes=()):
    """The simulated figures with some of them changed: (corner, device or None, quantity, factor), where the
    DC gain's change is added in dB"""
    result = {}
    for corner, figures in SIMULATED.items():
        devices = dict(figures.devices)
        ugf, gain = figures.ugf_mhz, figures.dc_gain_db
        for name, device, quantity, factor in changes:
            if name != corner:
                continue
            if quantity == "ugf":
                ugf *= factor
            elif quantity == "dc_gain":
                gain += factor
            elif quantity == "id":
                devices[device] = dataclasses.replace(devices[device], id_ua=devices[device].id_ua * factor)
            else:
                devices[device] = dataclasses.replace(devices[device], gm_us=devices[device].gm_us * factor)
        result[corner] = Figures(ugf, gain, devices, figures.phase_margin_deg)
    return result


def run_check(cases, folder, sizes="agree_sizes.toml", pending="agree_pending_gain", report="agreement.md"):
    """Run the whole check on the test cases; returns the exit code and the printed lines"""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        code = agree.check(cases / sizes, cases / "agree_ota.spice", cases / "agree_limits.toml",
                           cases / pending, folder / report, folder / "runs", CONDITIONS)
    return code, printed.getvalue().splitlines()


@pytest.fixture(scope="module")
def passing(tmp_path_factory):
    """One real run of the hand-sized five-transistor OTA at tt, its hand DC gain listed as a miss"""
    folder = tmp_path_factory.mktemp("agree")
    code, lines = run_check(CASES, folder)
    return code, lines, folder


# comparison around the 15 % limit

@pytest.mark.parametrize("quantity", ["id", "gm", "ugf"])
@pytest.mark.parametrize("factor", [1.14, 0.86])
def test_within_limit_passes(quantity, factor):
    result = agree.compare(predicted([("ss_hot", "M4", quantity, factor)]), SIMULATED, [])
    changed = [item for item in result.items if item.corner == "ss_hot" and item.quantity == quantity
               and item.device in ("M4", "")]
    assert changed[0].difference == pytest.approx(factor - 1)
    assert not result.misses and result.passed
    assert agree.result_lines(result, PENDING) == ["agreement: PASS, 12 of 12 within 15 % or 0.5 dB at 2 corners, "
                                                   "0 listed misses"]


@pytest.mark.parametrize("quantity, unit, predicted_text, simulated_text", [
    ("id", "uA", "5.31", "4.60"), ("gm", "uS", "60.1", "52.0"), ("ugf", "MHz", "1.27", "1.10")])
@pytest.mark.parametrize("factor, sign", [(1.155, "+"), (0.845, "-")])
def test_past_limit_misses(quantity, unit, predicted_text, simulated_text, factor, sign):
    result = agree.compare(predicted([("ss_hot", "M4", quantity, factor)]), SIMULATED, [])
    assert [item.key for item in result.misses] == [
        "howsize:agreement:ss_hot:ugf" if quantity == "ugf" else f"howsize:agreement:ss_hot:M4:{quantity}"]
    assert not result.passed

    # the printed miss and the verdict
    lines = agree.result_lines(result, PENDING)
    name = "ss_hot ugf" if quantity == "ugf" else f"ss_hot M4 {quantity}"
    if factor > 1:
        assert lines[0] == (f"agreement: miss {name}: predicted {predicted_text} {unit}, "
                            f"simulated {simulated_text} {unit} (+15.5 %)")
    assert lines[0].endswith(f"({sign}15.5 %)")
    assert lines[-1] == "agreement: FAIL, 1 miss not in signoff/pending, 0 stale rows"


# the DC gain around its 0.5 dB limit

@pytest.mark.parametrize("change", [0.49, -0.49])
def test_gain_within_limit_passes(change):
    result = agree.compare(predicted([("ss_hot", None, "dc_gain", change)]), SIMULATED, [])
    item = next(item for item in result.items if item.key == "howsize:agreement:ss_hot:dc_gain")
    assert item.difference == pytest.approx(change)
    assert result.passed and not result.misses


@pytest.mark.parametrize("change, text", [
    (0.51, "predicted 61.51 dB, simulated 61.00 dB (+0.51 dB)"),
    (-0.51, "predicted 60.49 dB, simulated 61.00 dB (-0.51 dB)"),
])
def test_gain_past_limit_misses(change, text):
    result = agree.compare(predicted([("ss_hot", None, "dc_gain", change)]), SIMULATED, [])
    assert [item.key for item in result.misses] == ["howsize:agreement:ss_hot:dc_gain"]
    lines = agree.result_lines(result, PENDING)
    assert lines == [f"agreement: miss ss_hot dc_gain: {text}",
                     "agreement: FAIL, 1 miss not in signoff/pending, 0 stale rows"]


def test_gain_miss_is_listed_by_its_row():
    rows = [Row("howsize:agreement:ss_hot:dc_gain", "a listed gain miss")]
    result = agree.compare(predicted([("ss_hot", None, "dc_gain", 2.0)]), SIMULATED, rows)
    assert result.passed and [item.key for item in result.listed_misses] == [rows[0].key]
    assert agree.result_lines(result, PENDING)[-1] == ("agreement: PASS, 11 of 12 within 15 % or 0.5 dB at "
                                                       "2 corners, 1 listed miss")


def test_unknown_gain_is_a_miss():
    result = agree.compare(predicted([("tt", None, "dc_gain", math.nan)]), SIMULATED, [])
    assert [item.key for item in result.misses] == ["howsize:agreement:tt:dc_gain"]


def test_difference_is_relative_to_simulated():
    assert agree.difference(2.10, 2.61) == pytest.approx((2.10 - 2.61) / 2.61)
    assert agree.difference(2.61, 2.10) == pytest.approx((2.61 - 2.10) / 2.10)
    assert agree.difference(1.0, -2.0) == pytest.approx(1.5)


def test_nothing_simulated_is_a_miss():
    simulated = {"tt": Figures(1.40, 58.0, {"M1": Device(0.0, 40.0), "M4": Device(4.50, 60.0)}, 70.0)}
    result = agree.compare({"tt": SIMULATED["tt"]}, simulated, [])
    assert [item.key for item in result.misses] == ["howsize:agreement:tt:M1:id"]


# pending rows

def test_listed_miss_passes():
    rows = [Row("howsize:agreement:ss_hot:M1:gm", "the sizer leaves out the body effect")]
    result = agree.compare(predicted([("ss_hot", "M1", "gm", 1.3)]), SIMULATED, rows)
    assert result.passed
    assert not result.misses and [item.key for item in result.listed_misses] == [rows[0].key]
    lines = agree.result_lines(result, PENDING)
    assert lines[0] == "agreement: listed miss ss_hot M1 gm: predicted 46.8 uS, simulated 36.0 uS (+30.0 %)"
    assert lines[-1] == "agreement: PASS, 11 of 12 within 15 % or 0.5 dB at 2 corners, 1 listed miss"


def test_stale_row_fails():
    rows = [Row("howsize:agreement:tt:M4:gm", "no longer misses")]
    result = agree.compare(predicted(), SIMULATED, rows)
    assert not result.passed and result.stale == (rows[0].key,)
    assert agree.result_lines(result, PENDING) == [
        "agreement: stale row howsize:agreement:tt:M4:gm",
        "agreement: FAIL, 0 misses not in signoff/pending, 1 stale row",
    ]


def test_wildcard_rows_list_misses():
    changes = [("tt", "M1", "id", 1.5), ("ss_hot", "M1", "gm", 0.5), ("tt", None, "ugf", 2.0),
               ("ss_hot", None, "ugf", 2.0)]
    rows = [Row("howsize:agreement:*:M1:*", "M1 is sized by hand"), Row("howsize:agreement:*:ugf", "wiring")]
    result = agree.compare(predicted(changes), SIMULATED, rows)
    assert result.passed and len(result.listed_misses) == 4
    assert result.listed["howsize:agreement:ss_hot:ugf"] == "howsize:agreement:*:ugf"

    # a wildcard that matches no miss is stale too
    result = agree.compare(predicted(changes), SIMULATED, rows + [Row("howsize:agreement:*:M4:*", "none")])
    assert result.stale == ("howsize:agreement:*:M4:*",) and not result.passed


def test_rows_of_other_checks_are_ignored(cases):
    rows = [Row("howsize:sizer:ota", "not built"), Row("ota:spec:dc_gain", "not built")]
    assert agree.compare(predicted(), SIMULATED, rows).passed
    assert agree.read_pending(cases / "agree_pending") == []
    assert agree.read_pending(cases / "agree_pending_listed_gain") == [
        Row("howsize:agreement:*:M5:id",
            "the tail prediction of agree_sizes_tail_doubled.toml is twice the mirror current"),
        Row("howsize:agreement:tt:dc_gain",
            "the hand estimate of agree_sizes.toml takes Early voltages of 1 V and 10 V, which leave its DC gain "
            "2.3 dB above the simulation")]


def test_row_without_reason_fails(cases):
    with pytest.raises(AgreementError, match="gives no reason"):
        agree.read_pending(cases / "agree_pending_no_reason")


def test_mismatched_devices_fail():
    simulated = {"tt": Figures(1.40, 58.0, {"M1": Device(2.00, 40.0)}, 70.0)}
    with pytest.raises(AgreementError, match="differ from simulated"):
        agree.compare({"tt": SIMULATED["tt"]}, simulated, [])


# netlist and bench

def test_netlist_is_flattened(cases):
    netlist = agree.read_netlist(cases / "agree_ota.spice")
    assert netlist.ports == ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
    assert netlist.devices == ["M1", "M2", "M3", "M4", "M5", "MB1"]
    paths = {unit.path: unit.model for unit in netlist.units}
    assert paths["xota.xpair.xm2_2"] == "sg13_lv_nmos"
    assert paths["xota.xm4_2"] == "sg13_lv_pmos"
    assert len(paths) == 11


def test_bench_follows_port_order(cases):
    netlist = agree.read_netlist(cases / "agree_ota.spice")
    shuffled = dataclasses.replace(netlist, ports=("OUT", "IBIAS", "VSS", "VDD", "INN", "INP"))
    corner = Corner("ss_hot", "ss", 1.08, 125)
    deck = agree.bench(corner, shuffled, CONDITIONS).splitlines()
    assert "xota out ibias 0 vdd inn inp ota" in deck
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck and "vdd vdd 0 1.08" in deck
    assert "print @n.xota.xpair.xm1_2.nsg13_lv_nmos[gm]" in deck


def test_bench_measures_as_the_loop_bench(cases):
    # the probe, the loop gain and its measurements are those of benches/loop.spice
    netlist = agree.read_netlist(cases / "agree_ota.spice")
    deck = agree.bench(Corner("tt", "tt", 1.2, 27), netlist, CONDITIONS).splitlines()
    loop = (ROOT / "benches" / "loop.spice").read_text().lower().split("\n")
    for line in ("vt inn out dc 0 ac 1", "it 0 inn dc 0 ac 0", "ac dec 40 1 1g", "alter vt ac = 0", "alter it ac = 1",
                 "let loop = -1/(1 - 1/(2*(ac1.i1*v(inn) - ac1.v1*i(vt)) + ac1.v1 + i(vt)))",
                 "meas ac dc_gain_db find loop_db at=1", "meas ac ugf_hz when loop_db=0 fall=1",
                 "meas ac phase_rad find loop_phase when loop_db=0 fall=1",
                 "let pm_deg = 180 + phase_rad*180/pi"):
        assert line in deck, line
        assert line in loop, line
    assert "vinp inp 0 dc 0.6" in deck and "cl out 0 5p" in deck
    assert not [line for line in deck if line.startswith(("rfb", "cfb"))]


# unreadable inputs

@pytest.mark.parametrize("sizes, message", [
    ("agree_sizes_absent.toml", "no such file"),
    ("agree_sizes_missing_corner.toml", r"prediction\.tt: missing"),
    ("agree_sizes_missing_device.toml", r"prediction\.tt\.devices\.M4: missing"),
    ("agree_sizes_extra_device.toml", r"prediction\.tt\.devices\.M6: not a device of"),
    ("agree_sizes_wrong_type.toml", r"prediction\.tt\.devices\.M1\.gm_us: expected a number"),
])
def test_unreadable_sizes_fail_before_any_run(cases, tmp_path, sizes, message):
    with pytest.raises(AgreementError, match=message):
        run_check(cases, tmp_path, sizes=sizes)
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "agreement.md").exists()


def test_unknown_kit_fails(cases, tmp_path):
    with pytest.raises(KitError, match="nokit"):
        agree.check(cases / "agree_sizes.toml", cases / "agree_ota.spice", cases / "agree_limits.toml",
                    cases / "agree_pending", tmp_path / "agreement.md", tmp_path / "runs", CONDITIONS, kit="nokit")


def test_missing_netlist_fails(cases, tmp_path):
    with pytest.raises(AgreementError, match="no such file"):
        agree.read_netlist(cases / "agree_absent.spice")


# ngspice output

def output_of(passing):
    return (passing[2] / "runs" / "tt" / "ngspice.out").read_text()


def test_output_sums_units(passing, cases):
    netlist = agree.read_netlist(cases / "agree_ota.spice")
    figures = agree.read_output(output_of(passing), netlist)

    # sum M4's two units again without the module's parser
    printed = {}
    for line in output_of(passing).splitlines():
        if line.startswith("@n."):
            name, value = line.split("=")
            printed[name.strip()] = float(value)
    units = [f"@n.xota.xm4_{index}.nsg13_lv_pmos" for index in (1, 2)]
    current = sum(printed[f"{unit}[ids]"] for unit in units)
    assert figures.devices["M4"].id_ua == pytest.approx(abs(1e6 * current))
    assert figures.devices["M4"].gm_us == pytest.approx(1e6 * sum(printed[f"{unit}[gm]"] for unit in units))


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.startswith("@n.xota.xm4_2.nsg13_lv_pmos[gm]")),
     r"lacks @n\.xota\.xm4_2\.nsg13_lv_pmos\[gm\]"),
    (lambda text: "\n".join(" meas ac ugf_hz when loop_db=0 fall=1 failed!" if line.startswith("ugf_hz")
                            else line for line in text.splitlines()),
     "failed"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ugf_hz")),
     "lacks the measurement ugf_hz"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pm_deg")),
     "lacks the measurement pm_deg"),
    (lambda text: "\n".join("dc_gain_db = 2.6.3" if line.startswith("dc_gain_db") else line
                            for line in text.splitlines()),
     "holds no number"),
    (lambda text: text.replace("nsg13_lv_nmos[ids] = ", "nsg13_lv_nmos[ids] = 3.1x", 1),
     "holds no number"),
    (lambda text: text.replace("@n.xota.xmb1_1.nsg13_lv_nmos[ids]", "@n.xota.xmb1_1.nsg13_lv_nmos[gm]", 1),
     "repeats"),
])
def test_broken_output_fails(passing, cases, change, message):
    netlist = agree.read_netlist(cases / "agree_ota.spice")
    with pytest.raises(AgreementError, match=message):
        agree.read_output(change(output_of(passing)), netlist)


# real runs

def test_hand_sized_ota_agrees(passing, cases):
    code, lines, folder = passing
    assert code == 0
    assert lines[-1] == "agreement: PASS, 13 of 14 within 15 % or 0.5 dB at 1 corner, 1 listed miss"
    assert "agreement: tt, running ngspice in" in lines[1]
    assert "agreement: listed miss tt dc_gain: predicted 28.60 dB, simulated 26.31 dB (+2.29 dB)" in lines

    # the simulated currents are the ideal mirror currents within 15 %
    netlist = agree.read_netlist(cases / "agree_ota.spice")
    figures = agree.read_output(output_of(passing), netlist)
    ideal = {"MB1": 4.5, "M5": 4.5, "M1": 2.25, "M2": 2.25, "M3": 2.25, "M4": 2.25}
    for device, current in ideal.items():
        assert abs(agree.difference(current, figures.devices[device].id_ua)) < 0.15, device

    # the report
    report = (folder / "agreement.md").read_text()
    assert report.splitlines()[0] == "<!-- generated by `howsize agree` (howsize.reports.agreement), do not edit -->"
    assert "| M5 | 4.50 | 4.46 |" in report
    assert "| tt | 2.13 | 2.04 | +4.2 | 28.60 | 26.31 | +2.29 | listed miss (DC gain) | 88.0 | 88.5 |" in report


def test_hand_gain_estimate_misses(cases, tmp_path):
    # the hand estimate's Early voltages leave its DC gain 2.3 dB above the simulation
    code, lines = run_check(cases, tmp_path, pending="agree_pending")
    assert code == 1
    assert [line for line in lines if line.startswith("agreement: miss")] == [
        "agreement: miss tt dc_gain: predicted 28.60 dB, simulated 26.31 dB (+2.29 dB)"]
    assert lines[-1] == f"agreement: FAIL, 1 miss not in {cases / 'agree_pending'}, 0 stale rows"
    report = (tmp_path / "agreement.md").read_text()
    assert "| tt | 2.13 | 2.04 | +4.2 | 28.60 | 26.31 | +2.29 | miss (DC gain) | 88.0 | 88.5 |" in report


def test_report_is_repeatable(passing, cases, tmp_path):
    code, _ = run_check(cases, tmp_path)
    assert code == 0
    assert (tmp_path / "agreement.md").read_bytes() == (passing[2] / "agreement.md").read_bytes()


def test_doubled_tail_prediction_is_caught(cases, tmp_path):
    code, lines = run_check(cases, tmp_path, sizes="agree_sizes_tail_doubled.toml")
    assert code == 1
    misses = [line for line in lines if line.startswith("agreement: miss")]
    assert misses == ["agreement: miss tt M5 id: predicted 9.00 uA, simulated 4.46 uA (+101.8 %)"]
    assert lines[-1] == f"agreement: FAIL, 1 miss not in {cases / 'agree_pending_gain'}, 0 stale rows"
    report = (tmp_path / "agreement.md").read_text()
    assert "| M5 | 9.00 | 4.46 | +101.8 | 39.1 | 36.4 | +7.3 | miss (ID) |" in report


def test_listed_doubled_tail_passes(cases, tmp_path):
    code, lines = run_check(cases, tmp_path, sizes="agree_sizes_tail_doubled.toml",
                            pending="agree_pending_listed_gain")
    assert code == 0
    assert lines[-2:] == [f"agreement: wrote {tmp_path / 'agreement.md'}",
                          "agreement: PASS, 12 of 14 within 15 % or 0.5 dB at 1 corner, 2 listed misses"]
    assert "agreement: listed miss tt M5 id: predicted 9.00 uA, simulated 4.46 uA (+101.8 %)" in lines


# missing pending list or limits file, before any run

def test_missing_pending_list_fails_before_any_run(cases, tmp_path):
    with pytest.raises(AgreementError, match="agree_pending_absent: no pending list"):
        run_check(cases, tmp_path, pending="agree_pending_absent")
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "agreement.md").exists()


def test_missing_limits_file_fails_before_any_run(cases, tmp_path):
    with pytest.raises(AgreementError, match="agree_limits_absent.toml: no such limits file"):
        agree.check(cases / "agree_sizes.toml", cases / "agree_ota.spice", cases / "agree_limits_absent.toml",
                    cases / "agree_pending", tmp_path / "agreement.md", tmp_path / "runs", CONDITIONS)
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "agreement.md").exists()


@pytest.mark.parametrize("spec, pending, says", [
    ("specs/ota.toml", "tests/cases/agree_pending_absent", "tests/cases/agree_pending_absent: no pending list"),
    ("tests/cases/agree_spec_absent_limits.toml", "signoff/pending",
     f"{CASES / 'agree_limits_absent.toml'}: no such limits file"),
])
def test_command_line_fails_on_a_missing_input(howsize, tmp_path, spec, pending, says):
    result = howsize("agree", spec, "--pending", pending, "--report", tmp_path / "agreement.md",
                     "--folder", tmp_path / "runs")
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"error: {says}"]
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "agreement.md").exists()


# predictions made afresh from the tables

def test_fresh_predictions_of_the_committed_sizes_agree(howsize, tables, tmp_path):
    result = howsize("agree", "specs/ota.toml", "--predict", "--report", tmp_path / "agreement.md",
                     "--folder", tmp_path / "runs")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("agreement: PASS, 114 of 114 within 15 % or 0.5 dB")
    assert "design/ota/sizes.toml, predicted afresh from the tables," in (tmp_path / "agreement.md").read_text()


def test_fresh_predictions_need_every_corner_and_device(cases):
    netlist = agree.read_netlist(cases / "agree_ota.spice")
    corners = agree.read_corners(cases / "agree_limits.toml")
    points = {name: {"id": 1e-6, "gm": 1e-5} for name in netlist.devices}
    whole = {corner.name: dataclasses.make_dataclass("Prediction", ["points", "ugf_hz", "dc_gain_db",
                                                                     "phase_margin_deg"])(
        dict(points), 1e6, 60.0, 70.0) for corner in corners}
    figures = agree.from_predictions(whole, corners, netlist)
    assert figures[corners[0].name].devices[netlist.devices[0]] == Device(1.0, 10.0)
    assert figures[corners[0].name].ugf_mhz == 1.0
    assert figures[corners[0].name].phase_margin_deg == 70.0

    with pytest.raises(AgreementError, match=f"no fresh prediction at {corners[-1].name}"):
        agree.from_predictions({name: value for name, value in whole.items() if name != corners[-1].name},
                               corners, netlist)
    short = dict(whole)
    short[corners[0].name] = dataclasses.replace(whole[corners[0].name], points={
        name: point for name, point in points.items() if name != netlist.devices[-1]})
    with pytest.raises(AgreementError, match=f"no fresh prediction of {netlist.devices[-1]}"):
        agree.from_predictions(short, corners, netlist)
