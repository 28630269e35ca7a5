"""Shelf filter sizing run"""

import math
from dataclasses import dataclass
from pathlib import Path

from howsize import KIT
from howsize.filter import area, netlist, ota_sizes, search, switches, units
from howsize.filter.spec import outline, windows


class Refusal(Exception):
    pass


@dataclass
class Sizing:
    spec: object
    values: dict
    unit_gate_resistance: float
    results: list
    chosen: object
    switches: tuple
    ota: dict
    area: object
    windows: dict
    outline: tuple

    @property
    def design(self):
        return self.chosen.candidate.design

    @property
    def f_p(self):
        return self.chosen.candidate.f_p

    @property
    def f_low(self):
        return search.frequencies(self.spec, self.f_p)[0]

    @property
    def f_high(self):
        return search.frequencies(self.spec, self.f_p)[1]


def needed(spec, best, ota, values):
    """The loop gain and C2 that the best candidate's largest miss would need"""
    corner, mode, kind, value, low, high = max(best.misses, key=lambda miss: max(miss[4] - miss[3],
                                                                                 miss[3] - miss[5]))
    f_high = search.frequencies(spec, best.candidate.f_p)[1]
    c2 = best.candidate.design.c2_units * values[corner].capacitance
    load = 1e-12 * spec.load_pf
    gm1 = ota[corner].gm1
    gain = ota_sizes.loop_gain(gm1, f_high, load, c2)
    head = (f"the best, f_p {1e-3 * best.candidate.f_p:.2f} kHz and C2 {1e12 * c2:.2f} pF, reads "
            f"{value:.2f} dB in mode {mode} ({'passband' if kind == 'lf' else 'shelf'}) at {corner} against "
            f"{low:g} to {high:g} dB with a loop gain of {gain:.2f} at {1e-3 * f_high:.1f} kHz")
    if value > high:
        return (f"{head}; a higher loop gain does not lower it, it needs C2 above {1e12 * c2:.2f} pF with the "
                f"strings shortened to match, beyond the C2 range or the f_p range")

    # the loop's loss is 10 log10(1 + 1/T^2) for an integrating OTA, and the miss must come out of it
    loss = 10 * math.log10(1 + 1 / gain ** 2)
    left = loss - (low - value)
    if left <= 0:
        return f"{head}; no loop gain mends a miss larger than the loop's whole loss of {loss:.2f} dB"
    gain_needed = 1 / math.sqrt(10 ** (left / 10) - 1)
    c2_needed = (gm1 / (2 * math.pi * f_high * gain_needed) - 5 * load) / 4
    if c2_needed > 0:
        return (f"{head}; it would need a loop gain of {gain_needed:.2f}, which gm1 of {1e6 * gm1:.1f} uS reaches "
                f"with C2 of {1e12 * c2_needed:.2f} pF")
    gm1_needed = gain_needed * 2 * math.pi * f_high * (5 * load + 4 * c2)
    return (f"{head}; it would need a loop gain of {gain_needed:.2f}, which gm1 of {1e6 * gm1:.1f} uS misses even "
            f"with no C2, so the OTA would need gm1 of {1e6 * gm1_needed:.1f} uS at C2 of {1e12 * c2:.2f} pF")


def refusal(reason, out):
    return f"size: shelf rows missed: {reason}; size: FAIL, nothing was written to {out}"


def run(spec, folder, jobs=3, kit=KIT, limit=None, report=print):
    """Measure the units, size the switches, evaluate every candidate, and pick the best"""
    rows = windows(spec)
    sides = outline(spec)
    ota = ota_sizes.read(spec)

    values = units.measure(spec, Path(folder) / "units", jobs, kit)
    typical = values[spec.corners[0].name]
    for corner, found in values.items():
        report(f"size: unit at {corner}: rppd {1e-3 * found.resistance:.2f} kOhm with "
               f"{1e15 * found.spread:.2f} fF, cap_cmim {1e15 * found.capacitance:.1f} fF")
    largest = max(found.capacitance for found in values.values())
    gate = switches.on_resistance(spec, 1, Path(folder) / "switches", kit)
    report(f"size: one gate unit has {1e-3 * gate:.1f} kOhm at {spec.switch_process}, "
           f"{spec.switch_temperature:g} C, {spec.switch_vdd:g} V")

    # list the candidates, cut to the first few for a quick check
    found = search.candidates(spec, typical, gate, largest)
    if limit is not None:
        found = limit(found)
    if not found:
        raise Refusal("no candidate has C2 and f_p inside their ranges")
    report(f"size: {len(found)} candidates at {len(spec.corners)} corners")
    results = search.evaluate(spec, found, Path(folder) / "candidates", rows, jobs, kit, report)
    best = results[0]
    if not best.meets:
        raise Refusal(needed(spec, best, ota, values))

    # confirm the chosen gates with runs of their own
    design = best.candidate.design
    chosen = (switches.size(spec, "s1", design.c1b_units * largest, gate, Path(folder) / "switches", kit),
              switches.size(spec, "s2", design.c1c_units * largest, gate, Path(folder) / "switches", kit))
    if (chosen[0].units, chosen[1].units) != (design.s1_units, design.s2_units):
        raise Refusal(f"the gate runs ask for {chosen[0].units} and {chosen[1].units} units where the candidate "
                      f"was evaluated with {design.s1_units} and {design.s2_units}")

    # check that every corner ran the netlist that is written
    for corner in spec.corners:
        ran = Path(folder) / "candidates" / best.candidate.name / corner.name / "shelf_filter.spice"
        if not ran.is_file() or ran.read_text() != netlist.text(design):
            raise Refusal(f"{ran} is not the netlist of the chosen sizes")
    estimate = area.estimate(design, spec.file(spec.ota_netlist).read_text())
    return Sizing(spec, values, gate, results, best, chosen, ota, estimate, rows, sides)
