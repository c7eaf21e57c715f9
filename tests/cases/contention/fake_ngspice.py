"""Stands in for ngspice in tests/test_contention.py and tests/test_completion.py, from a folder of prepared outputs.

A deck of contention levels gets FOLDER/levels.txt printed. Any other deck gets FOLDER/CELL/printed.txt printed,
if there is one, and FOLDER/CELL/sample_*.txt copied into the run folder as its wrdata files.
"""

import shutil
import sys
from pathlib import Path

source = Path(sys.argv[1])
title = Path("run.sp").read_text().split("\n")[0]
if "contention levels" in title:
    sys.stdout.write((source / "levels.txt").read_text())
else:
    cell = source / title.split()[1]
    if (cell / "printed.txt").is_file():
        sys.stdout.write((cell / "printed.txt").read_text())
    for wave in sorted(cell.glob("sample_*.txt")):
        shutil.copy(wave, wave.name)
