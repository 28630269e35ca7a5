"""Crossing study"""

import argparse
import math
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from howsize.reports.rows import DatasheetError, cell
from howsize.reports.values import value_lines
from howsize.study import StudyError, commands
from howsize.study.judge import limit_rows, margin

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/study_crossings.toml"
LIMITS = "signoff/ota.limits.toml"
BENCHES = ("loop", "op", "psrr", "offset")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
GENERATOR = "howsize.study.crossings"

# folders that the figures follow, besides the configuration, its include and the limits
INPUTS = ("netlist", "design", "benches")

# netlist of a run and the name that signoff's values file gives it
NETLISTS = {"schematic": "schematic", "extracted": "layout"}


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Judged:
    row: object
    crossing: Crossing
    values: tuple
    margin: float

    @property
    def met(self):
        return self.margin >= 0


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_crossings(path):
    """The study file's own [[corner]] entries; the corners that it includes are the sign-off's"""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such study configuration")
    try:
        entries = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not TOML ({error})") from None
    if not isinstance(entries, list) or not entries:
        raise StudyError(f"{path}: no [[corner]] of its own")

    crossings = []
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise StudyError(f"{path}: a [[corner]] has no name")
        if entry.get("process") not in PROCESSES:
            raise StudyError(f"{path}: corner {name}: process must be one of {', '.join(PROCESSES)}, "
                             f"found {entry.get('process')!r}")
        for key in ("temp", "vdd"):
            if not _number(entry.get(key)):
                raise StudyError(f"{path}: corner {name}: {key} must be a number, found {entry.get(key)!r}")
        crossings.append(Crossing(name, entry["process"], float(entry["temp"]), float(entry["vdd"])))
    names = [crossing.name for crossing in crossings]
    if len(set(names)) != len(names):
        raise StudyError(f"{path}: a corner is named twice in {', '.join(names)}")
    return crossings


def included(path):
    """The file that a configuration includes, if any"""
    include = tomllib.loads(Path(path).read_text()).get("include")
    return [include] if isinstance(include, str) else []


def binding_rows(limits, benches=BENCHES):
    """The bounded rows of the benches that are not stretch rows"""
    return limit_rows(limits, benches, stretch=False)[0]


def read_figures(path, crossings, rows, netlist):
    """{crossing: {row: values}} from a values file, one value a row or the two 3-sigma bounds of a sampled row"""
    try:
        lines = value_lines(path, "signoff sim left no values")
    except DatasheetError as error:
        raise StudyError(str(error)) from None
    names = {crossing.name for crossing in crossings}
    wanted = {row.name for row in rows}
    found = {}
    for line in lines:
        if line.corner in names and line.row in wanted and line.netlist == netlist:
            found.setdefault(line.corner, {}).setdefault(line.row, []).append(line.value)

    # every row exactly once at every crossing, twice where it has samples
    figures = {}
    for crossing in crossings:
        figures[crossing.name] = {}
        for row in rows:
            values = found.get(crossing.name, {}).get(row.name, [])
            expected = 2 if row.samples else 1
            if len(values) != expected:
                raise StudyError(f"{path}: {row.name} at {crossing.name} on the {netlist} netlist: "
                                 f"{expected} values expected, found {len(values)}")
            figures[crossing.name][row.name] = tuple(sorted(values))
    return figures


def judge(crossings, rows, figures):
    """Every row at every crossing, with its least margin"""
    judged = []
    for crossing in crossings:
        for row in rows:
            values = figures[crossing.name][row.name]
            judged.append(Judged(row, crossing, values, min(margin(row, value) for value in values)))
    return judged


def worst(judged):
    """The least margin of each row over the crossings, the first crossing on a tie"""
    least = {}
    for item in judged:
        if item.row.name not in least or item.margin < least[item.row.name].margin:
            least[item.row.name] = item
    return least


# page

BEGIN = "<!-- crossings:{block} begin, generated by {generator}, do not edit -->"
END = "<!-- crossings:{block} end -->"


