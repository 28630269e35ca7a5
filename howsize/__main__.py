"""python -m howsize"""

import sys

from howsize.cli import main

sys.exit(main())
