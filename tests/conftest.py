"""Test path setup."""

import os
import sys

TESTS = os.path.dirname(os.path.abspath(__file__))

# make the model package and the case generators importable from any directory
for directory in (os.path.dirname(TESTS), os.path.join(TESTS, "cases")):
    if directory not in sys.path:
        sys.path.insert(0, directory)

# cocotb and Icarus test modules run inside the simulator, through benches/logic.py and benches/reset.py
collect_ignore_glob = ["logic/*", "reset/*"]
