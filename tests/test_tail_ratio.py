"""Tail current as a design variable"""

from dataclasses import replace
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from howsize.ota import design, size, spec
from howsize.ota.design import BRANCH_SHARES, START_LENGTHS, Need, Plan, Sizer
from howsize.tables import grid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2"


def load(name):
    return spec.load(CASES / name, ROOT)


# choosing the ratio

@pytest.fixture(scope="module")
def low_bias(tables):
    print("sizing tests/cases/size_bias_3ua.toml")
    return size.run(load("size_bias_3ua.toml"), tables, KIT, jobs=3)


def test_low_bias_raises_the_tail(low_bias):
    plan, devices, need = low_bias.plan, low_bias.devices, low_bias.need
    print(f"tail {design.tail_ratio(plan.tail_units)}, gm/ID {need.gm_over_id:.2f} against {need.limit:.2f}, "
          f"M4:MB3 {devices['M4'].units}:{devices['MB3'].units}")
    assert low_bias.misses == []
    assert plan.tail_units > 4
    assert need.gm_over_id <= need.limit

    # one unit fewer would put the pair above the limit even without the larger gate it would need
    assert need.gm1 / (3e-6 * (plan.tail_units - 1) / 4 / 2) > need.limit

    # the tail and its mirrors share one unit, and the folding sources keep their share of the tail
    assert devices["M3"].units == plan.tail_units
    assert devices["MB1"].units == devices["MB2"].units == 4
    assert devices["M3"].unit_width_um == devices["MB1"].unit_width_um
    _, source, diode = BRANCH_SHARES[plan.branch_share]
    assert Fraction(devices["M4"].units, devices["MB3"].units) == Fraction(source * plan.tail_units, diode * 4)
    assert devices["M4"].units % 2 == 0


def test_low_bias_holds_current_and_phase_margin(low_bias):
    for name, prediction in low_bias.predictions.items():
        print(f"{name}: {1e6 * prediction.supply_current:.2f} uA, {prediction.phase_margin_deg:.1f} degrees")
        assert 1e6 * prediction.supply_current <= 25.0, name
        assert prediction.phase_margin_deg >= 70.0, name


def test_low_bias_derivation_shows_the_ratio(low_bias):
    from howsize.ota import derivation

    text = derivation.text(low_bias, "tests/cases/size_bias_3ua.toml", KIT)
    ratio = design.tail_ratio(low_bias.plan.tail_units)
    assert "## Tail current" in text
    assert "gm1 / (limit x IBIAS / 2)" in text
    assert f"In whole units of MB1's 4 that is {ratio}" in text


def test_committed_spec_needs_no_raise(tables):
    # at every input length on the grid, so that the lengths the levers pick can't raise it
    loaded = spec.load(ROOT / "specs" / "ota.toml", ROOT)
    sizer = Sizer(loaded, tables, KIT, {})
    for length in grid.LENGTHS[grid.LENGTHS.index(1.0):]:
        plan = sizer.fitted({**START_LENGTHS, "input": length}, 0.2, 0)
        need = sizer.need(plan)
        print(f"L {length} um: tail {plan.tail_units}:4, gm/ID {need.gm_over_id:.2f}, limit {need.limit:.2f}")
        assert plan.tail_units == 4
        assert 17 < need.gm_over_id < need.limit


# the 90 % rule

def need_at(gm_over_id, peak=24.6):
    return Need(gm1=40e-6, from_ugf=30e-6, from_filter=40e-6, gate=0.0, current=40e-6 / gm_over_id,
                gm_over_id=gm_over_id, peak=peak)


def test_limit_at_and_just_past():
    limit = 0.9 * 24.6
    assert need_at(limit).within
    assert not need_at(limit * (1 + 1e-6)).within


def biased(tables, loaded, ratio):
    """A sizer whose bias puts the input pair at `ratio` of its limit with the tail at 1:1"""
    bias = loaded.bias_ua
    for _ in range(4):
        sizer = Sizer(replace(loaded, bias_ua=bias), tables, KIT, {})
        need = sizer.need(Plan(dict(START_LENGTHS), 0.2, 0, 4))
        bias *= need.gm_over_id / (ratio * need.limit)
    return Sizer(replace(loaded, bias_ua=bias), tables, KIT, {}), bias


