"""Temporary folder of one klayout run, for the parallel run tests"""

import os
import sys
import tempfile

import pya

folder = tempfile.gettempdir()
print(f"temporary folder = {folder}")
print(f"TMPDIR = {os.environ.get('TMPDIR')}")
print(f"folder exists = {os.path.isdir(folder)}")
print(f"SG13_dev loaded = {pya.Library.library_by_name('SG13_dev') is not None}")

# klayout passes -rd values as globals
if globals().get("fail") == "1":
    sys.exit(1)
