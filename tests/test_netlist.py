"""Cell netlists"""

from dataclasses import dataclass
from pathlib import Path

import pytest

from howsize.ota.circuit import CELLS
from howsize.netlist.sizes import DEVICES

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = sorted((ROOT / "netlist").glob("*.spice"))

# the kit's devices that the netlists use: the MOS models and the filter's resistor and capacitor
KIT_DEVICES = (*DEVICES, "rppd", "cap_cmim")


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


def read_deck(path):
    """Subcircuits of the SPICE deck at `path` as {name: [Instance]}."""
    # join continuation lines and drop comments
    lines = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        text = text.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {text[1:]}")
        else:
            lines.append((number, text))

    subcircuits, current = {}, None
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"{path}:{number}: .subckt inside {current}")
            if len(words) < 2:
                raise ValueError(f"{path}:{number}: .subckt without a name")
            current = words[1]
            subcircuits[current] = []
        elif head == ".ends":
            if current is None:
                raise ValueError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
        elif head.startswith("."):
            continue
        else:
            if current is None:
                raise ValueError(f"{path}:{number}: {words[0]} outside a subcircuit")
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not positional:
                raise ValueError(f"{path}:{number}: {words[0]} has no model")
            subcircuits[current].append(Instance(words[0], tuple(positional[:-1]), positional[-1], params))
    if current is not None:
        raise ValueError(f"{path}: {current} has no .ends")
    return subcircuits


def multiplier_faults(paths):
    """Instances in the decks at `paths` whose m= breaks the rule: kit devices at m=1, project subcircuits without m."""
    if not paths:
        raise ValueError("no deck to check")
    decks = {path: read_deck(path) for path in paths}
    project = {name for subcircuits in decks.values() for name in subcircuits}
    faults = []
    for path, subcircuits in decks.items():
        for subcircuit, instances in subcircuits.items():
            for instance in instances:
                where = f"{path.name}: {subcircuit}.{instance.name}"
                multiplier = instance.params.get("m")
                if instance.model in project:
                    if multiplier is not None:
                        faults.append(f"{where}: project subcircuit {instance.model} carries m={multiplier}")
                elif instance.model in KIT_DEVICES:
                    if multiplier not in (None, "1"):
                        faults.append(f"{where}: {instance.model} carries m={multiplier}")
                else:
                    faults.append(f"{where}: {instance.model} is neither a kit device nor a project subcircuit")
    return faults


# committed netlists

def test_every_cell_has_a_netlist():
    assert {path.stem for path in COMMITTED} >= set(CELLS)


def test_committed_netlists_are_fresh(howsize, tmp_path):
    result = howsize("netlist", "--sizes", "design/ota/sizes.toml", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(tmp_path.glob("*.spice"))
    assert [path.stem for path in written] == sorted(["ota", *CELLS])
    for path in written:
        committed = ROOT / "netlist" / path.name
        assert committed.read_text() == path.read_text(), f"{committed} differs from a fresh write"


def test_no_multipliers():
    assert multiplier_faults(COMMITTED) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_device_counts(arrays, name):
    cell = CELLS[name]
    array = arrays[cell.section]
    instances = read_deck(ROOT / "netlist" / f"{name}.spice")[name]
    sizes = {"w": f"{array.width_um:g}u", "l": f"{array.length_um:g}u", "ng": str(array.fingers)}
    for letter, device in cell.devices.items():
        mine = [instance for instance in instances if instance.name.startswith(f"X{device}_")]
        nets = cell.nets[letter]
        assert sum(int(instance.params.get("m", "1")) for instance in mine) == array.units
        for instance in mine:
            assert instance.model == array.device
            assert instance.nodes == (nets["D"], nets["G"], nets["S"], cell.body)
            assert {key: instance.params.get(key) for key in sizes} == sizes
    assert len(instances) == 2 * array.units


# the multiplier check itself

def test_repeated_subcircuits_pass(cases):
    assert multiplier_faults([cases / "netlist_good.spice"]) == []


@pytest.mark.parametrize("case, fault", [
    ("netlist_kit_m2.spice", "pair.XM2: sg13_lv_nmos carries m=2"),
    ("netlist_kit_m2_continued.spice", "pair.XM1: sg13_lv_nmos carries m=2"),
    ("netlist_project_m.spice", "pair.X1: project subcircuit pair_unit carries m=1"),
    ("netlist_unknown_model.spice", "pair.XM1: nmos_unknown is neither a kit device nor a project subcircuit"),
])
def test_multiplier_faults_found(cases, case, fault):
    assert [item.split(": ", 1)[1] for item in multiplier_faults([cases / case])] == [fault]


def test_unterminated_subcircuit_fails(cases):
    with pytest.raises(ValueError, match="pair has no .ends"):
        multiplier_faults([cases / "netlist_unterminated.spice"])


def test_no_deck_fails():
    with pytest.raises(ValueError, match="no deck to check"):
        multiplier_faults([])


def test_missing_deck_fails(cases):
    with pytest.raises(FileNotFoundError):
        multiplier_faults([cases / "absent.spice"])
