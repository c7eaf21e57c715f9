"""Layout of prism_s2d_2: inverter and the Y NOR below the VPWR rail, the Y_N NOR above."""

from prism import tech
from prism.layout.frame import CROSS_Y, HEIGHT, LI1_HALF, CellLayout, gate_pad, strap
from prism.tech.rules import RULES

BOTTOM, TOP = 0, 1
# widest pfet that keeps the poly contacts at y = 1.27 um 0.235 um away (licon.9 with psdm.5a)
PFET = {"w": 890}
# horizontal poly bars and li1 lanes between the nfet and pfet strips; a lane sits on the li1
# track at y = 1.19 um
BAR = (1195, 1345)
LANE = (tech.li1_track_y(3) - LI1_HALF, tech.li1_track_y(3) + LI1_HALF)
# a poly contact keeps 0.235 um from p diffusion (licon.9 with psdm.5a), more than from n diffusion
PDIFF_CLEAR = 235 + RULES["licon.size"] // 2


def pfet(columns):
    return dict(PFET, columns=columns)


def join_gates(cell, nfet, nfet_index, pfet_strip, pfet_index, half):
    gate, above = nfet.gate(nfet_index), pfet_strip.gate(pfet_index)
    cell.poly((gate[0], gate[3], gate[2], above[1]), half)


def bar(cell, strip, indices, half, left=None):
    """One poly bar under the pfet gates `indices`, each gate reaching down to it."""
    gates = [strip.gate(index) for index in indices]
    for gate in gates:
        cell.poly((gate[0], BAR[0], gate[2], gate[1]), half)
    cell.poly((gates[0][0] if left is None else left, BAR[0], gates[-1][2], BAR[1]), half)


def to_rail(cell, strip, indices, half):
    for index in indices:
        x0, y0, x1, y1 = strip.contact_li(index)
        if strip.kind == "n":
            cell.li((x0, 0, x1, y0), half)
        else:
            cell.li((x0, y1, x1, tech.ROW_HEIGHT), half)


def rise(cell, nfet, nfet_index, pfet_strip, pfet_index, half):
    """li1 straight up from an nfet contact to the pfet contact above it."""
    low, high = nfet.contact_li(nfet_index), pfet_strip.contact_li(pfet_index)
    cell.li((low[0], low[3], low[2], high[1]), half)


