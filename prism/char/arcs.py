"""Switching events of a cell with a dual-rail output and the Liberty timing groups they measure.

An event moves one input rail (the related rail) after the other rail of its pair has already
reached its new level. A rising rail therefore leaves the spacer (both rails low, the outputs
hold), and a falling rail leaves the overlap (both rails high, both networks on, the low-ending
output already pulled down). A rising rail triggers both output edges, a falling one only the rise
of the output rail that ends high. A single-rail input, such as the converter's, has no other rail
and triggers both output edges on either edge.
"""

import itertools
from dataclasses import dataclass

from prism import cells as cell_table

RISE, FALL = "rise", "fall"
POSITIVE, NEGATIVE = "positive_unate", "negative_unate"


class ArcError(ValueError):
    pass


def complements(pairs):
    return {true: complement for true, complement in pairs}


def rail_levels(side, pairs):
    """{rail: 0 or 1} of the side inputs, both rails of a pair."""
    found = {}
    for pin, value in side:
        found[pin] = value
        if pin in complements(pairs):
            found[complements(pairs)[pin]] = 1 - value
    return found


@dataclass(frozen=True)
class Event:
    pair: tuple           # (true rail, complement rail) of the switching input, or (rail,) for a single rail
    related: str          # the rail that triggers the outputs
    direction: str        # its edge
    side: tuple           # ((true or single rail, 0 or 1), ...) of the other inputs
    old: int              # true value of the input before and after
    new: int
    edges: tuple          # ((output rail, edge), ...) triggered by the related rail
    pairs: tuple = ()     # the cell's input pairs

    @property
    def other(self):
        """The other rail of the pair, None for a single rail."""
        if len(self.pair) == 1:
            return None
        return self.pair[1] if self.related == self.pair[0] else self.pair[0]

    @property
    def name(self):
        side = "".join(f"_{pin}{value}" for pin, value in self.side)
        return f"{self.related}_{self.direction}{side}"

    def levels(self, when):
        """{rail: 0 or 1} of every input rail: 'start' (legal, old value), 'between' (other rail
        switched) or 'end' (legal, new value)."""
        rails = rail_levels(self.side, self.pairs)
        if when not in ("start", "between", "end"):
            raise ArcError(f"no input state {when!r}")
        value = self.new if when == "end" else self.old
        rails |= rail_levels(((self.pair[0], value),), self.pairs)
        if when == "between" and self.other:
            # the related rail still at its old level, the other already at its new one
            rails[self.related] = rails[self.other] = 1 - edge_level(self.direction)
        return rails


def edge_level(direction):
    """The level a rail reaches on this edge."""
    return 1 if direction == RISE else 0


@dataclass(frozen=True)
class Group:
    """One Liberty timing group: related rail into output rail with one sense, from the side states it holds;
    groups() gives each side state a group of its own."""
    related: str
    output: str
    sense: str
    edges: tuple          # output edges that the group has tables for
    sides: tuple = ()     # side states of its events, each ((true or single rail, 0 or 1), ...)
    pairs: tuple = ()     # the cell's input pairs

    @property
    def when(self):
        """The side states as a Liberty condition on both rails of each other pair."""
        terms = []
        for side in self.sides:
            rails = [rail if value else "!" + rail for rail, value in rail_levels(side, self.pairs).items()]
            if rails:
                terms.append("&".join(rails))
        if len(terms) > 1:
            return "|".join(f"({term})" for term in terms)
        return terms[0] if terms else ""

    @property
    def timing_type(self):
        if set(self.edges) == {RISE, FALL}:
            return "combinational"
        return "combinational_" + self.edges[0]


def sense(related_direction, output_edge):
    return POSITIVE if related_direction == output_edge else NEGATIVE


def events(cell):
    """Every event of the cell in which the output changes."""
    cell_table.check_dual_rail_output(cell)
    function = cell_table.logic(cell)
    pairs = tuple(cell_table.input_pairs(cell))
    signals = cell_table.input_signals(cell)
    output, output_n = cell_table.output_pair(cell)
    found = []
    for signal in signals:
        pair = (signal, complements(pairs)[signal]) if signal in complements(pairs) else (signal,)
        others = [other for other in signals if other != signal]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            values = dict(side)
            for related in pair:
                for direction in (RISE, FALL):
                    # the true value the input ends at
                    new = edge_level(direction) if related == signal else 1 - edge_level(direction)
                    old = 1 - new
                    before = function(values | {signal: old})
                    after = function(values | {signal: new})
                    if before == after:
                        continue
                    high, low = (output, output_n) if after else (output_n, output)
                    both = direction == RISE or len(pair) == 1
                    edges = ((high, RISE), (low, FALL)) if both else ((high, RISE),)
                    found.append(Event(pair, related, direction, side, old, new, edges, pairs))
    return found


def groups(cell):
    """Timing groups of every output rail, from the events, in a fixed order. Each side state has a group of
    its own, so that its tables hold its own figures, not the slowest of several states."""
    edges = {}
    for event in events(cell):
        for output, edge in event.edges:
            key = (output, event.related, sense(event.direction, edge), event.side)
            edges.setdefault(key, set()).add(edge)
    order = {pin: index for index, pin in enumerate(cell.pins)}
    pairs = tuple(cell_table.input_pairs(cell))
    return [Group(related, output, group_sense, tuple(edge for edge in (RISE, FALL) if edge in found), (side,), pairs)
            for (output, related, group_sense, side), found in sorted(
                edges.items(), key=lambda item: (order[item[0][0]], order[item[0][1]], item[0][2], item[0][3]))]


def group_events(cell, group, edge):
    """The events that measure one edge of a group, from the side states it holds; a delay takes the slowest."""
    return [event for event in events(cell)
            if (group.output, edge) in event.edges and event.related == group.related
            and sense(event.direction, edge) == group.sense and event.side in group.sides]
