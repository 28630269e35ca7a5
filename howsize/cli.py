"""howsize command line"""

import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

from howsize import KIT
from howsize.layout import batch
from howsize.netlist.sizes import SizesError, load, load_devices
from howsize.ota.circuit import CELLS
from howsize.ota.design import DesignError
from howsize.ota.operating_point import OperatingPointError
from howsize.ota.size import MismatchFitError
from howsize.ota.spec import SpecError
from howsize.reports.agreement import AgreementError
from howsize.reports.rows import DatasheetError
from howsize.schematic.compare import NetlistDifference, NetlistError
from howsize.schematic.xschem import SchematicError
from howsize.tables.mismatch import MismatchError
from howsize.tables.spice import KitError, SpiceError
from howsize.tables.store import TablesError

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SIZES = "design/ota/sizes.toml"


# the whole OTA, drawn around the two central cells
TOP_CELLS = ("ota",)


def layout(args):
    load(args.sizes)
    names = args.cells or list(CELLS)
    for name in names:
        if name not in CELLS and name not in TOP_CELLS:
            raise SizesError(args.sizes, name, "no such cell")
        if name in TOP_CELLS:
            load_devices(args.sizes)

    # draw every cell into a scratch folder first, so that a failing cell leaves no GDS behind
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        for name in names:
            if _draw(name, args, Path(scratch) / f"{name}.gds"):
                return 1
        for name in names:
            os.replace(Path(scratch) / f"{name}.gds", out / f"{name}.gds")
    return 0


def _draw(name, args, path):
    start = time.perf_counter()
    result = batch.run(ROOT / "howsize" / "layout" / "build.py",
                       {"root": ROOT, "cell": name, "sizes": args.sizes, "out": path, "kit": args.kit})
    if result.returncode == 0:
        print(f"{name}: drawn in {time.perf_counter() - start:.1f} s")
    return result.returncode


def netlist(args):
    from howsize.netlist import write as writer

    arrays = load(args.sizes)
    devices = None if args.cells_only else load_devices(args.sizes)
    for path in writer.write(arrays, args.sizes, args.out, devices):
        print(f"wrote {path}")
    return 0


def tables(args):
    from howsize.tables import build

    jobs = args.jobs or os.cpu_count() or 1
    elapsed, size = build.build(args.out, jobs, args.kit)
    print(f"tables: built in {elapsed:.0f} s with -j {jobs}, {size / 1e6:.0f} MB on disk in {args.out}")
    if args.tables_only:
        return 0

    from howsize.tables import mismatch, mismatch_report, summary

    # fit the mismatch, then write both reports
    out = Path(args.out)
    report = Path(args.report) if args.report else out / "report"
    fits = mismatch.build(out / "runs" / "mismatch", jobs, out / "mismatch.json", args.kit)
    print(f"wrote {mismatch_report.write_report(fits, report / 'mismatch.md', args.kit)}")
    for path in summary.write(out, report, args.kit):
        print(f"wrote {path}")
    return 0


def size(args):
    from howsize.filter.spec import is_filter

    if is_filter(args.spec):
        return size_filter(args)
    args.out = args.out or "design/ota"
    if args.netlist:
        from howsize.ota import spec

        spec.load(args.spec, ROOT)
        raise SpecError(f"{args.spec}: --netlist is written only for the shelf filter; use howsize netlist")

    from howsize.ota import derivation, sizes_file, spec
    from howsize.ota import size as sizer
    from howsize.ota.design import Refusal

    start = time.perf_counter()
    try:
        result = sizer.run(spec.load(args.spec, ROOT), args.tables, args.kit, args.jobs or os.cpu_count() or 1)
    except Refusal as refusal:
        print(sizer.refusal(refusal, args.out))
        return 1

    # a design that misses a target is not written
    if result.misses:
        print(sizer.refusal(sizer.binding(result), args.out, len(result.misses) - 1))
        return 1

    # make both texts before either file is replaced
    texts = {"sizes.toml": sizes_file.text(result, args.spec),
             "derivation.md": derivation.text(result, args.spec, args.kit)}
    for name, text in texts.items():
        print(f"wrote {sizes_file.replace(Path(args.out) / name, text)}")
    print(f"size: sized in {time.perf_counter() - start:.1f} s")
    return 0


