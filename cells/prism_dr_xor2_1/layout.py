"""Layout of prism_dr_xor2_1: Y_N network and pull-up below the VPWR rail, Y network and pull-up above.

Both pull-ups sit in the middle of the cell, one above the other, and the six poly lines that cross
the rail pass beside them: B_N, A and the Y line (gates of Y_N's pull-up) on the left, the Y_N line
(gates of Y's pull-up), B and A_N on the right. B_N changes sides between the two networks, so in
the top half it reaches its gate under the stack and over a met1 strap.
"""

from prism import tech
from prism.layout.frame import HEIGHT, PAD_REACH, PAD_SIDE, PULLUP, CellLayout, gate_pad, reach_track, strap
from prism.tech.rules import RULES

BOTTOM, TOP = 0, 1
LEFT, RIGHT = -1, 1
LINE = RULES["poly.width"] // 2
NPC_MARGIN = RULES["licon.size"] // 2 + RULES["npc.licon_enclosure"]
# nearest x of a poly contact to the cell's sides, so that its npc clears a neighbour's
SIDE_PAD = RULES["npc.space"] + NPC_MARGIN

# Top edges of the pull-up strips in their own half. Y_N's pull-up is lowered to leave room above
# the rail for the bar that joins the gates of Y's pull-up. Y's pull-up is raised as far as its
# output contact allows, which leaves room for the B line under it.
BOTTOM_PULLUP_TOP = 2365
TOP_PULLUP_TOP = 2510

# x of the lines that cross the rail
B_N_LINE = 240
A_LINE = 660
Y_LINE = 1085
Y_N_LINE = 2595
B_LINE = 3140
A_N_LINE = 3500

# poly under the network strip, from an end line to the end gate
CHANNEL = (145, 295)


def column(x):
    return (x - LINE, x + LINE)


