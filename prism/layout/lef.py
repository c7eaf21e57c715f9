"""Writes each cell's LEF abstract from its GDS with Magic."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from prism import cells

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).with_name("lef.tcl")
SUPPLY_USE = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


def port_table(cell):
    rows = []
    for name in cell.ports:
        if name in SUPPLY_USE:
            rows.append((name, "inout", SUPPLY_USE[name]))
        elif name == cell.clock:
            rows.append((name, "input", "clock"))
        elif name in cell.inputs:
            rows.append((name, "input", "signal"))
        else:
            rows.append((name, "output", "signal"))
    return rows


def write(name, gds_dir, out_dir):
    cell = cells.get(name)
    gds = Path(gds_dir) / f"{name}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{name}: no GDS at {gds}")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{name}.lef"
    if target.exists():
        target.unlink()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    env = dict(os.environ, CELL=name, GDS=str(gds.resolve()), OUT=str(target.resolve()),
               CDL=str(ROOT / "cells" / name / f"{name}.cdl"),
               PORTS=" ".join(" ".join(row) for row in port_table(cell)))
    rc = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)],
                         cwd=out, env=env, capture_output=True, text=True, timeout=300)
    (out / f"{name}.magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.exists():
        raise RuntimeError(f"{name}: Magic wrote no LEF (see {out / (name + '.magic.log')})")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or [cell.name for cell in cells.built()]
    for name in names:
        try:
            print(f"{name}: {write(name, args.gds, args.out)}")
        except (KeyError, FileNotFoundError, RuntimeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
