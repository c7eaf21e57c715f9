"""Stands in for ngspice in tests/test_char_chain.py: prints the file it is given, if there is one. Given a
folder, it prints the file there named after the corner at the end of run.sp's title line (CORNER.txt)."""

import sys
from pathlib import Path

printed = Path(sys.argv[1])
if printed.is_dir():
    title = Path("run.sp").read_text().split("\n", 1)[0]
    printed = printed / f"{title.split()[-1]}.txt"
if printed.is_file():
    sys.stdout.write(printed.read_text())
