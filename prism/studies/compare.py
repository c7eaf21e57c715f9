"""Every built cell with a dual-rail output beside its nearest kit cell, on extracted netlists and one bench."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from prism import cells as cell_table, repository
from prism.studies import gatebench

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "compare"
DOC = ROOT / "doc" / "results" / "compare.rst"
CONFIG = "signoff/prism.toml"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
COMMAND = "python -m prism.studies.compare"
PROCESSES = 3

# targets of the dual-rail gates, as the largest ratio to the kit cell; the converter has none
FO4_LIMIT = {"prism_dr_and2_1": 1.5, "prism_dr_xor2_1": 1.0, "prism_dr_maj3_1": 1.5}
ENERGY_LIMIT = 1.5
AREA_LIMIT = 1.0
LEFT_OUT = "the bench times a change of the inputs and drives no clock"


class CompareError(Exception):
    pass


@dataclass
class Row:
    figure: str
    prism: float
    kit: float
    limit: float = None
    against: str = "kit"

    @property
    def ratio(self):
        return self.prism / self.kit if self.kit else float("nan")

    @property
    def target(self):
        return "" if self.limit is None else f"at most {self.limit:.1f} x {self.against}"

    @property
    def met(self):
        if self.limit is None:
            return ""
        return "met" if self.ratio <= self.limit else "not met"


# cells

def dual_rail_output(cell):
    try:
        return bool(cell_table.check_dual_rail_output(cell))
    except cell_table.CellError:
        return False


def gate(cell):
    """A dual-rail gate, to which the targets apply: every pin in a rail pair."""
    try:
        return bool(cell_table.check_dual_rail(cell))
    except cell_table.CellError:
        return False


def gates(names=None):
    built = [cell for cell in cell_table.without_clock(cell_table.built())[0] if dual_rail_output(cell)]
    if not names:
        return built
    unknown = [name for name in names if name not in {cell.name for cell in built}]
    if unknown:
        raise CompareError(f"not a built cell with a dual-rail output: {' '.join(unknown)}")
    return [cell for cell in built if cell.name in names]


def left_out(names=None):
    """The built clocked cells that a run over every built cell leaves out."""
    return [] if names else cell_table.without_clock(cell_table.built())[1]


def kit(name):
    return gatebench.KIT_PREFIX + name


# extraction

def extract(names, out, run=subprocess.run):
    """build/compare/extracted/CELL.spice of every cell, through signoff extract."""
    target = out / "extracted"
    for name in names:
        (target / f"{name}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", CONFIG, *names, "--out", str(out / "extract"), "--to", str(target),
               "-j", str(PROCESSES)]
    try:
        done = run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CompareError("no signoff on the PATH") from None
    if done.returncode:
        raise CompareError(f"signoff extract exited with {done.returncode}:\n{(done.stdout + done.stderr).strip()}")
    missing = [name for name in names if not (target / f"{name}.spice").is_file()]
    if missing:
        raise CompareError(f"signoff extract wrote no netlist of {' '.join(missing)}")
    return {name: target / f"{name}.spice" for name in names}


# areas

def lef_area(path, macro):
    """Area in um2 from the SIZE of a MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no LEF {path}")
    inside = False
    for line in path.read_text(errors="replace").split("\n"):
        words = line.split()
        if words[:1] == ["MACRO"]:
            inside = len(words) > 1 and words[1] == macro
        elif inside and words[:1] == ["SIZE"]:
            if match := re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip()):
                try:
                    return float(match[1]) * float(match[2])
                except ValueError:
                    pass
            raise CompareError(f"{path}: can't read '{line.strip()}' of {macro}")
    raise CompareError(f"{path} has no SIZE of {macro}")


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    return Path(root, KIT_LEF)


# table

