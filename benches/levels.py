#!/usr/bin/env python3
"""Static output levels, supply current and contention level of the dual-rail gates."""

import argparse
import concurrent.futures
import itertools
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from prism import cells as cell_table  # noqa: E402
from prism import spice  # noqa: E402
from prism.checks import contention  # noqa: E402

MODELS = spice.MODELS
BUILD = ROOT / "build" / "levels"
LOW_INPUT = 0.25
LEFT_OUT = "the bench holds static input vectors and drives no clock"


class LevelsError(Exception):
    pass


CORNERS = (spice.TT, spice.SKEWED)


# cell logic

def gate(name):
    try:
        return cell_table.dual_rail_gate(name)
    except cell_table.CellError as error:
        raise LevelsError(error.args[0]) from None


def is_gate(name):
    try:
        return bool(gate(name))
    except LevelsError:
        return False


input_pairs = cell_table.input_pairs
output_pair = cell_table.output_pair
vectors = cell_table.vectors


def logic(cell):
    try:
        return cell_table.logic(cell)
    except cell_table.CellError as error:
        raise LevelsError(error.args[0]) from None


def default_cells():
    """(every built dual-rail gate, names of the built clocked cells left out)."""
    cells, clocked = cell_table.without_clock(cell_table.built())
    return [cell.name for cell in cells if is_gate(cell.name)], clocked


def label(vector):
    return " ".join(f"{name}={value}" for name, value in vector.items())


def stack_depth(cell):
    """The deepest stack of a minimised network that some legal vector conducts through.

    A vector conducts through the shortest product that covers it, that is the fewest of its
    inputs that fix the output on their own.
    """
    function, every = logic(cell), vectors(cell)
    deepest = 0
    for vector in every:
        output = function(vector)
        for size in range(len(vector) + 1):
            if any(all(function(other) == output for other in every if all(other[name] == vector[name] for name in fixed))
                   for fixed in itertools.combinations(vector, size)):
                break
        deepest = max(deepest, size)
    return deepest


# netlist

def find_netlist(name, given=None):
    if given is not None:
        path = Path(given)
        if not path.is_file():
            raise LevelsError(f"no netlist {path}")
        return path
    for path in (ROOT / "build" / "extracted" / f"{name}.spice", ROOT / "cells" / name / f"{name}.cdl"):
        if path.is_file():
            return path
    raise LevelsError(f"no netlist of {name}: neither build/extracted/{name}.spice nor cells/{name}/{name}.cdl exists")


def check_netlist(path, cell):
    try:
        spice.check_ports(path, cell)
    except spice.SpiceError as error:
        raise LevelsError(str(error)) from None


# deck

def levels(cell, vector, vdd):
    """{input pin: volts} for a vector."""
    found = {}
    for true, complement in input_pairs(cell):
        high, low = (true, complement) if vector[true] else (complement, true)
        found |= {high: vdd, low: LOW_INPUT}
    return found


