"""Table grid"""

import numpy as np

DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

# gate lengths in um, about sqrt(2) apart
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)

# every device in the sweep has this width in um, one finger
WIDTH = 2.0

VGS = np.round(np.arange(0, 133) * 0.01, 6)
VSB = np.round(np.arange(0, 7) * 0.1, 6)

# VDS: 10 mV steps from 0.05 V to 0.35 V, where gds changes fastest, and 50 mV steps above
VDS_SEGMENTS = (
    (0.05, 0.35, 0.01),
    (0.40, 1.30, 0.05),
)
VDS = np.round(np.concatenate(
    [[0.0]] + [np.arange(round((stop - start) / step) + 1) * step + start
               for start, stop, step in VDS_SEGMENTS] + [[1.32]]), 6)

# stored quantities: the PSP operating-point values that add up to each, and the unit
# PSP leaves the overlap (cgsol, cgdol) and junction (cjd) capacitances out of its
# cgg, cgs, cgd and cdd, so they are added here to give whole terminal capacitances.
QUANTITIES = {
    "id": (("ids",), "A"),
    "gm": (("gm",), "S"),
    "gds": (("gds",), "S"),
    "gmb": (("gmb",), "S"),
    "vth": (("vth",), "V"),
    "vdsat": (("vdss",), "V"),
    "cgg": (("cgg", "cgsol", "cgdol"), "F"),
    "cgs": (("cgs", "cgsol"), "F"),
    "cgd": (("cgd", "cgdol"), "F"),
    "cdd": (("cdd", "cgdol", "cjd"), "F"),
    "thermal_noise": (("sid",), "A^2/Hz"),
    "flicker_noise_1k": (("sfl",), "A^2/Hz at 1 kHz"),
}


def operating_point_names():
    return sorted({name for names, _ in QUANTITIES.values() for name in names})


AXES = ("length", "vgs", "vds", "vsb")


def axes():
    return {"length": np.array(LENGTHS), "vgs": VGS, "vds": VDS, "vsb": VSB}


def shape():
    return tuple(len(values) for values in axes().values())


def table_name(device, corner, temperature):
    sign = "m" if temperature < 0 else ""
    return f"{device}_{corner}_{sign}{abs(temperature)}C"


def every_table():
    return [(device, corner, temperature)
            for device in DEVICES for corner in CORNERS for temperature in TEMPERATURES]