def rows(cell, prism, kit_figures, areas):
    if gate(cell):
        fo4, energy, area = FO4_LIMIT.get(cell.name), ENERGY_LIMIT, AREA_LIMIT
    else:
        fo4 = energy = area = None
    return [
        Row("FO4 delay, output rise (ps)", prism.fo4_rise_ps, kit_figures.fo4_rise_ps, fo4),
        Row("FO4 delay, output fall (ps)", prism.fo4_fall_ps, kit_figures.fo4_fall_ps, fo4),
        Row("delay at 5 fF, output rise (ps)", prism.load5_rise_ps, kit_figures.load5_rise_ps),
        Row("delay at 5 fF, output fall (ps)", prism.load5_fall_ps, kit_figures.load5_fall_ps),
        Row("energy per transition (fJ)", prism.energy_fj, kit_figures.energy_fj, energy),
        Row("energy, output rise (fJ)", prism.energy_rise_fj, kit_figures.energy_rise_fj),
        Row("energy, output fall (fJ)", prism.energy_fall_fj, kit_figures.energy_fall_fj),
        Row("leakage, mean (nW)", prism.leakage_nw, kit_figures.leakage_nw),
        Row("leakage, largest state (nW)", prism.leakage_max_nw, kit_figures.leakage_max_nw),
        Row("input capacitance, largest pin (fF)", max(prism.input_cap_ff.values()), max(kit_figures.input_cap_ff.values())),
        Row("area against the kit cell (um2)", areas["prism"], areas["kit"]),
        Row("area against the kit pair (um2)", areas["prism"], areas["pair"], area, "pair"),
    ]


