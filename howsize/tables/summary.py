"""gm/ID table summary"""

import io
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from matplotlib import rc_context
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from scipy.interpolate import PchipInterpolator

from howsize import KIT
from howsize.tables import grid, store
from howsize.tables.store import TablesError

COMMAND = "howsize tables"
PAGE = "summary.md"
GM_OVER_ID = (8, 14, 20)
LENGTHS = (0.5, 2.0)
PLOT_LENGTH = 1.0
VDS = 0.3
VSB = 0.0
QUANTITIES = ("id", "gm", "gds", "cgg")
CORNER_COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
TEMPERATURE_COLORS = {-40: "tab:blue", 27: "black", 125: "tab:red"}
FONT = {"font.family": "DejaVu Sans", "font.size": 8}


def table_path(folder, device, corner, temperature):
    return Path(folder) / f"{grid.table_name(device, corner, temperature)}.npz"


def read_curves(path, kit=KIT):
    """Gate sweeps of one table at the summary's lengths, VDS and VSB"""
    _, arrays = store.read(path, kit)
    vds = int(np.flatnonzero(np.isclose(grid.VDS, VDS))[0])
    vsb = int(np.flatnonzero(np.isclose(grid.VSB, VSB))[0])
    curves = {}
    for length in (*LENGTHS, PLOT_LENGTH):
        index = grid.LENGTHS.index(length)
        curves[length] = {quantity: arrays[quantity][index, :, vds, vsb].astype(np.float64)
                          for quantity in QUANTITIES}
    return curves


def falling_branch(curves):
    """The VGS index range where gm/ID falls from weak into strong inversion"""
    current = curves["id"]
    ratio = curves["gm"] / np.maximum(current, 1e-30)
    start = int(np.argmax(np.where(current > 1e-15, ratio, -np.inf)))
    rising = np.flatnonzero(np.diff(ratio[start:]) >= 0)
    stop = start + int(rising[0]) if rising.size else len(ratio) - 1
    return ratio, start, stop


def design_point(curves, gm_over_id):
    """ID/W (uA/um), gm/gds and fT (MHz) at a gm/ID, or None, and the gm/ID range of the curve"""
    ratio, start, stop = falling_branch(curves)
    low, high = ratio[stop], ratio[start]
    if stop == start or not low <= gm_over_id <= high:
        return None, (low, high)

    # Interpolate along VGS with PCHIP like Table.vgs_for and Table.value. L, VDS and VSB
    # lie on grid nodes, so this gives the lookup's numbers without its 4-D interpolation.
    inverse = PchipInterpolator(ratio[start:stop + 1][::-1], grid.VGS[start:stop + 1][::-1])
    vgs = float(inverse(gm_over_id))
    at = {quantity: float(PchipInterpolator(grid.VGS, values)(vgs)) for quantity, values in curves.items()}
    return {
        "id_per_width": 1e6 * at["id"] / grid.WIDTH,
        "intrinsic_gain": at["gm"] / at["gds"],
        "ft": 1e-6 * at["gm"] / (2 * math.pi * at["cgg"]),
    }, (low, high)


def significant(value, digits=3):
    """A number rounded to a few significant digits, written without an exponent"""
    if not math.isfinite(value):
        raise TablesError(f"summary: {value} is no number")
    if value == 0:
        return "0"
    rounded = float(f"{value:.{digits - 1}e}")
    decimals = max(digits - 1 - math.floor(math.log10(abs(rounded))), 0)
    return f"{rounded:.{decimals}f}"


def check_headers(folder, kit):
    """Every table's header, checked before any data is read"""
    headers = {}
    for entry in grid.every_table():
        path = table_path(folder, *entry)
        head = store.read_header(path)
        store.check_header(path, head, kit)
        headers[entry] = head
    versions = sorted({head.get("kit_version") for head in headers.values()}, key=str)
    if len(versions) != 1 or not versions[0]:
        raise TablesError(f"tables in {folder} come from kit versions {versions}; rebuild them all")
    return headers, versions[0]


