"""Reference op-amp netlist and study"""

import tomllib
from pathlib import Path

import pytest

from howsize.schematic.compare import flatten, read_subcircuits
from howsize.study import StudyError, reference

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "netlist" / "reference_opamp.spice"

# Table 5 of the thesis, typed again by hand: W in um, L in um, units in parallel
HAND_TABLE = {
    "M1": (8.91, 2.0, 16), "M2": (8.91, 2.0, 16),
    "M3": (8.91, 2.0, 8), "M4": (8.91, 2.0, 8), "M5": (8.91, 2.0, 8),
    "M6": (8.91, 2.0, 8), "M7": (8.91, 2.0, 8), "M8": (8.91, 2.0, 8),
    "M9": (8.2, 2.43, 8), "M10": (8.2, 2.43, 8),
    "M11": (8.2, 2.43, 16), "M12": (8.2, 2.43, 16),
}
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}


def units_of(devices, name):
    return [device for path, device in devices.items() if path.startswith(f"x{name.lower()}_")]


# the committed netlist

def test_netlist_parses_with_the_ota_ports():
    print("reference: reading netlist/reference_opamp.spice")
    subcircuits = read_subcircuits(NETLIST)
    assert list(subcircuits) == ["reference_opamp"]
    assert subcircuits["reference_opamp"].ports == ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
    assert NETLIST.read_text().splitlines()[0].startswith("* reference op-amp")


def test_netlist_is_fresh():
    assert NETLIST.read_text() == reference.netlist_text()


@pytest.mark.parametrize("name", sorted(HAND_TABLE))
def test_published_unit_sizes_and_counts(name):
    width, length, count = HAND_TABLE[name]
    units = units_of(flatten(NETLIST, top="reference_opamp"), name)
    assert len(units) == count
    for unit in units:
        assert unit.model in KIT_DEVICES
        assert unit.parameters == (f"{width:g}u", f"{length:g}u", "1", "1")


def test_each_published_unit_type_is_one_device_type():
    devices = flatten(NETLIST, top="reference_opamp")
    models = {}
    for name, (width, length, _) in HAND_TABLE.items():
        for unit in units_of(devices, name):
            models.setdefault((width, length), set()).add(unit.model)
    assert all(len(found) == 1 for found in models.values())
    assert models[(8.91, 2.0)] != models[(8.2, 2.43)]


def test_pair_is_m3_and_m4():
    devices = flatten(NETLIST, top="reference_opamp")
    assert {unit.nets[1] for unit in units_of(devices, "M3")} == {"INP"}
    assert {unit.nets[1] for unit in units_of(devices, "M4")} == {"INN"}


def test_no_multiplier_on_a_subcircuit():
    subcircuits = read_subcircuits(NETLIST)
    for subcircuit in subcircuits.values():
        for _, words in subcircuit.lines:
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1].lower()
            multiplier = [word for word in words if word.lower().startswith("m=")]
            assert model in KIT_DEVICES, f"{words[0]} instantiates {model}"
            assert multiplier == ["m=1"], f"{words[0]} carries {multiplier}"


@pytest.mark.parametrize("reading", sorted(reference.READINGS))
def test_every_reading_keeps_table_5(reading):
    found = {device.name: (device.width_um, device.length_um, device.units)
             for device in reference.devices(reading) if device.published}
    assert found == HAND_TABLE


def test_unknown_reading_fails():
    with pytest.raises(StudyError, match="no reading"):
        reference.devices("nmos_pair_triple")


def test_gate_area_of_table_5():
    published, own = reference.gate_area()
    hand = sum(width * length * units for width, length, units in HAND_TABLE.values())
    assert published == pytest.approx(hand)
    assert published == pytest.approx(2382.05, abs=0.01)
    assert own > 0


# gate area of the OTA

def test_ota_gate_area_sums_every_device():
    assert reference.ota_gate_area(CASES / "reference_sizes.toml") == pytest.approx(4 * 3.0 * 2.0 + 2 * 1.5 * 4.0)


def test_ota_gate_area_without_units_fails():
    with pytest.raises(StudyError, match="lacks units"):
        reference.ota_gate_area(CASES / "reference_sizes_no_units.toml")


def test_ota_gate_area_without_file_fails():
    with pytest.raises(StudyError, match="no such sizes file"):
        reference.ota_gate_area(CASES / "reference_sizes_absent.toml")


# bench copies

def test_bench_copy_instantiates_the_reference():
    text = (ROOT / "benches" / "loop.spice").read_text()
    copy = reference.bench_copy(text, "loop", "benches/loop.spice")
    assert "x1 vdd 0 inp inn out ibias reference_opamp" in copy.splitlines()
    assert " ota\n" not in copy
    assert copy.splitlines()[0].startswith("* ota loop gain")


def test_psrr_copy_reads_10_hz():
    text = (ROOT / "benches" / "psrr.spice").read_text()
    lines = reference.bench_copy(text, "psrr", "benches/psrr.spice").splitlines()
    assert lines.index('echo "psrr_10_db = $&psrr_10_db"') < lines.index(".endc")


