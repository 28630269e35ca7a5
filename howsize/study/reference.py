"""Reference op-amp of the thesis"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from howsize.reports.rows import DatasheetError
from howsize.reports.values import read_values
from howsize.study import StudyError

NAME = "reference_opamp"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
NETLIST = "netlist/reference_opamp.spice"
FOLDER = "build/reference"
LIMITS = "signoff/ota.limits.toml"
SIZES = "design/ota/sizes.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
BENCHES = ("loop", "psrr", "op", "cmrr", "noise")
OFFSET_SAMPLES = 40
GENERATOR = "`python -m howsize.study.reference` (howsize.study.reference)"
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# Table 5 of the thesis: unit width and length in um, units in parallel
TABLE_5 = {
    "M1": (8.91, 2.0, 16), "M2": (8.91, 2.0, 16),
    "M3": (8.91, 2.0, 8), "M4": (8.91, 2.0, 8), "M5": (8.91, 2.0, 8),
    "M6": (8.91, 2.0, 8), "M7": (8.91, 2.0, 8), "M8": (8.91, 2.0, 8),
    "M9": (8.2, 2.43, 8), "M10": (8.2, 2.43, 8),
    "M11": (8.2, 2.43, 16), "M12": (8.2, 2.43, 16),
}

# figures of the operating point, printed for the first unit of every device
OPPOINT = ("id_ua", "vgs_v", "vds_v", "vdsat_v", "gm_over_id")

# extra row of the study: the PSRR bench read at 10 Hz
LOW_PSRR = {"name": "psrr_10", "figure": "psrr.psrr_10_db", "unit": "dB", "stretch": True,
            "about": "output-referred PSRR of the unity-gain follower at 10 Hz"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # n or p
    width_um: float
    length_um: float
    units: int
    drain: str
    gate: str
    source: str
    role: str

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def bulk(self):
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def gate_area_um2(self):
        return self.units * self.width_um * self.length_um

    @property
    def published(self):
        return self.name in TABLE_5


def _table(name, kind, drain, gate, source, role):
    width, length, units = TABLE_5[name]
    return Device(name, kind, width, length, units, drain, gate, source, role)


def _nmos_core(mirror):
    """NMOS pair, PMOS folding sources and cascodes, NMOS cascodes and mirror"""
    devices = [
        _table("M3", "n", "FOLD1", "INP", "TAIL", "input pair"),
        _table("M4", "n", "FOLD2", "INN", "TAIL", "input pair"),
        _table("M1", "n", "TAIL", "IBIAS", "VSS", "tail current source"),
        _table("M2", "n", "IBIAS", "IBIAS", "VSS", "bias diode of the tail"),
        _table("M11", "p", "FOLD1", "BIASP", "VDD", "folding current source"),
        _table("M12", "p", "FOLD2", "BIASP", "VDD", "folding current source"),
        _table("M9", "p", "MIR", "BIASPC", "FOLD1", "PMOS cascode"),
        _table("M10", "p", "OUT", "BIASPC", "FOLD2", "PMOS cascode"),
    ]
    if mirror == "cascode":
        devices += [
            _table("M5", "n", "MIR", "MIR", "X1", "mirror cascode, diode side"),
            _table("M6", "n", "OUT", "MIR", "X2", "mirror cascode"),
            _table("M7", "n", "X1", "X1", "VSS", "mirror, diode side"),
            _table("M8", "n", "X2", "X1", "VSS", "mirror"),
        ]
    else:
        devices += [
            _table("M5", "n", "MIR", "BIASNC", "X1", "NMOS cascode"),
            _table("M6", "n", "OUT", "BIASNC", "X2", "NMOS cascode"),
            _table("M7", "n", "X1", "MIR", "VSS", "mirror"),
            _table("M8", "n", "X2", "MIR", "VSS", "mirror"),
        ]

    # MB1 has 12 units, not 16, because at 0.85 V drain voltage an NMOS unit carries about 60 % more
    # than M2's at 0.15 V, and the folding sources should carry about the tail current.
    devices += [
        Device("MB1", "n", 8.91, 2.0, 12, "BIASP", "IBIAS", "VSS", "copy of IBIAS for BIASP"),
        Device("MB2", "p", 8.2, 2.43, 16, "BIASP", "BIASP", "VDD", "bias diode of the folding sources"),
        Device("MB3", "n", 8.91, 2.0, 4, "BIASPC", "IBIAS", "VSS", "copy of IBIAS for BIASPC"),
        Device("MB4", "p", 2.0, 2.0, 1, "BIASPC", "BIASPC", "VDD", "bias diode of the PMOS cascodes"),
    ]
    if mirror != "cascode":
        devices += [
            Device("MB5", "p", 8.2, 2.43, 8, "BIASNC", "BIASP", "VDD", "copy of BIASP for BIASNC"),
            Device("MB6", "n", 4.0, 0.5, 1, "BIASNC", "BIASNC", "VSS", "bias diode of the NMOS cascodes"),
        ]
    return devices


def _pmos_core():
    """PMOS pair, NMOS folding sources and cascodes, PMOS cascodes and mirror"""
    return [
        _table("M3", "p", "FOLD1", "INP", "TAIL", "input pair"),
        _table("M4", "p", "FOLD2", "INN", "TAIL", "input pair"),
        _table("M1", "p", "TAIL", "BIAST", "VDD", "tail current source"),
        _table("M2", "p", "BIAST", "BIAST", "VDD", "bias diode of the tail"),
        _table("M11", "n", "FOLD1", "IBIAS", "VSS", "folding current source"),
        _table("M12", "n", "FOLD2", "IBIAS", "VSS", "folding current source"),
        _table("M9", "n", "MIR", "BIASNC", "FOLD1", "NMOS cascode"),
        _table("M10", "n", "OUT", "BIASNC", "FOLD2", "NMOS cascode"),
        _table("M5", "p", "MIR", "MIR", "X1", "mirror cascode, diode side"),
        _table("M6", "p", "OUT", "MIR", "X2", "mirror cascode"),
        _table("M7", "p", "X1", "X1", "VDD", "mirror, diode side"),
        _table("M8", "p", "X2", "X1", "VDD", "mirror"),
        Device("MB0", "n", 8.2, 2.43, 16, "IBIAS", "IBIAS", "VSS", "bias diode of the folding sources"),
        Device("MB1", "n", 8.2, 2.43, 12, "BIAST", "IBIAS", "VSS", "copy of IBIAS for the tail"),
        Device("MB3", "p", 8.91, 2.0, 4, "BIASNC", "BIAST", "VDD", "copy of BIAST for BIASNC"),
        Device("MB4", "n", 1.0, 4.0, 1, "BIASNC", "BIASNC", "VSS", "bias diode of the NMOS cascodes"),
    ]


READINGS = {
    "nmos_pair": lambda: _nmos_core("cascode"),
    "nmos_pair_wide_swing": lambda: _nmos_core("wide_swing"),
    "pmos_pair": _pmos_core,
}
CHOSEN = "nmos_pair"


def devices(reading=CHOSEN):
    if reading not in READINGS:
        raise StudyError(f"no reading {reading}; the readings are {', '.join(READINGS)}")
    return READINGS[reading]()


def _number(value):
    return f"{value:g}u"


def netlist_text(reading=CHOSEN):
    """The op-amp as one subcircuit, one instance per unit"""
    lines = [f"* reference op-amp ({reading}), generated by {GENERATOR} from Table 5 of the thesis",
             f".subckt {NAME} {' '.join(PORTS)}"]
    for device in devices(reading):
        for index in range(1, device.units + 1):
            lines.append(f"X{device.name}_{index} {device.drain} {device.gate} {device.source} {device.bulk} "
                         f"{device.model} w={_number(device.width_um)} l={_number(device.length_um)} ng=1 m=1")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def gate_area(reading=CHOSEN):
    """Gate area in um2 of the published devices and of the own bias network"""
    published = sum(device.gate_area_um2 for device in devices(reading) if device.published)
    own = sum(device.gate_area_um2 for device in devices(reading) if not device.published)
    return published, own


def ota_gate_area(path=SIZES):
    """Gate area in um2 of howsize's OTA, from its sizes file"""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such sizes file")
    try:
        entries = tomllib.loads(path.read_text()).get("devices")
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not TOML ({error})") from None
    if not isinstance(entries, dict) or not entries:
        raise StudyError(f"{path}: no [devices]")
    total = 0.0
    for name, entry in entries.items():
        try:
            total += int(entry["units"]) * float(entry["width_um"]) * float(entry["length_um"])
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path}: device {name} lacks units, width_um or length_um") from None
    return total