def plot(device, name, curves):
    """A PNG of gm/ID against ID/W at every corner and at tt over temperature"""
    magnitude = "|" if device == "pmos" else ""
    panels = (
        ("every corner, 27 C",
         [(CORNER_COLORS[corner], corner, (corner, 27)) for corner in grid.CORNERS]),
        ("tt",
         [(TEMPERATURE_COLORS[value], f"{value} C", ("tt", value)) for value in grid.TEMPERATURES]),
    )
    with rc_context(FONT):
        figure = Figure(figsize=(6.4, 4.0), dpi=100)
        FigureCanvasAgg(figure)
        axes = figure.subplots(1, 2, sharey=True)
        for axis, (title, lines) in zip(axes, panels):
            for color, label, key in lines:
                sweep = curves[key][PLOT_LENGTH]
                shown = sweep["id"] > 0
                axis.semilogx(sweep["id"][shown] / grid.WIDTH, sweep["gm"][shown] / sweep["id"][shown],
                              color=color, linewidth=1.0, label=label)
            axis.set_title(title)
            axis.set_xlabel(f"{magnitude}ID{magnitude}/W (A/um)")
            axis.grid(True, which="major", linewidth=0.4, alpha=0.5)
            axis.legend(loc="lower left", frameon=False)
        axes[0].set_ylabel("gm/ID (1/V)")
        figure.suptitle(f"{name}, L = {PLOT_LENGTH:g} um, {magnitude}VDS{magnitude} = {VDS:g} V, VSB = 0")
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", metadata={
            "Software": None, "Description": f"generated by `{COMMAND}` (howsize.tables.summary), do not edit"})
    return buffer.getvalue()