def series_node(cell, strip, indices, half):
    """Join the series node's contacts on met1 along the middle of the pfet contacts."""
    pads = [strip.contact_li(index) for index in indices]
    strap(cell, pads[0], pads[-1], half)
    size = RULES["mcon.size"] // 2
    for pad in pads[1:-1]:
        x, y = (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2
        cell.rect(("mcon", "drawing"), (x - size, y - size, x + size, y + size), half)


def track_pin(cell, net, column, half):
    x = tech.SITE_WIDTH // 2 * column
    cell.signal_pin(net, (x - LI1_HALF, LANE[0], x + LI1_HALF, LANE[1]), half)


def join_outputs(cell, feedback, pullup, pulldown, end, half):
    """A NOR's feedback, pull-up drain and pull-down output on the lane, from the gate landing's end."""
    rise(cell, feedback, 0, pullup, 0, half)
    drain = pullup.contact_li(4)
    output = pulldown.contact_li(2)
    cell.li((end[0], LANE[0], output[2], LANE[1]), half)
    cell.li((drain[0], LANE[1], drain[2], drain[1]), half)
    cell.li((output[0], output[3], output[2], LANE[0]), half)


def draw():
    # Standard nfets, so no lvtn. A low-threshold band here would meet another prism cell's band
    # corner to corner in the next double row (lvtn.1a, lvtn.2). lvt nfets would also have to keep
    # 0.74 um from the hvt pfets (lvtn.9), which limits the pfets to 0.86 um.
    cell = CellLayout("prism_s2d_2", sites=11, lvtn=False)

    # Each pull-up has its three gates of one input side by side, then the three of the other,
    # with the series node on every third contact and joined on met1. A gate group is then one
    # poly bar. The top strip starts further right, so Y_N's gates can climb past its left end and
    # Y can come down the free column at the left edge.

    # bottom: Y's pull-up and the inverter's pfets
    pullup_y = cell.device("p", BOTTOM, 4, pfet("c" + "gc" * 8), {
        0: "Y", 1: "Y_N", 2: "py", 3: "Y_N", 4: "Y", 5: "Y_N", 6: "py", 7: "a_n", 8: "VPWR", 9: "a_n",
        10: "py", 11: "a_n", 12: "VPWR", 13: "A", 14: "a_n", 15: "A", 16: "VPWR"})
    feedback_y = cell.device("n", BOTTOM, 4, {"columns": "cgc"}, {0: "Y", 1: "Y_N", 2: "VGND"})
    pulldown_y = cell.device("n", BOTTOM, 10, {"columns": "cgcgc"},
                             {0: "VGND", 1: "a_n", 2: "Y", 3: "a_n", 4: "VGND"})
    inverter = cell.device("n", BOTTOM, 18, {"columns": "cgc"}, {0: "a_n", 1: "A", 2: "VGND"})

    # top: Y_N's pull-up
    pullup_y_n = cell.device("p", TOP, 8, pfet("c" + "gc" * 6), {
        0: "Y_N", 1: "Y", 2: "pyn", 3: "Y", 4: "Y_N", 5: "Y", 6: "pyn", 7: "A", 8: "VPWR", 9: "A",
        10: "pyn", 11: "A", 12: "VPWR"})
    feedback_y_n = cell.device("n", TOP, 8, {"columns": "cgc"}, {0: "Y_N", 1: "Y", 2: "VGND"})
    pulldown_y_n = cell.device("n", TOP, 14, {"columns": "cgcgc"},
                               {0: "VGND", 1: "A", 2: "Y_N", 3: "A", 4: "VGND"})

    # supplies
    to_rail(cell, feedback_y, (2,), BOTTOM)
    to_rail(cell, pulldown_y, (0, 4), BOTTOM)
    to_rail(cell, inverter, (2,), BOTTOM)
    to_rail(cell, pullup_y, (8, 12, 16), BOTTOM)
    to_rail(cell, feedback_y_n, (2,), TOP)
    to_rail(cell, pulldown_y_n, (0, 4), TOP)
    to_rail(cell, pullup_y_n, (8, 12), TOP)

    # series nodes
    series_node(cell, pullup_y, (2, 6, 10), BOTTOM)
    series_node(cell, pullup_y_n, (2, 6, 10), TOP)

    # gates that run straight from an nfet strip into the pfet strip above
    join_gates(cell, feedback_y, 1, pullup_y, 1, BOTTOM)
    join_gates(cell, pulldown_y, 1, pullup_y, 7, BOTTOM)
    join_gates(cell, pulldown_y, 3, pullup_y, 9, BOTTOM)
    join_gates(cell, inverter, 1, pullup_y, 15, BOTTOM)
    join_gates(cell, feedback_y_n, 1, pullup_y_n, 1, TOP)
    join_gates(cell, pulldown_y_n, 1, pullup_y_n, 7, TOP)
    join_gates(cell, pulldown_y_n, 3, pullup_y_n, 9, TOP)

    # A: both inverter gates run on through the rail gap into the top group, which holds the pin
    for low, high in ((13, 9), (15, 11)):
        gate = pullup_y.gate(low)
        cell.poly((gate[0], gate[3], gate[2], HEIGHT - pullup_y_n.gate(high)[3]), BOTTOM)
    bar(cell, pullup_y_n, (7, 9, 11), TOP)
    pin = gate_pad(cell, pullup_y_n, 11, 19, TOP)
    cell.signal_pin("A", pin, TOP)

    # a_n: inverter output up the column between its gates, over to the pad of the a_n group
    bar(cell, pullup_y, (7, 9, 11), BOTTOM)
    pad = gate_pad(cell, pullup_y, 11, 15, BOTTOM)
    rise(cell, inverter, 0, pullup_y, 14, BOTTOM)
    output = inverter.contact_li(0)
    cell.li((pad[0], LANE[0], output[2], LANE[1]), BOTTOM)

    # Y_N gates: the first one climbs past the top strip and lands beside its Y_N end
    bar(cell, pullup_y, (1, 3, 5), BOTTOM)
    gate = pullup_y.gate(1)
    x = (gate[0] + gate[2]) // 2
    landing = cell.poly_contact(x, CROSS_Y, TOP, npc=True)
    cell.poly((gate[0], gate[3], gate[2], HEIGHT - CROSS_Y), BOTTOM)
    end = pullup_y_n.contact_li(0)
    cell.li((landing[0], CROSS_Y - LI1_HALF, end[2], CROSS_Y + LI1_HALF), TOP)

    # Y_N: outputs joined on the lane of the top half
    join_outputs(cell, feedback_y_n, pullup_y_n, pulldown_y_n, end, TOP)
    track_pin(cell, "Y_N", 9, TOP)

    # Y gates: the top group's bar runs out to the free left column, which comes down to the
    # bottom strip's Y end
    edge = pullup_y.diff()[0] - PDIFF_CLEAR
    line = RULES["poly.width"] // 2
    bar(cell, pullup_y_n, (1, 3, 5), TOP, left=edge - line)
    landing = cell.poly_contact(edge, CROSS_Y, BOTTOM, npc=True)
    cell.poly((edge - line, CROSS_Y, edge + line, HEIGHT - BAR[0]), BOTTOM)
    end = pullup_y.contact_li(0)
    cell.li((landing[0], CROSS_Y - LI1_HALF, end[2], CROSS_Y + LI1_HALF), BOTTOM)

    # Y: outputs joined on the lane of the bottom half
    join_outputs(cell, feedback_y, pullup_y, pulldown_y, end, BOTTOM)
    track_pin(cell, "Y", 7, BOTTOM)
    return cell