INSTANCE = re.compile(r"^(x\S*(?:\s+\S+){6}\s+)ota\s*$", re.IGNORECASE | re.MULTILINE)


def bench_copy(text, bench, source):
    """A project bench with the OTA's instance turned into the reference's"""
    found = INSTANCE.findall(text)
    if len(found) != 1:
        raise StudyError(f"{source}: {len(found)} instances of ota with six nets, not one")
    body = INSTANCE.sub(lambda match: match.group(1) + NAME, text)
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError(f"{source}: no title line")

    # read the PSRR at 10 Hz as well
    if bench == "psrr":
        if body.count(".endc") != 1:
            raise StudyError(f"{source}: not exactly one .endc")
        low = ["meas ac gain_10_db find vdb(out) at=10", "let psrr_10_db = -gain_10_db",
               'echo "psrr_10_db = $&psrr_10_db"']
        at = lines.index(".endc")
        lines[at:at] = low
    title = f"{lines[0]}, on the reference op-amp"
    return "\n".join([title, f"* copied from {source} by {GENERATOR}"] + lines[1:]) + "\n"


def oppoint_deck(reading=CHOSEN):
    """A follower at its operating point that prints the first unit of every device"""
    lines = [f"* reference op-amp ({reading}) operating point, unity-gain follower",
             f"* written by {GENERATOR}",
             "VDD vdd 0 {vdd}", "IB vdd ibias 4.5u", "VINP inp 0 dc 0.6",
             f"x1 vdd 0 inp out out ibias {NAME}", "CL out 0 5p", ".control", "op"]
    for device in devices(reading):
        probe = f"@n.x1.x{device.name.lower()}_1.n{device.model}"
        name = device.name.lower()
        lines += [f"let {name}_id_ua = {probe}[ids]*1e6", f"let {name}_vgs_v = {probe}[vgs]",
                  f"let {name}_vds_v = {probe}[vds]", f"let {name}_vdsat_v = {probe}[vdss]",
                  f"let {name}_gm_over_id = {probe}[gm]/{probe}[ids]"]
        lines += [f'echo "{name}_{figure} = $&{name}_{figure}"'
                  for figure in OPPOINT]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def config_text(folder, netlist=NETLIST, limits=LIMITS):
    """A signoff configuration that runs the bench copies on the reference's netlist"""
    lines = [f"# generated by {GENERATOR}, do not edit", f"include = {_toml(limits)}", 'name = "reference"', "",
             "[[cell]]", f"name = {_toml(NAME)}", f"ports = {_toml(' '.join(PORTS))}", 'layout = ""',
             f"schematic = {_toml(netlist)}", ""]
    for bench in BENCHES + ("offset", "oppoint"):
        lines += ["[[bench]]", f"name = {_toml(bench)}", f"deck = {_toml(f'{folder}/benches/{bench}.spice')}", ""]
    lines += ["[[spec]]"] + [f"{key} = {_toml(value)}" for key, value in LOW_PSRR.items()] + [""]
    return "\n".join(lines)


