"""Pelgrom mismatch fit"""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from howsize import KIT
from howsize.tables import spice

# model name prefix in the kit's mismatch library and gate polarity
DEVICES = {
    "sg13_lv_nmos": ("sg13g2_lv_nmos", 1),
    "sg13_lv_pmos": ("sg13g2_lv_pmos", -1),
}
SIZES = ((0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (2.0, 8.0))
SEEDS = {"sg13_lv_nmos": 7101, "sg13_lv_pmos": 7202}
SAMPLES = 40
CORNER = "tt"
TEMPERATURE = 27
BIAS = 0.6
COMMAND = "howsize tables"

PRINTED = re.compile(r"^@n\.x([ab])(\d+)_(\d+)\.n(\w+)\[(vth|beff)\]\s*=\s*(\S+)\s*$")


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Pairs:
    width: float
    length: float
    dvt: np.ndarray
    dbeta: np.ndarray

    @property
    def area(self):
        return self.width * self.length


@dataclass(frozen=True)
class Row:
    width: float
    length: float
    pairs: int
    sigma_vt: float
    sigma_beta: float
    residual_vt: float
    residual_beta: float


@dataclass(frozen=True)
class Fit:
    avt: float
    abeta: float
    uncertainty: float
    rows: tuple


def check_device(device):
    if device not in DEVICES:
        raise MismatchError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[device]


def deck(device, seed, sizes=SIZES, samples=SAMPLES):
    """Deck of `samples` pairs at every size, all at one operating point"""
    _, sign = check_device(device)

    # The seed goes in as an option of the deck, because ngspice 45 draws agauss
    # from an unseeded generator when rndseed is set only in .spiceinit.
    lines = [
        f"* {device} pair mismatch, {len(sizes)} sizes x {samples} pairs, {CORNER} {TEMPERATURE} C",
        f".lib cornerMOSlv.lib mos_{CORNER}_mismatch",
        f".temp {TEMPERATURE}",
        f".option seed={int(seed)}",
        f"vg g 0 {sign * BIAS}",
        f"vd d 0 {sign * BIAS}",
    ]
    for size, (width, length) in enumerate(sizes):
        for sample in range(samples):
            for side in "ab":
                lines.append(f"x{side}{size}_{sample} d g 0 0 {device} w={width}u l={length}u ng=1")

    lines += [".control", "set num_threads=1", "op"]
    for size in range(len(sizes)):
        for sample in range(samples):
            for side in "ab":
                for name in ("vth", "beff"):
                    lines.append(f"print @n.x{side}{size}_{sample}.n{device}[{name}]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_pairs(output, device, sizes=SIZES, samples=SAMPLES):
    """Pair differences from the printed vth and beff of every instance"""
    values = {}
    for number, line in enumerate(output.splitlines(), start=1):
        if not line.startswith("@n."):
            continue
        match = PRINTED.match(line)
        if not match or match.group(4) != device:
            raise MismatchError(f"line {number} of the ngspice output is not a {device} value: {line!r}")
        side, size, sample, _, name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MismatchError(f"line {number} of the ngspice output holds no number: {line!r}")
        if not math.isfinite(value):
            raise MismatchError(f"line {number} of the ngspice output is not finite: {line!r}")
        key = (side, int(size), int(sample), name)
        if key in values:
            raise MismatchError(f"line {number} of the ngspice output repeats {line.split('=')[0].strip()}")
        values[key] = value

    # demand exactly one value per instance and quantity
    expected = 2 * 2 * len(sizes) * samples
    if len(values) != expected:
        raise MismatchError(f"ngspice printed {len(values)} {device} values, expected {expected}")

    result = []
    for size, (width, length) in enumerate(sizes):
        try:
            vth = {side: np.abs([values[(side, size, sample, "vth")] for sample in range(samples)])
                   for side in "ab"}
            beta = {side: np.abs([values[(side, size, sample, "beff")] for sample in range(samples)])
                    for side in "ab"}
        except KeyError as missing:
            raise MismatchError(f"ngspice output lacks {device} value {missing.args[0]}")
        if np.any(beta["a"] <= 0) or np.any(beta["b"] <= 0):
            raise MismatchError(f"{device} at W={width} L={length}: beff is zero")
        dvt = vth["a"] - vth["b"]
        dbeta = (beta["a"] - beta["b"]) / (0.5 * (beta["a"] + beta["b"]))
        result.append(Pairs(width, length, dvt, dbeta))
    return result


def simulate(device, folder, sizes=SIZES, samples=SAMPLES, seed=None, kit=KIT):
    """Run one Monte Carlo deck in `folder` and return the pairs at every size"""
    spice.kit_root(kit)
    check_device(device)
    if samples < 2:
        raise MismatchError(f"{samples} pairs give no standard deviation")
    seed = SEEDS[device] if seed is None else seed
    if int(seed) != seed or seed < 1:
        raise MismatchError(f"seed {seed!r} is not a positive integer")
    output = spice.run(folder, deck(device, seed, sizes, samples), kit=kit, name="mismatch.cir")
    return read_pairs(output, device, sizes, samples)


def fit(samples):
    """Fit A_VT (mV um) and A_beta (% um) through the origin of sigma against 1/sqrt(W L)"""
    if not samples:
        raise MismatchError("no sizes to fit")
    x = np.array([1 / math.sqrt(pairs.area) for pairs in samples])
    sigma_vt = np.array([1e3 * np.std(pairs.dvt, ddof=1) for pairs in samples])
    sigma_beta = np.array([1e2 * np.std(pairs.dbeta, ddof=1) for pairs in samples])

    # least squares through the origin
    avt = float(np.sum(sigma_vt * x) / np.sum(x * x))
    abeta = float(np.sum(sigma_beta * x) / np.sum(x * x))

    # The spread of a sample sigma is sigma / sqrt(2 (n - 1)), which the fit weights by x squared.
    spread = np.array([1 / math.sqrt(2 * (len(pairs.dvt) - 1)) for pairs in samples])
    uncertainty = float(100 * math.sqrt(np.sum(x**4 * spread**2)) / np.sum(x * x))

    rows = tuple(
        Row(pairs.width, pairs.length, len(pairs.dvt), float(vt), float(beta),
            float(100 * (vt / (avt * position) - 1)), float(100 * (beta / (abeta * position) - 1)))
        for pairs, position, vt, beta in zip(samples, x, sigma_vt, sigma_beta))
    return Fit(avt, abeta, uncertainty, rows)


def build(folder, jobs=1, path="build/tables/mismatch.json", kit=KIT):
    """Run and fit both device types and write the coefficients for the sizer"""
    spice.kit_root(kit)
    folder = Path(folder)
    path = Path(path)

    def run(device):
        # one write per line, so that the two threads' lines don't run together
        print(f"mismatch: {device}, {len(SIZES)} sizes x {SAMPLES} pairs, seed {SEEDS[device]}\n", end="", flush=True)
        pairs = simulate(device, folder / device, kit=kit)
        result = fit(pairs)
        print(f"mismatch: {device}, A_VT = {result.avt:.2f} mV um, A_beta = {result.abeta:.3f} % um\n", end="", flush=True)
        return device, result

    # one worker and one run folder per device type
    if jobs >= 2:
        with ThreadPoolExecutor(max_workers=len(DEVICES)) as pool:
            fits = dict(pool.map(run, DEVICES))
    else:
        fits = dict(map(run, DEVICES))

    # write the coefficients
    table = {
        "generated": f"by {COMMAND} (howsize.tables.mismatch), do not edit",
        "kit": spice.kit_version(kit),
        "corner": CORNER,
        "temperature": TEMPERATURE,
        "pairs_per_size": SAMPLES,
        "devices": {
            device: {
                "avt_mv_um": round(result.avt, 3),
                "abeta_percent_um": round(result.abeta, 4),
                "uncertainty_percent": round(result.uncertainty, 1),
                "seed": SEEDS[device],
                "sizes_um": [[row.width, row.length] for row in result.rows],
            }
            for device, result in fits.items()
        },
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1) + "\n")
    print(f"mismatch: wrote {path}", flush=True)
    return fits
