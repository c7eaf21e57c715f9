"""Every side state that a timing group's when allows, simulated again on the extracted netlist with the
characteriser's own stimulus and compared with the group's tables at the fastest and the slowest grid point,
at each Liberty corner.

A group's table holds one figure for all the side states its when allows, so each of them must come out
within the sign-off list's bar for Liberty against a second simulation: 5 % of the simulated figure or
2 ps, whichever is larger. The side states come from the when itself, not from the characteriser's
groups: a when of two terms gives two states, each simulated on its own.
"""

import argparse
import itertools
import json
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from prism import cells as cell_table
from prism.char import arcs, build, chain, measure, reader, verilog

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "prism.toml"
LIBERTIES = chain.LIBERTIES
BUILD = ROOT / "build" / "conditions"
REPORT = ROOT / "doc" / "results" / "conditions.rst"

# the sign-off list's bar: Liberty within 5 % or 2 ps of a second simulation
SHARE = 0.05
FLOOR_PS = 2.0
# (name, position in the slew index, position in the load index)
POINTS = (("fast", 0, 0), ("slow", -1, -1))
# table kind: (figure, output edge)
KINDS = {"cell_rise": ("delay", arcs.RISE), "rise_transition": ("slew", arcs.RISE),
         "cell_fall": ("delay", arcs.FALL), "fall_transition": ("slew", arcs.FALL)}


class ConditionError(Exception):
    pass


# side states of a when

def states(when, cell, related, where):
    """Each side state that the when allows, as ((true or single rail, 0 or 1), ...) of the cell's input
    signals other than the related rail's, in the cell table's order. A term that leaves a signal open
    allows both of its values; a term that sets both rails of a pair alike allows no legal state."""
    signals = [signal for signal in cell_table.input_signals(cell) if related not in pair_of(cell, signal)]
    if len(signals) == len(cell_table.input_signals(cell)):
        raise ConditionError(f"{where}: {related} is no input rail of {cell.name}")
    try:
        products = verilog.condition(when, cell.inputs, where) if when.strip() else [""]
    except verilog.VerilogError as error:
        raise ConditionError(str(error)) from None
    found = []
    for product in products:
        fixed = {}
        for literal in filter(None, product.split(" & ")):
            rail = literal.lstrip("!")
            fixed[rail] = 0 if literal.startswith("!") else 1
        if any(rail in pair_of(cell, related) for rail in fixed):
            raise ConditionError(f"{where}: the when {when!r} sets the related pair's own rails")
        for bits in itertools.product((0, 1), repeat=len(signals)):
            state = tuple(zip(signals, bits))
            rails = arcs.rail_levels(state, cell_table.input_pairs(cell))
            if all(rails[rail] == value for rail, value in fixed.items()) and state not in found:
                found.append(state)
    if not found:
        raise ConditionError(f"{where}: the when {when!r} allows no legal side state")
    return found


def pair_of(cell, rail):
    """Both rails of the pair that holds rail, or (rail,) for a single rail."""
    for true, complement in cell_table.input_pairs(cell):
        if rail in (true, complement):
            return (true, complement)
    return (rail,)


def event_of(cell, related, output, edge, sense, state, where):
    """The characteriser's event in which the related rail triggers this edge of the output from the side state."""
    found = [event for event in arcs.events(cell)
             if event.related == related and (output, edge) in event.edges and event.side == state
             and arcs.sense(event.direction, edge) == sense]
    if len(found) != 1:
        raise ConditionError(f"{where}: {cell.name} makes {len(found)} events in which {related} triggers the "
                             f"{edge} of {output} ({sense}) with side state {state_text(state)}, not one")
    return found[0]


# items

@dataclass
class Item:
    """One table entry against one side state's simulation."""
    cell: str
    corner: str
    output: str
    related: str
    sense: str
    when: str
    state: str
    figure: str          # delay or slew
    edge: str
    point: str           # fast or slow
    slew_ns: float
    load_ff: float
    table_ps: float
    simulated_ps: float = None

    @property
    def difference_ps(self):
        return self.table_ps - self.simulated_ps

    @property
    def allowed_ps(self):
        return max(SHARE * abs(self.simulated_ps), FLOOR_PS)

    @property
    def share(self):
        """The difference as a share of the simulated figure."""
        return self.difference_ps / abs(self.simulated_ps) if self.simulated_ps else float("inf")

    @property
    def passed(self):
        return abs(self.difference_ps) <= self.allowed_ps

    @property
    def label(self):
        return (f"{self.cell}/{self.corner}/{self.figure}/{self.related}-{self.output}@{self.state}/{self.edge}"
                f" at {self.point} ({self.slew_ns:g} ns, {self.load_ff:g} fF)")