def prepare(folder, root, netlist=NETLIST, reading=CHOSEN):
    """Write the bench copies and the configuration; returns the configuration's path from the root"""
    root = Path(root)
    relative = Path(os.path.relpath((root / folder).resolve(), root.resolve())).as_posix()
    benches = root / folder / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES + ("offset",):
        source = root / "benches" / f"{bench}.spice"
        if not source.is_file():
            raise StudyError(f"{source}: no such bench")
        (benches / f"{bench}.spice").write_text(bench_copy(source.read_text(), bench, f"benches/{bench}.spice"))
    (benches / "oppoint.spice").write_text(oppoint_deck(reading))
    config = root / folder / "signoff.toml"
    config.write_text(config_text(relative, netlist))
    return f"{relative}/signoff.toml"


def sim_commands(config, folder, corner, benches=BENCHES, offset=True):
    """The signoff sim runs of one corner, each into its own folder"""
    words = [["signoff", "sim", config, *benches, "--schematic", "--corner", corner,
              "--out", f"{folder}/sim/{corner}", "-j", "1"]]
    if offset:
        words.append(["signoff", "sim", config, "offset", "--schematic", "--corner", corner,
                      "--samples", str(OFFSET_SAMPLES), "--out", f"{folder}/sim/{corner}-offset", "-j", "1"])
    return words


def read_figures(path, corner, rows):
    """Figures of the named rows at one corner from a values file; a missing row fails"""
    try:
        return read_values(path, rows, corner)
    except DatasheetError as error:
        raise StudyError(str(error)) from None


def _run(words, root, log):
    print(f"reference: {' '.join(words)}", flush=True)
    result = subprocess.run(words, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(words)}\n{result.stdout}{result.stderr}exit status {result.returncode}\n")
    if result.returncode not in (0, 1):
        raise StudyError(f"{' '.join(words)} failed with exit status {result.returncode} (log {log})")
    return result


ROWS = ("dc_gain", "unity_gain_frequency", "phase_margin", "psrr_1k", "psrr_1m", "psrr_10", "supply_current",
        "cmrr", "noise_1k")