def draw():
    cell = CellLayout("prism_dr_xor2_1", sites=8)

    pullup_n = cell.device("p", BOTTOM, 6, PULLUP | {"top": BOTTOM_PULLUP_TOP},
                           {0: "VPWR", 1: "Y", 3: "Y", 4: "Y_N"})
    pullup = cell.device("p", TOP, 6, PULLUP | {"top": TOP_PULLUP_TOP},
                         {0: "Y", 1: "Y_N", 3: "Y_N", 4: "VPWR"})

    # Y_N = !(A & B_N | A_N & B), Y = !(A & B | A_N & B_N)
    lower = cell.device("n", BOTTOM, 4, {"columns": "cg-gcg-gc"},
                        {0: "VGND", 1: "B_N", 3: "A", 4: "Y_N", 5: "B", 7: "A_N", 8: "VGND"})
    upper = cell.device("n", TOP, 4, {"columns": "cg-gcg-gc"},
                        {0: "VGND", 1: "A", 3: "B", 4: "Y", 5: "A_N", 7: "B_N", 8: "VGND"})

    # supplies
    for strip in (lower, upper):
        for index in (0, 8):
            x0, y0, x1, y1 = strip.contact_li(index)
            cell.li((x0, 0, x1, y0), strip.half)
    for strip, index in ((pullup_n, 0), (pullup, 4)):
        x0, y0, x1, y1 = strip.contact_li(index)
        cell.li((x0, y1, x1, tech.ROW_HEIGHT), strip.half)

    # Y line: gates of Y_N's pull-up on a bar under the strip, up on the left to a contact under
    # Y's pull-up
    low = pullup_n.gate(1)[1] - RULES["poly.width"]
    x0, x1 = column(Y_LINE)
    cell.poly((x0, low, pullup_n.gate(3)[2], pullup_n.gate(1)[1]), BOTTOM)
    y_pad_y = 1660
    cell.poly((x0, low, x1, HEIGHT - y_pad_y), BOTTOM)
    y_pad = cell.poly_contact(Y_LINE, y_pad_y, TOP, npc=True)
    # Its npc runs down into the band, because the gap between them is under npc.space. The
    # contact of the Y_N line does the same.
    cell.npc((Y_LINE - NPC_MARGIN, 1440, Y_LINE + NPC_MARGIN, y_pad_y), TOP)

    # Y_N line: gates of Y's pull-up on a bar above the rail, down on the right to a contact beside
    # Y_N's pull-up
    bar_top = HEIGHT - pullup.diff()[3] - RULES["poly.diff_space"]
    bar = (pullup.gate(1)[0], bar_top - RULES["poly.width"], column(Y_N_LINE)[1], bar_top)
    cell.poly(bar, BOTTOM)
    # The contact sits below the corner of the pull-up's p-diffusion, because a licon on poly must
    # keep 0.235 um from it (licon.9 with psdm.5a).
    y_n_pad_x = pullup_n.diff()[2] + RULES["licon.poly_diff_space"] + RULES["licon.size"] // 2
    y_n_pad_y = 1715
    x0, x1 = column(Y_N_LINE)
    cell.poly((x0, y_n_pad_y, x1, bar_top), BOTTOM)
    y_n_pad = cell.poly_contact(y_n_pad_x, y_n_pad_y, BOTTOM, npc=True)
    cell.npc((y_n_pad_x - NPC_MARGIN, 1440, y_n_pad_x + NPC_MARGIN, y_n_pad_y), BOTTOM)

    # B_N: under the lower stack from the left, over a met1 strap in the top half
    x0, x1 = column(B_N_LINE)
    pad_y = 600
    cell.poly((x0, CHANNEL[0], x1, HEIGHT - pad_y), BOTTOM)
    cell.poly((x0, CHANNEL[0], lower.gate(1)[2], CHANNEL[1]), BOTTOM)
    pin = cell.poly_contact(SIDE_PAD, pad_y, BOTTOM, npc=True)
    cell.poly((x0, CHANNEL[0], SIDE_PAD + PAD_SIDE, pad_y + PAD_REACH), BOTTOM)
    # the pad sits 10 nm above the track at y = 0.51 um, so the pin reaches down to cover it
    x0, y0, x1, y1 = reach_track(pin, LEFT)
    cell.signal_pin("B_N", (x0, min(y0, tech.li1_track_y(1) - RULES["li1.width"] // 2), x1, y1), BOTTOM)
    first = cell.poly_contact(SIDE_PAD, pad_y, TOP, npc=True)
    cell.poly((x0, pad_y - PAD_REACH, SIDE_PAD, pad_y + PAD_REACH), TOP)
    gate = upper.gate(7)
    far_x = 3200
    cell.poly((gate[0], CHANNEL[0], far_x, CHANNEL[1]), TOP)
    cell.poly((far_x - PAD_SIDE, CHANNEL[0], far_x + PAD_SIDE, pad_y), TOP)
    second = cell.poly_contact(far_x, pad_y, TOP, npc=True)
    strap(cell, first, second, TOP)

    # A: right to its gates in both halves, with the pin on its line in the top half
    x0, x1 = column(A_LINE)
    low_y, high_y = 1340, 1200
    cell.poly((x0, low_y - LINE, x1, HEIGHT - high_y + LINE), BOTTOM)
    gate = lower.gate(3)
    cell.poly((x0, low_y - LINE, gate[2], low_y + LINE), BOTTOM)
    cell.poly((gate[0], gate[3], gate[2], low_y + LINE), BOTTOM)
    gate = upper.gate(1)
    cell.poly((x0, high_y - LINE, gate[2], high_y + LINE), TOP)
    cell.poly((gate[0], gate[3], gate[2], high_y + LINE), TOP)
    pin = cell.poly_contact(A_LINE, 2300, TOP, npc=True)
    # the pad sits 10 nm off the track at y = 3.23 um, so the pin reaches over to cover it
    x0, y0, x1, y1 = reach_track(pin, RIGHT)
    track = HEIGHT - tech.li1_track_y(9)
    cell.signal_pin("A", (x0, min(y0, track - RULES["li1.width"] // 2), x1, y1), TOP)

    # B: left to its gate in the top half, and in the bottom half over li1, which passes under the
    # contact of the Y_N line
    x0, x1 = column(B_LINE)
    high_y = 1665
    line_pad = cell.poly_contact(B_LINE - 60, 1190, BOTTOM, npc=True)
    cell.poly((x0, 1190, x1, HEIGHT - high_y + LINE), BOTTOM)
    gate = upper.gate(3)
    cell.poly((gate[0], high_y - LINE, x1, high_y + LINE), TOP)
    cell.poly((gate[0], gate[3], gate[2], high_y + LINE), TOP)
    gate_contact = gate_pad(cell, lower, 5, 9, BOTTOM, y=1290, npc=True)
    route = (gate_contact[0], gate_contact[1], line_pad[2], gate_contact[1] + RULES["li1.width"])
    cell.li(route, BOTTOM)
    # the route sits 20 nm above the track at y = 1.19 um, so the pin reaches down to cover it
    track = tech.li1_track_y(3) - RULES["li1.width"] // 2
    cell.signal_pin("B", (tech.li1_track_x(5) - RULES["li1.width"] // 2, min(route[1], track),
                          tech.li1_track_x(5) + RULES["li1.width"] // 2, route[3]), BOTTOM)

    # A_N: under the lower stack from the right, left to its gate in the top half
    x0, x1 = column(A_N_LINE)
    high_y = 1305
    cell.poly((x0, CHANNEL[0], x1, HEIGHT - high_y + LINE), BOTTOM)
    cell.poly((lower.gate(7)[0], CHANNEL[0], x1, CHANNEL[1]), BOTTOM)
    gate = upper.gate(5)
    cell.poly((gate[0], high_y - LINE, x1, high_y + LINE), TOP)
    cell.poly((gate[0], gate[3], gate[2], high_y + LINE), TOP)
    pad_x, pad_y = cell.width - SIDE_PAD, 510
    pin = cell.poly_contact(pad_x, pad_y, BOTTOM, npc=True)
    cell.poly((pad_x - PAD_SIDE, CHANNEL[0], x1, pad_y + PAD_REACH), BOTTOM)
    cell.signal_pin("A_N", reach_track(pin, RIGHT), BOTTOM)

    # Y_N: stack output left and up, clear of the B contacts, then across to the pull-up drain and
    # the Y_N line
    drain = pullup_n.contact_li(4)
    output = lower.contact_li(4)
    width = RULES["li1.width"]
    top = drain[1] - RULES["li1.space"]
    upper_route = (1330, top - width, y_n_pad[2], top)
    lower_route = (1330, output[3], output[2], output[3] + width)
    cell.li(upper_route, BOTTOM)
    cell.li((drain[0], upper_route[1], drain[2], drain[1]), BOTTOM)
    cell.li((1330, lower_route[1], 1330 + width, upper_route[3]), BOTTOM)
    cell.li(lower_route, BOTTOM)
    # pin over the corner of the rise and the lower route, filled up to the track crossing at
    # (1.61, 1.19) um, so that it leaves no notch
    track = tech.li1_track_y(3)
    cell.signal_pin("Y_N", (1330, lower_route[1], tech.li1_track_x(3) + width // 2, track + width // 2), BOTTOM)

    # Y: pull-up drain and the Y line, down to the stack output
    drain = pullup.contact_li(0)
    output = upper.contact_li(4)
    route = (y_pad[0], 1755, output[2], 1925)
    cell.li(route, TOP)
    cell.li((drain[0], route[1], drain[2], drain[1]), TOP)
    cell.li((output[0], output[3], output[2], route[3]), TOP)
    # pin on the route, grown 30 nm over the track at y = 3.57 um and across to the rise, to leave no notch
    track = HEIGHT - tech.li1_track_y(10)
    cell.signal_pin("Y", (tech.li1_track_x(2) - RULES["li1.width"] // 2, route[1], output[2],
                          track + RULES["li1.width"] // 2), TOP)
    return cell
