"""Run one cell at one corner and turn its points into Liberty tables."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from prism import cells as cell_table
from prism import spice
from prism.char import arcs, deck as decks

# ngspice reports a measurement that did not come out on these lines; the value left behind
# (decks.MISSING) is what the points are judged by.
MEASURE_FAILED = re.compile(r"^\s*(Error: measure\s|meas\s.*\sfailed!)")
# an output must be flat while it waits for the related rail, and settle at a rail by the end
HELD_SHARE = 0.01
END_SHARE = 0.05


class CharError(Exception):
    pass


@dataclass
class PointFigures:
    point: decks.Point
    delays: dict          # {output rail: s}
    slews: dict
    energy: float         # J, internal: supply less leakage less the rising loads' charge
    input_charge: float   # C through the related rail's source


@dataclass
class CellFigures:
    cell: cell_table.Cell
    corner: spice.Corner
    levels: decks.Levels
    slews_ns: tuple
    loads_ff: tuple
    points: list
    leakage: list          # [(vector, W)]
    log: Path = None
    tables: dict = field(default_factory=dict)


def check_log(text, temp, what):
    kept = "\n".join(line for line in text.split("\n") if not MEASURE_FAILED.match(line))
    spice.check_log(kept, temp, what)


def value(found, name, where):
    if name not in found:
        raise CharError(f"{where}: ngspice printed no {name}")
    number = found[name]
    if not isinstance(number, float) or abs(number) >= decks.MISSING / 10:
        raise CharError(f"{where}: the measurement {name} did not come out ({number})")
    return number


def leakage(found, vectors, vdd, where):
    figures = []
    for index, vector in enumerate(vectors):
        current = sum(value(found, f"{decks.leakage_name(index)}_current_{decks.node(supply)}", where)
                      for supply in ("VPWR", "VPB"))
        # a source's current is positive into its plus node, so a supply that delivers reads negative
        figures.append((vector, -current * vdd))
    return figures


def point_figures(found, point, cell, levels, leakage_w, where):
    event, vdd = point.event, levels.vdd
    prefix, label = point.name, f"{where} {point.name} ({point.event.name}, slew {point.slew_ns:g} ns, load {point.load_ff:g} fF)"
    end_levels = {}
    for output in cell.outputs:
        out = decks.node(output)
        held = value(found, f"{prefix}_held_{out}", label)
        before = value(found, f"{prefix}_before_{out}", label)
        end = value(found, f"{prefix}_end_{out}", label)
        if abs(before - held) > HELD_SHARE * vdd:
            raise CharError(f"{label}: {output} still moves when the related rail switches "
                            f"({held:.3f} to {before:.3f} V); the wait after the other rail is too short")
        end_levels[output] = (before, end)
    high = next(output for output, edge in event.edges if edge == arcs.RISE)
    for output, (before, end) in end_levels.items():
        target = vdd if output == high else 0.0
        if abs(end - target) > END_SHARE * vdd:
            raise CharError(f"{label}: {output} ends at {end:.3f} V, not at {target:g} V; the window is too short "
                            "or the cell does not switch")
    for output, edge in event.edges:
        before = end_levels[output][0]
        if (before > vdd / 2) == (edge == arcs.RISE):
            raise CharError(f"{label}: {output} is already past VDD/2 ({before:.3f} V) before the related rail moves, "
                            "so the rail does not trigger this edge")

    delays, slews = {}, {}
    for output, _ in event.edges:
        out = decks.node(output)
        delays[output] = value(found, f"{prefix}_delay_{out}", label)
        slews[output] = value(found, f"{prefix}_slew_{out}", label)
        # A slow input ramp into a light load can move the output past VDD/2 before the input's
        # middle, so a delay may be negative; a slew may not.
        if slews[output] <= 0:
            raise CharError(f"{label}: {output} has a slew of {slews[output]:.4g} s")
    charge = sum(value(found, f"{prefix}_charge_{decks.node(supply)}", label) for supply in ("VPWR", "VPB"))
    supplied = -charge * vdd
    loads = sum(point.load_ff * 1e-15 * vdd * (end - before)
                for output, (before, end) in end_levels.items() if output == high)
    energy = supplied - leakage_w * (point.end - point.related_at) - loads
    input_charge = value(found, f"{prefix}_charge_in", label)
    return PointFigures(point, delays, slews, energy, input_charge)


def vector_key(vector):
    return tuple(sorted(vector.items()))


def part(cell, index, count):
    """Every count-th event of the cell from the index-th on; the parts of one cell run side by side."""
    if not 0 <= index < count:
        raise CharError(f"{cell.name}: no part {index} of {count}")
    return arcs.events(cell)[index::count]


def characterise(cell, corner, netlist, folder, levels, ngspice=("ngspice",), grid=None, parts=(0, 1), events=None):
    """Every point of one part of a cell at one corner, or of the events given, from one ngspice process."""
    where = f"{cell.name} at {corner.name}" + (f", part {parts[0] + 1} of {parts[1]}" if parts[1] > 1 else "")
    try:
        chosen = part(cell, *parts) if events is None else events
        text, steps, vectors = decks.deck(cell, netlist, corner, levels, grid, chosen)
    except (spice.SpiceError, decks.DeckError, cell_table.CellError) as error:
        raise CharError(f"{where}: {error}") from None
    folder = Path(folder)
    try:
        log = spice.run(text, folder, None, ngspice, what=f"ngspice for {where}", check=False)
        check_log(log, corner.temp, f"ngspice for {where}")
    except spice.SpiceError as error:
        raise CharError(f"{error} (see {folder / 'run.log'})") from None
    found = spice.figures(log)
    leaks = leakage(found, vectors, corner.vdd, where)
    end_leakage = {vector_key(vector): watts for vector, watts in leaks}
    figures = []
    for point in steps:
        end = point.event.levels("end")
        vector = {signal: end[signal] for signal in cell_table.input_signals(cell)}
        figures.append(point_figures(found, point, cell, levels, end_leakage[vector_key(vector)], where))
    slews_ns, loads_ff = grid or (decks.SLEWS_NS, decks.LOADS_FF)
    return CellFigures(cell, corner, levels, tuple(slews_ns), tuple(load * cell.drive for load in loads_ff), figures,
                       leaks, folder / "run.log")


# tables

def joined(parts):
    """One CellFigures of a cell's parts; each part measured every leakage state, the first is kept."""
    if not parts:
        raise CharError("no part to join")
    first = parts[0]
    for other in parts[1:]:
        if (other.cell, other.corner, other.slews_ns, other.loads_ff) != (first.cell, first.corner, first.slews_ns,
                                                                          first.loads_ff):
            raise CharError(f"parts of {first.cell.name} at {first.corner.name} differ in cell, corner or grid")
    points = [item for result in parts for item in result.points]
    names = [item.point.event.name for item in points]
    expected = {event.name for event in arcs.events(first.cell)}
    if set(names) != expected or len(names) != len(expected) * len(first.slews_ns) * len(first.loads_ff):
        raise CharError(f"the parts of {first.cell.name} at {first.corner.name} do not hold every event once")
    return CellFigures(first.cell, first.corner, first.levels, first.slews_ns, first.loads_ff, points, first.leakage,
                       first.log)


