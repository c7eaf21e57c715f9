"""Switching events of a dual-rail gate and the Liberty timing groups they measure.

An event moves one input rail (the related rail) after the other rail of its pair has already
reached its new level. A rising rail therefore leaves the spacer (both rails low, the outputs
hold), and a falling rail leaves the overlap (both rails high, both networks on, the low-ending
output already pulled down). A rising rail triggers both output edges, a falling one only the rise
of the output rail that ends high.
"""

import itertools
from dataclasses import dataclass

from prism import cells as cell_table

RISE, FALL = "rise", "fall"
POSITIVE, NEGATIVE = "positive_unate", "negative_unate"


class ArcError(ValueError):
    pass


@dataclass(frozen=True)
class Event:
    pair: tuple           # (true rail, complement rail) of the switching input
    related: str          # the rail that triggers the outputs
    direction: str        # its edge
    side: tuple           # ((true rail, 0 or 1), ...) of the other input pairs
    old: int              # true value of the pair before and after
    new: int
    edges: tuple          # ((output rail, edge), ...) triggered by the related rail

    @property
    def other(self):
        return self.pair[1] if self.related == self.pair[0] else self.pair[0]

    @property
    def name(self):
        side = "".join(f"_{pin}{value}" for pin, value in self.side)
        return f"{self.related}_{self.direction}{side}"

    def levels(self, when):
        """{rail: 0 or 1} of every input rail: 'start' (legal, old value), 'between' (other rail
        switched) or 'end' (legal, new value)."""
        true, complement = self.pair
        rails = {}
        for pin, value in self.side:
            rails[pin] = value
            rails[pin + "_N"] = 1 - value
        if when == "start":
            rails[true], rails[complement] = self.old, 1 - self.old
        elif when == "end":
            rails[true], rails[complement] = self.new, 1 - self.new
        elif when == "between":
            # the related rail still at its old level, the other already at its new one
            rails[self.related] = rails[self.other] = 1 - edge_level(self.direction)
        else:
            raise ArcError(f"no input state {when!r}")
        return rails


def edge_level(direction):
    """The level a rail reaches on this edge."""
    return 1 if direction == RISE else 0


@dataclass(frozen=True)
class Group:
    """One Liberty timing group: related rail into output rail with one sense."""
    related: str
    output: str
    sense: str
    edges: tuple          # output edges that the group has tables for
    sides: tuple = ()     # side states of its events, each ((true rail, 0 or 1), ...)

    @property
    def when(self):
        """The side states as a Liberty condition on both rails of each other pair."""
        terms = []
        for side in self.sides:
            rails = []
            for pin, value in side:
                rails += [pin, "!" + pin + "_N"] if value else ["!" + pin, pin + "_N"]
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
    """Every event of a dual-rail gate in which the output changes."""
    cell_table.check_dual_rail(cell)
    function = cell_table.logic(cell)
    pairs = cell_table.input_pairs(cell)
    output, output_n = cell_table.output_pair(cell)
    found = []
    for pair in pairs:
        others = [true for true, _ in pairs if true != pair[0]]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            values = dict(side)
            for related in pair:
                for direction in (RISE, FALL):
                    # the true value the pair ends at
                    new = edge_level(direction) if related == pair[0] else 1 - edge_level(direction)
                    old = 1 - new
                    before = function(values | {pair[0]: old})
                    after = function(values | {pair[0]: new})
                    if before == after:
                        continue
                    high, low = (output, output_n) if after else (output_n, output)
                    edges = ((high, RISE), (low, FALL)) if direction == RISE else ((high, RISE),)
                    found.append(Event(pair, related, direction, side, old, new, edges))
    return found


def groups(cell):
    """Timing groups of every output rail, from the events, in a fixed order."""
    edges, sides = {}, {}
    for event in events(cell):
        for output, edge in event.edges:
            key = (output, event.related, sense(event.direction, edge))
            edges.setdefault(key, set()).add(edge)
            sides.setdefault(key, set()).add(event.side)
    order = {pin: index for index, pin in enumerate(cell.pins)}
    return [Group(related, output, group_sense, tuple(edge for edge in (RISE, FALL) if edge in found),
                  tuple(sorted(sides[(output, related, group_sense)])))
            for (output, related, group_sense), found in sorted(
                edges.items(), key=lambda item: (order[item[0][0]], order[item[0][1]], item[0][2]))]


def group_events(cell, group, edge):
    """The events that measure one edge of a group; a delay takes the slowest of them."""
    return [event for event in events(cell)
            if (group.output, edge) in event.edges and event.related == group.related
            and sense(event.direction, edge) == group.sense]
