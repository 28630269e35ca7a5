"""OTA derivation log"""

import math

from howsize.tables import spice
from howsize.ota import design, sizes_file, small_signal
from howsize.ota.circuit import TOPOLOGY
from howsize.tables import grid

ROLE_DEVICES = {"input": "M1, M2", "tail": "M3", "source": "M4, M5", "pcascode": "M6, M7",
                "ncascode": "M8, M9", "mirror": "M10, M11"}


def row(*cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def header(*cells):
    return [row(*cells), "|" + "---|" * len(cells)]


def number(value, digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    return f"{value:.{digits}g}"


def units_of(device, other):
    return f"{device.units} unit{'s' if device.units > 1 else ''} of {other}"


def inputs(result):
    spec, need = result.spec, result.need
    corner = spec.lowest_supply.name
    wiring = f"{spec.load_pf:g} pF + {spec.wiring_pf:g} pF wiring"
    lines = [
        "## Input transconductance",
        "",
        "gm1 is the larger of two needs at the lowest supply. In the follower the gate of M2 hangs on OUT "
        "beside the load, and its source at TAIL follows about half the output swing, so it adds CGG - CGS/2 "
        f"of M2, read from the {corner} table at the input pair's final size.",
        "",
        *header("Need", "Equation", "gm1 (uS)"),
        row("follower unity-gain frequency", f"2 pi x {result.ugf_target:.4g} MHz x ({wiring} + "
            f"{1e12 * need.gate:.3f} pF of M2's gate)", number(1e6 * need.from_ugf)),
        row("filter loop gain in the 12 dB mode", f"{spec.loop_gain:g} x 2 pi x {spec.f_high_khz:g} kHz x "
            f"(5 x {spec.load_pf:g} pF + 4 x {spec.c2_pf:g} pF)", number(1e6 * need.from_filter)),
        "",
        f"The sizer takes gm1 = {number(1e6 * need.gm1)} uS.",
        "",
    ]
    if result.ugf_target != spec.ugf_mhz:
        lines += [f"The unity-gain target was raised from {spec.ugf_mhz:g} MHz to {result.ugf_target:.4g} MHz "
                  "because an earlier round predicted it short at a corner.", ""]
    return lines


def tail(result):
    spec, need, plan = result.spec, result.need, result.plan
    corner = spec.lowest_supply.name
    bias = 1e-6 * spec.bias_ua
    base = design.UNITS["MB1"]
    bare = need.gm1 / (bias / 2)
    ratio = plan.tail_units / base
    devices = result.devices
    currents = [1e6 * value.supply_current for value in result.predictions.values()]
    margins = [value.phase_margin_deg for value in result.predictions.values()]
    lines = [
        "## Tail current",
        "",
        f"The input pair's gm/ID is held at or below {100 * design.PEAK_SHARE:.0f} % of the tables' highest, "
        f"because near the peak the pair's width grows without bound for little more gm1. At {corner} the NMOS "
        f"table peaks at gm/ID {need.peak:.2f} at the pair's length and bias, so the limit is {need.limit:.2f}. "
        f"With the tail equal to IBIAS ({spec.bias_ua:g} uA), each input device carries {spec.bias_ua / 2:g} uA, "
        f"and gm1 needs gm/ID = {number(1e6 * need.gm1)} uS / {spec.bias_ua / 2:g} uA = {bare:.1f}.",
        "",
    ]
    if plan.tail_units == base:
        lines += [f"That is within the limit, so M3 keeps MB1's {base} units and the tail stays 1:1.", ""]
    else:
        least = need.gm1 / (need.limit * bias / 2)
        lines += [
            f"That is above the limit, so the tail is raised by the unit ratio of M3 to MB1: the ratio must be "
            f"at least gm1 / (limit x IBIAS / 2) = {number(1e6 * need.gm1)} uS / ({need.limit:.2f} x "
            f"{spec.bias_ua / 2:g} uA) = {least:.3f}. In whole units of MB1's {base} that is "
            f"{design.tail_ratio(plan.tail_units)} ({ratio:g}), so the tail carries {spec.bias_ua * ratio:g} uA "
            f"and the pair sits at gm/ID {need.gm_over_id:.1f}. A longer input pair has more gate capacitance on "
            "OUT and so needs more gm1, which is why the ratio is taken at the pair's final length.",
            "",
        ]
    lines += [
        f"M4 and M5 carry (1 + {number(design.BRANCH_SHARES[plan.branch_share][0])}) x tail / 2 each, so their units "
        f"over MB3's are {devices['M4'].units}:{devices['MB3'].units}. The predictions below hold the ratio to the "
        f"{spec.current_budget_ua:g} uA current budget (highest {max(currents):.2f} uA), the "
        f"{spec.phase_margin_deg:g} degree phase-margin target (lowest {min(margins):.1f} degrees), the pole ratio "
        "and the gain.",
        "",
    ]
    return lines


def headroom(result):
    spec, plan = result.spec, result.plan
    corner = spec.lowest_supply
    input_vgs = result.roles["input"]["vgs"]
    half = spec.output_v / 2
    return [
        f"## Headroom at {corner.vdd:g} V",
        "",
        f"The output sits at {spec.output_v:g} V in every bench, so the room below it goes to the mirror stack "
        "and the room above it to the folding source and its cascode. The folding source gets "
        f"{plan.source_headroom:g} V, the value among {', '.join(f'{value:g}' for value in design.SOURCE_HEADROOM)} V "
        "that gave the highest estimated gain.",
        "",
        *header("Stack", "Allocation at the lowest supply"),
        row("input side", f"VGS(M1) = {input_vgs:.3f} V at VSB = {result.source_voltage:.3f} V, so the tail has "
            f"VDS(M3) = {spec.common_mode_v:g} - {input_vgs:.3f} = {result.source_voltage:.3f} V"),
        row("folding side", f"VSD(M5) = {plan.source_headroom:g} V, VSD(M7) = {corner.vdd:g} - "
            f"{plan.source_headroom:g} - {spec.output_v:g} = {corner.vdd - plan.source_headroom - spec.output_v:.3f} V"),
        row("mirror side", f"VDS(M11) = VDS(M9) = {half:g} V"),
        "",
    ]


def choices(result):
    corner = result.spec.lowest_supply
    lines = [
        "## Devices of the signal path",
        "",
        f"Each width is the branch current over ID/W, read from the {corner.process}, {corner.temperature} C table "
        "at the device's gm/ID, length and bias. Widths are split into identical units, each rounded to a "
        f"finger width in steps of {design.FINGER_STEP:g} um. The folding sources and the mirror sit at low gm/ID "
        "for matching and noise, and the cascodes at high gm/ID for a low VDSAT. The mirror's gm/ID of "
        f"{design.GM_OVER_ID['mirror']:g} keeps VGS(M10) above VDS(M10) at the lowest supply, "
        "which the low-voltage cascode mirror needs.",
        "",
        *header("Devices", "gm/ID (1/V)", "L (um)", "Table point VDS, VSB (V)", "ID/W (uA/um)", "VGS (V)",
                "Units x width (um)", "Fingers"),
    ]
    inputs_gm_over_id = result.need.gm_over_id
    bias = design.role_biases(result.spec, corner.vdd, result.plan.source_headroom, result.source_voltage)
    for role, names in ROLE_DEVICES.items():
        point = result.roles[role]
        device = result.devices[names.split(",")[0]]
        gm_over_id = inputs_gm_over_id if role == "input" else design.GM_OVER_ID[design.ROLE_GM_OVER_ID[role]]
        vds, vsb = bias[role]
        lines.append(row(names, number(gm_over_id), f"{device.length_um:g}", f"{vds:.3f}, {vsb:.3f}",
                         number(1e6 * point["id_per_width"]), f"{point['vgs']:.3f}",
                         f"{device.units} x {device.unit_width_um:g}", device.fingers))
    return lines + [""]


def levers(result):
    lines = [
        "## Gain and offset levers",
        "",
        "The sizer estimates the gain at the lowest supply as gm1 times the parallel output resistance of the "
        "folding branch and the mirror branch, each a cascode over the devices below it, with the tables' gds "
        "at each device's own VDS. It moves the levers in order until the estimate meets the target: the "
        "headroom split, then one length step at a time on M4 to M11 (the step that gains most), then a "
        "longer M1, then a lower current in the cascode branches. A step is taken only where the lowest "
        "folding or mirror pole stays at least "
        f"{result.spec.pole_ratio:g} times above the unity-gain frequency and the estimated phase margin at "
        f"{result.spec.phase_margin_deg:g} degrees or more. Then it lengthens the largest "
        "contributor to the offset until 3 sigma meets its target. Each step takes the fewest tail units "
        "that keep the input pair within its gm/ID limit.",
        "",
        *header("Step", "Lever", "VSD(M5) (V)", "L of M1, M4, M6, M8, M10 (um)", "Branch current share",
                "Tail units", "Estimated gain (dB)", "Estimated 3 sigma offset (mV)"),
    ]
    for index, step in enumerate(result.steps, start=1):
        lengths = ", ".join(f"{step.lengths[role]:g}" for role in ("input", "source", "pcascode", "ncascode",
                                                                   "mirror"))
        lines.append(row(index, step.lever, f"{step.source_headroom:g}", lengths, number(step.branch_share),
                         design.tail_ratio(step.tail_units), f"{step.gain_db:.2f}", f"{step.offset_mv:.2f}"))
    lines += ["", "The estimate assumes ideal mirror currents. The sizer then predicts every corner with its "
              "own bias network and raises its targets, the pole ratio and the phase margin among them, by any "
              "shortfall for another round. Where the raised targets would leave the devices unchanged, the "
              "round moves the next lever instead, a lower branch-current share and then a longer length. A "
              "supply current above the budget moves the branch-current share alone.", "",
              *header("Round", "Forced lever", "Gain target (dB)", "Offset target (mV)", "Unity-gain target (MHz)",
                      "Tail units", "Predicted gain at the lowest supply (dB)",
                      "Largest predicted 3 sigma offset (mV)", "Targets missed")]
    for entry in result.rounds:
        lines.append(row(entry.number, entry.lever or "none", f"{entry.gain_target:.2f}",
                         f"{entry.offset_target:.2f}", f"{entry.ugf_target:.4g}", design.tail_ratio(entry.tail_units),
                         f"{entry.gain_db:.2f}", f"{entry.offset_mv:.2f}", entry.misses))
    return lines + [""]


def bias_network(result):
    devices, spec = result.devices, result.spec
    corner = spec.lowest_supply
    design_point = result.predictions[corner.name]
    bias = spec.bias_ua
    unit = bias / devices["MB1"].units
    cascode_p = result.roles["pcascode"]["vgs"] + result.plan.source_headroom
    cascode_n = result.roles["ncascode"]["vgs"] + spec.output_v / 2
    lines = [
        "## Bias network",
        "",
        f"IBIAS ({bias:g} uA) enters the diode MB1. The tail M3 and the sinks MB2 and MB4 share MB1's unit, so "
        "their currents follow from unit counts, and the tail's ratio is the one chosen above. MB3 is a diode "
        "of the folding source's unit and sets the gate "
        "of M4 and M5, and MB6 shares that unit. The cascode gates come from long diodes "
        f"(L = {design.DIODE_LENGTH:g} um), each sized at the lowest supply so that the device below its "
        "cascode gets its allocated headroom. Each diode is of the same type as the cascodes it biases, "
        "so its voltage tracks theirs over process, supply and temperature.",
        "",
        *header("Device", "Role", "Rule", "Units x width (um)", "L (um)"),
        row("MB1", "IBIAS diode", f"{devices['MB1'].units} units of {unit:g} uA", f"{devices['MB1'].units} x "
            f"{devices['MB1'].unit_width_um:g}", f"{devices['MB1'].length_um:g}"),
        row("M3", "tail", f"{devices['M3'].units} units of MB1", f"{devices['M3'].units} x "
            f"{devices['M3'].unit_width_um:g}", f"{devices['M3'].length_um:g}"),
        row("MB2", "sink into MB3", f"{devices['MB2'].units} units of MB1", f"{devices['MB2'].units} x "
            f"{devices['MB2'].unit_width_um:g}", f"{devices['MB2'].length_um:g}"),
        row("MB3", "diode for M4, M5", f"{devices['MB3'].units} units of M4's, which has {devices['M4'].units}",
            f"{devices['MB3'].units} x {devices['MB3'].unit_width_um:g}", f"{devices['MB3'].length_um:g}"),
        row("MB4", "sink into MB5", units_of(devices['MB4'], "MB1"), f"{devices['MB4'].units} x "
            f"{devices['MB4'].unit_width_um:g}", f"{devices['MB4'].length_um:g}"),
        row("MB5", "diode for M6, M7", f"VSG = VSG(M7) + VSD(M5) = {result.roles['pcascode']['vgs']:.3f} + "
            f"{result.plan.source_headroom:g} = {cascode_p:.3f} V", f"1 x {devices['MB5'].unit_width_um:g}",
            f"{devices['MB5'].length_um:g}"),
        row("MB6", "source into MB7", units_of(devices['MB6'], "MB3"), f"{devices['MB6'].units} x "
            f"{devices['MB6'].unit_width_um:g}", f"{devices['MB6'].length_um:g}"),
        row("MB7", "diode for M8, M9", f"VGS = VGS(M9) + VDS(M11) = {result.roles['ncascode']['vgs']:.3f} + "
            f"{spec.output_v / 2:g} = {cascode_n:.3f} V", f"1 x {devices['MB7'].unit_width_um:g}",
            f"{devices['MB7'].length_um:g}"),
        "",
        f"At {corner.name} the sink MB2 carries {1e6 * design_point.points['MB2']['id']:.2f} uA against "
        f"{1e6 * design_point.points['MB1']['id']:.2f} uA in MB1, because its drain sits at "
        f"{design_point.biases['MB2'].vds:.3f} V against {design_point.biases['MB1'].vds:.3f} V. "
        "The predictions below include this and every other mirror error.",
        "",
    ]
    return lines


def predictions(result):
    corners = list(result.predictions)
    values = result.predictions.values()
    lines = [
        "## Predictions",
        "",
        "Each corner is predicted from an operating point of the whole OTA as a unity-gain follower at "
        f"{result.spec.output_v:g} V, solved node by node with the tables and the bias network above. The "
        "tables hold one 2 um finger, so every device's table values are scaled by the kit's ratio of the "
        "drawn device to that finger at the solved bias, from an ngspice operating point of the devices alone, "
        "which also gives the drain and source junction conductances that load OUT at 125 C. The unity-gain "
        "frequency and the phase margin are those of the follower's loop gain, with the gate of M2 on OUT, as "
        "the loop bench measures them. The unity-gain frequency is given with the load alone and with the "
        "wiring allowance. The phase margin and the poles include the wiring allowance.",
        "",
        *header("Figure", *corners),
        row("DC gain (dB)", *(f"{value.dc_gain_db:.1f}" for value in values)),
        row(f"unity-gain frequency, {result.spec.load_pf:g} pF (MHz)", *(f"{1e-6 * value.ugf_hz:.3f}" for value in values)),
        row("unity-gain frequency with wiring (MHz)", *(f"{1e-6 * value.ugf_wired_hz:.3f}" for value in values)),
        row("phase margin (degrees)", *(f"{value.phase_margin_deg:.1f}" for value in values)),
        row("lowest folding or mirror pole / unity-gain frequency",
            *(f"{value.lowest_pole[1] / value.ugf_wired_hz:.1f} ({value.lowest_pole[0]})" for value in values)),
        row("supply current (uA)", *(f"{1e6 * value.supply_current:.2f}" for value in values)),
        row("3 sigma offset (mV)", *(f"{3e3 * value.offset_sigma:.2f}" for value in values)),
        row("output range (V)", *(f"{value.output_range[0]:.2f} to {value.output_range[1]:.2f}" for value in values)),
        row("unity-gain frequency with the tail halved (MHz)",
            *(f"{1e-6 * value.ugf_tail_halved_hz:.3f}" for value in values)),
        "",
        "The offset sigma is the root sum of squares of the input pair, the folding sources scaled by "
        "gm4/gm1 and the mirror scaled by gm10/gm1, each with its threshold and current-factor terms from the "
        "Pelgrom fit in `build/tables/mismatch.json`, each coefficient taken at its fit plus "
        f"{small_signal.UNCERTAINTIES} of the fit's standard uncertainties. The output range is the output voltage at which M9 or M7 "
        "reaches its VDSAT. With the tail halved, each input device carries half the current at its own bias, "
        "and the unity-gain frequency scales with its gm.",
        "",
    ]

    # output branches at the lowest supply
    corner = result.spec.lowest_supply.name
    folding, mirror = result.predictions[corner].branches
    total = 1 / folding + 1 / mirror
    lines += [
        f"### Output branches at {corner}",
        "",
        *header("Branch", "Devices", "Resistance (MOhm)", "Conductance (nS)", "Share of the output conductance"),
        row("folding", "M7 over M5 and M2", f"{1e-6 * folding:.1f}", f"{1e9 / folding:.2f}",
            f"{100 / folding / total:.0f} %"),
        row("mirror", "M9 over M11", f"{1e-6 * mirror:.1f}", f"{1e9 / mirror:.2f}", f"{100 / mirror / total:.0f} %"),
        "",
        "If the gain target is ever out of reach, the branch with the larger share is the one to boost first.",
        "",
    ]

    # every device at every corner
    for name, value in result.predictions.items():
        lines += [f"### Devices at {name} ({value.corner.process}, {value.corner.vdd:g} V, "
                  f"{value.corner.temperature} C)", "",
                  *header("Device", "Role", "ID (uA)", "gm (uS)", "VGS (V)", "VDS (V)", "VDS - VDSAT (mV)")]
        for device in TOPOLOGY:
            point, bias = value.points[device], value.biases[device]
            lines.append(row(device, TOPOLOGY[device][0], f"{1e6 * point['id']:.3f}", f"{1e6 * point['gm']:.2f}",
                             f"{bias.vgs:.3f}", f"{bias.vds:.3f}", f"{1e3 * (bias.vds - point['vdsat']):.0f}"))
        lines.append("")
    lines += ["PMOS voltages are given as magnitudes. M8 is the diode-side cascode, and its VDS is VGS(M10) "
              "minus VDS(M10), so it may sit below VDSAT without moving the output resistance.", ""]
    return lines


def targets(result):
    lines = ["## Targets", ""]
    if not result.misses:
        return lines + ["Every target of the specification file is met at every corner in the predictions above.", ""]
    lines.append("The predictions miss these targets with the levers that the sizer has. Each figure is the best "
                 "that the sizer reached.")
    lines.append("")
    lines += [f"- {miss}" for miss in result.misses]
    return lines + [""]


def text(result, spec_path, kit):
    corner = result.spec.lowest_supply
    lines = [
        f"<!-- generated by `howsize size {spec_path}` (howsize.ota.derivation), do not edit -->",
        "",
        "# OTA sizing",
        "",
        "The OTA is a folded cascode with an NMOS input pair, a PMOS folding stage and a low-voltage cascode "
        f"NMOS mirror. `howsize size {spec_path}` sized it from the gm/ID tables of {spice.kit_version(kit)} "
        f"and the limits in `{result.spec.limits_path}`. The sizer works at the lowest supply of the limits, "
        f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temperature} C), where the headroom and "
        f"the gain bind, and then predicts every corner. The tables hold W = {grid.WIDTH:g} um devices, so "
        "each ID/W below is the table current over that width.",
        "",
    ]
    for part in (inputs, tail, headroom, choices, levers, bias_network, predictions, targets):
        lines += part(result)
    return "\n".join(lines)


def write(result, path, spec_path, kit):
    return sizes_file.replace(path, text(result, spec_path, kit))
