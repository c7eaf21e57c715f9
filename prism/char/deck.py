"""One ngspice deck per cell and corner: the models load once and a control block steps every point."""

import itertools
from dataclasses import dataclass
from pathlib import Path

from prism import cells as cell_table
from prism import spice
from prism.char import arcs

# Liberty's thresholds are shares of VDD: an input ramp passes 20 to 80 % of VDD in one slew and
# delays start where it passes half of VDD. A ramp starts at the input's stated low level.
SLEW_SHARE = 0.6
SLEWS_NS = (0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5)
# per unit of drive; 5 fF is the typical load of a drive-1 cell
LOADS_FF = (0.5, 1.08, 2.32, 5.0, 10.8, 23.2, 50.0)

START_S = 0.1e-9
# The other rail switches first and its consequences must die out before the related rail moves:
# the overlap pulls the low-ending output down against its pull-up. The check of each point tells
# when the wait was too short.
SETTLE_S = 0.3e-9
SETTLE_S_PER_FF = 0.05e-9
# A rising rail climbs through two series pull-ups and must end within 5 % of VDD: at ss with
# 23 fF, 0.15 ns per fF left and2's Y at 1.49 V.
WINDOW_S = 1.0e-9
WINDOW_S_PER_FF = 0.3e-9
# the output must be flat over this time before the related rail moves
HELD_S = 0.1e-9
STEP_FLOOR_S = 1e-12
STEP_CEILING_S = 10e-12
STEPS_PER_RAMP = 10
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"
MISSING = 1e99


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Levels:
    """Drive levels of every input rail, {rail: (low, high)} in volts."""
    vdd: float
    inputs: tuple

    def low(self, rail):
        return dict(self.inputs)[rail][0]

    def high(self, rail):
        return dict(self.inputs)[rail][1]

    def level(self, rail, value):
        return self.high(rail) if value else self.low(rail)

    def swing(self, rail):
        return self.high(rail) - self.low(rail)


def read_level(text, vdd, what):
    """A level of signoff's levels table: a number, 'vdd' or 'vdd - x'."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    words = str(text).replace("-", " - ").split()
    try:
        if words == ["vdd"]:
            return vdd
        if len(words) == 3 and words[:2] == ["vdd", "-"]:
            return vdd - float(words[2])
    except ValueError:
        pass
    raise DeckError(f"can't read the level {text!r} of {what}")


def levels(config, cell, vdd, pins=None):
    """Levels of the cell's inputs (or of the pins given) from the sign-off configuration."""
    table = config.get("library", {}).get("levels")
    for entry in config.get("cell", []):
        if entry.get("name") == cell.name and "levels" in entry:
            table = entry["levels"]
    if not isinstance(table, dict):
        raise DeckError(f"the configuration has no levels table for {cell.name}")
    found = []
    for rail in pins or cell.inputs:
        pair = table.get(rail)
        if not isinstance(pair, list) or len(pair) != 2:
            raise DeckError(f"the levels table has no [low, high] for {cell.name} pin {rail}")
        low, high = (read_level(value, vdd, f"{cell.name} pin {rail}") for value in pair)
        if not 0 <= low < high <= vdd:
            raise DeckError(f"{cell.name} pin {rail}: levels {low:g} and {high:g} V are not within 0 and {vdd:g} V")
        found.append((rail, (low, high)))
    return Levels(vdd, tuple(found))


@dataclass(frozen=True)
class Point:
    index: int
    event: arcs.Event
    slew_ns: float
    load_ff: float
    ramp: float
    other_at: float
    related_at: float
    stop: float

    @property
    def name(self):
        return f"p{self.index}"

    @property
    def end(self):
        """Where the figures end, a step short of the stop so that rounding keeps it inside."""
        return self.stop - self.step

    @property
    def step(self):
        return min(max(self.ramp / STEPS_PER_RAMP, STEP_FLOOR_S), STEP_CEILING_S)


def points(cell, slews_ns=SLEWS_NS, loads_ff=LOADS_FF, events=None):
    found = []
    loads = [load * cell.drive for load in loads_ff]
    for event, slew, load in itertools.product(arcs.events(cell) if events is None else events, slews_ns, loads):
        # the longest a ramp from 0 to VDD can take
        ramp = slew * 1e-9 / SLEW_SHARE
        related_at = START_S + ramp + SETTLE_S + SETTLE_S_PER_FF * load
        stop = related_at + ramp + WINDOW_S + WINDOW_S_PER_FF * load
        found.append(Point(len(found), event, slew, load, ramp, START_S, related_at, stop))
    return found


def node(pin):
    return pin.lower()


def source(pin):
    return "v" + pin.lower()


def load(pin):
    return "cload_" + pin.lower()


def number(value):
    return f"{value:.6g}"