@pytest.mark.parametrize("ratio, units", [(0.999, 4), (1.001, 5)])
def test_tail_just_inside_and_just_past_the_limit(tables, ratio, units):
    loaded = load("size_spec_good.toml")
    sizer, bias = biased(tables, loaded, ratio)
    need = sizer.need(Plan(dict(START_LENGTHS), 0.2, 0, 4))
    print(f"bias {bias:.4f} uA: gm/ID {need.gm_over_id:.3f} against {need.limit:.3f}")
    assert need.gm_over_id / need.limit == pytest.approx(ratio, abs=2e-4)
    assert sizer.fitted(START_LENGTHS, 0.2, 0).tail_units == units


def test_peak_is_read_from_the_tables(tables):
    sizer = Sizer(load("size_spec_good.toml"), tables, KIT, {})
    table = sizer.models.tables["nmos"]
    peak = sizer.peak(1.0, 0.5, 0.4)
    ratios = table.gate_sweep("gm", 1.0, 0.5, 0.4) / table.gate_sweep("id", 1.0, 0.5, 0.4)
    assert peak == pytest.approx(max(ratios), rel=1e-9)
    with pytest.raises(design.DesignError, match="no nmos point at gm/ID"):
        sizer.design_point("nmos", peak + 0.01, 1.0, 0.5, 0.4)


@pytest.mark.parametrize("tail, share, expected", [
    (4, 0, (4, 4)), (4, 1, (6, 8)), (4, 2, (4, 6)),
    (5, 0, (10, 8)), (6, 1, (18, 16)), (5, 1, None), (7, 2, (14, 12)),
])
def test_folding_source_units_follow_the_tail(tail, share, expected):
    assert design.source_units(tail, share) == expected
    if expected:
        _, source, diode = BRANCH_SHARES[share]
        assert Fraction(*expected) == Fraction(source * tail, diode * 4)


# refusals

def prediction(name, current_ua, phase_margin=80.0):
    # a share of 1 puts (1 + 1) x tail / 2 into each folding source
    corner = SimpleNamespace(name=name)
    return SimpleNamespace(corner=corner, supply_current=1e-6 * current_ua, phase_margin_deg=phase_margin,
                           points={"M4": {"id": 6.75e-6}, "M5": {"id": 6.75e-6}})


def refused(loaded, predictions, misses, blocked=()):
    need = Need(gm1=70e-6, from_ugf=70e-6, from_filter=40e-6, gate=0.2e-12, current=3.375e-6,
                gm_over_id=70 / 3.375, peak=24.6)
    return SimpleNamespace(spec=loaded, plan=Plan(dict(START_LENGTHS), 0.2, 0, 6), need=need,
                           predictions=predictions, misses=misses, blocked=blocked)


def test_current_budget_exceeded_by_a_little():
    loaded = load("size_spec_good.toml")
    predictions = {"ss_hot": prediction("ss_hot", 25.01), "tt": prediction("tt", 24.0)}
    line = size.binding(refused(loaded, predictions, ["supply current at ss_hot is 25.0 uA, above 25 uA"]))
    print(line)

    # 25 uA less the 11.51 uA outside M4 and M5 leaves 6 x 13.49 / 13.5 units, so 5:4 fits
    assert line.startswith("supply current at ss_hot is 25.0 uA with the tail at 6:4 of IBIAS, above the 25 uA "
                           "budget, and at the 5:4 that fits, gm1 of 70.0 uS would need gm/ID 24.9 in M1 and M2 "
                           "(2.81 uA each), above 22.1")
    assert "24.60 at ss_hot" in line


@pytest.mark.parametrize("first, second", [(25.01, 25.3), (25.3, 25.01)])
def test_current_refusal_names_the_worst_corner(first, second):
    loaded = load("size_spec_good.toml")
    predictions = {"tt": prediction("tt", first), "ff_cold": prediction("ff_cold", second)}
    line = size.binding(refused(loaded, predictions, ["supply current"]))
    worst = "tt" if first > second else "ff_cold"
    assert line.startswith(f"supply current at {worst} is 25.3 uA")


