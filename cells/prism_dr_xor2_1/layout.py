"""Layout of prism_dr_xor2_1: Y_N stacks and their pull-up below the VPWR rail, Y stacks above.

The stacks are not shared between the rails, because a diffusion net cannot cross the VPWR rail.
Gate lines of A, B and A_N run through both halves. B_N comes down from its top gate beside the
bottom strip and meets its bottom gate on a met1 strap. The pull-ups sit at the left, offset by two
columns, and their gate lines jog between the pfet strips as in prism_dr_and2_1.
"""

from prism import tech
from prism.layout.frame import (CONTACT_ZONE, CROSS_Y, HEIGHT, PAD_REACH, PULLUP, CellLayout, beside, cross_gate,
                               gate_pad, output_to_pullup, reach_track, track_piece)
from prism.tech.rules import RULES

BOTTOM, TOP = 0, 1
LEFT, RIGHT = -1, 1


def draw():
    cell = CellLayout("prism_dr_xor2_1", sites=9)

    pullup = cell.device("p", TOP, 2, PULLUP, {0: "VPWR", 1: "Y_N", 2: "Y"})
    pullup_n = cell.device("p", BOTTOM, 4, PULLUP, {0: "Y_N", 1: "Y", 2: "VPWR"})

    # Y_N = !(A & B_N | A_N & B), Y = !(A & B | A_N & B_N)
    lower = cell.device("n", BOTTOM, 5, {"columns": "cg-gcg-gc"},
                        {0: "VGND", 1: "B_N", 3: "A", 4: "Y_N", 5: "B", 7: "A_N", 8: "VGND"})
    upper = cell.device("n", TOP, 7, {"columns": "cg-gcg-gc"},
                        {0: "VGND", 1: "A", 3: "B", 4: "Y", 5: "A_N", 7: "B_N", 8: "VGND"})

    # supplies
    for strip, index in ((lower, 0), (lower, 8), (upper, 0), (upper, 8)):
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, 0, x1, y0), strip.half)
    for strip, index in ((pullup, 0), (pullup_n, 2)):
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, y1, x1, tech.ROW_HEIGHT), strip.half)

    # gate lines shared by the two halves
    for low_index, high_index in ((3, 1), (5, 3), (7, 5)):
        gate = lower.gate(low_index)
        top = HEIGHT - upper.gate(high_index)[3]
        cell.poly((gate[0], gate[3], gate[2], top), BOTTOM)

    # inputs
    cell.signal_pin("A", reach_track(gate_pad(cell, upper, 1, 8, TOP), LEFT), TOP)
    cell.signal_pin("A_N", reach_track(gate_pad(cell, lower, 7, 12, BOTTOM), RIGHT), BOTTOM)
    x = sum(lower.gate(5)[0::2]) // 2
    pad = cell.poly_contact(x, CROSS_Y, BOTTOM, npc=True)
    cell.signal_pin("B", reach_track(pad, RIGHT), BOTTOM)

    # B_N: the top line turns over the strip's end contact and comes down beside the bottom strip
    pin = gate_pad(cell, lower, 1, 6, BOTTOM)
    cell.signal_pin("B_N", reach_track(pin, RIGHT), BOTTOM)
    gate = upper.gate(7)
    x = upper.x(8)
    half_line = RULES["poly.width"] // 2
    cell.poly((gate[0], gate[3], x + half_line, gate[3] + RULES["poly.width"]), TOP)
    cell.poly((x - half_line, CONTACT_ZONE - PAD_REACH, x + half_line, HEIGHT - gate[3]), BOTTOM)
    second = cell.poly_contact(x, CONTACT_ZONE, BOTTOM)
    strap(cell, pin, second)

    # Y_N: stack output over to its pull-up, across to the gate of Y's pull-up
    cross = cross_gate(cell, pullup, 1, beside(pullup_n, LEFT))
    route = output_to_pullup(cell, lower.contact_li(4), pullup_n.contact_li(0), cross, BOTTOM)
    cell.signal_pin("Y_N", track_piece(route), BOTTOM)

    # Y: stack output up to its pull-up, across to the gate of Y_N's pull-up
    output = upper.contact_li(4)
    drain = pullup.contact_li(2)
    cross_gate(cell, pullup_n, 1, beside(pullup, RIGHT))
    cell.li((output[0], output[3], output[2], drain[3]), TOP)
    route = (drain[0], drain[1], output[2], drain[3])
    cell.li(route, TOP)
    cell.signal_pin("Y", track_piece(route), TOP)
    return cell


def strap(cell, first, second):
    """Join two li1 pads on one row with met1."""
    half = RULES["mcon.size"] // 2
    y = (first[1] + first[3]) // 2
    ends = []
    for pad in (first, second):
        x = (pad[0] + pad[2]) // 2
        cell.rect(("mcon", "drawing"), (x - half, y - half, x + half, y + half))
        ends.append(x)
    side, end = RULES["met1.mcon_enclosure"], RULES["met1.mcon_enclosure_end"]
    cell.rect(("met1", "drawing"), (min(ends) - half - end, y - half - side, max(ends) + half + end, y + half + side))
