"""Stands in for ngspice: prints the log given as the first argument and ignores the rest."""
import sys
from pathlib import Path

sys.stdout.write(Path(sys.argv[1]).read_text())
