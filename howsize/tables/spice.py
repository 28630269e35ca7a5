"""ngspice runs on the kit's models"""

import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from howsize import KIT


class KitError(Exception):
    pass


class SpiceError(Exception):
    pass


def kit_root(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / kit
    if kit != KIT or not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise KitError(f"kit {kit} is not installed under PDK_ROOT ({root.parent}); howsize supports {KIT}")
    return root


def kit_version(kit=KIT):
    """The kit's changelog release and a digest of the MOS model files"""
    root = kit_root(kit)
    release = None
    for line in (root / "CHANGELOG.md").read_text().splitlines():
        if line.startswith("## ["):
            release = line[3:].strip()
            break
    if release is None:
        raise KitError(f"{root / 'CHANGELOG.md'} names no release")

    # The kit carries no version number, so the model files themselves are hashed.
    digest = hashlib.sha256()
    models = root / "libs.tech" / "ngspice"
    for path in sorted(models.glob("models/*moslv*.lib")) + [models / "models" / "cornerMOSlv.lib",
                                                            models / "osdi" / "psp103.osdi"]:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return f"{kit} {release}, MOS models sha256 {digest.hexdigest()[:16]}"


def run(folder, deck, kit=KIT, name="deck.cir", seed=None):
    """Run one deck in its own folder with one ngspice thread and return its output"""
    root = kit_root(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Copy the kit's .spiceinit beside the deck. ngspice starts two OpenMP threads
    # unless told otherwise, and OMP_NUM_THREADS does not override that.
    init = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    init += "\nset num_threads=1\n"
    if seed is not None:
        init += f"\nset rndseed={int(seed)}\n"
    (folder / ".spiceinit").write_text(init)
    (folder / name).write_text(deck)

    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1", HOME=os.environ.get("HOME", str(folder)))
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0 or "error" in _errors(output):
        raise SpiceError(f"ngspice failed in {folder}: {_last_lines(output)}")
    return output


def _errors(output):
    lines = [line.lower() for line in output.splitlines()]
    return " ".join(line for line in lines if line.startswith(("error", "fatal")) or "simulation(s) aborted" in line)


def _last_lines(output, count=6):
    return " | ".join(output.strip().splitlines()[-count:])


def read_raw(path):
    """Read an ngspice binary raw file into {vector name: array}, one dict per plot"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        marker = data.find(b"Binary:\n", offset)
        if marker < 0:
            raise SpiceError(f"{path}: no binary section after byte {offset}")
        header = data[offset:marker].decode("ascii", "replace").splitlines()
        names, points = _parse_header(path, header)
        start = marker + len(b"Binary:\n")
        size = len(names) * points * 8
        if start + size > len(data):
            raise SpiceError(f"{path} is truncated")
        values = np.frombuffer(data, dtype="<f8", count=len(names) * points, offset=start)
        values = values.reshape(points, len(names))
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        offset = start + size
    if not plots:
        raise SpiceError(f"{path} holds no plot")
    return plots


def _parse_header(path, header):
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            names.append(parts[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise SpiceError(f"{path}: complex plots are not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header without variable or point count")
    if count != len(names):
        raise SpiceError(f"{path}: header lists {len(names)} of {count} variables")
    return names, points