def waveform(point, rail, levels):
    """PWL pairs of one input rail through the point's event."""
    event = point.event
    start = levels.level(rail, event.levels("start")[rail])
    if rail == event.other:
        at = point.other_at
    elif rail == event.related:
        at = point.related_at
    else:
        return [(0, start)]
    end = levels.level(rail, event.levels("end")[rail])
    return [(0, start), (at, start), (at + point.ramp * abs(end - start) / levels.vdd, end)]


def measures(point, cell, levels):
    """(name, meas line) of every figure of one point; the name carries the point."""
    event, vdd = point.event, levels.vdd
    related, prefix = event.related, point.name
    at = number(point.related_at)
    found = []
    direction = "rise" if event.direction == arcs.RISE else "fall"
    for output, edge in event.edges:
        out = node(output)
        found.append((f"{prefix}_delay_{out}",
                      f"trig v({node(related)}) val={number(vdd / 2)} {direction}=1 td={at} "
                      f"targ v({out}) val={number(vdd / 2)} {edge}=1 td={at}"))
        first, last = (0.2, 0.8) if edge == arcs.RISE else (0.8, 0.2)
        found.append((f"{prefix}_slew_{out}",
                      f"trig v({out}) val={number(first * vdd)} {edge}=1 td={at} "
                      f"targ v({out}) val={number(last * vdd)} {edge}=1 td={at}"))
    for output in cell.outputs:
        out = node(output)
        found.append((f"{prefix}_held_{out}", f"find v({out}) at={number(point.related_at - HELD_S)}"))
        found.append((f"{prefix}_before_{out}", f"find v({out}) at={at}"))
        found.append((f"{prefix}_end_{out}", f"find v({out}) at={number(point.end)}"))
    for supply in ("VPWR", "VPB"):
        found.append((f"{prefix}_charge_{node(supply)}",
                      f"integ i({source(supply)}) from={at} to={number(point.end)}"))
    found.append((f"{prefix}_charge_in", f"integ i({source(related)}) from={at} to={number(point.end)}"))
    return found


def leakage_name(index):
    return f"l{index}"


def deck(cell, netlist, corner, levels, grid=None, events=None):
    """Deck text and its points for one cell at one corner, of all its events or of those given."""
    cell_table.check_dual_rail_output(cell)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"no netlist {netlist}")
    spice.check_ports(netlist, cell)
    steps = points(cell, *(grid or (SLEWS_NS, LOADS_FF)), events=events)
    vectors = cell_table.vectors(cell)

    lines = [f"* prism characterisation: {cell.name} at {corner.name}",
             spice.section(corner.section).rstrip("\n"),
             f'.include "{netlist.resolve()}"',
             f".temp {corner.temp:g}",
             OPTIONS,
             f"x{cell.name} {' '.join(node(pin) for pin in cell.ports)} {cell.name}"]
    for supply in cell_table.SUPPLIES:
        value = corner.vdd if supply in ("VPWR", "VPB") else 0
        lines.append(f"{source(supply)} {node(supply)} 0 {number(value)}")
    for rail in cell.inputs:
        lines.append(f"{source(rail)} {node(rail)} 0 pwl(0 {number(levels.low(rail))})")
    for output in cell.outputs:
        lines.append(f"{load(output)} {node(output)} 0 1f")

    lines += [".control", "set noaskquit"]
    # leakage of every legal state
    for index, vector in enumerate(vectors):
        lines.append(f"* leakage, {' '.join(f'{pin}={value}' for pin, value in vector.items())}")
        for rail, value in arcs.rail_levels(tuple(vector.items()), cell_table.input_pairs(cell)).items():
            level = number(levels.level(rail, value))
            lines.append(f"alter @{source(rail)}[pwl] = [ 0 {level} 1 {level} ]")
        lines.append("op")
        for supply in ("VPWR", "VPB"):
            name = f"{leakage_name(index)}_current_{node(supply)}"
            lines += [f"let {name} = i({source(supply)})", f'echo "{name} = $&{name}"']
        lines.append("destroy all")

    # table points
    for point in steps:
        event = point.event
        lines.append(f"* {point.name}: {event.name}, slew {point.slew_ns:g} ns, load {point.load_ff:g} fF")
        for rail in cell.inputs:
            pairs = " ".join(f"{number(time)} {number(value)}" for time, value in waveform(point, rail, levels))
            lines.append(f"alter @{source(rail)}[pwl] = [ {pairs} ]")
        for output in cell.outputs:
            lines.append(f"alter {load(output)} = {number(point.load_ff * 1e-15)}")
        lines.append(f"tran {number(point.step)} {number(point.stop)} 0 {number(point.step)}")
        for name, text in measures(point, cell, levels):
            lines += [f"let {name} = {MISSING:g}", f"meas tran {name} {text}"]
        for name, _ in measures(point, cell, levels):
            lines.append(f'echo "{name} = $&{name}"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), steps, vectors