@pytest.mark.parametrize("first, second", [(25.01, 25.3), (25.3, 25.01)])
def test_refusal_names_the_worst_corner_of_its_requirement(first, second):
    loaded = load("size_spec_good.toml")
    figures = dict(dc_gain_db=64.0, branches=(1e-6, 1e-6), lowest_pole=("MIR", 4e6), ugf_wired_hz=1e6,
                   offset_sigma=1e-3, margins={})
    predictions = {"tt": SimpleNamespace(**vars(prediction("tt", first)), **figures),
                   "ss_hot": SimpleNamespace(**vars(prediction("ss_hot", 24.0)), **figures),
                   "ff_cold": SimpleNamespace(**vars(prediction("ff_cold", second)), **figures)}
    found = size.misses(loaded, predictions)
    assert [miss.requirement for miss in found] == ["supply_current", "supply_current"]
    result = refused(loaded, predictions, found)
    result.plan = Plan(dict(START_LENGTHS), 0.2, 0, 4)
    worst = "tt" if first > second else "ff_cold"
    assert size.binding(result) == f"supply current at {worst} is 25.3 uA, above 25 uA"


def test_current_on_the_budget_is_no_miss():
    loaded = load("size_spec_good.toml")
    on = SimpleNamespace(dc_gain_db=64.0, branches=(1e-6, 1e-6), lowest_pole=("MIR", 4e6), ugf_wired_hz=1e6,
                         phase_margin_deg=70.0, offset_sigma=1e-3, supply_current=25.0e-6, margins={})
    assert size.misses(loaded, {corner.name: on for corner in loaded.corners}) == []


def test_phase_margin_refusal_names_the_blocked_levers():
    loaded = load("size_spec_good.toml")
    predictions = {"ss_hot": prediction("ss_hot", 20.0, phase_margin=69.99)}
    found = size.misses(loaded, {name: SimpleNamespace(**vars(value), dc_gain_db=64.0, branches=(1e-6, 1e-6),
                                                       lowest_pole=("MIR", 4e6), ugf_wired_hz=1e6,
                                                       offset_sigma=1e-3, margins={})
                                 for name, value in predictions.items()})
    assert found == ["the phase margin at ss_hot is 70.0 degrees, below the 70 degree target"]
    assert found[0].requirement == "phase_margin"

    gain = ["DC gain at ss_hot is 63.5 dB, below the 64 dB target"]
    result = refused(loaded, predictions, gain, blocked=("phase_margin",))
    result.plan = Plan(dict(START_LENGTHS), 0.2, 0, 4)
    assert size.binding(result) == (f"{gain[0]}, and every lever left would break the phase margin (70 degrees)")


def test_out_of_reach_load_is_refused_in_one_line(howsize, tmp_path):
    out = tmp_path / "out"
    result = howsize("size", CASES / "size_load_100pf.toml", "--out", out, "-j", 2)
    print(result.stdout)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("size: target missed")]
    assert len(lines) == 1
    assert "even with the tail at its largest ratio, 16:4" in lines[0]
    assert "tables' highest gm/ID" in lines[0]
    assert lines[0].endswith(f"size: FAIL, nothing was written to {out}")
    assert not out.exists()


def seeded(folder):
    folder.mkdir()
    (folder / "sizes.toml").write_text("kept\n")
    return sorted((path.name, path.read_bytes(), path.stat().st_mtime_ns) for path in folder.iterdir())


def test_capped_tail_is_refused_in_one_line(howsize, tables, tmp_path):
    out = tmp_path / "out"
    before = seeded(out)
    result = howsize("size", CASES / "size_load_20pf.toml", "--out", out, "-j", 3)
    print(result.stdout)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("size: target missed")]
    assert len(lines) == 1
    assert lines[0].startswith("size: target missed: supply current at ")
    assert "above the 25 uA budget" in lines[0]
    assert "would need gm/ID" in lines[0] and "tables' highest gm/ID" in lines[0]
    assert "wrote" not in result.stdout
    assert sorted((path.name, path.read_bytes(), path.stat().st_mtime_ns) for path in out.iterdir()) == before