def worst(items):
    """The item furthest past (or least inside) its allowance; on a tie the first."""
    if not items:
        raise ConditionError("no item to judge")
    return max(items, key=lambda item: abs(item.difference_ps) / item.allowed_ps)


def state_text(state):
    return " ".join(f"{signal}={value}" for signal, value in state) or "-"


def table_items(library, cell, corner, where):
    """[(event, Item without its simulation)] of every table of the cell, at each point and allowed side state."""
    time_ps = float(reader.time_unit_ns(library)) * 1000
    load_ff = float(reader.load_unit_ff(library))
    try:
        group = reader.cell(library, cell.name)
    except reader.LibertyError as error:
        raise ConditionError(str(error)) from None
    found = []
    for output in cell.outputs:
        try:
            timings = reader.timings(reader.pin(group, output))
        except reader.LibertyError as error:
            raise ConditionError(str(error)) from None
        if not timings:
            raise ConditionError(f"{where}: {cell.name} pin {output} has no timing group")
        for timing in timings:
            place = f"{timing.path}:{timing.line}"
            if len(timing.related_pins) != 1:
                raise ConditionError(f"{place}: a timing group of {output} relates to {timing.related_pin!r}, "
                                     "not to one rail")
            related = timing.related_pin
            kinds = [kind for kind in KINDS if kind in timing.tables]
            if not kinds:
                raise ConditionError(f"{place}: the timing group of {output} from {related} has no delay or slew table")
            for state in states(timing.when, cell, related, place):
                for kind in kinds:
                    figure, edge = KINDS[kind]
                    event = event_of(cell, related, output, edge, timing.timing_sense, state, place)
                    table = timing.tables[kind]
                    if len(table.indices) != 2:
                        raise ConditionError(f"{table.path}:{table.line}: {kind} is not a table of slew and load")
                    for name, slew_at, load_at in POINTS:
                        found.append((event, Item(
                            cell.name, corner.name, output, related, timing.timing_sense, timing.when,
                            state_text(state), figure, edge, name, float(table.index_1[slew_at]) * time_ps / 1000,
                            float(table.index_2[load_at]) * load_ff, float(table.values[slew_at][load_at]) * time_ps)))
    return found


# simulation

def simulate(cell, corner, netlist, folder, levels, pending, ngspice=("ngspice",)):
    """Fill in the items of one cell at one corner, one ngspice run for each table point."""
    points = {}
    for event, item in pending:
        points.setdefault((item.slew_ns, item.load_ff), {})[event.name] = event
    for index, ((slew_ns, load_ff), events) in enumerate(sorted(points.items())):
        grid = ((slew_ns,), (load_ff / cell.drive,))
        try:
            result = measure.characterise(cell, corner, netlist, Path(folder) / f"point{index + 1}", levels, ngspice,
                                          grid, events=list(events.values()))
        except measure.CharError as error:
            raise ConditionError(str(error)) from None
        figures = {item.point.event.name: item for item in result.points}
        for event, item in pending:
            if (item.slew_ns, item.load_ff) != (slew_ns, load_ff):
                continue
            measured = figures[event.name]
            if abs(measured.point.load_ff - load_ff) > 1e-6 * load_ff:
                raise ConditionError(f"{item.label}: the run's load is {measured.point.load_ff:g} fF")
            values = measured.delays if item.figure == "delay" else measured.slews
            item.simulated_ps = values[item.output] * 1e12
    return [item for _, item in pending]


def chosen_cells(names=()):
    """The named cells, or every built cell without a clock."""
    try:
        cells = [cell_table.get(name) for name in names] if names else cell_table.without_clock(cell_table.built())[0]
    except KeyError as error:
        raise ConditionError(error.args[0]) from None
    clocked = [cell.name for cell in cells if cell.clock]
    if clocked:
        raise ConditionError(f"{' '.join(clocked)}: the Liberty has no combinational arcs of a clocked cell")
    if not cells:
        raise ConditionError("the cell table has no built cell to check")
    return cells


def run_corner(corner, liberty, netlists, out, config, ngspice=("ngspice",), names=()):
    """Items of the named cells, or of every built cell without a clock, at one corner from its Liberty."""
    try:
        library = reader.read(liberty)
    except reader.LibertyError as error:
        raise ConditionError(str(error)) from None
    cells = chosen_cells(names)
    work = []
    for cell in cells:
        try:
            netlist, levels = build.netlist_and_levels(cell, corner, netlists, config)
        except build.BuildError as error:
            raise ConditionError(str(error)) from None
        pending = table_items(library, cell, corner, str(liberty))
        work.append((cell, netlist, levels, pending))
    with ThreadPoolExecutor(max_workers=max(1, min(build.cores(), len(work)))) as pool:
        futures = [pool.submit(simulate, cell, corner, netlist, Path(out) / corner.name / cell.name, levels, pending,
                               ngspice) for cell, netlist, levels, pending in work]
        return [item for future in futures for item in future.result()]


