"""Candidate search"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from howsize import KIT
from howsize.filter import area, bench, runs, switches
from howsize.filter.design import Design
from howsize.filter.spec import MODES

# pole targets per octave between the ends of the f_p range
TARGETS_PER_OCTAVE = 2

# worst errors closer than this are ranked by area
ERROR_RESOLUTION_DB = 0.01


@dataclass(frozen=True)
class Candidate:
    design: Design
    f_p: float

    @property
    def name(self):
        return f"c2_{self.design.c2_units}_r1_{self.design.r1_units}"


@dataclass
class Result:
    candidate: Candidate
    gains: dict
    errors: dict
    worst: float
    worst_at: str
    area: float
    meets: bool
    misses: list = field(default_factory=list)


def frequencies(spec, f_p):
    return f_p / spec.low_divisor, spec.high_multiple * f_p


def pole(r2_units, c2_units, typical):
    return 1 / (2 * math.pi * r2_units * typical.resistance * c2_units * typical.capacitance)


def candidates(spec, typical, unit_gate_resistance, largest_capacitance):
    """Every (C2 units, R1 units) pair with C2 and f_p inside their ranges at the typical unit values"""
    found = []
    octaves = math.log2(spec.f_p_max_hz / spec.f_p_min_hz)
    count = max(1, round(TARGETS_PER_OCTAVE * octaves))
    targets = [spec.f_p_min_hz * 2 ** (octaves * index / count) for index in range(count + 1)]
    c2_units = range(math.ceil(1e-12 * spec.c2_min_pf / typical.capacitance),
                     math.floor(1e-12 * spec.c2_max_pf / typical.capacitance) + 1)
    for units in c2_units:
        if not spec.c2_min_pf <= 1e12 * units * typical.capacitance <= spec.c2_max_pf:
            continue
        seen = set()
        for target in targets:
            r2 = 1 / (2 * math.pi * target * units * typical.capacitance)
            r1_units = max(1, round(r2 / typical.resistance / spec.r2_over_r1))
            f_p = pole(spec.r2_over_r1 * r1_units, units, typical)
            if r1_units in seen or not spec.f_p_min_hz <= f_p <= spec.f_p_max_hz:
                continue
            seen.add(r1_units)
            found.append(Candidate(design(spec, units, r1_units, unit_gate_resistance, largest_capacitance), f_p))
    return found


def design(spec, c2_units, r1_units, unit_gate_resistance, largest_capacitance):
    s1 = switches.units_for(unit_gate_resistance, c2_units * largest_capacitance, spec.zero_min_hz)
    s2 = switches.units_for(unit_gate_resistance, 2 * c2_units * largest_capacitance, spec.zero_min_hz)
    return Design(spec.resistor, spec.capacitor, r1_units, spec.r2_over_r1 * r1_units, c2_units, s1, s2)


def judge(spec, candidate, gains, windows, passband_db, ota_text):
    """Errors against the shelf steps and the passband, and the windows of the limits"""
    errors = {}
    misses = []
    for corner, modes in gains.items():
        for mode in MODES:
            lf, hf = modes[mode]
            errors[f"{corner}.{mode}.hf"] = hf - spec.shelf_db[mode]
            errors[f"{corner}.{mode}.lf"] = lf - passband_db
            for kind, value, window in (("lf", lf, windows["passband"]), ("hf", hf, windows[mode])):
                low, high = window
                if not low <= value <= high:
                    misses.append((corner, mode, kind, value, low, high))
    worst_at = max(errors, key=lambda key: abs(errors[key]))
    return Result(candidate, gains, errors, abs(errors[worst_at]), worst_at,
                  area.estimate(candidate.design, ota_text).total, not misses, misses)


def order(results):
    """Worst error first, then area, each candidate named to break exact ties"""
    return sorted(results, key=lambda result: (round(result.worst / ERROR_RESOLUTION_DB), result.area,
                                               result.candidate.name))


def evaluate(spec, found, folder, windows, jobs=3, kit=KIT, report=print):
    """AC runs of every candidate at every corner, at most three ngspice at once"""
    passband_db = sum(windows["passband"]) / 2
    ota_text = spec.file(spec.ota_netlist).read_text()
    work = [(candidate, corner) for candidate in found for corner in spec.corners]

    def one(item):
        candidate, corner = item
        f_low, f_high = frequencies(spec, candidate.f_p)
        gains = bench.evaluate(spec, candidate.design, corner, Path(folder) / candidate.name / corner.name,
                               f_low, f_high, kit)
        report(f"size: {candidate.name} at {corner.name}: "
               + ", ".join(f"{mode} {gains[mode][1]:.2f} dB" for mode in MODES))
        return gains

    runs_done = runs.parallel(one, work, jobs)
    results = []
    for index, candidate in enumerate(found):
        gains = {corner.name: runs_done[index * len(spec.corners) + number]
                 for number, corner in enumerate(spec.corners)}
        results.append(judge(spec, candidate, gains, windows, passband_db, ota_text))
    return order(results)