def _unit(value, unit):
    return f"{value:g} {unit}"


def crossing_table(crossings, rows, judged):
    """One line a crossing, one column a row, the limits in the first line"""
    by_key = {(item.crossing.name, item.row.name): item for item in judged}
    header = ["Corner", "Process", "Temperature", "Supply"] + [f"{row.name} ({row.unit})" for row in rows]
    lines = ["| " + " | ".join(header + ["Status"]) + " |", "|" + "---|" * (len(header) + 1)]
    lines.append("| " + " | ".join(["limit", "", "", ""] + [row.limit() for row in rows] + [""]) + " |")
    for crossing in crossings:
        items = [by_key[(crossing.name, row.name)] for row in rows]
        missed = [item.row.name for item in items if not item.met]
        status = f"missed {', '.join(missed)}" if missed else "met"
        cells = [crossing.name, crossing.process, _unit(crossing.temp, "C"), _unit(crossing.vdd, "V")]
        lines.append("| " + " | ".join(cells + [cell(item.values) for item in items] + [status]) + " |")
    return "\n".join(lines)


def worst_table(rows, least_by_netlist):
    lines = ["| Row | Limit | Netlist | Worst crossing | Figure | Margin |", "|---|---|---|---|---|---|"]
    for row in rows:
        for netlist, least in least_by_netlist.items():
            item = least[row.name]
            lines.append(f"| {row.name} | {row.limit()} {row.unit} | {netlist} | {item.crossing.name} | "
                         f"{cell(item.values)} | {item.margin:.3g} {row.unit} |")
    return "\n".join(lines)


def section(block, crossings, rows, judged_by_netlist, command, commit):
    """The generated part of a block's section, between its markers"""
    parts = [BEGIN.format(block=block, generator=GENERATOR), ""]
    for netlist, judged in judged_by_netlist.items():
        parts += [f"On the {netlist} netlist:", "", crossing_table(crossings, rows, judged), ""]
    least = {netlist: worst(judged) for netlist, judged in judged_by_netlist.items()}
    parts += ["The least margin of each row:", "", worst_table(rows, least), ""]
    parts += [f"Made by `{command}` at commit {commit}.", "", END.format(block=block)]
    return "\n".join(parts)


def place(page, block, text):
    """The page with the block's generated part replaced, or added as a new section at the end"""
    opening = f"<!-- crossings:{block} begin"
    begin_line = BEGIN.format(block=block, generator=GENERATOR)
    end_line = END.format(block=block)
    begins, ends = page.count(opening), page.count(end_line)
    if begins == 0 and ends == 0:
        return (page.rstrip("\n") + "\n\n" if page.strip() else "") + f"## {block}\n\n{text}\n"
    if begins != 1 or ends != 1 or page.count(begin_line) != 1:
        raise StudyError(f"garbled markers of block {block}: {begins} begin and {ends} end lines, "
                         f"one of each in the form {begin_line} expected")
    start, stop = page.index(begin_line), page.index(end_line)
    if stop < start:
        raise StudyError(f"garbled markers of block {block}: the end line comes before the begin line")
    return page[:start] + text + page[stop + len(end_line):]


# runs

def commit(root, inputs):
    """HEAD's short hash, naming the study's inputs that differ from it"""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise StudyError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", *inputs).splitlines() if line.strip()]
    if changed:
        return f"{head}, with uncommitted changes to {', '.join(changed)}"
    return head


def simulate(config, crossings, benches, netlist, out, root):
    """Run the benches at every crossing, one ngspice at a time, and return the values file"""
    words = ["signoff", "sim", config, *benches, "--corner", ",".join(crossing.name for crossing in crossings),
             "-j", "1", "--out", out]
    if netlist == "schematic":
        words.append("--schematic")
    print(f"crossings: {netlist}, {' '.join(words)}", flush=True)
    result = commands.run(words, Path(root) / out / "sim.log", root)

    # signoff sim exits 1 on a missed row, which the table reports
    if result.crashed or result.returncode not in (0, 1):
        commands.require(result)
    return Path(root) / out / "spec" / "values.csv"


