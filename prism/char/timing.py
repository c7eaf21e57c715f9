"""Delay, slew and input capacitance of the built cells from the Liberty, beside the kit cells'."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from prism import cells as cell_table, repository
from prism.char import reader

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
LIBRARY = ROOT / "lib" / "prism_rails__{corner}.lib"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
REPORT = ROOT / "doc" / "results" / "timing.rst"
SLEW_NS = 0.05
LOAD_FF = cell_table.TYPICAL_LOAD_FF
LEFT_OUT = "the Liberty holds no clock to Q, setup or hold yet"


class TimingError(Exception):
    pass


def interpolate(table, slew_ns, load_pf):
    """Bilinear in the table's own indices, as STA reads a table; a point outside them is an error."""
    slews, loads = np.asarray(table.index_1, float), np.asarray(table.index_2, float)
    if not (slews[0] <= slew_ns <= slews[-1] and loads[0] <= load_pf <= loads[-1]):
        raise TimingError(f"{table.path}:{table.line}: {slew_ns} ns, {load_pf} pF lies outside the table")
    row = min(max(np.searchsorted(slews, slew_ns) - 1, 0), len(slews) - 2)
    column = min(max(np.searchsorted(loads, load_pf) - 1, 0), len(loads) - 2)
    x = (slew_ns - slews[row]) / (slews[row + 1] - slews[row])
    y = (load_pf - loads[column]) / (loads[column + 1] - loads[column])
    values = np.asarray(table.values, float)
    low = values[row, column] * (1 - y) + values[row, column + 1] * y
    high = values[row + 1, column] * (1 - y) + values[row + 1, column + 1] * y
    return float(low * (1 - x) + high * x)


@dataclass
class Edge:
    output: str
    edge: str
    delay_ps: float
    slew_ps: float
    related: str
    when: str = ""

    @property
    def source(self):
        """The related pin, with the side state of the arc where its group has one."""
        return f"{self.related} when {self.when}" if self.when else self.related


def arc_edges(library, name, outputs, slew_ns=SLEW_NS, load_ff=LOAD_FF, pick=max):
    """The arc into each edge of each output that pick (max: the slowest, min: the fastest) takes by its
    delay, in ps."""
    cell = reader.cell(library, name)
    time_ps = float(reader.time_unit_ns(library)) * 1000
    load = load_ff / float(reader.load_unit_ff(library))
    found = []
    for output in outputs:
        timings = reader.timings(reader.pin(cell, output))
        for edge, delay_name, slew_name in (("rise", "cell_rise", "rise_transition"),
                                            ("fall", "cell_fall", "fall_transition")):
            candidates = [(interpolate(timing.tables[delay_name], slew_ns, load) * time_ps,
                           interpolate(timing.tables[slew_name], slew_ns, load) * time_ps, timing.related_pin,
                           timing.when)
                          for timing in timings if delay_name in timing.tables]
            if not candidates:
                raise TimingError(f"{name}: no arc into the {edge} of {output}")
            found.append(Edge(output, edge, *pick(candidates)))
    return found


def slowest_edges(library, name, outputs, slew_ns=SLEW_NS, load_ff=LOAD_FF):
    """The slowest arc into each edge of each output, in ps."""
    return arc_edges(library, name, outputs, slew_ns, load_ff, max)


def kit_library(corner):
    root = os.environ.get("PDK_ROOT")
    path = KIT_LIBRARY.format(corner=corner)
    if not root or not Path(root, path).is_file():
        raise TimingError(f"no kit Liberty at $PDK_ROOT/{path}")
    return Path(root, path)


def commit():
    try:
        return repository.commit()
    except repository.RepositoryError as error:
        raise TimingError(str(error)) from None


def reported():
    """(built cells without a clock, names of the clocked ones)."""
    return cell_table.without_clock(cell_table.built())


def edge_rows(library, kit):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Output edge", "     - Slowest delay (ps)", "     - Slew (ps)", "     - From",
             "     - Fastest delay (ps)", "     - From"]
    for cell in reported()[0]:
        kit_cell = reader.cell(kit, cell.kit_name)
        kit_outputs = tuple(pin.name for pin in kit_cell.children("pin") if pin.simple.get("direction") == "output")
        for name, source, outputs in ((cell.name, library, cell.outputs), (cell.kit_name, kit, kit_outputs)):
            slowest = arc_edges(source, name, outputs, load_ff=cell.typical_load_ff, pick=max)
            fastest = arc_edges(source, name, outputs, load_ff=cell.typical_load_ff, pick=min)
            for edge, fast in zip(slowest, fastest):
                lines += [f"   * - {name}", f"     - {edge.output} {edge.edge}", f"     - {edge.delay_ps:.0f}",
                          f"     - {edge.slew_ps:.0f}", f"     - {edge.source}", f"     - {fast.delay_ps:.0f}",
                          f"     - {fast.source}"]
    return lines


def capacitance_rows(library, kit):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Pin", "     - Rise (fF)",
             "     - Fall (fF)"]
    for cell in reported()[0]:
        for name, source in ((cell.name, library), (cell.kit_name, kit)):
            group = reader.cell(source, name)
            scale = float(reader.load_unit_ff(source))
            for pin in group.children("pin"):
                if pin.simple.get("direction") != "input":
                    continue
                try:
                    rise, fall = (float(pin.simple[key]) * scale for key in ("rise_capacitance", "fall_capacitance"))
                except (KeyError, ValueError):
                    raise TimingError(f"{pin.where()}: pin {pin.name} of {name} has no rise and fall capacitance") from None
                lines += [f"   * - {name}", f"     - {pin.name}", f"     - {rise:.2f}", f"     - {fall:.2f}"]
    return lines


def report(library_pattern=str(LIBRARY), corners=CORNERS, kit_pattern=None):
    lines = [f".. Generated by prism/char/timing.py (make timing) at commit {commit()}. Do not edit.",
             "", "Gate timing from the Liberty", "============================", "",
             f"The slowest and the fastest arc into each output edge at an input slew of {SLEW_NS:g} ns and "
             f"{LOAD_FF:g} fF per output rail and unit of drive (10 fF for prism_s2d_2 and buf_2), read from the "
             "committed Liberty files and from the kit's at the same corner, each with its related pin and, where "
             "its timing group has one, its side state. Kit tables are "
             "interpolated between their points. An arc from a falling rail starts from the overlap (both rails "
             "of the pair high), so the slowest arc into a rise is normally the one from the rising rail."]
    left_out = cell_table.left_out(reported()[1], LEFT_OUT)
    if left_out:
        lines += ["", left_out]
    for corner in corners:
        library = reader.read(library_pattern.format(corner=corner))
        kit = reader.read(kit_pattern.format(corner=corner) if kit_pattern else kit_library(corner))
        title = f"Corner {corner}"
        lines += ["", title, "-" * len(title), "", *edge_rows(library, kit), "", "Input capacitance:", "",
                  *capacitance_rows(library, kit)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", default=str(LIBRARY), help="Liberty path with {corner}")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        text = report(arguments.lib)
    except (reader.LibertyError, TimingError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
