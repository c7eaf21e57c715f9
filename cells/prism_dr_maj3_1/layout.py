"""Layout of prism_dr_maj3_1: Y_N network and its pull-up below the VPWR rail, Y network above."""

from prism import tech
from prism.layout.frame import GAP_JOG, PULLUP, CellLayout, cross_gate, gate_pad, strap, track_piece
from prism.tech.rules import RULES

BOTTOM, TOP = 0, 1
SITES = 8
COLUMNS = 2 * SITES

# bottom network from left to right: n1 C VGND C n2 B Y_N A n1 B VGND
NETWORK = "cgcg-gcgcgc"
NETWORK_COLUMN = 2
PULLUP_COLUMN = 2
SHARED, C_OUTER, GROUND, C_INNER, MIDDLE, B_INNER, OUTPUT, A, SHARED_END, B_OUTER, GROUND_END = range(11)
A_PAD, B_PAD, C_PAD = 9, 13, 3
PARAMS = {"n": {}, "p": PULLUP}


class Placed:
    """A strip in either half, indexed and placed as in the bottom half.

    The top half is the bottom half turned by 180 degrees, so each pull-up's gate line crosses
    the rail straight onto the other half's output.
    """

    def __init__(self, cell, kind, half, column, columns, nets):
        self.turned = half == TOP
        self.last = len(columns) - 1
        if self.turned:
            column = COLUMNS - column - self.last
            columns = columns[::-1]
            nets = {self.last - index: net for index, net in nets.items()}
        self.strip = cell.device(kind, half, column, {**PARAMS[kind], "columns": columns}, nets)

    def index(self, index):
        return self.last - index if self.turned else index

    def gate(self, index):
        return self.strip.gate(self.index(index))

    def contact_li(self, index):
        return self.strip.contact_li(self.index(index))

    def x(self, index):
        return self.strip.x(self.index(index))


def column(half, bottom_column):
    return COLUMNS - bottom_column if half == TOP else bottom_column


def span(first, second, y0, y1):
    return (min(first[0], second[0]), y0, max(first[2], second[2]), y1)


def join_gates(cell, pullup):
    """Bar the outer gate of a pull-up onto the inner one, on the jog that crosses the rail."""
    low, high = GAP_JOG
    outer = pullup.gate(1)
    cell.poly((outer[0], outer[3], outer[2], high), pullup.strip.half)
    cell.poly(span(outer, pullup.gate(3), low, high), pullup.strip.half)


def draw():
    cell = CellLayout("prism_dr_maj3_1", sites=SITES)
    halves = [
        (BOTTOM, {"A": "A", "B": "B", "C": "C", "out": "Y_N", "other": "Y"}),
        (TOP, {"A": "A_N", "B": "B_N", "C": "C_N", "out": "Y", "other": "Y_N"}),
    ]
    pullups = [Placed(cell, "p", half, PULLUP_COLUMN, PULLUP["columns"],
                      {0: "VPWR", 1: names["other"], 3: names["other"], 4: names["out"]})
               for half, names in halves]
    for half, names in halves:
        network(cell, half, names, pullups[half], pullups[1 - half])
    return cell


def network(cell, half, names, pullup, other):
    nets = {C_OUTER: names["C"], GROUND: "VGND", C_INNER: names["C"], B_INNER: names["B"], OUTPUT: names["out"],
            A: names["A"], B_OUTER: names["B"], GROUND_END: "VGND"}
    strip = Placed(cell, "n", half, NETWORK_COLUMN, NETWORK, nets)

    # supplies
    for index in (GROUND, GROUND_END):
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, 0, x1, y0), half)
    x0, y0, x1, y1 = pullup.contact_li(0)
    cell.li((x0, y1, x1, tech.ROW_HEIGHT), half)

    # node under A, on met1 because the output's li1 rises between its two contacts
    strap(cell, strip.contact_li(SHARED), strip.contact_li(SHARED_END), half)

    # C: both lines on a bar just above the strip, over their shared ground contact
    bottom = strip.strip.diff()[3] + RULES["poly.diff_space"]
    cell.poly(span(strip.gate(C_OUTER), strip.gate(C_INNER), bottom, bottom + RULES["poly.width"]), half)
    pad = gate_pad(cell, strip.strip, strip.index(C_OUTER), column(half, C_PAD), half)
    cell.signal_pin(names["C"], pad, half)

    # A
    a_pad = gate_pad(cell, strip.strip, strip.index(A), column(half, A_PAD), half)
    cell.signal_pin(names["A"], a_pad, half)

    # B: both lines up to a bar over the A pad, pad beside the outer line
    bottom = a_pad[3] + RULES["poly.space"]
    top = bottom + RULES["poly.width"]
    for index in (B_INNER, B_OUTER):
        gate = strip.gate(index)
        cell.poly((gate[0], gate[3], gate[2], top), half)
    cell.poly(span(strip.gate(B_INNER), strip.gate(B_OUTER), bottom, top), half)
    pad = gate_pad(cell, strip.strip, strip.index(B_OUTER), column(half, B_PAD), half)
    cell.signal_pin(names["B"], pad, half)

    # output: along the top of its contact to the middle node, up to the pull-up's drain,
    # across to the other pull-up's gates
    output = strip.contact_li(OUTPUT)
    drain = pullup.contact_li(4)
    rise = (drain[0], output[3] - RULES["li1.width"], drain[2], drain[1])
    cell.li(span(rise, output, rise[1], output[3]), half)
    cell.li(rise, half)
    cross = cross_gate(cell, other.strip, other.index(3), other.x(3))
    join_gates(cell, other)
    route = span(drain, cross, drain[1], drain[3])
    cell.li(route, half)
    cell.signal_pin(names["out"], track_piece(route), half)