def size_filter(args):
    from howsize.filter import derivation, netlist, sizes_file, spec
    from howsize.filter import size as sizer
    from howsize.filter.switches import SwitchError
    from howsize.ota.sizes_file import replace

    start = time.perf_counter()
    out = Path(args.out or "design/shelf_filter")
    netlist_path = Path(args.netlist or "netlist/shelf_filter.spice")
    limit = (lambda found: found[:args.candidates]) if args.candidates else None
    try:
        design = spec.load(args.spec, ROOT)
        result = sizer.run(design, args.folder, min(args.jobs or 3, 3), args.kit, limit,
                           report=lambda line: print(line, flush=True))
    except (sizer.Refusal, SwitchError) as refusal:
        print(sizer.refusal(refusal, out))
        return 1

    # make every text before any file is replaced
    texts = {out / "sizes.toml": sizes_file.text(result, args.spec),
             out / "derivation.md": derivation.text(result, args.spec, args.kit),
             netlist_path: netlist.text(result.design, f"howsize size {args.spec}")}
    for path, text in texts.items():
        print(f"wrote {replace(path, text)}")
    print(f"size: sized in {time.perf_counter() - start:.1f} s")
    return 0


def agree(args):
    from howsize.ota import spec
    from howsize.reports import agreement

    design = spec.load(args.spec, ROOT)
    limits = os.path.relpath(ROOT / design.limits_path)

    # predict the sizes' devices again from the tables, as the planted table fault needs
    predictions = None
    if args.predict:
        from howsize.ota import predict
        from howsize.ota import size as sizer

        mismatch = sizer.read_mismatch(args.tables)
        predictions = predict.at_corners(design, load_devices(args.sizes), args.tables, args.kit, mismatch,
                                         args.jobs)
    return agreement.check(args.sizes, args.netlist, limits, args.pending, args.report, args.folder,
                           agreement.Conditions.of(design), args.kit, args.jobs, predictions)


def agree_filter(args):
    from howsize.filter import agreement

    conditions = agreement.read_conditions(args.spec, os.path.relpath(ROOT))
    return agreement.check(args.sizes, args.netlist, args.limits, args.pending, args.report, args.folder,
                           conditions, args.kit, args.jobs)


def schematic(args):
    from howsize.ota import spec
    from howsize.schematic import bench, benches, compare, ota, pictures, xschem

    design = spec.load(args.spec, ROOT)

    # draw the OTA and its cells, then check xschem's netlist against the committed one
    out = Path(args.out)
    for path in ota.write_all(args.sizes, out):
        print(f"wrote {path}")
    netlisted = xschem.netlist(out / "ota.sch", Path(args.check_folder), "ota", libraries=(out,))
    compare.require_equal(netlisted, args.netlist)
    print(f"schematic: xschem's netlist of {out / 'ota.sch'} equals {args.netlist}")

    # draw and netlist every testbench
    for definition in benches.benches(design):
        for path in bench.write_bench(definition, out / "benches", args.benches, out):
            print(f"wrote {path}")

    # draw every schematic into a picture
    if args.svg:
        pictures.export_all(out, args.svg)
    return 0


def datasheet(args):
    from howsize.reports import datasheet as sheet
    from howsize.reports import schematic_figures

    if args.ota:
        print(f"wrote {sheet.write(args.ota, spec=args.spec)}")
        return 0

    # the page is written first, because it is the evidence of a miss
    path, misses = schematic_figures.write(args.out)
    print(f"wrote {path}")
    for miss in misses:
        print(f"datasheet: {'FAIL' if miss.fails else 'pending'}, {miss.text}")
    failed = [miss.row for miss in misses if miss.fails]
    if failed:
        print(f"datasheet: FAIL, {', '.join(failed)} missed on the schematic")
        return 1
    return 0


def layout_record(args):
    from howsize.reports import coupling
    from howsize.reports import layout_record as record

    path, found = record.write(args.report, args.values, args.netlist, args.commit, args.out, args.sign_off, args.benches)
    for line in coupling.table(found.coupling):
        print(f"layout-record: {line}")
    print(f"wrote {path}")
    return 0


def cace(args):
    from howsize.reports import cace as runner

    return runner.run(args.datasheet, args.corners, args.out, args.jobs or None, args.parameters)


def stretch(args):
    from howsize.reports import stretch as rows

    return rows.check(args.block, args.limits, args.values, args.pending)


def check_layout(args):
    from howsize.layout import check

    return check.main(args.gds, args.sizes, args.net, args.ground, args.report)


def crossings(args):
    from howsize.study import crossings as study

    return study.command(args)


def family(args):
    from howsize.study import StudyError
    from howsize.study import family as study

    words = ["howsize", "family", *args.variants, "--cases", args.cases, "--out", args.out, "--page", args.page]
    words += ["--ci"] if args.ci else []
    try:
        return study.run(args.cases, args.variants, args.ci, args.out, args.page, args.pending, args.jobs, ROOT,
                         " ".join(words))
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def lef(args):
    from howsize.layout import lef as abstract

    return abstract.command(args)