def slowest(candidates):
    """The largest of {event name: value}, with the event that gave it; at least one is needed."""
    if not candidates:
        raise CharError("no event measures this arc")
    name = max(sorted(candidates), key=lambda key: candidates[key])
    return candidates[name], name


def grid_table(figures, pick):
    """[slew][load] of pick(point figures), for the points of one set of events."""
    table = {}
    for item in figures:
        table[(item.point.slew_ns, item.point.load_ff)] = pick(item)
    return table


def timing_tables(result, group, edge):
    """Delay and slew tables of one edge of one group, each the slowest of the group's events."""
    names = {event.name for event in arcs.group_events(result.cell, group, edge)}
    if not names:
        raise CharError(f"{result.cell.name}: no event measures {group.related} to {group.output} {edge}")
    delay, slew = [], []
    for slew_ns in result.slews_ns:
        delay_row, slew_row = [], []
        for load_ff in result.loads_ff:
            here = [item for item in result.points
                    if item.point.event.name in names and item.point.slew_ns == slew_ns
                    and abs(item.point.load_ff - load_ff) < 1e-9]
            if len(here) != len(names):
                raise CharError(f"{result.cell.name}: {len(here)} of {len(names)} events measured at "
                                f"slew {slew_ns:g} ns, load {load_ff:g} fF")
            delay_row.append(slowest({item.point.event.name: item.delays[group.output] for item in here})[0])
            slew_row.append(slowest({item.point.event.name: item.slews[group.output] for item in here})[0])
        delay.append(delay_row)
        slew.append(slew_row)
    return delay, slew


def energy_table(result, related, output, edge):
    """Mean internal energy of the events in which `related` triggers this edge of `output`, each
    event's energy shared equally among the output edges it triggers."""
    events = [event for event in arcs.events(result.cell)
              if event.related == related and (output, edge) in event.edges]
    if not events:
        return None
    names = {event.name: len(event.edges) for event in events}
    table = []
    for slew_ns in result.slews_ns:
        row = []
        for load_ff in result.loads_ff:
            shares = [item.energy / names[item.point.event.name] for item in result.points
                      if item.point.event.name in names and item.point.slew_ns == slew_ns
                      and abs(item.point.load_ff - load_ff) < 1e-9]
            row.append(sum(shares) / len(shares))
        table.append(row)
    return table


def pin_capacitance(result, rail):
    """Rise and fall capacitance of one input rail: charge over swing, the largest over its events
    at the typical load and the slew nearest 0.05 ns."""
    slew = min(result.slews_ns, key=lambda value: abs(value - 0.05))
    load = min(result.loads_ff, key=lambda value: abs(value - result.cell.typical_load_ff))
    swing = result.levels.swing(rail)
    found = {}
    for item in result.points:
        point = item.point
        if point.event.related == rail and point.slew_ns == slew and abs(point.load_ff - load) < 1e-9:
            found.setdefault(point.event.direction, []).append(abs(item.input_charge) / swing)
    if set(found) != {arcs.RISE, arcs.FALL}:
        raise CharError(f"{result.cell.name}: {rail} is not measured on both edges")
    return max(found[arcs.RISE]), max(found[arcs.FALL])
