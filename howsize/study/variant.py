"""One variant of the family"""

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from howsize.ota import spec
from howsize.study import StudyError, commands, configuration, figures, inputs


@dataclass
class Outcome:
    name: str
    design: object = None
    sizing: str = ""
    reasons: list = field(default_factory=list)
    agreement: str = ""
    agreement_passed: bool = False
    predicted: dict = field(default_factory=dict)
    tail: str = ""
    simulated: dict = field(default_factory=dict)
    error: str = ""

    @property
    def reason(self):
        return self.reasons[0] if self.reasons else ""


def relative(path, root):
    """A path as the commands see it from the project's root"""
    return Path(os.path.relpath(Path(path).resolve(), Path(root).resolve())).as_posix()


def prepare(case, folder, root):
    """Empty the variant's folder, write its whole specification file there and return its design inputs"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    path = inputs.write(case.spec, root, folder / "spec.toml")
    try:
        return spec.load(path, root)
    except spec.SpecError as error:
        raise StudyError(f"variant {case.name}: {error}") from None


def study(case, folder, root, rows, corners, pending, jobs, outcome):
    """Size the prepared variant, then check it against ngspice and the locked limits, filling outcome"""
    folder = Path(folder)
    variant = relative(folder / "spec.toml", root)
    sizes = relative(folder / "sizes.toml", root)
    netlist = relative(folder / "netlist" / "ota.spice", root)

    def howsize(log, *words):
        return commands.run(commands.howsize(*words), folder / log, root)

    # size, and stop at a refusal
    print(f"family: {case.name}, howsize size {variant}", flush=True)
    sized = howsize("size.log", "size", variant, "--out", relative(folder, root), "-j", jobs)
    outcome.sizing, outcome.reasons = commands.sizing_outcome(sized)
    if outcome.sizing == "refused":
        print(f"family: {case.name}, refused: {outcome.reason}", flush=True)
        return outcome
    if not (folder / "sizes.toml").is_file():
        raise StudyError(f"{sized.text} exited 0 but wrote no {sizes}")
    outcome.tail = figures.tail(folder / "sizes.toml")

    # write the netlist, then hold the predictions to ngspice
    commands.require(howsize("netlist.log", "netlist", "--sizes", sizes, "--out", relative(folder / "netlist", root)))
    print(f"family: {case.name}, howsize agree at {outcome.design.load_pf:g} pF and {outcome.design.bias_ua:g} uA",
          flush=True)
    agreed = howsize("agree.log", "agree", variant, "--sizes", sizes, "--netlist", netlist,
                     "--pending", relative(pending, root), "--report", relative(folder / "agreement.md", root),
                     "--folder", relative(folder / "agree", root), "-j", jobs)
    if agreed.crashed or agreed.returncode not in (0, 1):
        commands.require(agreed)
    outcome.agreement = agreed.last_line()
    outcome.agreement_passed = agreed.returncode == 0
    print(f"family: {case.name}, {outcome.agreement}", flush=True)

    # draw the schematic and its benches at the variant's own load, bias and common mode
    commands.require(howsize("schematic.log", "schematic", "--spec", variant, "--sizes", sizes,
                             "--out", relative(folder / "xschem", root),
                             "--benches", relative(folder / "benches", root), "--netlist", netlist,
                             "--check-folder", relative(folder / "xschem-netlist", root)))
    config = relative(configuration.write(case.name, folder, outcome.design.limits_path, root), root)

    # run the benches, one worker per corner
    names = [row.name for row in rows]

    def simulate(corner):
        out = folder / "sim" / corner
        words = ["signoff", "sim", config, *configuration.BENCHES, "--schematic", "--corner", corner,
                 "--out", relative(out, root), "-j", "1"]
        print(f"family: {case.name}, signoff sim at {corner}", flush=True)
        commands.require(commands.run(words, folder / f"sim-{corner}.log", root))
        return figures.simulated(out / "spec" / "values.csv", corner, names)

    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    with ThreadPoolExecutor(max_workers=min(jobs, len(corners))) as pool:
        outcome.simulated = dict(zip(corners, pool.map(simulate, corners)))
    outcome.predicted = figures.predicted(folder / "sizes.toml", corners)
    return outcome
