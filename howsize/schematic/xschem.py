"""xschem batch runs"""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from howsize import KIT
from howsize.tables.spice import KitError, kit_root

# messages by which xschem reports a broken run while still exiting with status 0
BROKEN_RUN = ("Symbol not found", "SKIP RECORD", "Tcl_AppInit() error", "unable to open file", "IS MISSING")


class SchematicError(Exception):
    pass


def binary():
    path = shutil.which("xschem")
    if path is None:
        raise SchematicError("xschem is not on PATH")
    return Path(path)


def share_folder():
    """xschem's own library and scripts, beside the binary unless XSCHEM_SHAREDIR names them"""
    folder = os.environ.get("XSCHEM_SHAREDIR")
    folder = Path(folder) if folder else binary().resolve().parent.parent / "share" / "xschem"
    if not (folder / "xschem_library" / "devices").is_dir():
        raise SchematicError(f"xschem's device library is not in {folder}")
    return folder


def device_symbol(name):
    path = share_folder() / "xschem_library" / "devices" / f"{name}.sym"
    if not path.is_file():
        raise SchematicError(f"xschem has no device symbol {name} ({path})")
    return path


def kit_folder():
    try:
        return kit_root(KIT) / "libs.tech" / "xschem"
    except KitError as error:
        raise SchematicError(str(error)) from None


def kit_symbol(reference):
    path = kit_folder() / reference
    if not path.is_file():
        raise SchematicError(f"the kit has no symbol {reference} ({path})")
    return path


def prepare_home():
    """A HOME that holds xschem's .xschem folder, made before any xschem run starts.

    xschem creates the folder itself when it is missing, but of two runs that start together
    on a fresh HOME the one that loses the race exits with "Tcl_AppInit(): failure creating".
    A HOME that is unset, missing or read-only is replaced by a temporary one.
    Returns the folder and whether it is a temporary one to remove after the runs.
    """
    home = os.environ.get("HOME")
    if home and os.path.isdir(home) and os.access(home, os.W_OK):
        try:
            (Path(home) / ".xschem").mkdir(mode=0o700, exist_ok=True)
            return home, False
        except OSError:
            pass
    home = tempfile.mkdtemp(prefix="howsize-xschem-home-")
    (Path(home) / ".xschem").mkdir(mode=0o700)
    return home, True


def command(schematic, out_folder, name, as_subcircuit=True):
    """The xschem command line that netlists one schematic"""
    settings = "set undo_type memory"
    settings += "; set top_is_subckt 1" if as_subcircuit else "; set top_is_subckt 0"
    return [str(binary()), "--rcfile", str(kit_folder() / "xschemrc"), "-n", "-s", "-q", "-x", "-r",
            "--tcl", settings, "-o", str(out_folder), "-N", name, str(schematic)]


def netlist(schematic_path, out_folder, name, as_subcircuit=True, libraries=()):
    """Netlist a schematic with xschem in batch and return the SPICE file's path.

    With as_subcircuit the top level becomes a .subckt named after the schematic,
    with the port order of its symbol; otherwise it is a plain deck ending in .end.
    Symbols are looked up in the schematic's own folder and in libraries, through
    the XSCHEM_USER_LIBRARY_PATH that the kit's xschemrc reads.
    """
    schematic = Path(schematic_path).resolve()
    if not schematic.is_file():
        raise SchematicError(f"{schematic_path}: no such schematic")
    out_folder = Path(out_folder).resolve()
    out_folder.mkdir(parents=True, exist_ok=True)
    if not Path(name).suffix:
        name = f"{name}.spice"
    output = out_folder / name

    # remove the last run's netlist so that a stale file never passes
    output.unlink(missing_ok=True)

    result = _run(command(schematic, out_folder, name, as_subcircuit), schematic, out_folder, libraries,
                  "netlisting")
    messages = result.stdout + result.stderr

    # check the run and its netlist
    if result.returncode != 0:
        raise SchematicError(f"xschem exited with status {result.returncode} on {schematic}: {_tail(messages)}")
    if not output.is_file():
        raise SchematicError(f"xschem wrote no netlist {output} for {schematic}: {_tail(messages)}")
    text = output.read_text()
    broken = [marker for marker in BROKEN_RUN if marker in messages or marker in text]
    if broken:
        raise SchematicError(f"xschem reported '{broken[0]}' on {schematic}: {_tail(messages)}")
    if not any(line.strip() and line.strip()[0] not in "*." for line in text.splitlines()):
        raise SchematicError(f"xschem wrote a netlist without a single instance for {schematic}")
    return output


def _run(arguments, schematic, out_folder, libraries, action):
    """Run xschem in batch on one schematic, its symbols looked up beside it and in libraries"""
    # The kit's xschemrc reads PWD, PDK_ROOT, PDK and the user library path from the environment.
    folders = [str(schematic.parent)] + [str(Path(folder).resolve()) for folder in libraries]
    if os.environ.get("XSCHEM_USER_LIBRARY_PATH"):
        folders.append(os.environ["XSCHEM_USER_LIBRARY_PATH"])
    home, temporary = prepare_home()
    environment = dict(os.environ, HOME=home, PWD=str(out_folder), PDK=KIT,
                       PDK_ROOT=str(kit_folder().parent.parent.parent),
                       XSCHEM_USER_LIBRARY_PATH=":".join(folders))
    try:
        return subprocess.run(arguments, cwd=out_folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem did not finish {action} {schematic} within 300 s") from None
    except OSError as error:
        raise SchematicError(f"xschem could not start: {error}") from None
    finally:
        if temporary:
            shutil.rmtree(home, ignore_errors=True)


def export_svg(schematic_path, svg_path, libraries=()):
    """Draw a schematic into an SVG file with xschem in batch and return the file's path"""
    schematic = Path(schematic_path).resolve()
    if not schematic.is_file():
        raise SchematicError(f"{schematic_path}: no such schematic")
    output = Path(svg_path).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)

    # the light colour scheme, for a page with a white background
    arguments = [str(binary()), "--rcfile", str(kit_folder() / "xschemrc"), "-q", "-x", "-r",
                 "--tcl", "set undo_type memory; set dark_colorscheme 0",
                 "--svg", "--plotfile", str(output), str(schematic)]
    result = _run(arguments, schematic, output.parent, libraries, "drawing")
    messages = result.stdout + result.stderr
    if result.returncode != 0:
        raise SchematicError(f"xschem exited with status {result.returncode} on {schematic}: {_tail(messages)}")
    broken = [marker for marker in BROKEN_RUN if marker in messages]
    if broken:
        raise SchematicError(f"xschem reported '{broken[0]}' on {schematic}: {_tail(messages)}")
    if not output.is_file() or "<svg" not in output.read_text()[:2000]:
        raise SchematicError(f"xschem wrote no SVG picture {output} of {schematic}: {_tail(messages)}")
    return output


def _tail(messages, count=8):
    lines = [line for line in messages.strip().splitlines()
             if not line.startswith(("Using run time", "Sourcing ", "MODELS_", "Created "))]
    return " | ".join(lines[-count:]) or "no message"