def check(liberties, netlists, out, config_path=CONFIG, ngspice=("ngspice",), names=()):
    """[(corner, Liberty, items)] at every corner of the specification."""
    try:
        config = build.read_config(config_path)
        pairs = chain.liberty_corners(liberties, build.corners(config))
    except (build.BuildError, chain.ChainError) as error:
        raise ConditionError(str(error)) from None
    found = []
    for corner, liberty in pairs:
        found.append((corner, liberty, run_corner(corner, liberty, netlists, out, config, ngspice, names)))
    return found


# report

def summary(found):
    """(cell, corner, items, misses, worst item) for each cell at each corner, in the order of the run."""
    rows = {}
    for _, _, items in found:
        for item in items:
            rows.setdefault((item.cell, item.corner), []).append(item)
    return [(cell, corner, len(items), sum(not item.passed for item in items), worst(items))
            for (cell, corner), items in rows.items()]


def rst(found, command, commit):
    title = "Liberty side states simulated again"
    lines = [".. Generated by prism/char/conditions.py (make conditions); do not edit.", "", title, "=" * len(title),
             "",
             f"Each side state that a timing group's ``when`` allows, read from the ``when`` itself and simulated on "
             f"the extracted netlist with the characteriser's stimulus, against the group's delay and slew tables at the fastest point (first slew, "
             f"first load) and the slowest (last slew, last load). The bar is {SHARE:.0%} of the simulated figure or "
             f"{FLOOR_PS:g} ps, whichever is larger. Run ``{command}`` at commit {commit}.", ""]
    for corner, liberty, _ in found:
        lines.append(f"- {corner.name} ({corner.vdd:g} V, {corner.temp:g} C): ``{chain.shown(liberty)}``")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Cell", "     - Corner", "     - Items", "     - Misses", "     - Worst item",
              "     - Table", "     - Simulated"]
    for cell, corner, count, misses, item in summary(found):
        lines += [f"   * - {cell}", f"     - {corner}", f"     - {count}", f"     - {misses}",
                  f"     - {item.figure} {item.related} to {item.output} {item.edge}, "
                  f"{item.state + ', ' if item.state != state_text(()) else ''}{item.point}",
                  f"     - {item.table_ps:.1f} ps", f"     - {item.simulated_ps:.1f} ps ({item.share:+.1%})"]
    missed = [item for _, _, items in found for item in items if not item.passed]
    lines += ["", f"{len(missed)} of {sum(len(items) for _, _, items in found)} items miss the bar."]
    if missed:
        lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Item", "     - Table", "     - Simulated"]
        for item in missed:
            lines += [f"   * - {item.label}", f"     - {item.table_ps:.1f} ps",
                      f"     - {item.simulated_ps:.1f} ps ({item.share:+.1%})"]
    return "\n".join(lines) + "\n"


def main(argv=None, ngspice=("ngspice",)):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    chain.run_arguments(parser, BUILD, REPORT)
    parser.add_argument("cells", nargs="*", help="cells of the cell table (default: every built cell without a clock)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    (arguments.out / "report.json").unlink(missing_ok=True)
    try:
        found = check(arguments.lib or LIBERTIES, arguments.netlists, arguments.out, arguments.config, ngspice,
                      arguments.cells)
        at = chain.commit()
    except (ConditionError, chain.ChainError) as error:
        for line in str(error).split("\n"):
            print(f"conditions: {line}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    command = "python -m prism.char.conditions " + shlex.join(sys.argv[1:] if argv is None else argv)
    items = [item for _, _, found_items in found for item in found_items]
    report = {"generator": "prism.char.conditions", "commit": at, "seconds": round(seconds, 1), "share": SHARE,
              "floor_ps": FLOOR_PS,
              "items": [asdict(item) | {"allowed_ps": item.allowed_ps, "passed": item.passed} for item in items]}
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(rst(found, command, at))

    for cell, corner, count, misses, item in summary(found):
        print(f"{cell} {corner}: {count} items, {misses} miss; worst {item.label}: table {item.table_ps:.1f} ps, "
              f"simulated {item.simulated_ps:.1f} ps")
    missed = [item for item in items if not item.passed]
    for item in missed:
        print(f"conditions: miss {item.label}: table {item.table_ps:.1f} ps, simulated {item.simulated_ps:.1f} ps "
              f"({item.share:+.1%}, allowed {item.allowed_ps:.1f} ps)", file=sys.stderr)
    print(f"conditions: {len(missed)} of {len(items)} items miss, in {seconds:.1f} s; report in "
          f"{chain.shown(arguments.report)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