def test_raised_tail_refused_by_the_phase_margin(howsize, tables, tmp_path):
    out = tmp_path / "out"
    result = howsize("size", CASES / "size_bias_3ua_pm85.toml", "--out", out, "-j", 3)
    print(result.stdout)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "size: round 1, tail 4:4" not in result.stdout
    lines = [line for line in result.stdout.splitlines() if line.startswith("size: target missed")]
    assert len(lines) == 1
    assert "the phase margin" in lines[0] and "85" in lines[0]
    assert not out.exists()


# rounds

class Rounds:
    """A sizer whose plan moves only when a lever is forced, with a gain that the lower share meets"""

    def __init__(self, spec, tables, kit, mismatch, levers_left=True):
        self.least_share = 0
        self.ugf_mhz = spec.ugf_mhz
        self.phase_margin_deg = spec.phase_margin_deg
        self.pole_ratio = spec.pole_ratio
        self.blocked = set()
        self.levers_left = levers_left
        self.targets = []

    def levers(self, gain_target):
        self.targets.append(gain_target)
        return Plan(dict(START_LENGTHS), 0.2, self.least_share, 4), []

    def offset_levers(self, plan, steps, offset_target):
        return plan

    def devices(self, plan):
        return {"share": plan.branch_share}, {}, 0.4

    def need(self, plan):
        return need_at(18.0)

    def next_lever(self, plan, lengths=True):
        if not self.levers_left:
            return ""
        self.least_share = plan.branch_share + 1
        return "branch current share 0.5"


def at_corners(spec, devices, tables, kit, mismatch, jobs):
    gain = 63.6 if devices["share"] == 0 else 64.3
    return {corner.name: SimpleNamespace(corner=corner, dc_gain_db=gain, branches=(1e-6, 1e-6),
                                         lowest_pole=("MIR", 8e6), ugf_wired_hz=1.2e6, phase_margin_deg=75.0,
                                         offset_sigma=1e-3, supply_current=20e-6, margins={})
            for corner in spec.corners}


@pytest.mark.parametrize("levers_left", [True, False])
def test_unchanged_plan_moves_the_next_lever(monkeypatch, tmp_path, levers_left, capsys):
    (tmp_path / "mismatch.json").write_text('{"devices": {}}')
    made = []

    def sizer(*arguments):
        made.append(Rounds(*arguments, levers_left=levers_left))
        return made[-1]

    monkeypatch.setattr(design, "Sizer", sizer)
    monkeypatch.setattr(size.predict, "at_corners", at_corners)
    result = size.run(load("size_spec_good.toml"), tmp_path, KIT)
    printed = capsys.readouterr().out

    # round 2 raises the gain target by 0.4 dB + 0.1 dB, which leaves the plan as it was
    assert made[0].targets[:2] == [64.0, pytest.approx(64.5)]
    if levers_left:
        assert [entry.lever for entry in result.rounds] == ["", "branch current share 0.5"]
        assert result.plan.branch_share == 1
        assert result.misses == []
    else:
        assert len(result.rounds) == 1
        assert "round 2 would repeat round 1, and no lever is left" in printed
        assert result.misses[0].startswith("DC gain at ss_hot is 63.6 dB")


def test_next_lever_lowers_the_share_then_lengthens(tables):
    sizer = Sizer(load("size_spec_good.toml"), tables, KIT, size.read_mismatch(tables))
    plan, _ = sizer.levers(64.0)
    assert plan.branch_share == 0
    assert sizer.next_lever(plan) == "branch current share 0.5"
    lower, _ = sizer.levers(64.0)
    assert lower.branch_share == 1
    assert sizer.devices(lower)[0] != sizer.devices(plan)[0]

    # with no share left, the length step that gains most
    last = Plan(dict(lower.lengths), lower.source_headroom, len(BRANCH_SHARES) - 1, lower.tail_units)
    lever = sizer.next_lever(last)
    print(f"after the last share: {lever}")
    assert lever.startswith("L of ")
    role = lever.split()[2]
    assert sizer.least_lengths[role] > last.lengths[role]
