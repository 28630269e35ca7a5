#!/usr/bin/env python3
"""Stand-in for signoff sim in tests: copies a values file into the run folder"""

import os
import shutil
import sys
from pathlib import Path

words = sys.argv[1:]
out = Path(words[words.index("--out") + 1])
shutil.rmtree(out, ignore_errors=True)
(out / "spec").mkdir(parents=True)
values = os.environ.get("CROSSINGS_VALUES")
if values:
    shutil.copy(values, out / "spec" / "values.csv")
print(f"fake signoff: {' '.join(words)}")
sys.exit(int(os.environ.get("CROSSINGS_STATUS", "0")))