def number(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 0.1:
        return f"{value:#.3g}"
    return f"{value:.2e}"


def table(header, lines):
    """An RST simple table."""
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(word).ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(word).ljust(width) for word, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def figure_table(found):
    return table(["figure", "prism", "kit", "ratio", "target", "met"],
                 [[row.figure, number(row.prism), number(row.kit), f"{row.ratio:.2f}", row.target or "none",
                   row.met or ""] for row in found])


def arc_table(prism, kit_figures):
    kit_arcs = {arc.label: arc for arc in kit_figures.arcs}
    lines = []
    for arc in prism.arcs:
        other = kit_arcs.get(arc.label)
        if other is None or other.output != arc.output:
            raise CompareError(f"the kit cell has no arc {arc.label!r} with its output {arc.output}")
        lines.append([arc.label, arc.output, number(arc.fo4_ps), number(other.fo4_ps), number(arc.load5_ps),
                      number(other.load5_ps), number(arc.energy_fj), number(other.energy_fj)])
    return table(["arc", "output", "FO4 prism", "FO4 kit", "5 fF prism", "5 fF kit", "energy prism", "energy kit"], lines)


def commit():
    try:
        return repository.commit()
    except repository.RepositoryError as error:
        raise CompareError(str(error)) from None


INTRODUCTION = """\
Each built dual-rail gate is measured beside its nearest kit cell on one bench
(``prism/studies/gatebench.py``), from the netlists that ``signoff extract`` writes,
at tt, {vdd:g} V and {temp:g} C. The inputs are ideal 50 ps ramps, and a dual-rail input
switches both of its rails at once. A dual-rail output has switched when its later rail
crosses VDD/2, and the direction of an arc is that of the true output. Every side state
that lets the output follow the switching input is an arc, and the tables give the
slowest arc of each direction.

The FO4 load is four copies of the same cell on each output rail, with their other
inputs at a value that lets them switch. Delay at 5 fF and energy use 5 fF on each output
rail of the prism gate and on the single output of the kit cell. Energy per transition is
the charge drawn from VPWR in a 2 ns window times VDD, less leakage, averaged over the
rising and falling transitions of every arc. A negative energy is charge that the input
edge couples back into VPWR through the gate overlap of the PMOS devices. Leakage is the
VPWR power over the legal input states. The input capacitance of a pin is the charge that
its rising rail draws from the source, divided by VDD, so it includes the Miller charge of
the switching output. The kit pair adds the kit cell of the complement output, which a
single-rail design would need to give both polarities. For prism_dr_maj3_1 that is
a222oi_1 with its three products wired as AB, AC and BC.

The converter prism_s2d_2 has a single input, so its FO4 load is four copies on each
output rail, and its kit pair is buf_2 and inv_2. It has no targets, because the targets
are those of the dual-rail gates.
"""


def document(results, corner, clocked=()):
    lines = [
        ".. Generated by prism/studies/compare.py (make compare); edit the generator, not this file.",
        "",
        "Comparison with the kit",
        "=======================",
        "",
        INTRODUCTION.format(vdd=corner.vdd, temp=corner.temp).rstrip(),
        "",
    ]
    if clocked:
        lines += [textwrap.fill(cell_table.left_out(list(clocked), LEFT_OUT), width=88), ""]
    lines.append(f"Made by ``{COMMAND}`` at commit {commit()}.")
    for cell, (prism, kit_figures, areas) in results.items():
        pair = f"{kit(cell.kit_cell)} and {kit(cell.kit_complement)}" if cell.kit_complement else kit(cell.kit_cell)
        lines += [
            "",
            cell.name,
            "-" * len(cell.name),
            "",
            textwrap.fill(f"Kit cell {kit(cell.kit_cell)}, kit pair {pair}. The slowest FO4 arcs are "
                          f"{prism.fo4_rise_arc} (rise) and {prism.fo4_fall_arc} (fall) for the prism gate, and "
                          f"{kit_figures.fo4_rise_arc} (rise) and {kit_figures.fo4_fall_arc} (fall) for the kit cell.",
                          width=88),
            "",
            figure_table(rows(cell, prism, kit_figures, areas)),
            "",
            "Delays in ps and energy in fJ, for each arc:",
            "",
            arc_table(prism, kit_figures),
        ]
    return "\n".join(lines) + "\n"


# runs

def measure_all(jobs, corner, ngspice=("ngspice",)):
    """{(cell, role): GateFigures}; jobs are (cell, role, netlist, subckt, folder), PROCESSES at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {(cell, role): pool.submit(gatebench.measure, netlist, name, folder, corner, ngspice)
                   for cell, role, netlist, name, folder in jobs}
    errors = [str(future.exception()) for future in futures.values() if future.exception()]
    if errors:
        raise CompareError("\n".join(errors))
    return {key: future.result() for key, future in futures.items()}


def compare(names=None, out=BUILD, doc=DOC, corner=gatebench.TT, ngspice=("ngspice",)):
    cells = gates(names)
    if not cells:
        raise CompareError("no built cell with a dual-rail output in prism/cells.py")
    missing = [cell.name for cell in cells if not cell.kit_complement]
    if missing:
        raise CompareError(f"no kit_complement in prism/cells.py for {' '.join(missing)}")

    netlists = extract([name for cell in cells for name in (cell.name, kit(cell.kit_cell))], out)
    jobs = [(cell, role, netlists[name], name, out / name)
            for cell in cells for role, name in (("prism", cell.name), ("kit", kit(cell.kit_cell)))]
    found = measure_all(jobs, corner, ngspice)

    lef = kit_lef()
    results = {}
    for cell in cells:
        areas = {
            "prism": lef_area(ROOT / "cells" / cell.name / f"{cell.name}.lef", cell.name),
            "kit": lef_area(lef, kit(cell.kit_cell)),
        }
        areas["pair"] = areas["kit"] + lef_area(lef, kit(cell.kit_complement))
        results[cell] = (found[(cell, "prism")], found[(cell, "kit")], areas)

    text = document(results, corner, left_out(names))
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)
    return results, text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="built dual-rail gates (default: all)")
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for extraction and runs")
    parser.add_argument("--doc", type=Path, default=DOC, help="the report written")
    arguments = parser.parse_args(argv)
    try:
        results, _ = compare(arguments.cells, arguments.out.resolve(), arguments.doc)
    except (CompareError, gatebench.BenchError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for cell, (prism, kit_figures, areas) in results.items():
        print(f"{cell.name} against {kit(cell.kit_cell)}")
        print(figure_table(rows(cell, prism, kit_figures, areas)))
        print()
    if left_out(arguments.cells):
        print(cell_table.left_out(left_out(arguments.cells), LEFT_OUT))
    print(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