def deck(cell, netlist, corner, every, pdk_root):
    true, complement = output_pair(cell)
    start = levels(cell, every[0], "{vdd}")
    lines = [
        f"* {cell.name} static levels at {corner.name}",
        f'.lib "{pdk_root}/{MODELS}" {corner.section}',
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{netlist}"',
        "",
    ]
    lines += [f"v_{pin.lower()} {pin.lower()} 0 {'{vdd}' if pin in ('VPWR', 'VPB') else 0}" for pin in cell_table.SUPPLIES]
    lines += [f"v_{pin.lower()} {pin.lower()} 0 {start[pin]}" for pin in cell.inputs]
    lines += [f"xdut {' '.join(pin.lower() for pin in cell.ports)} {cell.name}", ".control"]
    for index, vector in enumerate(every):
        lines.append(f"* {label(vector)}")
        lines += [f"alter v_{pin.lower()} dc = {volts:g}" for pin, volts in levels(cell, vector, corner.vdd).items()]
        lines += [
            "op",
            f"let v{index}_{true.lower()} = v({true.lower()})",
            f"let v{index}_{complement.lower()} = v({complement.lower()})",
            f"let v{index}_supply = -i(v_vpwr)",
            f"print v{index}_{true.lower()} v{index}_{complement.lower()} v{index}_supply",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


# results

def figures(text):
    return spice.figures(text)


def check_log(text, corner):
    try:
        spice.check_log(text, corner.temp, f"ngspice at {corner.name}")
    except spice.SpiceError as error:
        raise LevelsError(str(error)) from None


def summarize(cell, every, found):
    """The worst levels and the largest supply current over the vectors."""
    if not found:
        raise LevelsError("ngspice printed no measurement")
    function, (true, complement) = logic(cell), output_pair(cell)

    def figure(name):
        if name not in found:
            raise LevelsError(f"ngspice printed no {name}")
        if isinstance(found[name], str):
            raise LevelsError(f"ngspice printed {name} = {found[name]}, which is no number")
        return found[name]

    rows = []
    for index, vector in enumerate(every):
        high, low = (true, complement) if function(vector) else (complement, true)
        rows.append({
            "vector": label(vector),
            "high_rail": high,
            "high_v": figure(f"v{index}_{high.lower()}"),
            "low_v": figure(f"v{index}_{low.lower()}"),
            "supply_a": figure(f"v{index}_supply"),
        })
    low = max(rows, key=lambda row: row["low_v"])
    high = min(rows, key=lambda row: row["high_v"])
    current = max(rows, key=lambda row: row["supply_a"])
    return {
        "low_max_v": low["low_v"],
        "low_vector": low["vector"],
        "high_min_v": high["high_v"],
        "high_vector": high["vector"],
        "supply_max_a": current["supply_a"],
        "supply_vector": current["vector"],
        "vectors": rows,
    }


# runs

def contention_levels(corner, depth, folder, ngspice=("ngspice",)):
    """Contention level of every stack of the sizing rule at the corner, and that of the cell's own depth."""
    if depth not in cell_table.STACK:
        raise LevelsError(f"the sizing rule has no stack {depth} deep")
    points = [contention.Point(corner.section, corner.vdd, corner.temp, cell_table.PULLUP, device, stack,
                               cell_table.PULLUP_SERIES)
              for stack, device in sorted(cell_table.STACK.items())]
    try:
        volts = contention.levels(points, folder, ngspice)
    except contention.ContentionError as error:
        raise LevelsError(str(error)) from None
    by_depth = {str(point.depth): value for point, value in zip(points, volts)}
    return {"contention_v": by_depth[str(depth)], "contention_by_depth_v": by_depth}


def run_corner(cell, netlist, corner, folder, ngspice=("ngspice",)):
    try:
        pdk_root = spice.models().parents[3]
    except spice.SpiceError as error:
        raise LevelsError(str(error)) from None
    every = vectors(cell)
    run_deck = deck(cell, Path(netlist).resolve(), corner, every, pdk_root)
    try:
        text = spice.run(run_deck, folder, corner.temp, ngspice, f"ngspice at {corner.name}")
        result = summarize(cell, every, figures(text))
        result |= contention_levels(corner, stack_depth(cell), Path(folder) / "contention", ngspice)
    except (spice.SpiceError, LevelsError) as error:
        raise LevelsError(f"{cell.name} at {corner.name}: {error}") from None
    return {"section": corner.section, "vdd": corner.vdd, "temp": corner.temp} | result


def measure(names, netlist=None, corners=CORNERS, out=BUILD, ngspice=("ngspice",)):
    """{cell: {netlist, corners: {corner: figures}}}, one ngspice process per cell and corner."""
    if netlist is not None and len(names) != 1:
        raise LevelsError("a netlist can be given for one cell only")
    if not names:
        raise LevelsError("no cell to measure")
    cells = [gate(name) for name in names]
    paths = {cell.name: find_netlist(cell.name, netlist) for cell in cells}
    for cell in cells:
        (out / f"{cell.name}.json").unlink(missing_ok=True)
        check_netlist(paths[cell.name], cell)
    jobs = [(cell, corner) for cell in cells for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        futures = {job: pool.submit(run_corner, job[0], paths[job[0].name], job[1], out / job[0].name / job[1].name,
                                    ngspice) for job in jobs}
    errors = [str(future.exception()) for future in futures.values() if future.exception()]
    if errors:
        raise LevelsError("\n".join(errors))
    results = {}
    for cell in cells:
        results[cell.name] = {
            "netlist": shown(paths[cell.name]),
            "stack_depth": stack_depth(cell),
            "corners": {corner.name: futures[(cell, corner)].result() for corner in corners},
        }
        (out / f"{cell.name}.json").write_text(json.dumps({"cell": cell.name} | results[cell.name], indent=2) + "\n")
    return results


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def table(name, result):
    lines = [f"{name}  ({result['netlist']}, stack {result['stack_depth']} deep)",
             f"{'corner':14} {'low max V':>10} {'high min V':>11} {'supply max A':>13}  {'at vector':10} {'contention V':>12}"]
    for corner, row in result["corners"].items():
        lines.append(f"{corner:14} {row['low_max_v']:10.3e} {row['high_min_v']:11.4f} {row['supply_max_a']:13.3e}  "
                     f"{row['supply_vector']:10} {row['contention_v']:12.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells of the cell table (default: every built dual-rail gate)")
    parser.add_argument("--netlist", help="netlist of the one cell (default: build/extracted/CELL.spice, else its CDL)")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in CORNERS],
                        help="one corner (default: all)")
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for runs and CELL.json")
    arguments = parser.parse_args(argv)
    names, left_out = (arguments.cells, []) if arguments.cells else default_cells()
    corners = [corner for corner in CORNERS if not arguments.corner or corner.name in arguments.corner]
    try:
        results = measure(names, arguments.netlist, corners, arguments.out)
    except LevelsError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    for name, result in results.items():
        print(table(name, result) + "\n")
    if left_out:
        print(cell_table.left_out(left_out, LEFT_OUT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
