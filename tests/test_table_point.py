"""Table points against direct simulation"""

import math
import re

import pytest

from howsize.tables import spice
from howsize.tables import grid, lookup, store

# a grid point, and a point between grid lines on every axis
ON_GRID = dict(length=1.0, vgs=0.55, vds=0.3, vsb=0.2)
OFF_GRID = dict(length=1.2, vgs=0.555, vds=0.325, vsb=0.25)
STEP = 1e-3
OMEGA = 2 * math.pi * 1e3


def deck(device, corner, temperature, length, vgs, vds, vsb):
    sign = -1 if device == "pmos" else 1
    bias = {"vg": sign * vgs, "vd": sign * vds, "vb": -sign * vsb}
    lines = [
        f"* direct bias of sg13_lv_{device}, {corner}, {temperature} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temperature}",
        f"vg g 0 dc {bias['vg']} ac 0",
        f"vd d 0 dc {bias['vd']} ac 0",
        f"vb b 0 dc {bias['vb']}",
        f"x1 d g 0 b sg13_lv_{device} w={grid.WIDTH}u l={length}u ng=1",
        "hout out 0 vd 1",
        ".control",
        "op",
        "let id0 = abs(i(vd))",
        "print id0",
    ]

    # step each terminal by +-1 mV for gm, gds and gmb
    for source, name in (("vg", "gm"), ("vd", "gds"), ("vb", "gmb")):
        value = bias[source]
        for label, delta in (("up", STEP), ("down", -STEP)):
            lines += [f"alter {source} dc = {value + sign * delta}", "op",
                      f"let {name}_{label} = abs(i(vd))", f"print {name}_{label}"]
        lines.append(f"alter {source} dc = {value}")

    # drive the gate, then the drain, at 1 kHz for the capacitances
    lines += ["alter vg ac = 1", "ac lin 1 1k 1k",
              "let cgg = abs(imag(i(vg)))/(2*pi*1e3)", "print cgg",
              "alter vg ac = 0", "alter vd ac = 1", "ac lin 1 1k 1k",
              "let cgd = abs(imag(i(vg)))/(2*pi*1e3)", "let cdd = abs(imag(i(vd)))/(2*pi*1e3)",
              "print cgd cdd"]

    # drain current noise at 1 kHz and 10 MHz
    lines += ["alter vd ac = 0", "alter vg ac = 1", "noise v(out) vg dec 1 1k 1e7",
              "setplot previous", "print onoise_spectrum[0] onoise_spectrum[4]", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, device, corner, temperature, point):
    output = spice.run(folder, deck(device, corner, temperature, **point), name="point.cir")
    values = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+(?:\[\d\])?)\s*=\s*(\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    flicker_and_thermal, thermal = values["onoise_spectrum[0]"] ** 2, values["onoise_spectrum[4]"] ** 2
    return {
        "id": values["id0"],
        "gm": (values["gm_up"] - values["gm_down"]) / (2 * STEP),
        "gds": (values["gds_up"] - values["gds_down"]) / (2 * STEP),
        "gmb": (values["gmb_up"] - values["gmb_down"]) / (2 * STEP),
        "cgg": values["cgg"],
        "cgd": values["cgd"],
        "cdd": values["cdd"],
        "drain_noise_1k": flicker_and_thermal,
        "drain_noise_10meg": thermal,
    }


def from_table(table, point):
    values = {quantity: table.value(quantity, **point) for quantity in grid.QUANTITIES}
    values["drain_noise_1k"] = values["thermal_noise"] + values["flicker_noise_1k"]
    values["drain_noise_10meg"] = values["thermal_noise"] + values["flicker_noise_1k"] / 1e4
    return values


# ID and gm within 1 %, the rest within the spread of their own second simulation
TOLERANCE = {"id": 0.01, "gm": 0.01, "gds": 0.02, "gmb": 0.02, "cgg": 0.01, "cgd": 0.02, "cdd": 0.02,
             "drain_noise_1k": 0.01, "drain_noise_10meg": 0.01}


@pytest.mark.parametrize("device, corner, temperature, point", [
    ("nmos", "ss", 125, ON_GRID),
    ("pmos", "ss", 125, ON_GRID),
    ("nmos", "ff", -40, OFF_GRID),
    ("pmos", "sf", 27, OFF_GRID),
])
def test_table_matches_direct_simulation(tables, tmp_path, device, corner, temperature, point):
    print(f"direct simulation of {device} at {corner}, {temperature} C, {point}")
    direct = simulate(tmp_path, device, corner, temperature, point)
    stored = from_table(lookup.open_table(device, corner, temperature, tables), point)
    for quantity, tolerance in TOLERANCE.items():
        assert stored[quantity] == pytest.approx(direct[quantity], rel=tolerance), quantity


def test_other_corner_differs(tables, tmp_path):
    # an ss point read from the ff table must miss the 1 % window
    direct = simulate(tmp_path, "nmos", "ss", 125, ON_GRID)
    wrong = lookup.open_table("nmos", "ff", 125, tables)
    assert abs(wrong.value("id", **ON_GRID) / direct["id"] - 1) > 0.1


def test_header_names_corner_and_kit(tables):
    head = store.read_header(tables / "nmos_ss_125C.npz")
    assert (head["corner"], head["temperature"], head["device"]) == ("ss", 125, "sg13_lv_nmos")
    assert head["kit_version"] == spice.kit_version()
    assert head["axes"]["vsb"][-1] == pytest.approx(0.6)
