"""Stands in for ngspice in tests/test_char_chain.py: prints the file it is given, if there is one."""

import sys
from pathlib import Path

printed = Path(sys.argv[1])
if printed.is_file():
    sys.stdout.write(printed.read_text())
