"""Layout of prism_dr_and2_1: Y_N network and its pull-up below the VPWR rail, Y network above."""

from prism import tech
from prism.layout.frame import (JOG, OUTPUT_PIN, PAD_ROW, PULLUP, CellLayout, beside, cross_contact, gate_pad,
                               output_to_pullup, reach_track)

BOTTOM, TOP = 0, 1
LEFT, RIGHT = -1, 1


def draw():
    cell = CellLayout("prism_dr_and2_1", sites=6)

    # Y_N = !(A & B): series stack, then its pull-up gated by Y
    stack = cell.device("n", BOTTOM, 2, {"columns": "cg--g-c"}, {0: "VGND", 1: "B", 4: "A", 6: "Y_N"})
    pullup_n = cell.device("p", BOTTOM, 6, PULLUP, {0: "Y_N", 2: "Y", 4: "VPWR"})

    # Y = !(A_N | B_N): parallel pair sharing the output contact
    pair = cell.device("n", TOP, 2, {"columns": "cg-c-gc"}, {0: "VGND", 1: "A_N", 3: "Y", 5: "B_N", 6: "VGND"})
    pullup = cell.device("p", TOP, 2, PULLUP, {0: "VPWR", 2: "Y_N", 4: "Y"})

    # supplies
    x0, y0, x1, y1 = stack.contact_li(0)
    cell.li((x0, 0, x1, y0), BOTTOM)
    for index in (0, 6):
        x0, y0, x1, y1 = pair.contact_li(index)
        cell.li((x0, 0, x1, y0), TOP)
    for strip in (pullup_n, pullup):
        index = 4 if strip is pullup_n else 0
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, y1, x1, tech.ROW_HEIGHT), strip.half)

    # inputs
    cell.signal_pin("B", gate_pad(cell, stack, 1, 3, BOTTOM), BOTTOM)
    cell.signal_pin("A", reach_track(gate_pad(cell, stack, 4, 6, BOTTOM), LEFT), BOTTOM)
    cell.signal_pin("A_N", gate_pad(cell, pair, 1, 3, TOP), TOP)
    cell.signal_pin("B_N", gate_pad(cell, pair, 5, 7, TOP), TOP)

    # Y_N: stack output over to its pull-up, across to the gate of Y's pull-up
    output = stack.contact_li(6)
    drain = pullup_n.contact_li(0)
    output_to_pullup(cell, output, drain, pullup.gate(2), beside(pullup_n, LEFT))
    cell.signal_pin("Y_N", reach_track((output[0], PAD_ROW[0], output[2], JOG[0]), RIGHT), BOTTOM)

    # Y: pair output up to its pull-up, across to the gate of Y_N's pull-up
    output = pair.contact_li(3)
    drain = pullup.contact_li(4)
    cell.li((output[0], output[3], output[2], drain[3]), TOP)
    cross = cross_contact(cell, pullup_n.gate(2), beside(pullup, RIGHT), TOP)
    cell.li((output[0], drain[1], cross[2], drain[3]), TOP)
    cell.signal_pin("Y", (output[0], OUTPUT_PIN[0], output[2], OUTPUT_PIN[1]), TOP)
    return cell
