"""Builds the GDS of every drawn cell from its generator, cells/CELL/layout.py."""

import argparse
import importlib.util
import sys
from pathlib import Path

from prism import cells
from prism.layout import gds

ROOT = Path(__file__).resolve().parents[2]


def generator(name):
    path = ROOT / "cells" / name / "layout.py"
    if not path.exists():
        raise FileNotFoundError(f"{name}: no generator at cells/{name}/layout.py")
    spec = importlib.util.spec_from_file_location(f"prism_cells_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name, out_dir):
    cells.get(name)
    layout = generator(name).draw()
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    return gds.write(layout.design, out / f"{name}.gds", name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="default: every built cell of the cell table")
    args = parser.parse_args(argv)
    names = args.cells or [cell.name for cell in cells.built()]
    for name in names:
        try:
            path = build(name, args.out)
        except (KeyError, FileNotFoundError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
