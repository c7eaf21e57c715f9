"""Layout of prism_dr_xor2_1: Y_N stacks and their pull-up below the VPWR rail, Y stacks above.

The stacks are not shared between the rails, because a diffusion net cannot cross the VPWR rail.
The pull-ups sit at opposite ends, so each gate line crosses the rail straight and the input lines
pass between them. A and B run straight through both halves, A_N steps aside for the top pull-up,
and B_N comes up beside the bottom pull-up and meets its top gate on a met1 strap.
"""

from prism import tech
from prism.layout.frame import (CONTACT_ZONE, CROSS_Y, HEIGHT, JOG, PAD_REACH, PAD_SIDE, PULLUP, STRAP_Y,
                               CellLayout, cross_gate, gate_pad, reach_track, strap, track_piece)
from prism.tech.rules import RULES

BOTTOM, TOP = 0, 1
LEFT, RIGHT = -1, 1
LINE = RULES["poly.width"] // 2


def draw():
    cell = CellLayout("prism_dr_xor2_1", sites=8)

    pullup_n = cell.device("p", BOTTOM, 2, PULLUP, {0: "VPWR", 1: "Y", 2: "Y_N"})
    pullup = cell.device("p", TOP, 12, PULLUP, {0: "Y", 1: "Y_N", 2: "VPWR"})

    # Y_N = !(A & B_N | A_N & B), Y = !(A & B | A_N & B_N)
    lower = cell.device("n", BOTTOM, 4, {"columns": "cg-gcg-gc"},
                        {0: "VGND", 1: "B_N", 3: "A", 4: "Y_N", 5: "B", 7: "A_N", 8: "VGND"})
    upper = cell.device("n", TOP, 6, {"columns": "cg-gcg-gc"},
                        {0: "VGND", 1: "A", 3: "B", 4: "Y", 5: "A_N", 7: "B_N", 8: "VGND"})

    # supplies
    for strip, index in ((lower, 0), (lower, 8), (upper, 0), (upper, 8)):
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, 0, x1, y0), strip.half)
    for strip, index in ((pullup_n, 0), (pullup, 2)):
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, y1, x1, tech.ROW_HEIGHT), strip.half)

    # A and B straight through both halves
    for low_index, high_index in ((3, 1), (5, 3)):
        gate = lower.gate(low_index)
        cell.poly((gate[0], gate[3], gate[2], HEIGHT - upper.gate(high_index)[3]), BOTTOM)

    # A_N: left of the top pull-up across the pfet strips, back onto its gate at the top strip
    pin = gate_pad(cell, lower, 7, 11, BOTTOM)
    cell.signal_pin("A_N", pin, BOTTOM)
    gate = upper.gate(5)
    a_n_line = pullup.diff()[0] - RULES["poly.diff_space"] - LINE
    cell.poly((a_n_line - LINE, CONTACT_ZONE, a_n_line + LINE, HEIGHT - gate[3]), BOTTOM)
    cell.poly((a_n_line - LINE, gate[3], gate[2], gate[3] + RULES["poly.width"]), TOP)

    # B: pad on its line beside the bottom pull-up's row, clear of the A_N line
    pad = cell.poly_contact(a_n_line - LINE - RULES["poly.space"] - PAD_SIDE, CROSS_Y, BOTTOM, npc=True)
    cell.signal_pin("B", reach_track(pad, RIGHT), BOTTOM)

    # B_N: up beside the bottom pull-up, over to its top gate on a met1 strap clear of the A pin
    pin = gate_pad(cell, lower, 1, 5, BOTTOM)
    cell.signal_pin("B_N", pin, BOTTOM)
    b_n_line = pullup_n.diff()[2] + RULES["poly.diff_space"] + LINE
    cell.poly((b_n_line - LINE, CONTACT_ZONE, b_n_line + LINE, HEIGHT - STRAP_Y - PAD_REACH), BOTTOM)
    # the pad ends flush with the line on the side of the A pad, which leaves no step there
    first = cell.poly_contact(b_n_line + LINE - PAD_SIDE, STRAP_Y, TOP, npc=True)
    second = gate_pad(cell, upper, 7, 13, TOP, y=STRAP_Y, npc=True)
    strap(cell, first, second, TOP)

    # A: pad beside the B_N line on the row of poly contacts, joined to its top gate
    gate = upper.gate(1)
    pad = cell.poly_contact(b_n_line + LINE + RULES["poly.space"] + PAD_SIDE, CONTACT_ZONE, TOP)
    cell.poly((gate[0], gate[3], gate[2], CONTACT_ZONE + PAD_REACH), TOP)
    cell.signal_pin("A", reach_track(pad, LEFT), TOP)

    # Y_N: stack output and pull-up drain onto a dogleg, up to the gate of Y's pull-up at the far end
    output = lower.contact_li(4)
    drain = pullup_n.contact_li(2)
    cross = cross_gate(cell, pullup, 1, pullup.x(1))
    low, high = JOG
    cell.li((output[0], output[3], output[2], high), BOTTOM)
    cell.li((drain[0], low, cross[2], high), BOTTOM)
    cell.li((drain[0], low, drain[2], drain[1]), BOTTOM)
    cell.li((cross[0], low, cross[2], cross[1]), BOTTOM)
    cell.signal_pin("Y_N", (cross[0], low, cross[2], cross[3]), BOTTOM)

    # Y: stack output up to the pull-up's row, across to the gate of Y_N's pull-up at the far end
    output = upper.contact_li(4)
    drain = pullup.contact_li(0)
    cross = cross_gate(cell, pullup_n, 1, pullup_n.x(1))
    cell.li((output[0], output[3], output[2], drain[1]), TOP)
    route = (cross[0], drain[1], drain[2], drain[3])
    cell.li(route, TOP)
    cell.signal_pin("Y", track_piece(route), TOP)
    return cell
