"""Cell layout entry for klayout -zz -r"""

import importlib
import inspect
import os
import sys

# klayout passes -rd values as globals
sys.path.insert(0, root)  # noqa: F821

from howsize.layout.array import ArrayError  # noqa: E402
from howsize.layout.blocks import BlockError  # noqa: E402
from howsize.layout.channels import ChannelError  # noqa: E402
from howsize.layout.draw import KitError  # noqa: E402
from howsize.netlist.patterns import PatternError  # noqa: E402
from howsize.layout.units import UnitError  # noqa: E402
from howsize.netlist.sizes import SizesError, load, load_devices  # noqa: E402


def main(name, sizes_path, out_path, kit):
    arrays = load(sizes_path)
    module = importlib.import_module(f"howsize.layout.{name}")

    # a cell drawn from every OTA device takes them from the same sizes file
    extra = {}
    if "devices" in inspect.signature(module.draw).parameters:
        extra["devices"] = load_devices(sizes_path)
    layout, _, placed = module.draw(arrays, kit, **extra)
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)
    units = sum(item.letter != "D" for item in placed)
    dummies = len(placed) - units
    print(f"{name}: {units} units and {dummies} dummies in {out_path}")


try:
    main(cell, sizes, out, globals().get("kit", "ihp-sg13g2"))  # noqa: F821
except (SizesError, KitError, PatternError, UnitError, ArrayError, BlockError, ChannelError,
        ModuleNotFoundError) as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
