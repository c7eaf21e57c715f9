"""Layout of prism_dr_and2_1: Y_N network and its pull-up below the VPWR rail, Y network above.

Each pull-up is a series pair on one diffusion, its two gates joined by a poly bar on the side
away from the rail. The two pull-ups are offset by two columns, and one gate line of each crosses
the rail, steps sideways in the gap to clear the other pull-up, and is contacted beside it.
"""

from prism import tech
from prism.layout.frame import PULLUP, CellLayout, beside, cross_gate, gate_pad, reach_track, track_piece
from prism.tech.rules import RULES

BOTTOM, TOP = 0, 1
LEFT, RIGHT = -1, 1


def join_gates(cell, strip, first, second):
    """Poly bar joining two gates of a pfet strip, its poly space below the diffusion."""
    low, high = strip.gate(first), strip.gate(second)
    top = strip.diff()[1] - RULES["poly.diff_space"]
    cell.poly((low[0], top - RULES["poly.width"], high[2], top), strip.half)


def draw():
    cell = CellLayout("prism_dr_and2_1", sites=5)

    # Y_N = !(A & B): series stack, its pull-up gated by Y
    stack = cell.device("n", BOTTOM, 2, {"columns": "cg-gc"}, {0: "VGND", 1: "B", 3: "A", 4: "Y_N"})
    pullup_n = cell.device("p", BOTTOM, 4, PULLUP, {0: "Y_N", 1: "Y", 3: "Y", 4: "VPWR"})

    # Y = !(A_N | B_N): parallel pair sharing the output contact, its pull-up gated by Y_N
    pair = cell.device("n", TOP, 2, {"columns": "cgcgc"}, {0: "VGND", 1: "A_N", 2: "Y", 3: "B_N", 4: "VGND"})
    pullup = cell.device("p", TOP, 2, PULLUP, {0: "VPWR", 1: "Y_N", 3: "Y_N", 4: "Y"})

    # supplies
    for strip, index in ((stack, 0), (pair, 0), (pair, 4)):
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, 0, x1, y0), strip.half)
    for strip, index in ((pullup_n, 4), (pullup, 0)):
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, y1, x1, tech.ROW_HEIGHT), strip.half)

    # inputs, each pad on the outer side of its gate
    cell.signal_pin("B", reach_track(gate_pad(cell, stack, 1, 2, BOTTOM), LEFT), BOTTOM)
    cell.signal_pin("A", reach_track(gate_pad(cell, stack, 3, 6, BOTTOM), RIGHT), BOTTOM)
    cell.signal_pin("A_N", reach_track(gate_pad(cell, pair, 1, 2, TOP), LEFT), TOP)
    cell.signal_pin("B_N", reach_track(gate_pad(cell, pair, 3, 6, TOP), RIGHT), TOP)

    # pull-up gates
    join_gates(cell, pullup_n, 1, 3)
    join_gates(cell, pullup, 1, 3)
    y_n_gate = cross_gate(cell, pullup, 1, beside(pullup_n, LEFT))
    y_gate = cross_gate(cell, pullup_n, 3, beside(pullup, RIGHT))

    # Y_N: over the A gate from the stack's end, up to the pull-up's drain, across to Y's pull-up
    output = stack.contact_li(4)
    drain = pullup_n.contact_li(0)
    cell.li((drain[0], output[3] - RULES["li1.width"], output[2], output[3]), BOTTOM)
    cell.li((drain[0], output[3] - RULES["li1.width"], drain[2], drain[1]), BOTTOM)
    route = (y_n_gate[0], drain[1], drain[2], drain[3])
    cell.li(route, BOTTOM)
    cell.signal_pin("Y_N", track_piece(route), BOTTOM)

    # Y: up from the shared contact to the pull-up's row, across its drain to Y_N's pull-up
    output = pair.contact_li(2)
    drain = pullup.contact_li(4)
    cell.li((output[0], output[3], output[2], drain[1]), TOP)
    route = (output[0], drain[1], y_gate[2], drain[3])
    cell.li(route, TOP)
    cell.signal_pin("Y", track_piece(route), TOP)
    return cell
