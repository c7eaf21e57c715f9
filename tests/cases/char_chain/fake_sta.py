"""Stands in for OpenSTA in tests/test_char_chain.py: prints a clean log and copies the report it is given,
if there is one, to report.txt."""

import shutil
import sys
from pathlib import Path

print("chain: liberty read")
print(" time 1ps\n capacitance 1fF")
report = Path(sys.argv[1])
if report.is_file():
    shutil.copy(report, "report.txt")
print("chain: done")
