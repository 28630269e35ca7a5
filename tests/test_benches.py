"""OTA testbenches"""

import re
from pathlib import Path

import pytest

from howsize.reports.rows import DatasheetError, read_rows
from howsize.reports.values import read_values
from howsize.tables import spice
from howsize.tables.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist" / "ota.spice"
TT = (".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2", f".include {NETLIST}")


def with_models(deck, corner=TT):
    """The bench with the corner's models and the OTA netlist after its title line"""
    title, rest = deck.split("\n", 1)
    return "\n".join([title, *corner, rest])


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    print("running the loop bench at tt")
    return figures(spice.run(folder, with_models((BENCHES / "loop.spice").read_text()), name="loop.cir"))


@pytest.mark.parametrize("bench, names", [
    ("loop", ("dc_gain_db", "ugf_mhz", "pm_deg")),
    ("psrr", ("psrr_1k_db", "psrr_1m_db")),
    ("op", ("idd_ua",)),
    ("offset", ("vos_mv",)),
    ("cmrr", ("cmrr_db",)),
    ("noise", ("out_noise_1k_nv",)),
    ("ripple", ("out_ripple_mv",)),
])
def test_bench_prints_its_figures(tmp_path, bench, names):
    deck = (BENCHES / f"{bench}.spice").read_text()
    assert deck.splitlines()[0].startswith("* ota ")
    found = figures(spice.run(tmp_path, with_models(deck), name=f"{bench}.cir"))
    for name in names:
        assert name in found, f"{bench} printed no {name}"
        assert found[name] != 0, f"{bench} printed {name} = 0"


def test_failed_measure_fails_the_run(tmp_path):
    # a loop bench whose sweep stops below the crossover has no unity-gain frequency
    deck = (BENCHES / "loop.spice").read_text().replace("ac dec 40 1 1g", "ac dec 40 1 100")
    with pytest.raises(SpiceError):
        spice.run(tmp_path, with_models(deck), name="loop.cir")
    output = (tmp_path / "ngspice.out").read_text()
    assert "ugf_mhz = 0" not in output


def open_loop(tmp_path):
    """The OTA driven on INN, held at its operating point by a large RC feedback, with INN's own
    capacitance added to the load as the closed loop has it"""
    deck = "\n".join([
        "* ota open loop, AC on INN",
        *TT,
        "vdd vdd 0 {vdd}", "vinp inp 0 0.6", "ib vdd ibias 4.5u", "x1 vdd 0 inp inn out ibias ota",
        "cl out 0 5p", "cx out 0 1f", "rfb out fb 10g", "cfb fb 0 1", "vac inn fb dc 0 ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let cin = abs(imag(i(vac)))/(2*pi*1e6)",
        "alter cx = cin",
        "ac dec 40 1 1g",
        "meas ac dc_gain_db find vdb(out) at=1",
        "meas ac ugf_hz when vdb(out)=0",
        ".endc", ".end", ""])
    return figures(spice.run(tmp_path, deck, name="open_loop.cir"))


def test_loop_bench_against_open_loop(loop, tmp_path):
    reference = open_loop(tmp_path)
    print(f"loop bench {loop['dc_gain_db']:.2f} dB, {loop['ugf_mhz']:.3f} MHz; "
          f"open loop {reference['dc_gain_db']:.2f} dB, {reference['ugf_hz'] / 1e6:.3f} MHz")
    assert loop["dc_gain_db"] == pytest.approx(reference["dc_gain_db"], abs=1.0)
    assert loop["ugf_mhz"] == pytest.approx(reference["ugf_hz"] / 1e6, rel=0.05)


def test_unity_gain_frequency_against_input_gm(loop, tmp_path):
    # gm1 from the .op over 2 pi times the load with INN's capacitance, for a one-pole loop
    deck = "\n".join([
        "* ota input gm", *TT,
        "vdd vdd 0 {vdd}", "vinp inp 0 0.6", "ib vdd ibias 4.5u", "x1 vdd 0 inp out out ibias ota", "cl out 0 5p",
        ".control", "op",
        *[f"print @n.x1.xpair.xm1_{index}.nsg13_lv_nmos[gm]" for index in range(1, 9)],
        ".endc", ".end", ""])
    output = spice.run(tmp_path, deck, name="gm.cir")
    gm1 = sum(float(value) for value in re.findall(r"\[gm\] = (\S+)", output))
    estimate = gm1 / (2 * 3.141592653589793 * 5.26e-12) / 1e6
    print(f"gm1 = {1e6 * gm1:.2f} uS, gm1 / (2 pi 5.26 pF) = {estimate:.3f} MHz, loop bench {loop['ugf_mhz']:.3f} MHz")
    assert loop["ugf_mhz"] == pytest.approx(estimate, rel=0.1)


def test_values_of_signoff_sim_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset,\"tt, 3sigma of 40 samples\",-3.7,mV,schematic\n"
                    "offset,\"tt, 3sigma of 40 samples\",2.9,mV,schematic\n"
                    "supply_current,ss_hot,20.9,uA,schematic\n")
    rows, _ = read_rows(ROOT / "signoff" / "ota.limits.toml")
    offset = [row for row in rows if row.name == "offset"]
    assert read_values(path, [row.name for row in offset], "tt") == {"offset": [-3.7, 2.9]}


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\nsupply_current,tt,abc,uA,schematic\n", "unreadable"),
    ("row,where,value,unit,netlist\nsupply_current,tt,nan,uA,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nsupply_current,ss_hot,20,uA,schematic\n", "no value of supply_current at tt"),
])
def test_garbled_or_missing_value_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    rows, _ = read_rows(ROOT / "signoff" / "ota.limits.toml")
    current = [row for row in rows if row.name == "supply_current"]
    with pytest.raises(DatasheetError, match=message):
        read_values(path, [row.name for row in current], "tt")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="left no values"):
        read_values(tmp_path / "values.csv", [], "tt")


@pytest.mark.parametrize("values, met", [
    ([-4.9, 4.9], True), ([-5.01, 2.0], False), ([2.0, 5.01], False),
])
def test_offset_band_is_held_on_both_sides(values, met):
    rows, _ = read_rows(ROOT / "signoff" / "ota.limits.toml")
    offset = next(row for row in rows if row.name == "offset")
    assert offset.meets(values) is met


def test_minimum_row_just_past_its_limit():
    rows, _ = read_rows(ROOT / "signoff" / "ota.limits.toml")
    gain = next(row for row in rows if row.name == "dc_gain")
    assert gain.meets([60.0]) and not gain.meets([59.99])
