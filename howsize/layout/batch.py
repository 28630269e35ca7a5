"""klayout batch runs"""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from howsize import KIT


def run(script, values, capture=False):
    """Run a Python script under klayout -zz, with one -rd key=value for each item of values.

    KLAYOUT_PATH is the kit's klayout folder unless the environment names another.
    Returns the finished process; with capture, its output is kept as text.
    """
    environment = dict(os.environ)
    kit_folder = Path(environment.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.tech" / "klayout"
    environment.setdefault("KLAYOUT_PATH", str(kit_folder))
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]

    # Give every run a temporary folder of its own, because the kit's PCell library writes each
    # preprocessed module there under a fixed name and deletes it after loading, so runs that
    # share a folder delete each other's files.
    folder = tempfile.mkdtemp(prefix="howsize-klayout-")
    try:
        return subprocess.run(command, env=dict(environment, TMPDIR=folder), stdin=subprocess.DEVNULL,
                              capture_output=capture, text=True)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
