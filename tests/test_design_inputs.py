"""Design inputs from the specification file"""

from pathlib import Path

import pytest

from howsize.cli import main
from howsize.ota import spec as specification
from howsize.reports import agreement, datasheet

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
SIZES = ROOT / "design" / "ota" / "sizes.toml"
NETLIST = ROOT / "netlist" / "ota.spice"
BENCHES = ("loop", "psrr", "op", "offset", "cmrr", "noise", "ripple")

# values of specs/ota.toml that no copy may carry over
OLD = {"bias": "4.5u", "load": "5p"}

# A lighter load with less bias, which the sizer meets. The second copy moves the common
# mode too, because the first keeps it and could not tell a constant 0.6 V from the spec's.
COPIES = {
    "load_and_bias": {"capacitance_pf": 4.0, "current_ua": 4.0},
    "common_mode": {"capacitance_pf": 4.0, "current_ua": 4.0, "common_mode_v": 0.55},
}


def write_copy(folder, changes):
    """specs/ota.toml with the changed keys and an absolute limits line, every other line kept"""
    lines = SPEC.read_text().splitlines()
    replaced = set()
    for index, line in enumerate(lines):
        key = line.split("=")[0].strip()
        if key == "limits":
            lines[index] = f'limits = "{LIMITS}"'
            replaced.add(key)
        elif key in changes:
            lines[index] = f"{key} = {changes[key]}"
            replaced.add(key)
    missing = {"limits", *changes} - replaced
    assert not missing, f"{SPEC} has no line for {sorted(missing)}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module", params=sorted(COPIES))
def copy(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    path = write_copy(folder, COPIES[request.param])
    design = specification.load(path)
    print(f"copy {request.param}: {design.load_pf:g} pF, {design.bias_ua:g} uA, {design.common_mode_v:g} V")
    return {"name": request.param, "folder": folder, "path": path, "spec": design}


def expected(design):
    return {"IB": ["vdd", "ibias", f"{design.bias_ua:g}u"],
            "CL": ["out", "0", f"{design.load_pf:g}p"],
            "VINP": ["inp", "0", "dc", f"{design.common_mode_v:g}"]}


def elements(text):
    """Element lines ahead of the control block, by upper-case instance name"""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".control"]:
            break
        if words and not words[0].startswith(("*", ".")):
            found[words[0].upper()] = words[1:]
    return found


def old_values(text, design):
    words = set(text.split())
    found = [word for word in OLD.values() if word in words]
    source = elements(text).get("VINP", [])
    if design.common_mode_v != 0.6 and source[2:4] == ["dc", "0.6"]:
        found.append("dc 0.6")
    return found


# the agreement bench

def test_agreement_bench_takes_the_copy(copy):
    design = copy["spec"]
    netlist = agreement.read_netlist(NETLIST)
    for corner in design.corners:
        text = agreement.bench(corner, netlist, agreement.Conditions.of(design))
        found = elements(text)
        print(f"agreement bench at {corner.name}: {' '.join(['ib', *found['IB']])}, {' '.join(['cl', *found['CL']])}")
        for name, words in expected(design).items():
            assert found[name][:len(words)] == words, f"{name} is {found[name]} at {corner.name}"
        assert not old_values(text, design), f"{corner.name}: {old_values(text, design)} left in the bench"


# the testbenches

@pytest.fixture(scope="module")
def drawn(copy):
    folder = copy["folder"]
    print(f"drawing the testbenches of {copy['path']}")
    status = main(["schematic", "--spec", str(copy["path"]), "--sizes", str(SIZES), "--out", str(folder / "xschem"),
                   "--benches", str(folder / "benches"), "--netlist", str(NETLIST),
                   "--check-folder", str(folder / "check")])
    assert status == 0, "howsize schematic failed on the copy"
    return folder


@pytest.mark.parametrize("bench", BENCHES)
def test_testbench_takes_the_copy(copy, drawn, bench):
    design = copy["spec"]
    deck = drawn / "benches" / f"{bench}.spice"
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[1].startswith(f"* netlisted by xschem from {bench}.sch, written by howsize schematic")
    assert f"from {copy['path']}," in lines[1]
    assert f"from {copy['path']}," in (drawn / "xschem" / "benches" / f"{bench}.sch").read_text().splitlines()[1]

    found = elements(text)
    for name, words in expected(design).items():
        assert found[name][:len(words)] == words, f"{deck}: {name} is {found[name]}"
    assert not old_values(text, design), f"{deck}: {old_values(text, design)} left in the deck"
    if bench == "loop":
        assert lines[0].endswith(f"into {design.load_pf:g} pF")


# the datasheet

def test_datasheet_ports_take_the_copy(copy):
    design = copy["spec"]
    ports = datasheet.port_text(design)
    print(f"OUT: {ports['OUT']}; IBIAS: {ports['IBIAS']}")
    assert ports["OUT"] == f"output, drives {design.load_pf:g} pF"
    assert ports["IBIAS"].startswith(f"{design.bias_ua:g} uA bias current")
    page = datasheet.text(design, [], [], {}, {}, "OPEN: no run", 1.0, 1.0)
    assert f"takes its {design.bias_ua:g} uA bias into IBIAS and drives {design.load_pf:g} pF" in page
    assert f"| OUT | output, drives {design.load_pf:g} pF |" in page
    assert "4.5 uA" not in page and "5 pF" not in page


# sizing the copy

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    path = write_copy(folder, COPIES["load_and_bias"])
    print(f"sizing {path} from {ROOT / 'build' / 'tables'}")
    status = main(["size", str(path), "--tables", str(ROOT / "build" / "tables"), "--out", str(folder / "out"),
                   "-j", "2"])
    return {"status": status, "path": path, "out": folder / "out"}


def test_copy_is_sized(sized):
    assert sized["status"] == 0, "the sizer missed a target of the copy or failed"
    sizes = (sized["out"] / "sizes.toml").read_text()
    assert sizes.splitlines()[0].startswith(f"# generated by `howsize size {sized['path']}`")


def test_sized_copy_agrees(sized):
    assert sized["status"] == 0, "the sizer missed a target of the copy or failed"
    out = sized["out"]
    assert main(["netlist", "--sizes", str(out / "sizes.toml"), "--out", str(out / "netlist")]) == 0
    print(f"holding the sizes of {sized['path']} to ngspice")
    status = main(["agree", str(sized["path"]), "--sizes", str(out / "sizes.toml"),
                   "--netlist", str(out / "netlist" / "ota.spice"), "--pending", str(ROOT / "signoff" / "pending"),
                   "--report", str(out / "agreement.md"), "--folder", str(out / "agree"), "-j", "2"])
    design = specification.load(sized["path"])
    report = (out / "agreement.md").read_text()
    assert f"An ideal {design.bias_ua:g} uA source feeds IBIAS, and the output drives {design.load_pf:g} pF" in report
    assert status == 0, f"the copy's predictions miss ngspice, see {out / 'agreement.md'}"


def test_sized_copy_derivation_names_its_load(sized):
    assert sized["status"] == 0, "the sizer missed a target of the copy or failed"
    derivation = (sized["out"] / "derivation.md").read_text()
    design = specification.load(sized["path"])
    assert f"({design.load_pf:g} pF + " in derivation
    assert f"IBIAS ({design.bias_ua:g} uA)" in derivation
    stale = [line for line in derivation.splitlines() if "5 pF" in line or "4.5 uA" in line]
    assert not stale, "the derivation of the copy still names the old inputs:\n" + "\n".join(stale)