def cmrr_check(args):
    from howsize.reports import cmrr_check as check

    return check.run(args.root, args.bench, args.folder, args.corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="howsize")
    commands = parser.add_subparsers(dest="command", required=True)

    draw = commands.add_parser("layout", help="draw the cells' GDS")
    draw.add_argument("cells", nargs="*")
    draw.add_argument("--sizes", default=DEFAULT_SIZES)
    draw.add_argument("--out", default="build/gds")
    draw.add_argument("--kit", default=KIT)
    draw.set_defaults(run=layout)

    abstract = commands.add_parser("lef", help="write the LEF abstract of a drawn cell")
    abstract.add_argument("gds")
    abstract.add_argument("--out", required=True)
    abstract.add_argument("--ports", help="the ports that the labels must name, as one string (default: every label)")
    abstract.set_defaults(run=lef)

    spice = commands.add_parser("netlist", help="write the cells' SPICE netlists")
    spice.add_argument("--sizes", default=DEFAULT_SIZES)
    spice.add_argument("--out", default="netlist")
    spice.add_argument("--cells-only", action="store_true", help="write only the central cells")
    spice.set_defaults(run=netlist)

    sweep = commands.add_parser("tables", help="build the gm/ID tables and the mismatch fit")
    sweep.add_argument("-j", "--jobs", type=int, default=0, help="parallel ngspice runs (default: every core)")
    sweep.add_argument("--out", default="build/tables")
    sweep.add_argument("--report", help="folder of the summary and the fit report (default: OUT/report)")
    sweep.add_argument("--kit", default=KIT)
    sweep.add_argument("--tables-only", action="store_true", help="skip the mismatch fit and the summary")
    sweep.set_defaults(run=tables)

    sizing = commands.add_parser("size", help="size the OTA or the shelf filter from its specification file")
    sizing.add_argument("spec")
    sizing.add_argument("--tables", default="build/tables")
    sizing.add_argument("--out", help="folder of sizes.toml and derivation.md (default: design/ota, or "
                                      "design/shelf_filter for the shelf filter)")
    sizing.add_argument("-j", "--jobs", type=int, default=0, help="corners predicted in parallel")
    sizing.add_argument("--kit", default=KIT)
    sizing.add_argument("--netlist", help="the shelf filter's netlist (default: netlist/shelf_filter.spice)")
    sizing.add_argument("--folder", default="build/shelf_filter", help="the shelf filter's ngspice run folders")
    sizing.add_argument("--candidates", type=int, default=0,
                        help="evaluate only the shelf filter's first N candidates, for a quick check")
    sizing.set_defaults(run=size)

    check = commands.add_parser("agree", help="hold the sizer's predictions to ngspice")
    check.add_argument("spec")
    check.add_argument("--sizes", default=DEFAULT_SIZES)
    check.add_argument("--netlist", default="netlist/ota.spice")
    check.add_argument("--pending", default="signoff/pending")
    check.add_argument("--report", default="design/ota/agreement.md")
    check.add_argument("--folder", default="build/agree", help="ngspice run folders, one per corner")
    check.add_argument("-j", "--jobs", type=int, default=3)
    check.add_argument("--kit", default=KIT)
    check.add_argument("--predict", action="store_true",
                       help="predict the sizes' devices again from the tables instead of reading the sizes' predictions")
    check.add_argument("--tables", default="build/tables", help="the tables that --predict reads")
    check.set_defaults(run=agree)

    shelf = commands.add_parser("agree-filter", help="hold the passive sizer's gain predictions to ngspice")
    shelf.add_argument("--spec", default="specs/shelf_filter.toml", help="the common mode, load and logic level")
    shelf.add_argument("--sizes", default="design/shelf_filter/sizes.toml")
    shelf.add_argument("--netlist", default="netlist/shelf_filter.spice")
    shelf.add_argument("--limits", default="signoff/shelf_filter.limits.toml")
    shelf.add_argument("--pending", default="signoff/pending")
    shelf.add_argument("--report", default="design/shelf_filter/agreement.md")
    shelf.add_argument("--folder", default="build/agree-filter", help="ngspice run folders, one per corner")
    shelf.add_argument("-j", "--jobs", type=int, default=3, help="corners run in parallel, at most 3")
    shelf.add_argument("--kit", default=KIT)
    shelf.set_defaults(run=agree_filter)

    drawing = commands.add_parser("schematic", help="write the xschem schematics, the symbol and the testbenches")
    drawing.add_argument("--spec", default="specs/ota.toml", help="the bench's bias, common mode and load")
    drawing.add_argument("--sizes", default=DEFAULT_SIZES)
    drawing.add_argument("--out", default="xschem")
    drawing.add_argument("--benches", default="benches", help="folder of the netlisted testbenches")
    drawing.add_argument("--netlist", default="netlist/ota.spice", help="the netlist that xschem's must equal")
    drawing.add_argument("--check-folder", default="build/xschem-netlist")
    drawing.add_argument("--svg", metavar="FOLDER", help="also draw every schematic into an SVG picture there")
    drawing.set_defaults(run=schematic)

    sheet = commands.add_parser("datasheet", help="collect the schematic figures from signoff sim")
    sheet.add_argument("--out", default="design/ota/schematic-figures.md")
    sheet.add_argument("--ota", metavar="PATH", help="write the OTA datasheet from the last sign-off run instead")
    sheet.add_argument("--spec", default="specs/ota.toml", help="the design inputs that the OTA datasheet quotes")
    sheet.set_defaults(run=datasheet)

    recorded = commands.add_parser("layout-record",
                                   help="record a sign-off run's area, wiring, OUT's coupling and rows")
    recorded.add_argument("--report", default="build/signoff/ota/report.json")
    recorded.add_argument("--values", default="build/signoff/ota/spec/values.csv")
    recorded.add_argument("--netlist", default="build/signoff/ota/netlists/ota.spice")
    recorded.add_argument("--commit", required=True, help="the commit that the run signed off")
    recorded.add_argument("--run", dest="sign_off", default="signoff run signoff/ota.toml",
                          help="the sign-off command, as it was run")
    recorded.add_argument("--benches", default="", help="the testbenches' commit, where it is not the layout's")
    recorded.add_argument("--out", required=True)
    recorded.set_defaults(run=layout_record)

    characterise = commands.add_parser("cace", help="run the OTA's CACE datasheet at its corners")
    characterise.add_argument("datasheet", nargs="?", default="cace/ota.yaml")
    characterise.add_argument("--corner", action="append", dest="corners")
    characterise.add_argument("--parameter", action="append", dest="parameters")
    characterise.add_argument("--out", default="build/cace")
    characterise.add_argument("-j", "--jobs", type=int, default=0)
    characterise.set_defaults(run=cace)

    stretched = commands.add_parser("stretch", help="hold the stretch rows of a sign-off run to the pending list")
    stretched.add_argument("block", nargs="?", default="ota")
    stretched.add_argument("--limits", default="signoff/ota.limits.toml")
    stretched.add_argument("--values", default="build/signoff/ota/spec/values.csv")
    stretched.add_argument("--pending", default="signoff/pending")
    stretched.set_defaults(run=stretch)

    study = commands.add_parser("family", help="size the sizer family's variants and check them in simulation")
    study.add_argument("variants", nargs="*", help="variants to run (default: every variant of the cases file)")
    study.add_argument("--cases", default="tests/cases/family/cases.toml")
    study.add_argument("--ci", action="store_true", help="only the variants that CI checks")
    study.add_argument("--out", default="build/family", help="one folder per variant")
    study.add_argument("--page", default="doc/sizer_family.md")
    study.add_argument("--pending", default="signoff/pending")
    study.add_argument("-j", "--jobs", type=int, default=3, help="corners run in parallel, at most 3")
    study.set_defaults(run=family)

    from howsize.study import crossings as crossing_study
    crossing_study.arguments(commands.add_parser(
        "crossings", help="run a block's benches at the crossings of the specification's ranges")).set_defaults(
        run=crossings)

    judged = commands.add_parser("check-layout", help="check the guard rings, output shield, LU.b and wide-metal space")
    judged.add_argument("gds")
    judged.add_argument("--sizes", default=DEFAULT_SIZES, help="the sizes whose units the layout must hold")
    judged.add_argument("--net", default="OUT", help="the shielded net")
    judged.add_argument("--ground", default="VSS", help="the net of the shield")
    judged.add_argument("--report", help="write the report to this Markdown file too")
    judged.set_defaults(run=check_layout)

    held = commands.add_parser("cmrr-check", help="hold the cmrr bench to the follower's CMRR at one corner")
    held.add_argument("--corner", default="tt")
    held.add_argument("--bench", default="benches/cmrr.spice", help="the bench deck, from the root")
    held.add_argument("--folder", default="build/cmrr-check", help="the configuration, the follower and the run")
    held.add_argument("--root", default=".", help="the project's root, where signoff runs")
    held.set_defaults(run=cmrr_check)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (SizesError, KitError, SpiceError, TablesError, MismatchError, SpecError, DesignError,
            OperatingPointError, MismatchFitError, AgreementError, SchematicError, NetlistError,
            NetlistDifference, DatasheetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