def simulate(root, folder, config, corners=CORNERS, rows=ROWS, offset=True, jobs=2):
    """Every bench at every corner, one ngspice thread a run and at most jobs runs at once"""
    root = Path(root)

    def corner_figures(corner):
        figures = {}
        for words in sim_commands(config, folder, corner, offset=offset):
            out = Path(words[words.index("--out") + 1])
            (root / out / "spec" / "values.csv").unlink(missing_ok=True)
            _run(words, root, root / out.with_suffix(".log"))
            wanted = ("offset",) if "offset" in words[3:4] else rows
            figures.update(read_figures(root / out / "spec" / "values.csv", corner, wanted))
        return corner, figures

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        return dict(pool.map(corner_figures, corners))


def cell(values):
    if len(values) == 2:
        return f"{values[0]:.3g} to {values[1]:.3g}"
    return f"{values[0]:.4g}"


def table(figures, rows):
    corners = list(figures)
    lines = ["| Row | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for row in rows:
        lines.append(f"| {row} | " + " | ".join(cell(figures[corner][row]) for corner in corners) + " |")
    return "\n".join(lines)


def oppoint_table(text, names):
    """The first unit of every device from the printed operating point; a device missing fails"""
    found = {}
    pattern = r"^(m\w+?)_(id_ua|vgs_v|vds_v|vdsat_v|gm_over_id) = ([-+0-9.eE]+)$"
    for name, figure, value in re.findall(pattern, text, re.MULTILINE):
        found.setdefault(name, {})[figure] = float(value)
    missing = [name for name in names if set(found.get(name.lower(), {})) != set(OPPOINT)]
    if missing:
        raise StudyError(f"no operating point of {', '.join(missing)}")
    lines = ["| Device | ID per unit (uA) | VGS (V) | VDS (V) | VDSAT (V) | gm/ID (S/A) |", "|---" * 6 + "|"]
    for name in names:
        entry = found[name.lower()]
        lines.append(f"| {name} | " + " | ".join(f"{entry[figure]:.3g}" for figure in OPPOINT) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m howsize.study.reference")
    parser.add_argument("step", choices=("netlist", "run", "readings", "oppoint"))
    parser.add_argument("--root", default=".")
    parser.add_argument("--reading", default=CHOSEN, choices=sorted(READINGS))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        if args.step == "netlist":
            (root / NETLIST).write_text(netlist_text())
            print(f"reference: wrote {NETLIST}", flush=True)
            return 0

        if args.step == "readings":
            # each reading at tt, without the offset
            rows = ("dc_gain", "unity_gain_frequency", "phase_margin", "psrr_10", "supply_current", "cmrr")
            found = {}
            for reading in READINGS:
                folder = f"{FOLDER}/readings/{reading}"
                (root / folder).mkdir(parents=True, exist_ok=True)
                netlist = f"{folder}/{NAME}.spice"
                (root / netlist).write_text(netlist_text(reading))
                config = prepare(folder, root, netlist, reading)
                found[reading] = simulate(root, folder, config, ("tt",), rows, offset=False)["tt"]
            print(table(found, rows))
            return 0

        if args.step == "oppoint":
            folder, netlist = FOLDER, NETLIST
            if args.reading != CHOSEN:
                folder = f"{FOLDER}/readings/{args.reading}"
                netlist = f"{folder}/{NAME}.spice"
                (root / folder).mkdir(parents=True, exist_ok=True)
                (root / netlist).write_text(netlist_text(args.reading))
            config = prepare(folder, root, netlist, args.reading)
            out = f"{folder}/oppoint/{args.corner}"
            words = ["signoff", "sim", config, "oppoint", "--schematic", "--corner", args.corner, "--out", out,
                     "-j", "1"]
            # signoff shortens its summary line, so read the run's own log
            log = root / out / "spec" / "oppoint" / args.corner / "run.log"
            log.unlink(missing_ok=True)
            _run(words, root, root / f"{out}.log")
            if not log.is_file():
                raise StudyError(f"{log}: no such log")
            print(oppoint_table(log.read_text(), [device.name for device in devices(args.reading)]))
            return 0

        config = prepare(FOLDER, root)
        figures = simulate(root, FOLDER, config)
        print(table(figures, ROWS + ("offset",)))
        published, own = gate_area()
        print(f"reference: gate area {published:.0f} um2 of Table 5 and {own:.0f} um2 of own bias devices, "
              f"howsize OTA {ota_gate_area(root / SIZES):.0f} um2")
        return 0
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
