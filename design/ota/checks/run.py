"""OTA spot checks"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from howsize import KIT  # noqa: E402
from howsize.netlist import write as netlists  # noqa: E402
from howsize.netlist.sizes import load  # noqa: E402

CHECKS = Path(__file__).resolve().parent
CORNERS = {
    "tt": ("mos_tt", 27, 1.20),
    "ss_hot": ("mos_ss", 125, 1.08),
    "ff_cold": ("mos_ff", -40, 1.32),
}
DECKS = {
    "input_pair_op": ("tt", "ss_hot", "ff_cold"),
    "source_array_op": ("tt", "ss_hot", "ff_cold"),
    "output_branch_gds": ("ss_hot",),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def corner_text(corner):
    library, temperature, supply = CORNERS[corner]
    return (f"* corner {corner}\n"
            f".lib cornerMOSlv.lib {library}\n"
            f".temp {temperature}\n"
            f".param vdd={supply}\n")


def run(deck, corner, sizes, runs):
    # start from an empty folder
    folder = runs / f"{deck}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # gather the deck, the cell netlists and the kit's init file
    shutil.copy(CHECKS / f"{deck}.spice", folder)
    netlists.write(load(sizes), sizes.relative_to(ROOT) if sizes.is_relative_to(ROOT) else sizes, folder)
    (folder / "corner.spice").write_text(corner_text(corner))
    kit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")

    # run ngspice in batch mode
    print(f"{deck} at {corner}: running in {folder}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", f"{deck}.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT))
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if result.returncode or errors:
        print(f"{deck} at {corner}: failed, see {folder / 'ngspice.out'}", file=sys.stderr)
        return None

    # keep the figures the deck echoes
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="spot checks of the OTA's central cells")
    parser.add_argument("--sizes", type=Path, default=ROOT / "design" / "ota" / "sizes.toml")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "checks")
    args = parser.parse_args(argv)

    failed = 0
    for deck, corners in DECKS.items():
        for corner in corners:
            figures = run(deck, corner, args.sizes.resolve(), args.runs.resolve())
            if figures is None:
                failed += 1
                continue
            for name, value in figures.items():
                print(f"{deck}.{corner}.{name} = {value:.4g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