def run(block, config, limits, benches, netlists, out, page_path, root, command):
    start = time.perf_counter()
    root = Path(root)
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    unknown = [name for name in netlists if name not in NETLISTS]
    if unknown or not netlists:
        raise StudyError(f"netlists must be among {', '.join(NETLISTS)}, found {', '.join(netlists) or 'none'}")

    # read every input before the first run
    crossings = read_crossings(root / config)
    rows = binding_rows(root / limits, benches)
    used = [bench for bench in benches if any(row.bench == bench for row in rows)]
    if len(used) != len(benches):
        idle = sorted(set(benches) - set(used))
        raise StudyError(f"{limits}: no bounded row of the {', '.join(idle)} bench")
    revision = commit(root, [*INPUTS, config, *included(root / config), limits])
    path = root / page_path
    page = path.read_text() if path.is_file() else ""
    place(page, block, "")
    print(f"crossings: {block}, {len(rows)} rows of {', '.join(used)} at {len(crossings)} crossings", flush=True)

    # simulate each netlist into its own folder, emptied first
    judged_by_netlist = {}
    for netlist in netlists:
        folder = Path(out) / block / netlist
        values = simulate(config, crossings, used, netlist, folder.as_posix(), root)
        figures = read_figures(values, crossings, rows, NETLISTS[netlist])
        judged_by_netlist[netlist] = judge(crossings, rows, figures)

    # write the block's part of the page
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(place(page, block, section(block, crossings, rows, judged_by_netlist, command, revision)))
    print(f"crossings: wrote {page_path}", flush=True)

    # give the verdict last
    missed = [(netlist, item) for netlist, judged in judged_by_netlist.items() for item in judged if not item.met]
    for netlist, item in missed:
        print(f"crossings: MISS, {item.row.name} at {item.crossing.name} on the {netlist} netlist: "
              f"{cell(item.values)} {item.row.unit}, limit {item.row.limit()}, margin {item.margin:.3g}")
    elapsed = time.perf_counter() - start
    total = sum(len(judged) for judged in judged_by_netlist.values())
    if missed:
        print(f"crossings: FAIL, {len(missed)} of {total} figures missed, {elapsed:.0f} s", flush=True)
        return 1
    print(f"crossings: PASS, {total} figures met, {elapsed:.0f} s", flush=True)
    return 0


def arguments(parser):
    parser.add_argument("--block", default="ota", help="the block whose section of the page is written")
    parser.add_argument("--config", default=CONFIG, help="a configuration whose own corners are the crossings")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--bench", action="append", dest="benches",
                        help=f"benches to run (default: {' '.join(BENCHES)})")
    parser.add_argument("--netlist", action="append", dest="netlists", choices=list(NETLISTS),
                        help="schematic, extracted or both (default: both)")
    parser.add_argument("--out", default="build/crossings", help="one folder per block and netlist")
    parser.add_argument("--page", default="doc/crossings.md")
    return parser


def command(args, program="howsize crossings"):
    words = [program]
    for flag, value, default in (("--block", args.block, "ota"), ("--config", args.config, CONFIG),
                                 ("--limits", args.limits, LIMITS), ("--out", args.out, "build/crossings"),
                                 ("--page", args.page, "doc/crossings.md")):
        if value != default:
            words += [flag, value]
    for bench in args.benches or []:
        words += ["--bench", bench]
    for netlist in args.netlists or []:
        words += ["--netlist", netlist]
    try:
        return run(args.block, args.config, args.limits, tuple(args.benches or BENCHES),
                   list(args.netlists or NETLISTS), args.out, args.page, ROOT, " ".join(words))
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    options = arguments(argparse.ArgumentParser(prog="python -m howsize.study.crossings")).parse_args()
    sys.exit(command(options, "python -m howsize.study.crossings"))