def page(names, version, points):
    """The summary page as Markdown"""
    lines = [
        f"<!-- generated by `{COMMAND}` (howsize.tables.summary), do not edit -->",
        "",
        "# gm/ID tables",
        "",
        f"The sizer reads the operating points of {' and '.join(names.values())} from gm/ID tables. "
        "Each table holds one device type at one process corner and one temperature, for the corners "
        f"{listed(grid.CORNERS)} at {listed(f'{value} C' for value in grid.TEMPERATURES)}, "
        f"so there are {len(grid.every_table())} tables. "
        f"`{COMMAND}` swept them with ngspice on {version}. "
        f"The devices are simulated at W = {grid.WIDTH:g} um with one finger, over {len(grid.LENGTHS)} "
        f"gate lengths from {grid.LENGTHS[0]:g} um to {grid.LENGTHS[-1]:g} um, "
        f"VGS from 0 to {grid.VGS[-1]:g} V in 10 mV steps, VDS from 0 to {grid.VDS[-1]:g} V "
        "(10 mV steps from 0.05 V to 0.35 V and 50 mV steps above) "
        f"and VSB from 0 to {grid.VSB[-1]:g} V in 0.1 V steps. "
        "The PMOS tables hold magnitudes, so you read |VGS|, |VDS| and |ID| wherever this page gives "
        "a PMOS voltage or current.",
        "",
        "You can use this page for a first choice of length and inversion level before you size a device "
        "with the lookup. Pick a gm/ID, read the current density ID/W at your corner and divide the drain "
        "current by it to get the width. The intrinsic gain gm/gds and the transit frequency "
        "fT = gm / (2 pi Cgg) do not depend on the width. "
        f"The values in the tables below are taken at VDS = {VDS:g} V and VSB = 0, interpolated along VGS "
        "in the same way as the lookup's `design_point` and rounded to three significant digits. "
        "ID/W is given in uA/um and fT in MHz. A heading such as \"ID/W at 14\" means the value at "
        "gm/ID = 14 1/V.",
        "",
    ]

    # explain every dash
    missing = [(key, reach) for key, (result, reach) in points.items() if result is None]
    if missing:
        lines += [
            "A dash marks a gm/ID that the table does not reach at that point. gm/ID falls monotonically "
            "from weak into strong inversion only over the range given below, and the page does not "
            "extrapolate beyond it.",
            "",
            "| Device | Corner | T (C) | L (um) | gm/ID (1/V) | Reachable gm/ID (1/V) |",
            "|---|---|---|---|---|---|",
        ]
        for (device, corner, temperature, length, gm_over_id), (low, high) in missing:
            lines.append(f"| {names[device]} | {corner} | {temperature} | {length:g} | {gm_over_id} "
                         f"| {low:.3g} to {high:.3g} |")
        lines.append("")

    # one section per device, one table per length
    for device, name in names.items():
        lines += [
            f"## {name}",
            "",
            f"![gm/ID against ID/W of {name} at L = {PLOT_LENGTH:g} um]({plot_name(device)})",
            "",
            f"The plot shows gm/ID against the current density at L = {PLOT_LENGTH:g} um, at every corner "
            "at 27 C on the left and at tt over temperature on the right. The curves join the table's "
            "grid points, one every 10 mV of VGS. The corner curves lie almost on top of each other, "
            "because a corner mainly moves the threshold voltage, which changes the VGS of a given gm/ID "
            "but hardly its current density. Temperature moves the whole curve.",
            "",
        ]
        for length in LENGTHS:
            heading = "| Corner | T (C) | " + " | ".join(
                f"ID/W at {value} | gm/gds at {value} | fT at {value}" for value in GM_OVER_ID) + " |"
            lines += [f"### L = {length:g} um", "", heading, "|---" * (2 + 3 * len(GM_OVER_ID)) + "|"]
            for corner, temperature in ((corner, temperature) for corner in grid.CORNERS
                                        for temperature in grid.TEMPERATURES):
                cells = [corner, str(temperature)]
                for value in GM_OVER_ID:
                    result, _ = points[(device, corner, temperature, length, value)]
                    if result is None:
                        cells += ["-"] * 3
                    else:
                        cells += [significant(result[quantity])
                                  for quantity in ("id_per_width", "intrinsic_gain", "ft")]
                lines.append("| " + " | ".join(cells) + " |")
            lines.append("")
    return "\n".join(lines)


def listed(words):
    words = list(words)
    return f"{', '.join(words[:-1])} and {words[-1]}"


def plot_name(device):
    return f"{device}_gm_over_id.png"


def write(tables_folder, report_folder, kit=KIT):
    """Write the summary page and its plots, or nothing when a table is missing or bad"""
    tables_folder, report_folder = Path(tables_folder), Path(report_folder)
    entries = grid.every_table()

    # check every header, then read the sweeps
    print(f"summary: checking {len(entries)} tables in {tables_folder}", flush=True)
    headers, version = check_headers(tables_folder, kit)
    with ThreadPoolExecutor(max_workers=8) as pool:
        sweeps = pool.map(lambda entry: read_curves(table_path(tables_folder, *entry), kit), entries)
        curves = dict(zip(entries, sweeps))
    print(f"summary: read {len(entries)} tables built on {version}", flush=True)

    # find the design points
    points = {}
    for (device, corner, temperature), sweep in curves.items():
        for length in LENGTHS:
            for value in GM_OVER_ID:
                points[(device, corner, temperature, length, value)] = design_point(sweep[length], value)

    # draw the page and the plots in memory
    names = {device: headers[(device, "tt", 27)]["device"] for device in grid.DEVICES}
    files = {PAGE: page(names, version, points).encode()}
    for device in grid.DEVICES:
        files[plot_name(device)] = plot(device, names[device],
                                        {key[1:]: sweep for key, sweep in curves.items() if key[0] == device})

    # write them out
    report_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, content in files.items():
        path = report_folder / name
        path.write_bytes(content)
        print(f"summary: wrote {path}", flush=True)
        written.append(path)
    return written