@pytest.mark.parametrize("case, message", [
    ("reference_bench_two_instances.spice", "2 instances"),
    ("reference_bench_no_instance.spice", "0 instances"),
])
def test_bench_copy_needs_one_instance(case, message):
    with pytest.raises(StudyError, match=message):
        reference.bench_copy((CASES / case).read_text(), "op", case)


def test_bench_copy_without_title_fails():
    with pytest.raises(StudyError, match="no title"):
        reference.bench_copy("x1 vdd 0 inp out out ibias ota\n.end\n", "op", "untitled")


def test_psrr_copy_with_two_control_ends_fails():
    text = "* psrr\nx1 vdd 0 inp out out ibias ota\n.control\n.endc\n.control\n.endc\n.end\n"
    with pytest.raises(StudyError, match="exactly one .endc"):
        reference.bench_copy(text, "psrr", "twice")


def test_configuration_runs_the_copies_on_the_netlist():
    data = tomllib.loads(reference.config_text("build/reference"))
    assert data["cell"] == [{"name": "reference_opamp", "ports": "VDD VSS INP INN OUT IBIAS", "layout": "",
                             "schematic": "netlist/reference_opamp.spice"}]
    assert {bench["name"]: bench["deck"] for bench in data["bench"]} == {
        name: f"build/reference/benches/{name}.spice" for name in (*reference.BENCHES, "offset", "oppoint")}
    assert data["spec"][0]["figure"] == "psrr.psrr_10_db"


def test_each_corner_runs_one_thread_and_its_own_folder():
    runs = reference.sim_commands("build/reference/signoff.toml", "build/reference", "ss_hot")
    assert [words[words.index("--out") + 1] for words in runs] == ["build/reference/sim/ss_hot",
                                                                   "build/reference/sim/ss_hot-offset"]
    assert all(words[words.index("-j") + 1] == "1" for words in runs)
    assert runs[1][runs[1].index("--samples") + 1] == "40"


# values files

def test_figures_of_one_corner():
    found = reference.read_figures(CASES / "reference_values.csv", "tt", ("dc_gain", "offset"))
    assert found == {"dc_gain": [62.6], "offset": [-4.1, 3.9]}


def test_figure_missing_at_a_corner_fails():
    with pytest.raises(StudyError, match="no value of unity_gain_frequency at ss_hot"):
        reference.read_figures(CASES / "reference_values.csv", "ss_hot", ("dc_gain", "unity_gain_frequency"))


@pytest.mark.parametrize("case, message", [
    ("reference_values_garbled.csv", "garbled"),
    ("reference_values_nan.csv", "not a number"),
    ("reference_values_absent.csv", "left no values"),
])
def test_unreadable_values_fail(case, message):
    with pytest.raises(StudyError, match=message):
        reference.read_figures(CASES / case, "tt", ("dc_gain",))


def test_table_gives_bands_and_figures():
    text = reference.table({"tt": {"dc_gain": [62.61], "offset": [-1.95, 1.35]}}, ("dc_gain", "offset"))
    assert "| dc_gain | 62.61 |" in text
    assert "| offset | -1.95 to 1.35 |" in text


# operating point

def test_oppoint_deck_probes_every_device():
    deck = reference.oppoint_deck()
    assert deck.splitlines()[0].startswith("* reference op-amp")
    for device in reference.devices():
        assert f"@n.x1.x{device.name.lower()}_1.n{device.model}[ids]" in deck
        assert f'echo "{device.name.lower()}_gm_over_id = ' in deck


def oppoint_log(names, skip=None):
    lines = []
    for name in names:
        for figure in reference.OPPOINT:
            if (name, figure) != skip:
                lines.append(f"{name.lower()}_{figure} = 0.25")
    return "\n".join(lines) + "\n"


def test_oppoint_table_gives_every_device():
    text = reference.oppoint_table(oppoint_log(["M1", "M11"]), ["M1", "M11"])
    assert "| M1 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 |" in text
    assert "| M11 |" in text


def test_oppoint_table_with_a_figure_missing_fails():
    with pytest.raises(StudyError, match="no operating point of M11"):
        reference.oppoint_table(oppoint_log(["M1", "M11"], skip=("M11", "vdsat_v")), ["M1", "M11"])


def test_oppoint_table_of_garbled_text_fails():
    with pytest.raises(StudyError, match="no operating point of M1"):
        reference.oppoint_table("m1_id_ua = many\n", ["M1"])


# runs

def test_run_that_writes_no_values_fails_over_a_stale_file(tmp_path, monkeypatch):
    stale = tmp_path / "build" / "reference" / "sim" / "tt" / "spec" / "values.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text((CASES / "reference_values.csv").read_text())
    monkeypatch.setattr(reference, "_run", lambda words, root, log: None)
    with pytest.raises(StudyError, match="left no values"):
        reference.simulate(tmp_path, "build/reference", "build/reference/signoff.toml", ("tt",), ("dc_gain",),
                           offset=False)


def test_run_that_breaks_fails(tmp_path):
    with pytest.raises(StudyError, match="exit status"):
        reference._run(["sh", "-c", "exit 3"], tmp_path, tmp_path / "broken.log")
